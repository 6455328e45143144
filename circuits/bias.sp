* bias: reference currents and the mid-supply voltage of restrobe (architecture, section 2;
* design review R3).
*
*  icp: a bandgap core of the kit's pnp (pnp_05v5_W0p68L0p68, 1 : 8) whose OTA2 holds VBE
*  across R2 and ddVBE across R0, both res_xhigh_po of the filter's R1 width (w 1.41): its
*  units carry I_bg = V_bg / R2, so I_cp * R1 = 10 * 3 * I_bg * R1 = 30 (R1/R2) V_bg is a
*  bandgap voltage times a resistor ratio, with no part of vdd (design review R3).  Its gate
*  line pgb is copied through an RC filter (pgbf) by 3 cascoded units of 5 uA:
*    icp   SOURCES 15 uA into the pump's NMOS diode (x10 there: I_cp = 150 uA)
*  iring and ivco stay on the master of the first loop: vref = vdd * 0.567 (1.02 V at 1.8 V)
*  from a res_xhigh_po string; OTA1 forces it across three R_b in series (each res_xhigh_po of
*  R1's width, w 1.41, l 11.48, 17 kOhm), so the master carries V_ref/(3 R_b) = 20 uA, a fraction of vdd
*  over a resistor, as the ring's trim and the VCO's tail were sized on.  Its gate line pg is
*  copied through an RC filter (pgf) by cascoded PMOS units of 5 uA:
*    iring 5 units: SOURCES 25 uA into the divider's NMOS diode
*    ivco  2 units into an NMOS diode, x5 out: SINKS 50 uA from the VCO's PMOS diode
*  vmid: vdd/2 from the same string, buffered by a two-stage amplifier with a CMOS output
*  (class AB: 23 uA quiescent, over 400 uA either way); Miller compensated with a nulling
*  resistor, stable from no load to the filter's preset gates (~1 kOhm) into C1 (checked at
*  60 pF; C1 is now 53.75 pF).
*  Start-up: OTA1's tail comes from a resistor-fed diode, not from the loop it closes, so the
*  loop has no zero-current state; a kicker pulls the master's gate line down until the
*  master carries ~45 % of its current, so the line's ~9 pF need not slew on OTA1's 5 uA;
*  the bandgap core has its own kicker (see there).
*  While en rises a pulse (byp, ~0.5 us) shorts the three output filters and boosts the vmid
*  amplifier's tail; then the filters' resistors return.
*  en low: the string, the amplifier bias and every gate line are cut (pg, pgf, pgb, pgbf to vdd; nv,
*  nvf to vss); no current flows in any output; vmid is pulled to vss by its output NMOS.
* Sizes from char/pfet_01v8.csv, char/nfet_01v8.csv (L 0.5) and quick sweeps of the kit at
* tt for L 1 and 2 and the lvt devices (pfet_01v8 W 10 L 2: 0.56 uA/um at Vsg 1.2 V, gm/ID
* 10; pfet_01v8_lvt L 1: 1.6 uA/um at Vsg 0.7 V; nfet_01v8 L 1: 1.1 uA/um at Vgs 0.65 V,
* gm/ID 17).  Loop checks (loop broken at an amplifier's input with the DC point held,
* scratch AC runs): see the comments at OTA1 and at the vmid amplifier.
* Kit note: res_xhigh_po's model has a second DC solution far outside its range (its
* resistance falls to zero near 80 V); a node joined only by such resistors can land there in
* ngspice's operating point: the filters and the delay are single resistors, and the nodes
* between the three R_b carry a junction (XMj1, XMj2) that keeps them within a diode of vss.
.subckt bias vdd vss en icp iring ivco vmid

* --- enable and the start-up pulse ------------------------------------------------------
* enb = not en; ende = en through Rd*Cd (~0.75 us); byp = en and not ende (the bypass pulse)
XMe1n enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum: drives a few gates
XMe1p enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x the NMOS for a mid trip point
XRd en ende vss sky130_fd_pr__res_xhigh_po w=0.35 l=101.73   $ 750 kOhm (7375 ohm/um at w 0.35) with Cd: a pulse of ~0.5 us
XCd ende vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1.0 pF
XMer ende enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ empties Cd while en is low, so each rise of en gives a full pulse
XMd1n d1 ende vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long L: limits the crowbar current on the slow ramp
XMd1p d1 ende vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ long L, as above
XMd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ squares up the delayed edge
XMd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as above
* byp = nor(enb, d2)
XMb1p nb1 enb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ NOR pull-up, two in series: 2x width
XMb2p byp d2 nb1 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ as above
XMb1n byp enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
XMb2n byp d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
XMb3n bypb byp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ bypb for the bypass switches' dummies
XMb3p bypb byp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as above

