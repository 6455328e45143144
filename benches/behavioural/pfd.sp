* pfd, behavioural: two XSPICE flip-flops with D high, reset by AND(up, dn) after 200 ps.
.subckt pfd vdd vss ref fb up upb dn dnb lks
Aref [ref] [dref] pfd_adc
Afb [fb] [dfb] pfd_adc
Aone one pfd_one
Aup one dref zero rst dup dupb pfd_dff
Adn one dfb zero rst ddn ddnb pfd_dff
Azero zero pfd_zero
Arst [dup ddn] rst pfd_and
Aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
Rlks lks vss 10k
.model pfd_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.model pfd_dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p ic=0)
.model pfd_and d_and(rise_delay=200p fall_delay=200p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.ends pfd
