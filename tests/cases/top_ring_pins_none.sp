*-------------------------------------------------------------------------------
* top_ring_pins_none.sp   a netlist with no restrobe subcircuit
*-------------------------------------------------------------------------------
.subckt ilfd vdd vss iring c0 c1 c2 c3 c4 c5 c6 injp injn i ib q qb
.ends ilfd