* --- resistor string: vref 0.567 vdd, vh 1/2 vdd, vcas 0.4 vdd (200 kOhm, 9 uA) ---------------
* res_xhigh_po w 1.41 throughout, R_b's width (one width, so the ratio holds over corners):
* 1477 ohm per um of (l - 0.059) plus 2 x 68 ohm of heads.  200 kOhm, not more: the string
* with the cascode gates on vcas and vh must settle inside the start-up pulse.
XMst st enb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ en switch: ~0.3 kOhm on
XRs1 st vref vss sky130_fd_pr__res_xhigh_po w=1.41 l=58.42   $ 86.4 kOhm: 0.3 kOhm short of 86.7 for the en switch XMst, so vref is 0.567 vdd
XRs2 vref vh vss sky130_fd_pr__res_xhigh_po w=1.41 l=8.99   $ 13.3 kOhm: vref = 0.567 vdd = 1.02 V
XRs3 vh vcas vss sky130_fd_pr__res_xhigh_po w=1.41 l=13.51   $ 20 kOhm: vh = vdd/2
XRs4 vcas vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=54.13   $ 80 kOhm: vcas = 0.4 vdd
* --- amplifier bias: resistor-fed lvt diode, 5 uA at tt --------------------------------------
XMab pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1.25 uA/um, Vsg ~0.7 V
XRab pb nab vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.5   $ ~218 kOhm: (1.8 - 0.7) V / 5 uA
XMabs nab en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ en switch, ~1 kOhm: small against Rab
XMabc nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy, 5 uA into the NMOS diode
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ NMOS diode 5 uA for OTA1's and the vmid amplifier's tails

