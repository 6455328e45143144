* bias, behavioural: fixed currents; vmid the preset's tap, vdd (20 + k) / 40 with k = t3..t0
* in two's complement (0000: vdd/2); en ignored.
.subckt bias vdd vss en icp iring ivco vmid t0 t1 t2 t3
Iicp vdd icp 20u
Iiring vdd iring 25u
Iivco ivco vss 50u
Bvmid vm vss V = v(vdd, vss) * (20 + (v(t0, vss) > 0.5 * v(vdd, vss) ? 1 : 0)
+ + (v(t1, vss) > 0.5 * v(vdd, vss) ? 2 : 0) + (v(t2, vss) > 0.5 * v(vdd, vss) ? 4 : 0)
+ - (v(t3, vss) > 0.5 * v(vdd, vss) ? 8 : 0)) / 40
Rvmid vm vmid 500
.ends bias
