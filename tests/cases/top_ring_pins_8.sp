*-------------------------------------------------------------------------------
* top_ring_pins_8.sp   a top with eight ring code pins, c0..c7
*-------------------------------------------------------------------------------
.subckt restrobe vdd vss ref bias_en vco_en preset div_rstb b0 b1 b2 b3
+ c0 c1 c2 c3 c4 c5 c6 c7 out_i out_ib out_q out_qb fb lks s0 s1 s2 sf0 sf1 sf2 ph0 ph1
.ends restrobe