* --- OTA1 and the master branch: V_ref across three R_b (iring, ivco) -----------------------
* NMOS-input (vref 1.02 V), PMOS mirror load at the master units' current density, so the
* load's balanced level is the master's own gate voltage at every corner and OTA1 needs no
* systematic offset to hold pg there.  X (top of the R_b string) on the diode side, the
* non-inverting input: X up -> pg up -> less current.  Cc1 with pg's gates sets the dominant
* pole.  Loop gain 59 dB, unity gain at 12.7 MHz, phase margin 69 deg, gain margin 21 dB at
* tt (slow 7.5 MHz 75 deg, fast 19.9 MHz 64 deg): scratch AC runs, loop broken at XM1's gate
* by 1e12 ohm and 1 F, the bias bench's loads, the model headers of the bias bench's corners.
XMt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail 5 uA, mirror of XMnb
XM1 a1 x t1 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 2.6 uA, gm 55 uS (gm/ID 21, op, tt); 8 um2 for offset ~2 mV (0.2 % of 1.02 V)
XM2 pg vref t1 vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to XM1
XM3 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2.5 uA in W 4 L 2, the master unit's 0.63 uA/um: a1 - pg 11 mV (op, tt), 27 mV at ss -20 C; X - vref 0.1 to 0.4 mV
XM4 pg a1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to XM3
XCc1 pg vdd sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6   $ 6.0 pF: dominant pole; 2 pF left 39 deg at fast (the three R_b put X's pole near 20 MHz)
XMpgu pg en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ en low: master off
XMp0 cx pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ master, 4 units of 5 uA: 0.63 uA/um, gm/ID ~9.5, 16 um2 a unit for matching
XMc0 x vcas cx vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode: holds the unit's Vsd at ~0.5 V like the outputs'
* start-up: while the master carries less than ~45 % of its current, a kicker pulls pg down
* (~200 uA); XMsp, half a unit on pg (unfiltered, so it sees at once), senses the current
* against a 1.1 uA sink from the amplifier bias and ends the kick; OTA1 then settles the rest
XMsp skn pg vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ sense: half a unit, 2.5 uA at full current
XMsk skn nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ 1.1 uA sink (op, tt): skn rises once the master passes ~45 %; 2.3x margin at full current
XMskd skn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ en low: skn low (the kicker is held off by XMk2)
XMsin sk skn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum inverter
XMsip sk skn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as above
XMk1 pg sk k1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ kicker, ~200 uA (char/nfet_01v8.csv L 0.5, Vgs 1.8 V): slews pg's ~9 pF by 1 V in ~45 ns
XMk2 k1 en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ en gate of the kicker
XRb1 x xb1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=11.48   $ R_b: res_xhigh_po of the filter's R1 width, 17.0 kOhm; three in series
XRb2 xb1 xb2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=11.48   $ R_b, second
XRb3 xb2 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=11.48   $ R_b, third: 1.02 V / 51 kOhm = 20 uA
XMj1 xb1 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ off; its drain junction keeps xb1 within a diode of vss (see the kit note)
XMj2 xb2 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ as XMj1, for xb2
XMxd x enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ en low: X to vss; its junction also keeps X within a diode of vss

* --- output filter on the PMOS gate line, bypassed while byp ---------------------------------
XRf pg pgf vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.83   $ 500 kOhm with Cf and 1.1 pF of gates, ~150 kHz
* bypass: an NMOS alone (the line sits at ~0.6 V, where a PMOS half would be off); a half-size
* dummy on the filtered side takes back the channel charge the switch leaves there at turn-off
XMfn pg byp pgf vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ bypass switch, ~4 kOhm on: 10 ns with the line's 2.1 pF
XMfd pgf bypb pgf vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ dummy, half the switch
XCf pgf vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1.0 pF to vdd: the gate-source voltage is what is held
XMpfu pgf en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ en low: outputs off; long L: at W 1 L 0.15 its off-leakage (18 nA, ff 100 C) lifted pgf 8 mV through Rf, -6 % on every output

* --- outputs (PMOS units of 5 uA, cascoded at vcas) -----------------------------------------
XMpr cr pgf vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ iring: 5 units, 25 uA
XMcr iring vcas cr vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode
XMpv cv pgf vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ ivco path: 2 units, 10 uA
XMcv nv vcas cv vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode
* NMOS side: a low-voltage cascode mirror (cascodes at vh = vdd/2): XMnv's gate is the top of its
* cascode, so XMnv and the sink XMvo both sit at Vds ~0.2 V, and the sink's output resistance
* is gm*ro times its own: the VCO's diode moves with vdd and the 50 uA stays put
XMnc nv vh ns vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode, 1.25 uA/um: Vgs ~0.7 V, so ns ~0.2 V
XMnv ns nv vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ mirror input, 10 uA: 1.25 uA/um, gm/ID ~16, Vdsat ~0.12 V against Vds 0.2 V
XMnvd nv enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ en low: gate line to vss
XRn nv nvf vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.83   $ 500 kOhm with Cn and the sink's gate, ~200 kHz
XMnn nv byp nvf vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ bypass switch, as XMfn
XMnd nvf bypb nvf vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ dummy, half the switch
XCn nvf vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1.0 pF
XMnfd nvf enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ en low: filtered line to vss
XMvo ivs nvf vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ ivco sink: 5 x XMnv, 50 uA
XMvc ivco vh ivs vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ its cascode, 5 x XMnc: ivco within 1 % from 0.23 V to vdd (tt)

* --- bandgap core for icp: VBE across R2, ddVBE across R0 ------------------------------------
* Two cascoded units of 5 uA on the gate line pgb.  Branch A: Q1 with R2 beside it; branch B:
* R0 and eight Q1-size devices with R2 beside them.  OTA2 holds ea = eb, so each unit carries
* I_bg = VBE1/R2 + VT ln(8)/R0, and icp = 3 I_bg.  R2 and R0 are res_xhigh_po of R1's width:
* I_cp * R1 = 30 (R1/R2) (VBE1 + (R2/R0) VT ln 8), a bandgap voltage times a resistor ratio,
* with nothing of vdd in it.  R2/R0 sets the flat point over -20..100 C.
XMg1 cga pgb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ unit, branch A
XMg2 cgb pgb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ unit, branch B
XMh1 ea vcas cga vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode, as the outputs'
XMh2 eb vcas cgb vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode
XQ1 vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68   $ one unit: centre of a 3 x 3 array
XQ2a vss vss ve2 sky130_fd_pr__pnp_05v5_W0p68L0p68   $ eight units around it: ln 8 of VT
XQ2b vss vss ve2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2c vss vss ve2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d vss vss ve2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2e vss vss ve2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2f vss vss ve2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2g vss vss ve2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h vss vss ve2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XR0 eb ve2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=20.33   $ R0 30.0 kOhm: R2/R0 = 8.1 puts the flat point near 40 C (VT ln 8 = 54 mV at 27 C)
XR2a ea vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=165.9   $ R2 245 kOhm: I_bg = 5.0 uA at tt (3.1 uA in R2, 1.9 uA in the pnp)
XR2b eb vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=165.9   $ R2, branch B
* OTA2: lvt NMOS pair (ea sits at 0.64..0.83 V), PMOS mirror load at the units' density, as
* OTA1; eb on the diode side: eb up -> pgb up -> less current.  Loop gain 37-39 dB, unity gain
* 2.2-6.3 MHz, phase margin 82-87 deg, gain margin 30 dB or more at tt, slow, fast and the
* crossings of temperature (scratch AC runs, loop broken at pgb by 1e9 H and 1 F)
XMt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail 5 uA, mirror of XMnb
XMg3 a2 eb t2 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ input, 8 um2 for offset
XMg4 pgb ea t2 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to XMg3
XMg5 a2 a2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2.5 uA in W 4 L 2: the units' density, so no systematic offset
XMg6 pgb a2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to XMg5
XCc3 pgb vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2.0 pF: dominant pole
XMgu pgb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ en low: core off
* start-up: with pgb at vdd no current flows, and below ea ~0.4 V OTA2's pair has no tail
* headroom, so a state with the pnps off and ea = eb = I R2 can hold; a kicker pulls pgb down
* while ea is below the sense device's threshold (an lvt NMOS like OTA2's pair): off above
* ea 0.45..0.53 V over the corners and -20..100 C (scratch dc sweeps), against the op's least
* ea of 0.64 V (100 C); then OTA2 takes over
XMsw sqn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ pull-up ~0.5 uA, copy of the amplifier bias
XMsv sqn ea vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sense: pulls sqn down once ea passes its threshold
XMsqd sqn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ en low: sqn low
XMsqn sq sqn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum inverter
XMsqp sq sqn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as above
XMsrn sr sq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ second inverter: sr high while ea is low
XMsrp sr sq vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as above
XMq1 pgb sr q1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ kicker, ~200 uA, as XMk1
XMq2 q1 en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ en gate of the kicker
* filter on pgb, bypassed while byp, as pg's
XRfb pgb pgbf vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.83   $ 500 kOhm, as XRf
XMfbn pgb byp pgbf vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ bypass switch
XMfbd pgbf bypb pgbf vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ dummy, half the switch
XCfb pgbf vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1.0 pF to vdd
XMpbu pgbf en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ en low: icp off; long L as XMpfu
XMpi ci pgbf vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ icp: 3 units, 3 I_bg = 15 uA: I_cp 150 uA centres the loop's bandwidth (design review R19)
XMci icp vcas ci vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode, as the other outputs'

