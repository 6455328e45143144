* qbuf: differential-to-CMOS clock buffer for one ring phase (design review R6).
* out is high while inp > inn. 650-683 MHz into 100 fF.
*
* inp/inn -> MIM coupling (gates biased at vb = 1.0 V, so delay and duty do not move with the
* ring's common mode) -> NMOS pair with PMOS mirror (o1 falls while inp > inn) -> inverter with
* resistive feedback, a transimpedance stage that holds o1 at its own trip point and gives o2
* centred on that trip -> restore inverter -> driver into 100 fF. Three inversions after o1.
*
* Offset (Pelgrom, kit mismatch of sky130A models_global: nfet_01v8 3.356 mV.um, pfet_01v8
* 5.856 mV.um, times the models' W/L factors):
*   pair M1/M2 3/0.5: sqrt(2)*3.356*1.215/sqrt(1.5) = 4.7 mV
*   mirror M3/M4 2/0.5: sqrt(2)*5.856*1.479/sqrt(1.0) = 12.2 mV, times gm4/gm2 = 0.096/0.230 -> 5.1 mV
*   at the gates 6.9 mV; at the pins (coupling gain 0.73 at 667 MHz, ac at tt) 9.5 mV.
*   This is swing/60 for a differential amplitude of 0.57 V (0.28 V single-ended); at the least
*   single-ended amplitude of 0.15 V it is swing/32 (the pin capacitance limit of 10 fF bounds
*   the pair's area).
* Bias from local poly resistors (no port): 16 uA reference, 3.5 uA divider for vb.
.subckt qbuf vdd vss inp inn out
* coupling: 4x4 um MIM (about 35 fF) against ~13 fF of gate: gain 0.73; the pin then loads
* the ring by 9.2 fF (bufdiv bench, qbuf_cin_ff, tt)
XCcp inp gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCcn inn gn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* vb = 1.8 * 286k / (229k + 286k) = 1.0 V: tail drain ~0.17 V at balance; 3.5 uA
XRt vdd vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRbb vb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
* gate bias 200 kOhm each: with ~48 fF the high-pass corner is ~17 MHz, far below 650 MHz
XRgp vb gp vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRgn vb gn vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
* reference: (1.8 - 0.86 V) / 57 kOhm = 16 uA
XRb vdd nr vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
XMb nr nr vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: 4 x the reference by area; at the balance point (op, tt) its drain sits at 0.17 V,
* below saturation, so the pair shares 42 uA rather than 64; L 0.5 to match Mb
XMt ns nr vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: area 1.5 um2 for offset (above); 21 uA each, 7 uA/um at L 0.5 is gm/ID ~11
* (char/nfet_01v8.csv: gm/ID 10 at 8.1 uA/um, 15 at 2.7 uA/um), gm 0.23 mS; Cgg ~9 fF
XM1 nm gn ns vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 o1 gp ns vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* mirror: strong inversion (9.7 uA/um at L 0.5, gm/ID ~5, char/pfet_01v8.csv) so that its
* offset is divided by gm_n/gm_p = 2.4; W 2 L 0.5 keeps the mirror pole (gm 0.096 mS into
* ~13 fF) near 1.2 GHz
XM3 nm nm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 o1 nm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* transimpedance: 23 kOhm feedback; the pair's +-42 uA would swing o2 by +-1 V around the
* trip point, so o2 clips near the rails and its edges are steep for the restore inverter
XRf o1 o2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=4
* TIA inverter: W 1/2 rather than minimum, for trip matching against the restore inverter
* (sigma(Vth) of a 0.42/0.15 nfet is ~56 mV by the kit's W/L factors, of a 1/0.15 ~20 mV)
XMi1n o2 o1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* restore inverter: W 1.5 for matching; pfet 3x the nfet puts its trip above the TIA's,
* which centres the duty cycle (bufdiv bench: 50.5 % tt, 51.7 % slow, 49.8 % fast)
XMi2n o3 o2 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi2p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58
* driver: 4 fingers of 1/2 um, ~15 fF of gate: fan-out 6.7 into 100 fF, 3.3 from the restore stage
XMi3n out o3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi3p out o3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire loads, estimated at 0.1 fF/um: 10 um inside the cell, 20 um for the bias nets
Cw_gp gp vss 1f
Cw_gn gn vss 1f
Cw_vb vb vss 2f
Cw_nr nr vss 2f
Cw_ns ns vss 1f
Cw_nm nm vss 1f
Cw_o1 o1 vss 1f
Cw_o2 o2 vss 1f
Cw_o3 o3 vss 1f
.ends qbuf
