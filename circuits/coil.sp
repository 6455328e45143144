* coil: the tank inductor as a pi model (it is never drawn; the kit has no inductor model).
* 2.4 nH differential between la and lb, centre tap ct; Q = 10 at 2.0 GHz with its substrate
* network; 40 fF oxide capacitance and substrate resistance at each end.
* Each half L_h with coupling k: L_diff = 2 L_h (1 + k) = 2 * 0.75n * 1.6 = 2.4 nH.
* Series R for Q = 10 at 2 GHz on the differential inductance: w L / Q = 2pi*2G*2.4n/10 = 3.02 ohm,
* 1.45 ohm a half; the substrate branches (40 fF + 400 ohm) change it little: an AC run of
* this cell alone gives 2.42 nH and Q 10.2 at 2.0 GHz (tests/test_coil.py).
.subckt coil la lb ct vss
* dotted ends (first node) at la and at ct's side of the second half, so that a differential
* current runs through both halves in the same sense and the coupling adds
La la na 0.75n
Ra na ct 1.45
Lb nb lb 0.75n
Rb ct nb 1.45
K1 La Lb 0.6
* oxide capacitance under each end, then the substrate's resistance to the ground ring
Coxa la sa 40f
Rsa sa vss 400
Coxb lb sb 40f
Rsb sb vss 400
.ends coil
