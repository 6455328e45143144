* ilfd, behavioural: divide the differential injection by 3 (XSPICE counter); q is the
* same count on the other edge. Quadrature is not modelled: the loop needs only i/ib.
.subckt ilfd vdd vss iring c0 c1 c2 c3 c4 c5 injp injn i ib q qb
Riring iring vss 30k
Bd d vss V = 0.9 + 10 * v(injp, injn)
Ad [d] [dd] il_adc
Ai dd di il_div
Ainv dd ddn il_inv
Aq ddn dq il_div
Aout [di dq] [ip qp] il_dac
Bi i vss V = 0.9 + 0.25 * tanh(4 * (v(ip) - 0.9))
Bib ib vss V = 0.9 - 0.25 * tanh(4 * (v(ip) - 0.9))
Bq q vss V = 0.9 + 0.25 * tanh(4 * (v(qp) - 0.9))
Bqb qb vss V = 0.9 - 0.25 * tanh(4 * (v(qp) - 0.9))
.model il_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model il_inv d_inverter(rise_delay=1p fall_delay=1p)
.model il_div d_fdiv(div_factor=3 high_cycles=2 i_count=0 rise_delay=10p fall_delay=10p)
.model il_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)
.ends ilfd
