* pfd: rising-edge tri-state phase-frequency detector of restrobe (architecture, section 2;
* design review R7).
* Two kit reset flip-flops (sky130_fd_sc_hd__dfrtp_1, D tied high by a tie cell) clocked by ref
* and fb.  The kit's flop resets on RESET_B low, so NAND(qu, qd) -> ~190 ps delay -> RESET_B:
* both outputs stay high together for ~0.45 ns in lock (no dead zone), then both reset.
* up is high while ref leads fb, dn while fb leads ref.
* Outputs: each flop drives a true path (an always-on transmission gate standing in for an
* inverter's delay, then two inverters) and a complement path (three inverters), so up/upb and
* dn/dnb are complements from one flop; up and dn paths are identical, and the pump gives the
* four outputs equal gate loads.  Skew at tt (scratch run, pfd + cp + lpf, dt = 0): the
* complement leads the true output by ~34 ps at a pulse's start and lags it by ~17 ps at its
* end (the gate is slower than an inverter); a first cut.
* lks (loop out of phase): qu sampled ~1.4 ns after ref's rising edge, OR qd sampled the same
* delay after fb's rising edge; in lock both pulses have ended by then, so lks = 0; a phase
* error of more than ~0.5 ns either way gives lks = 1.
* Cell delays from quick runs of the kit cells at tt into 5 fF (rising): clkdlybuf4s25_1
* 193 ps, clkdlybuf4s50_1 404 ps, clkdlybuf4s15_1 136 ps; inverter figures char/inverter_delay.csv.
.subckt pfd vdd vss ref fb up upb dn dnb lks
XTIE vss vss vdd vdd one zero sky130_fd_sc_hd__conb_1   $ tie cell: D of both flops high, gates of the transmission gates
XFu ref one rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1   $ up flop, clocked by ref
XFd fb one rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1   $ dn flop, clocked by fb
XNr qu qd vss vss vdd vdd rn sky130_fd_sc_hd__nand2_1   $ both high -> rn low
XDr rn vss vss vdd vdd rstb sky130_fd_sc_hd__clkdlybuf4s25_1   $ reset delay ~190 ps (150-250 ps asked, design review R7)

* --- up / upb.  Hand-sized inverters with Wp = 2 Wn, whose rising and falling delays agree
* (char/inverter_delay.csv: tphl 69, tplh 74 ps at FO4), so that the complement path's three
* stages and the true path's gate and two stages keep their skew at both ends of a pulse.
XMTnu qu one t1u vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ always-on transmission gate, 2x the first inverter's NMOS: stands in for the complement path's first stage
XMTpu qu zero t1u vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ PMOS half of the gate, equal to the NMOS half
XMIt1un t2u t1u vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ true path stage 2: the char table's inverter (0.84/1.68)
XMIt1up t2u t1u vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ Wp = 2 Wn: equal rise and fall
XMIt2un up t2u vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62   $ 3x: drives ~60 fF (a 16 um lvt PMOS gate and a 4 um NMOS gate in the pump), FO ~8
XMIt2up up t2u vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.46 as=1.46 pd=10.7 ps=10.7   $ Wp = 2 Wn
XMIc0un c1u qu vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ complement path stage 1, as the true path's stage 2
XMIc0up c1u qu vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ Wp = 2 Wn
XMIc1un c2u c1u vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ complement path stage 2
XMIc1up c2u c1u vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ Wp = 2 Wn
XMIc2un upb c2u vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62   $ 3x: as the true path's driver
XMIc2up upb c2u vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.46 as=1.46 pd=10.7 ps=10.7   $ Wp = 2 Wn

* --- dn / dnb: the same
XMTnd qd one t1d vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ as the gate of the up side
XMTpd qd zero t1d vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ as the gate of the up side
XMIt1dn t2d t1d vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the stage of the up side
XMIt1dp t2d t1d vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ as the stage of the up side
XMIt2dn dn t2d vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62   $ as the driver of the up side
XMIt2dp dn t2d vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.46 as=1.46 pd=10.7 ps=10.7   $ as the driver of the up side
XMIc0dn c1d qd vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the stage of the up side
XMIc0dp c1d qd vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ as the stage of the up side
XMIc1dn c2d c1d vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the stage of the up side
XMIc1dp c2d c1d vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ as the stage of the up side
XMIc2dn dnb c2d vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62   $ as the driver of the up side
XMIc2dp dnb c2d vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.46 as=1.46 pd=10.7 ps=10.7   $ as the driver of the up side

* --- lks: sample qu and qd ~1.4 ns after their own clock edges ---------------------------
* In lock qu is high from ~0.35 ns to ~0.85 ns after ref's edge (clock-to-Q, then the reset);
* a sample at ~0.95 ns caught its tail (setup), so the delay is ~1.4 ns: lks = 1 for a phase
* error of more than ~0.5 ns either way.
XDl1 ref vss vss vdd vdd lr1 sky130_fd_sc_hd__clkdlybuf4s50_1   $ 0.40 ns
XDl2 lr1 vss vss vdd vdd lr2 sky130_fd_sc_hd__clkdlybuf4s50_1   $ 0.40 ns
XDl3 lr2 vss vss vdd vdd lr3 sky130_fd_sc_hd__clkdlybuf4s50_1   $ 0.40 ns
XDl4 lr3 vss vss vdd vdd lr4 sky130_fd_sc_hd__clkdlybuf4s25_1   $ 0.19 ns: ~1.4 ns in all
XDf1 fb vss vss vdd vdd lf1 sky130_fd_sc_hd__clkdlybuf4s50_1   $ as XDl1
XDf2 lf1 vss vss vdd vdd lf2 sky130_fd_sc_hd__clkdlybuf4s50_1   $ as XDl2
XDf3 lf2 vss vss vdd vdd lf3 sky130_fd_sc_hd__clkdlybuf4s50_1   $ as XDl3
XDf4 lf3 vss vss vdd vdd lf4 sky130_fd_sc_hd__clkdlybuf4s25_1   $ as XDl4
XSu lr4 qu vss vss vdd vdd su sky130_fd_sc_hd__dfxtp_1   $ up still high after the delay: ref leads by more than the delay less the pulse
XSd lf4 qd vss vss vdd vdd sd sky130_fd_sc_hd__dfxtp_1   $ dn still high after the delay: fb leads
XOl su sd vss vss vdd vdd lks sky130_fd_sc_hd__or2_1   $ either side out of phase

* wire loads, estimated at 0.1 fF/um
Cw_one one vss 2f      $ 20 um
Cw_zero zero vss 1f    $ 10 um
Cw_rn rn vss 1f        $ 10 um
Cw_rstb rstb vss 3f    $ 30 um to both flops
Cw_qu qu vss 3f        $ 30 um: NAND, both paths, sampler
Cw_qd qd vss 3f        $ as qu
Cw_t1u t1u vss 1f      $ 10 um
Cw_t2u t2u vss 1f      $ 10 um
Cw_c1u c1u vss 1f      $ 10 um
Cw_c2u c2u vss 1f      $ 10 um
Cw_t1d t1d vss 1f      $ 10 um
Cw_t2d t2d vss 1f      $ 10 um
Cw_c1d c1d vss 1f      $ 10 um
Cw_c2d c2d vss 1f      $ 10 um
Cw_lr1 lr1 vss 1f      $ 10 um
Cw_lr2 lr2 vss 1f      $ 10 um
Cw_lr3 lr3 vss 1f      $ 10 um
Cw_lr4 lr4 vss 1f      $ 10 um
Cw_lf1 lf1 vss 1f      $ 10 um
Cw_lf2 lf2 vss 1f      $ 10 um
Cw_lf3 lf3 vss 1f      $ 10 um
Cw_lf4 lf4 vss 1f      $ 10 um
Cw_su su vss 1f        $ 10 um
Cw_sd sd vss 1f        $ 10 um
.ends pfd
