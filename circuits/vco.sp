* vco: 2.0 GHz LC oscillator of restrobe (1.95..2.05 GHz at every corner, 16 bands).
* NMOS cross-coupled pair at the bottom; PMOS tail (x90 mirror of the 50 uA that the bias
* block sinks from pin ivco) from vdd into the coil's centre tap ct, so the tank sits about a
* pair Vgs above vss.  Tank per side ~5.3 pF for 2.0 GHz with the 2.4 nH differential coil
* (circuits/coil.sp, outside this cell on la/lb/ct):
*   fixed differential MIM + cross pair + 4-slice MOS varactor (AC-coupled, ladder-biased)
*   + 4-bit binary MIM bank with differential nfet switches.
* vctrl (0.45..vdd-0.45 V) sits on the varactors' source/drain/p-well only: no DC current.  vctrl up
* -> varactor gates less inverted -> less C -> frequency up (K_vco > 0).
* b[3:0] binary, b3 the MSB; higher code = more capacitance = lower frequency.
* en high = on; en low pulls the tail's gate line to vdd (tail off).
* outp/outn are the tank nodes seen by the divider's injection: the same nets as la/lb through
* an estimated metal-3 strap (kit metal resistor model, 2 um x 20 um).
* Device sizes come from quick sweeps of the kit models at tt (nfet_01v8 W 10 L 0.15:
* gm/ID 10 at 20 uA/um, Vgs 0.82 V; pfet_01v8_lvt W 10 L 0.5: 50 uA at Vsg 0.7 V;
* MIM 2.0 fF/um2; nfet_01v8 W 5 L 0.5, bulk on S/D: gate C 4.8 -> 18.5 fF depletion to inversion).
.subckt vco vdd vss en ivco vctrl b0 b1 b2 b3 la lb ct outp outn

* --- tank nodes: outp/outn are la/lb through a short metal-3 strap
Rsp la outp sky130_fd_pr__res_generic_m3 w=2 l=20   $ 10 squares of met3, ~0.5 ohm: la to the divider tap
Rsn lb outn sky130_fd_pr__res_generic_m3 w=2 l=20   $ same strap on the other side
Cw_la la vss 10f        $ wire load: ~100 um of tank bus x 0.1 fF/um
Cw_lb lb vss 10f        $ wire load: ~100 um of tank bus x 0.1 fF/um

* --- tail: PMOS mirror of ivco (50 uA -> 4.5 mA), lvt for headroom
* L 0.5 for output resistance; unit W 6: 50 uA at Vsg ~0.78 V (lvt sweep), so ct (~0.63 V)
* leaves Vsd ~1.1 V against Vov ~0.3 V: saturated down to vdd 1.71 V.
XMref ivco ivco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ diode reference, 1 unit at 50 uA
XMtail ct ivco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=82   $ 82 units give 4.5 mA (x90 of ivco): the tail's Vsd ~1.15 V against the diode's ~0.8 V adds ~10 %
XMen ivco en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ en low: pulls the gate line to vdd against the 50 uA sink, tail off
Cw_ct ct vss 5f         $ wire load: ~50 um from tail to centre tap x 0.1 fF/um
Cw_ivco ivco vss 10f    $ wire load: ~100 um gate line across the 82-unit tail x 0.1 fF/um