* --- vmid amplifier: vh buffered ------------------------------------------------------------
* Stage 1: lvt NMOS pair (input 0.9 V leaves the tail ~0.3 V), PMOS mirror; vmid on the diode
* side (non-inverting, since the output stage inverts).  Stage 2: CMOS inverter, class AB:
* 23 uA quiescent; vmid moves < 10 mV from 440 uA sourced to 640 uA sunk (op and dc, tt).
* Loop gain 63 dB; unity gain 1.5 MHz, phase margin 95 deg with preset low; 1.1 MHz, 84 deg
* with preset high (~1 kOhm into 60 pF, the first C1; C1 is now 53.75 pF); worst over tt, slow, fast: 79 deg (fast, preset high).
* Same scratch AC runs as OTA1's, loop broken at XMa1's gate.
XMat at nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ tail 2.3 uA: half of the amplifier-bias diode XMnb
XMatb atb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ start-up boost: +16 uA while byp (slews vmid through Cc2 at ~9 V/us)
XMats at byp atb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ boost switch
XMa1 b1 vmid at vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1.2 uA, gm 19 uS: low gm for a low unity-gain frequency
XMa2 va vh at vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XMa1
XMa3 b1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 uA/um: Vsg ~1.1 V puts va near the inverter's trip point
XMa4 va b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to XMa3
XMau va en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ en low: output NMOS on, vmid to vss
XMop vmid va vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.5 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ sources 250 uA at Vsg 1.35 V (char/pfet_01v8.csv L 0.5)
XMon vmid va vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ sinks 250 uA at Vgs 1.2 V (char/nfet_01v8.csv L 0.5)
XRz va nz vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.2   $ nulling resistor ~9 kOhm, puts the Miller zero past the unity-gain frequency
XCc2 nz vmid sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2.0 pF Miller
XCm vmid vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2.0 pF local load: holds the output pole at no load

