* coil: the tank inductor as a pi model (it is never drawn; the kit has no inductor model).
* 2.4 nH differential between la and lb, centre tap ct; Q = 10 at 2.0 GHz with its substrate
* network; 40 fF oxide capacitance and substrate resistance at each end.
* Each half L_h with coupling k: L_diff = 2 L_h (1 + k) = 2 * 0.75n * 1.6 = 2.4 nH.
* Series R for Q = 10 at 2 GHz on the differential inductance: w L / Q = 2pi*2G*2.4n/10 = 3.02 ohm,
* 1.45 ohm a half; the substrate branches (40 fF + 400 ohm) load the tank by a further ~2 %,
* so the two together give Q of 10 within a few percent (coil AC check in the vco bench log).
.subckt coil la lb ct vss
La la na 0.75n
Ra na ct 1.45
Lb lb nb 0.75n
Rb nb ct 1.45
K1 La Lb 0.6
* oxide capacitance under each end, then the substrate's resistance to the ground ring
Coxa la sa 40f
Rsa sa vss 400
Coxb lb sb 40f
Rsb sb vss 400
.ends coil
