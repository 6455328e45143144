* restrobe: the top. It wires the listed blocks (circuits/NAME.sp, supplied by signoff or
* included by a bench before this file); it holds no devices of its own but wire loads.
*
*  ref -> pfd -> cp -> lpf -> vctrl -> vco (+ coil) -> outp/outn -> ilfd (/3, i ib q qb)
*  i/ib -> qbuf -> div5 (/5) -> fb -> pfd;   (i, ib), (q, qb) -> two output qbufs -> out_*
*
* Control inputs (from the logic, which is not part of this netlist yet):
*   bias_en, vco_en, preset, div_rstb, band b3..b0, ring code c6..c0.
* Status outputs: fb (div5 output, the logic's fb_clk), s2..s0 (div5 state), lks.
.subckt restrobe vdd vss ref bias_en vco_en preset div_rstb b0 b1 b2 b3
+ c0 c1 c2 c3 c4 c5 c6 out_i out_ib out_q out_qb fb lks s0 s1 s2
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
.ends restrobe
