* lpf: passive third-order loop filter (architecture, section 1; design review R4).
* Z(s) from vcp: R1 + 1/sC1 in parallel with C2, then an R3-C3 pole into vctrl.
* R1 19.0 kOhm, C1 53.75 pF (MIM only): the plan's 17 kOhm and 60 pF scaled by 1.12 and 1/1.12,
* so R1 C1 (the zero, 1.02 us, and the lock's slow tail) stays and the loop gain I_cp R1 K_vco
* rises 12 % (design review R36): with I_cp's mismatch spread (sigma 3.3 %, +-10 % at 3 sigma)
* the model bench read 1.38 MHz at tt's low-K_vco lock point at I_cp (1 - 3 sigma) and 3.32 MHz
* at slow's high-K_vco point at (1 + 3 sigma) with 17 kOhm / 60 pF; x 1.12 puts those near
* 1.55 and 3.75 MHz inside 1.5 to 4 MHz (transfer-function check of this filter on the model
* bench's lock points, tt, slow, fast, 2026-12-22). The zero sits 10 to 20 times below the
* bandwidth at every lock point (design review R19). The VCO's control port is itself a capacitor:
* its varactors put ~1.6 pF on vctrl (0.6..2.2 pF over the window; a 50 mV step through
* 2 kOhm into the running VCO at tt moved 80 fC). Seen through R3 that capacitance loads vcp
* as C2 does, so with the planned C2 0.8 pF and R3 6.37 kOhm / C3 1 pF the loop had ~2.4 pF in
* C2's place: PM ~45 deg, 2.5 dB peaking (transfer-function check at K_vco 70 MHz/V) and a
* 500 ps overshoot in the loop bench (design failures). So the varactors take C2's part
* (1.6 pF against the plan's 0.8 pF: PM 59 deg, 0.64 dB at K_vco 70 MHz/V; 64 deg at 50), R3
* is small so that the pump's pulses reach them without swinging vcp far (150 uA x 2 kOhm =
* 0.3 V at most, for a pulse's first ns), and only small MIMs stay: C2 0.2 pF steadies vcp at
* the pulse edges, C3 0.2 pF beside the varactors. The R3-C3 pole, varactors included, sits
* at ~44 MHz (2 kOhm x 1.8 pF), above the plan's 25 MHz: less filtering of the reference
* ripple, which the pump bench's spur row measures.
* preset (high) ties vctrl and C1's top plate to vmid through transmission gates.
.subckt lpf vdd vss vcp vctrl preset vmid
* R1: res_xhigh_po w = 1.41 um, the same width as the bias block's R2 and R0 (I_cp's bandgap
* core) so that I_cp * R1 is a resistor ratio (design review R3).
* 2 kOhm/sq: body 12.77/1.354 sq * 2k + 2 heads of 68 ohm = 19.0 kOhm.
XR1 vcp nc1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=12.83
* C1: 43 MIM units of (24.85 + 0.15 um)^2 * 2 fF/um^2 = 1.25 pF each: 53.75 pF
XC1 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=43
* C2: one MIM unit of 10 um square: (10.15 um)^2 * 2 fF/um^2 = 0.21 pF
XC2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* R3: 2 kOhm: (2000 - 136) / 2000 * 1.354 = 1.26 um of body at w 1.41
XR3 vcp vctrl vss sky130_fd_pr__res_xhigh_po w=1.41 l=1.32
* C3: as C2, 0.21 pF beside the varactors
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* preset: transmission gates, ~1 kOhm on: C1 charges to vmid in ~55 ns, well inside a
* preset of 0.5 us or more. Minimum length; off-leakage into 54 pF is negligible.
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
