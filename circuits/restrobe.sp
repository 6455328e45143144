* restrobe: the top. It wires the listed blocks (circuits/NAME.sp, supplied by signoff or
* included by a bench before this file); it holds no devices of its own but wire loads.
*
*  ref -> pfd -> cp -> lpf -> vctrl -> vco (+ coil) -> outp/outn -> ilfd (/3, i ib q qb)
*  i/ib -> qbuf -> div5 (/5) -> fb -> pfd;   (i, ib), (q, qb) -> two output qbufs -> out_*
*
* Control inputs (from the logic, which is not part of this netlist yet):
*   bias_en, vco_en, preset, div_rstb, band b3..b0, ring code c6..c0.
* Status outputs: fb (div5 output, the logic's fb_clk), s2..s0 (div5 state), sf2..sf0 (the
* state taken as Q falls, qcap), lks, ph0 and ph1 (the ring's I and Q for the logic's
* quarter-cycle counts, design review R27, R33).
.subckt restrobe vdd vss ref bias_en vco_en preset div_rstb b0 b1 b2 b3
+ c0 c1 c2 c3 c4 c5 c6 out_i out_ib out_q out_qb fb lks s0 s1 s2 sf0 sf1 sf2 ph0 ph1
Xbias vdd vss bias_en icp iring ivco vmid bias
Xpfd vdd vss ref fb up upb dn dnb lks pfd
Xcp vdd vss up upb dn dnb icp vcp cp
Xlpf vdd vss vcp vctrl preset vmid lpf
Xvco vdd vss vco_en ivco vctrl b0 b1 b2 b3 la lb ct outp outn vco
Xcoil la lb ct vss coil
Xilfd vdd vss iring c0 c1 c2 c3 c4 c5 c6 outp outn i ib q qb ilfd
* four output phases, a buffer a ring pair; each drives 100 fF outside this netlist
Xqi vdd vss i ib out_i out_ib qbuf
Xqq vdd vss q qb out_q out_qb qbuf
* a second buffer on (i, ib) clocks div5; a dummy on (q, qb) so every ring node sees the
* same two slicer inputs
Xqd vdd vss i ib clk5 clk5b qbuf
Xqx vdd vss q qb dum5 dum5b qbuf
Xdiv5 vdd vss clk5 div_rstb fb s0 s1 s2 div5
* div5's state taken as Q falls, on the dummy slice's complement, beside div5: the logic reads
* it while I is high (design review R33)
Xqcap vdd vss dum5b s0 s1 s2 sf0 sf1 sf2 qcap
*---- ring phases to the logic: ph0 from i, ph1 from q ------------------------------------
* Each from its fifth-tap slice (clk5 is i's, dum5 q's: matched qbufs on matched loads), so
* no ring node carries a third slicer and I and Q reach the logic through the same path.
* div5 steps on clk5 a clock-to-state delay (0.1-0.2 ns) after ph0 leaves this pair (about
* 50 ps): ph0 rises before the state moves, as the logic's counter needs (rtl/ring_meter.sv).
* A hand pair as the reference's receiver, not a kit cell: W 1/2 um on the slice (1.5 fF
* beside div5's clock gates), then W 2/4 um into the logic's pin and its wire (~6 fF, an
* edge of ~40 ps), L 0.15 for speed; the same pair on dum5 keeps the two slices' loads equal.
XMph0a ph0m clk5 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small on the slice
XMph0b ph0m clk5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Wp = 2 Wn, trip near vdd/2
XMph0c ph0 ph0m vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ FO2 into the pin and wire
XMph0d ph0 ph0m vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ Wp = 2 Wn
XMph1a ph1m dum5 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XMph0a
XMph1b ph1m dum5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XMph0b
XMph1c ph1 ph1m vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XMph0c
XMph1d ph1 ph1m vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to XMph0d
* wire loads, estimated at 0.1 fF/um (removed once drawn): the tank taps 80 um to the
* divider; the dummy's outputs as div5's clk. The ring nodes run 20 um to their two slicers,
* beside the ring core (divider floorplan, 0.26 fF/um)
Cw_i i vss 5f
Cw_ib ib vss 5f
Cw_q q vss 5f
Cw_qb qb vss 5f
Cw_outp outp vss 8f
Cw_outn outn vss 8f
Cw_clk5 clk5 vss 4f
Cw_dum5 dum5 vss 4f
Cw_clk5b clk5b vss 4f
Cw_dum5b dum5b vss 4f
Cw_vctrl vctrl vss 10f
Cw_icp icp vss 10f
Cw_iring iring vss 10f
Cw_ivco ivco vss 10f
Cw_vmid vmid vss 10f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_fb fb vss 5f
Cw_ph0m ph0m vss 1f
Cw_ph1m ph1m vss 1f
* the logic's pin (about 2 fF) and 40 um of wire to it
Cw_ph0 ph0 vss 6f
Cw_ph1 ph1 vss 6f
Cw_sf0 sf0 vss 6f
Cw_sf1 sf1 vss 6f
Cw_sf2 sf2 vss 6f
.ends restrobe
