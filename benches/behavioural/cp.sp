* cp, behavioural: 150 uA up and down (I_cp since design review R19), switched by smooth functions of up and dn.
.subckt cp vdd vss up upb dn dnb icp vcp
Ricp icp vss 30k
Bup vdd vcp I = 150u * 0.5 * (1 + tanh(20 * (v(up, vss) - 0.9)))
Bdn vcp vss I = 150u * 0.5 * (1 + tanh(20 * (v(dn, vss) - 0.9)))
.ends cp
