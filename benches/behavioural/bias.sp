* bias, behavioural: fixed currents and vmid; en ignored.
.subckt bias vdd vss en icp iring ivco vmid
Iicp vdd icp 20u
Iiring vdd iring 25u
Iivco ivco vss 50u
Evmid vm vss vdd vss 0.5
Rvmid vm vmid 500
.ends bias
