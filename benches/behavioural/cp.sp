* cp, behavioural: 200 uA up and down, switched by smooth functions of up and dn.
.subckt cp vdd vss up upb dn dnb icp vcp
Ricp icp vss 30k
Bup vdd vcp I = 200u * 0.5 * (1 + tanh(20 * (v(up, vss) - 0.9)))
Bdn vcp vss I = 200u * 0.5 * (1 + tanh(20 * (v(dn, vss) - 0.9)))
.ends cp
