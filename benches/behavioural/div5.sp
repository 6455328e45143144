* div5, behavioural: XSPICE divide-by-5, counting only while rstb is high.
.subckt div5 vdd vss clk rstb out s0 s1 s2
Ac [clk rstb] [dc dr] d5_adc
Ag [dc dr] dg d5_and
Av dg dq d5_div
Ao [dq] [out] d5_dac
Rs0 s0 vss 10k
Rs1 s1 vss 10k
Rs2 s2 vss 10k
.model d5_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model d5_and d_and(rise_delay=1p fall_delay=1p)
.model d5_div d_fdiv(div_factor=5 high_cycles=2 i_count=0 rise_delay=50p fall_delay=50p)
.model d5_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=60p t_fall=60p)
.ends div5
