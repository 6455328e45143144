* lpf: passive third-order loop filter (architecture, section 1; design review R4).
* Z(s) from vcp: R1 + 1/sC1 in parallel with C2, then R3-C3 pole at 25 MHz into vctrl.
* R1 17 kOhm, C1 60 pF (MIM only), C2 0.8 pF, R3*C3 = 6.37 ns: fc 1.76 MHz, PM 72 deg with
* I_cp = 200 uA and K_vco = 50 MHz/V, N = 15.
* preset (high) ties vctrl and C1's top plate to vmid through transmission gates.
.subckt lpf vdd vss vcp vctrl preset vmid
* R1: res_xhigh_po w = 1.41 um, the same width as the bias block's R_b so that I_cp * R1 is a
* resistor ratio (R3). 2 kOhm/sq: body 11.42/1.354 sq * 2k + 2 heads of 68 ohm = 17.0 kOhm.
XR1 vcp nc1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=11.48
* C1: 48 MIM units of (24.85 + 0.15 um)^2 * 2 fF/um^2 = 1.25 pF each: 60 pF
XC1 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=48
* C2: one MIM unit of 20 um square (with the 0.15 um edge): 0.80 pF
XC2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
* R3-C3: 6.37 kOhm * 1.0 pF = 6.37 ns (25 MHz); C3 also takes the varactor's bias network
XR3 vcp vctrl vss sky130_fd_pr__res_xhigh_po w=1.41 l=4.22
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* preset: transmission gates, ~1 kOhm on: C1 charges to vmid in ~60 ns, well inside a
* preset of 0.5 us or more. Minimum length; off-leakage into 60 pF is negligible.
XMpi presetb preset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpip presetb preset vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn1 nc1 preset vmid vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1 nc1 presetb vmid vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2 vctrl preset vmid vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 vctrl presetb vmid vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire loads, estimated at 0.1 fF/um: 200 um across the capacitor array, 50 um elsewhere
Cw_nc1 nc1 vss 20f
Cw_vcp vcp vss 5f
Cw_presetb presetb vss 2f
.ends lpf