* --- cross-coupled pair: gm/ID ~11 at 2.25 mA a side (19 uA/um; char/nfet_01v8.csv gives
* gm/ID 10 at 21 uA/um, L 0.15): gm 26.5 mS at tt, 20.6 mS at slow (ss, 100 C, 1.8 mA a side
* from the bias block's 3.6 mA).  Start-up margin gm / (2/R_p), R_p from each band's swing
* (R_p = pi V_diff / 2 I_tail, 270..370 ohm at tt, 220..370 at slow): 3.5 (code 15) to 5
* (code 0) at tt, 2.2 to 3.8 at slow -- under 3 at slow's highest codes, where the bank's
* switches (52 ohm a unit hot) load the tank most.
XM1 la lb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24   $ 120 um: gm/ID 11 at 19 uA/um, minimum L for least C on the tank
XM2 lb la vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24   $ matched to XM1

* --- fixed capacitance: one differential MIM (1.63 pF, 3.3 pF per side) sets the tank at the
* top of the range with every bank bit off
XCfix la lb sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4   $ 3.3 pF a side: ~2.22 GHz at code 0 and vctrl high (tt), 2.12 GHz at slow

* --- varactor: 4 slices a side, gate AC-coupled through MIM, S/D and bulk on vctrl (the
* slices sit in an isolated p-well in deep n-well at vdd: no body effect, so a slice inverts
* ~0.45 V below its tap at any vctrl, and every terminal pair is referred to vctrl, so a
* gate's peak of tap + swing stays under 1.95 V across the oxide).  With the bulk at vss
* the slices could not invert above vctrl ~1.1 V (design failures notes, "varactor bulk").
* Each slice's gate is biased from a ladder tap; the slices invert at vctrl spread over the
* window, so their sum tunes about linearly (K_vco near 50 MHz/V).  Slice: W 5 L 0.5 x11 =
* 67 -> 260 fF; Cc 0.6 pF keeps ~0.7 of it.  The gate's DC returns to its tap through Rb:
* with a large swing the slice's nonlinear C shifts the gate's mean until Rb restores it.
XCca1 la ga1 sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ 0.59 pF coupling, ~2.3x the slice's largest C
XCca2 la ga2 sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ as XCca1
XCca3 la ga3 sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ as XCca1
XCca4 la ga4 sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ as XCca1
XCcb1 lb gb1 sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ as XCca1
XCcb2 lb gb2 sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ as XCca1
XCcb3 lb gb3 sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ as XCca1
XCcb4 lb gb4 sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ as XCca1
XVa1 vctrl ga1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14   $ slice 1 (tap t1): 67 -> 260 fF, L 0.5: channel R small against 1/(wC) at 2 GHz
XVa2 vctrl ga2 vctrl vctrl sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14   $ slice 2 (tap t2)
XVa3 vctrl ga3 vctrl vctrl sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14   $ slice 3 (tap t3)
XVa4 vctrl ga4 vctrl vctrl sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14   $ slice 4 (tap vdd)
XVb1 vctrl gb1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14   $ mirror of XVa1
XVb2 vctrl gb2 vctrl vctrl sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14   $ mirror of XVa2
XVb3 vctrl gb3 vctrl vctrl sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14   $ mirror of XVa3
XVb4 vctrl gb4 vctrl vctrl sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14   $ mirror of XVa4
XRa1 t1 ga1 vss sky130_fd_pr__res_high_po w=0.35 l=4.2   $ 5 kOhm gate bias: settles the gate's DC in ~4 ns (R (Cc+Cv)); >10x R_p a side
XRa2 t2 ga2 vss sky130_fd_pr__res_high_po w=0.35 l=4.2   $ as XRa1
XRa3 t3 ga3 vss sky130_fd_pr__res_high_po w=0.35 l=4.2   $ as XRa1
XRa4 vdd ga4 vss sky130_fd_pr__res_high_po w=0.35 l=4.2   $ as XRa1
XRb1 t1 gb1 vss sky130_fd_pr__res_high_po w=0.35 l=4.2   $ as XRa1
XRb2 t2 gb2 vss sky130_fd_pr__res_high_po w=0.35 l=4.2   $ as XRa1
XRb3 t3 gb3 vss sky130_fd_pr__res_high_po w=0.35 l=4.2   $ as XRa1
XRb4 vdd gb4 vss sky130_fd_pr__res_high_po w=0.35 l=4.2   $ as XRa1
Cw_ga1 ga1 vss 2f   $ wire load: ~20 um x 0.1 fF/um
Cw_ga2 ga2 vss 2f   $ wire load: ~20 um x 0.1 fF/um
Cw_ga3 ga3 vss 2f   $ wire load: ~20 um x 0.1 fF/um
Cw_ga4 ga4 vss 2f   $ wire load: ~20 um x 0.1 fF/um
Cw_gb1 gb1 vss 2f   $ wire load: ~20 um x 0.1 fF/um
Cw_gb2 gb2 vss 2f   $ wire load: ~20 um x 0.1 fF/um
Cw_gb3 gb3 vss 2f   $ wire load: ~20 um x 0.1 fF/um
Cw_gb4 gb4 vss 2f   $ wire load: ~20 um x 0.1 fF/um

* --- bias ladder for the slices' gates: vdd to vss
* taps at 0.55, 0.70, 0.85 of vdd and vdd itself (0.99, 1.26, 1.53, 1.80 V at 1.8 V): a slice
* inverts about 0.45 V (its Vth, no body effect) below its tap, so the four spread their
* steps over the window.  A gate's peak (tap + its ~0.3 V swing) stays under 1.95 V above
* vctrl's lowest 0.45 V.  Ladder 20 kOhm (90 uA): the taps must hold still against the
* gates' rectified charge, which returns through Rb and the ladder (~10 ns).
XRl1 vss t1 vss sky130_fd_pr__res_high_po w=0.35 l=10.1   $ 11 kOhm: 0.55 vdd at t1
XRl2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=2.05   $ 3 kOhm: 0.15 vdd a step
XRl3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=2.05   $ 3 kOhm: 0.15 vdd a step
XRl4 t3 vdd vss sky130_fd_pr__res_high_po w=0.35 l=2.05   $ 3 kOhm: 0.15 vdd a step
Cw_t1 t1 vss 5f   $ wire load: ~50 um tap line x 0.1 fF/um
Cw_t2 t2 vss 5f   $ wire load: ~50 um tap line x 0.1 fF/um
Cw_t3 t3 vss 5f   $ wire load: ~50 um tap line x 0.1 fF/um

* --- bank: bit k = 2^k units a side of MIM 8.2 x 8.2 (139 fF), one differential nfet switch
* between the two plates' inner nodes (virtual ground), small pull-downs to set them at vss when
* on, and 260 kOhm to ct when off (inner nodes at the tank's DC, switch firmly off, junctions
* reverse-biased, no terminal above the tank's own peak).  Switch unit W 20 per MIM unit:
* 38 ohm across (19 a side; 52 at slow), Q ~30 at 2 GHz in series with 139 fF; off ~10 fF a
* side keeps ~0.9 of the step.
* bit 0: 1 unit(s)
XCbx0 la x0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=1   $ 1 x 139 fF step a side
XCby0 lb y0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=1   $ as XCbx0
XSw0 x0 b0 y0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4   $ 20 um: 38.0 ohm across, with the MIMs as the unit
XPx0 x0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pull-down: sets the inner node at vss when on (only the 2.4 uA of XRx0)
XPy0 y0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XPx0
XRx0 x0 ct vss sky130_fd_pr__res_xhigh_po w=0.35 l=35   $ 260 kOhm to ct: off-state bias at the tank's DC, 2.4 uA when on
XRy0 y0 ct vss sky130_fd_pr__res_xhigh_po w=0.35 l=35   $ as XRx0
Cw_x0 x0 vss 2f   $ wire load: ~20 um x 0.1 fF/um
Cw_y0 y0 vss 2f   $ wire load: ~20 um x 0.1 fF/um
* bit 1: 2 unit(s)
XCbx1 la x1 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=2   $ 2 x 139 fF step a side
XCby1 lb y1 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=2   $ as XCbx1
XSw1 x1 b1 y1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8   $ 40 um: 19.0 ohm across, with the MIMs as the unit
XPx1 x1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pull-down: sets the inner node at vss when on (only the 2.4 uA of XRx1)
XPy1 y1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XPx1
XRx1 x1 ct vss sky130_fd_pr__res_xhigh_po w=0.35 l=35   $ 260 kOhm to ct: off-state bias at the tank's DC, 2.4 uA when on
XRy1 y1 ct vss sky130_fd_pr__res_xhigh_po w=0.35 l=35   $ as XRx1
Cw_x1 x1 vss 4f   $ wire load: ~40 um x 0.1 fF/um
Cw_y1 y1 vss 4f   $ wire load: ~40 um x 0.1 fF/um
* bit 2: 4 unit(s)
XCbx2 la x2 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=4   $ 4 x 139 fF step a side
XCby2 lb y2 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=4   $ as XCbx2
XSw2 x2 b2 y2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16   $ 80 um: 9.5 ohm across, with the MIMs as the unit
XPx2 x2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pull-down: sets the inner node at vss when on (only the 2.4 uA of XRx2)
XPy2 y2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XPx2
XRx2 x2 ct vss sky130_fd_pr__res_xhigh_po w=0.35 l=35   $ 260 kOhm to ct: off-state bias at the tank's DC, 2.4 uA when on
XRy2 y2 ct vss sky130_fd_pr__res_xhigh_po w=0.35 l=35   $ as XRx2
Cw_x2 x2 vss 8f   $ wire load: ~80 um x 0.1 fF/um
Cw_y2 y2 vss 8f   $ wire load: ~80 um x 0.1 fF/um
* bit 3: 8 unit(s)
XCbx3 la x3 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=8   $ 8 x 139 fF step a side
XCby3 lb y3 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=8   $ as XCbx3
XSw3 x3 b3 y3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32   $ 160 um: 4.8 ohm across, with the MIMs as the unit
XPx3 x3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pull-down: sets the inner node at vss when on (only the 2.4 uA of XRx3)
XPy3 y3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XPx3
XRx3 x3 ct vss sky130_fd_pr__res_xhigh_po w=0.35 l=35   $ 260 kOhm to ct: off-state bias at the tank's DC, 2.4 uA when on
XRy3 y3 ct vss sky130_fd_pr__res_xhigh_po w=0.35 l=35   $ as XRx3
Cw_x3 x3 vss 16f   $ wire load: ~160 um x 0.1 fF/um
Cw_y3 y3 vss 16f   $ wire load: ~160 um x 0.1 fF/um
.ends vco
