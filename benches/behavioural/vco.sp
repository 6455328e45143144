* vco, behavioural: f = f0 * (1 - 0.012 * band) + Kvco * (vctrl - 0.9), phase integrated on
* an XSPICE integrator, outputs vcm +- A sin(phase) through the tank's 150 ohm.
.subckt vco vdd vss en ivco vctrl b0 b1 b2 b3 la lb ct outp outn
.param f0 = 2.2124g kv = 50meg amp = 0.35 vcm = 0.8
Rivco vdd ivco 16k
Bf fr vss V = {f0} * (1 - 0.012 * (8 * (v(b3) > 0.9) + 4 * (v(b2) > 0.9) + 2 * (v(b1) > 0.9)
+ + (v(b0) > 0.9))) + {kv} * (v(vctrl, vss) - 0.9)
Aph fr ph vco_int
.model vco_int int(gain=6.283185307179586 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12
+ limit_range=1e-6)
Bp np vss V = {vcm} + {amp} * sin(v(ph))
Bn nn vss V = {vcm} - {amp} * sin(v(ph))
Rp np outp 150
Rn nn outn 150
Rla la vss 1meg
Rlb lb vss 1meg
Rct ct vss 1meg
.ends vco