* --- wire loads, estimated at 0.1 fF/um ------------------------------------------------------
Cw_enb enb vss 3f    $ ~30 um to the switches
Cw_ende ende vss 1f   $ ~10 um
Cw_d1 d1 vss 1f   $ ~10 um
Cw_d2 d2 vss 1f   $ ~10 um
Cw_nb1 nb1 vss 0.5f   $ ~5 um
Cw_byp byp vss 4f    $ ~40 um to three bypass gates
Cw_bypb bypb vss 4f   $ ~40 um
Cw_st st vss 1f   $ ~10 um
Cw_vh vh vss 5f   $ ~50 um to the vmid amplifier and the NMOS cascodes
Cw_vcas vcas vss 10f   $ ~100 um along 15 cascode units
Cw_vref vref vss 2f   $ ~20 um to OTA1
Cw_pb pb vss 2f   $ ~20 um
Cw_nab nab vss 0.5f   $ ~5 um
Cw_t1 t1 vss 1f   $ ~10 um
Cw_skn skn vss 1f   $ ~10 um
Cw_sk sk vss 1f   $ ~10 um
Cw_k1 k1 vss 0.5f   $ ~5 um
Cw_a1 a1 vss 1f   $ ~10 um
Cw_pg pg vss 5f   $ ~50 um: master and filter
Cw_cx cx vss 2f   $ ~20 um
Cw_x x vss 3f   $ ~30 um: R_b and OTA1's input
Cw_xb1 xb1 vss 1f   $ ~10 um
Cw_xb2 xb2 vss 1f   $ ~10 um
Cw_pgf pgf vss 10f   $ ~100 um along 11 output units
Cw_ci ci vss 2f   $ ~20 um
Cw_cr cr vss 2f   $ ~20 um
Cw_cv cv vss 1f   $ ~10 um
Cw_nv nv vss 2f   $ ~20 um
Cw_ns ns vss 1f   $ ~10 um
Cw_ivs ivs vss 2f   $ ~20 um
Cw_nvf nvf vss 5f   $ ~50 um: sink and the vmid tail
Cw_at at vss 1f   $ ~10 um
Cw_atb atb vss 0.5f   $ ~5 um
Cw_nb nb vss 1f   $ ~10 um
Cw_b1 b1 vss 1f   $ ~10 um
Cw_va va vss 3f   $ ~30 um to the output pair
Cw_nz nz vss 1f   $ ~10 um
Cw_pgb pgb vss 5f   $ ~50 um: core units, sense, filter
Cw_pgbf pgbf vss 3f   $ ~30 um along 3 icp units
Cw_cga cga vss 1f   $ ~10 um
Cw_cgb cgb vss 1f   $ ~10 um
Cw_ea ea vss 4f   $ ~40 um: pnp array, R2, OTA2, sense
Cw_eb eb vss 4f   $ ~40 um
Cw_ve2 ve2 vss 3f   $ ~30 um around the pnp array
Cw_t2 t2 vss 1f   $ ~10 um
Cw_a2 a2 vss 1f   $ ~10 um
Cw_sqn sqn vss 1f   $ ~10 um
Cw_sq sq vss 0.5f   $ ~5 um
Cw_sr sr vss 0.5f   $ ~5 um
Cw_q1 q1 vss 0.5f   $ ~5 um
.ends bias
