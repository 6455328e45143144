* qbuf: differential-to-CMOS clock buffer for one ring phase (design review R6).
* out is high while inp > inn. 650-683 MHz into 100 fF.
*
* inp/inn -> MIM coupling (gates biased at vb = 1.0 V, so delay and duty do not move with the
* ring's common mode) -> NMOS pair with PMOS mirror (o1 falls while inp > inn) -> inverter with
* resistive feedback, a transimpedance stage that holds o1 at its own trip point and gives o2
* centred on that trip -> restore inverter -> driver into 100 fF. Three inversions after o1.
*
* Delay against input amplitude (design review R14): with the pair at W 6 (gm ~0.3 mS) the
* current ramp at the crossing follows the input less than in the first cut; between 0.10 and
* 0.30 V single-ended the mean delay moves 0.9 / 0.2 / 1.4 deg at 667 MHz and the worse edge
* 1.5 / 1.2 / 2.6 deg (tt / slow / fast, bufdiv bench; 2.1 / 2.4 / 1.6 and 2.7 / 3.0 / 2.9 deg
* with a W 1/2 transimpedance inverter), the first cut 8.0 / 10 / 5.4 deg (mean delay). A 6x6
* MIM (0.74 at the gates) balanced it to within 1 deg but damped the ring (below). In the ring
* the I and Q crossings' slopes differ by ~3 %, worth ~0.1 deg.
*
* Offset (kit mismatch, models_global: nfet_01v8 3.356 mV.um times the model's W/L factor,
* pfet_01v8 5.856 mV.um with none):
*   pair M1/M2 6/0.5: sqrt(2)*3.356*1.146/sqrt(3) = 3.1 mV
*   mirror M3/M4 3/0.5: sqrt(2)*5.856/sqrt(1.5) = 6.8 mV, times gm4/gm2 ~0.5 -> 3.4 mV
*   at the gates 4.6 mV; at the pins (coupling gain 0.58 at 667 MHz) 7.9 mV.
* Edge timing under mismatch, one buffer at the ring's own swing (0.105 V single-ended, the
* ilfd bench's nodes at code 29), 48 seeds at tt (schematic, scratch decks): sigma 2.9 deg
* rising, 2.6 deg falling (3.1 / 3.0 with a W 1/2 transimpedance inverter), against R21's
* 0.5 deg a buffer edge (open; design failures note). By group (16 seeds, the rest silenced
* with mult 1e8; W 1/2 cell), rising / falling: pair 1.9 / 2.1, mirror 1.7 / 1.6,
* transimpedance stage 0.7 / 1.2, restore 0.8 / 0.4, bias 0.7 / 0.7, driver 0.1 / 0.2 deg.
* Bias from local poly resistors (no port): 16 uA reference, 3.5 uA divider for vb.
.subckt qbuf vdd vss inp inn out
* coupling: 4x4 um MIM (about 35 fF) against ~26 fF of gate: gain 0.58; the pin loads the
* ring by 13.7 fF and 214 kOhm at tt (bufdiv bench, qbuf_cin_ff and qbuf_rin_kohm; 9.2 fF in
* the first cut). A 5x5 MIM (gain 0.69, 110 kOhm bias, 7.9 ns) cut the edge sigma by another
* 10-15 % but the ring at tt, code 29, then no longer locked at 1.90 GHz (design failures note)
XCcp inp gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCcn inn gn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* vb = 1.8 * 286k / (229k + 286k) = 1.0 V: tail drain ~0.17 V at balance; 3.5 uA
XRt vdd vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRbb vb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
* gate bias ~82 kOhm each: with ~63 fF a 5 ns time constant (high-pass corner ~30 MHz, a
* phase lead of ~3 deg at 667 MHz, the same in every buffer). The coupling holds the
* differential charge left by the ring's start-up or a step for a few time constants and
* slices off centre meanwhile (the first cut, at 11 ns, was still settling 30 ns after start-up).
* The pin's loss conductance is ~k*Cc/tau (k the coupling gain): a 6x6 MIM at 5 ns stopped the
* free-running ring at fast, code 8, and at 2 ns one at tt, code 16 (design failures note)
XRgp vb gp vss sky130_fd_pr__res_xhigh_po w=0.35 l=12
XRgn vb gn vss sky130_fd_pr__res_xhigh_po w=0.35 l=12
* reference: (1.8 - 0.86 V) / 57 kOhm = 16 uA
XRb vdd nr vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
XMb nr nr vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: 4 x the reference by width, one device; at the balance point its drain sits below
* saturation, so the pair shares ~42 uA rather than 64; L 0.5 to match Mb
XMt ns nr vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: area 3 um2, one wide device each; 21 uA each, 3.5 uA/um at L 0.5 is gm/ID ~14
* (char/nfet_01v8.csv), gm ~0.3 mS; Cgg ~18 fF
XM1 nm gn ns vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 o1 gp ns vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror: strong inversion (7 uA/um at L 0.5, char/pfet_01v8.csv) so that its offset is
* divided by gm_n/gm_p ~2.5; W 3 L 0.5: its lag behind the direct side sets the R14 balance
XM3 nm nm vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 o1 nm vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* transimpedance: 23 kOhm feedback; the pair's +-42 uA would swing o2 by +-1 V around the
* trip point, so o2 clips near the rails and its edges are steep for the restore inverter
XRf o1 o2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=4
* TIA inverter: W 2/4, for trip matching against the restore inverter (sigma(Vth) of a
* 0.42/0.15 nfet is ~56 mV by the kit's W/L factors, of a 2/0.15 ~12 mV); it holds o1 closer
* to its trip, which also takes some Miller capacitance off the pin (W 1/2: 14.5 fF a pin)
XMi1n o2 o1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* restore inverter: W 1.5 for matching; pfet 3x the nfet puts its trip above the TIA's,
* which centres the duty cycle (bufdiv bench: 50.3 % tt, 51.0 % slow, 49.8 % fast)
XMi2n o3 o2 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi2p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58
* driver: 4/8 um, ~15 fF of gate: fan-out 6.7 into 100 fF, 3.3 from the restore stage; one
* wide device each, so its Vt spread is that of 4 um, not of one 1 um finger
XMi3n out o3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi3p out o3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
