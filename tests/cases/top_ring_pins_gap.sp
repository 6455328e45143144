*-------------------------------------------------------------------------------
* top_ring_pins_gap.sp   a garbled top: ring code pins c0 c1 c3
*-------------------------------------------------------------------------------
.subckt restrobe vdd vss ref b0 b1 b2 b3
+ c0 c1 c3 out_i out_ib out_q out_qb fb
.ends restrobe
