# ------------------------------------------------------------------------------
# restrobe_ctrl.sdc   clocks, crossings and ports of the logic
# ------------------------------------------------------------------------------
# Read by the flow at synthesis and again once the clock tree is built (flow/post_cts.tcl
# sets ::clock_tree_built first). Times in ns.

#---- derates ------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#---- reference clocks -----------------------------------------------------------------
create_clock -name clk_ref -period 7.500 [get_ports clk_ref]

# clk_half is the divide-by-2 flop's output: exactly one pin must match
set half_q [get_pins -hierarchical clk_half*/Q]
if {[llength $half_q] != 1} {
  error "restrobe_ctrl.sdc: [llength $half_q] pins match clk_half*/Q, not one"
}
create_generated_clock -name clk_half -source [get_ports clk_ref] -divide_by 2 $half_q

# the host's register clock: up to 100 MHz, any phase and frequency against clk_ref
create_clock -name clk_host -period 10.000 [get_ports clk_host]

#---- ring clocks ----------------------------------------------------------------------
# One timeline at the ring's fastest, 20 % above 667 MHz (T = 1.25 ns), I rising at 0 on
# ph[0]. Q (ph[1]) lags by T/4. div5 steps, and fb (its s0) moves, 40-170 ps after I at the
# logic's pins; fb is high for two ring cycles of five.
create_clock -name ring -period 1.250 -waveform {0.000 0.625}
create_clock -name q_clk -period 1.250 -waveform {0.3125 0.9375} [get_ports {ph[1]}]
create_clock -name fb_clk -period 6.250 -waveform {0.000 2.500} [get_ports fb_clk]
set_clock_latency -source -early 0.040 [get_clocks fb_clk]
set_clock_latency -source -late  0.170 [get_clocks fb_clk]

#---- uncertainty ----------------------------------------------------------------------
set_clock_uncertainty -setup 0.100 [get_clocks {clk_ref clk_half clk_host}]
set_clock_uncertainty -hold  0.050 [get_clocks {clk_ref clk_half clk_host}]
set_clock_uncertainty 0.020 [get_clocks {ring q_clk fb_clk}]

#---- propagated once the tree is built ------------------------------------------------
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

#---- fb's counts into Q's copy --------------------------------------------------------
# rise_gray moves as div5 enters state 001 (fb rises), fall_gray as it enters 010 (fb falls).
# Q's copy is read with the copied state, which picks the count that moved a ring cycle or
# more before it (the copy made in the cycle of an edge reads the other count), so each count
# has one ring cycle more than the next fall of Q.
set_multicycle_path -setup 2 -from [get_clocks fb_clk] -to [get_clocks q_clk]
set_multicycle_path -hold  1 -from [get_clocks fb_clk] -to [get_clocks q_clk]

#---- crossings ------------------------------------------------------------------------
# Each pair of unrelated clocks below carries a bound on its data path (clock-to-output and
# wires, the trees' latency aside) and no hold check; every path is met by a synchroniser,
# a handshake or a copy read only while it is still.

# host to clk_half (design review R29): the held write and its request toggle. clk_half takes
# h_addr and h_data two edges after the toggle passes its two flops; the bound keeps them
# within one clk_half period of the toggle.
set_max_delay -ignore_clock_latency 7.500 -from [get_clocks clk_host] -to [get_clocks clk_half]
set_false_path -hold -from [get_clocks clk_host] -to [get_clocks clk_half]

# clk_half to host (R29): the acknowledge toggle, the read-back flag and the shadow, which is
# held until the host has copied it; within one host period
set_max_delay -ignore_clock_latency 10.000 -from [get_clocks clk_half] -to [get_clocks clk_host]
set_false_path -hold -from [get_clocks clk_half] -to [get_clocks clk_host]

# fb's Gray edge counts into clk_half's two-flop samplers (design review R27, R33): a count is
# read live only while I is low, in a div5 state a ring cycle or more after its edge, so
# 1.5 T after it at the earliest; less fb's latest step (0.17 ns) and its tree (0.25 ns
# allowed, as the bound leaves the trees out)
set_max_delay -ignore_clock_latency 1.455 -from [get_clocks fb_clk] -to [get_clocks clk_half]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks clk_half]

# Q's copy into clk_half's samplers (R33): the copy made at Q's fall is read once the sampled
# ph reads I high, a quarter cycle later; ph reaches its sampler straight from the pin, so the
# copy has T/4 less Q's tree (0.25 ns allowed)
set_max_delay -ignore_clock_latency 0.0625 -from [get_clocks q_clk] -to [get_clocks clk_half]
set_false_path -hold -from [get_clocks q_clk] -to [get_clocks clk_half]

#---- inputs from the ring and the PFD ---------------------------------------------------
# s[2:0] moves with fb; ph[0] is I itself. Both are taken by Q's copy on the ring's timeline
# and by clk_half's samplers unrelated to it. ph[1] is q_clk's own source, so as data it
# arrives with q_clk's edges (OpenSTA takes no input delay on a clock's own port).
set_input_delay -clock ring -max 0.170 [get_ports {s[*]}]
set_input_delay -clock ring -min 0.040 [get_ports {s[*]}]
set_input_delay -clock ring 0.000 [get_ports {ph[0]}]

# into clk_half's samplers. The pins need their paths matched: ph[0] no later than s by
# div5's least step (40 ps), at every corner, which one bound for both corners cannot state;
# a quarter ring cycle from the ring's edge stands in. The PFD's lks within a clk_half period.
set_max_delay -ignore_clock_latency 0.3125 -from [get_clocks ring] -to [get_clocks clk_half]
set_max_delay -ignore_clock_latency 0.3125 -from [get_ports {ph[1]}] -to [get_clocks clk_half]
set_false_path -hold -from [get_clocks ring] -to [get_clocks clk_half]
set_false_path -hold -from [get_ports {ph[1]}] -to [get_clocks clk_half]
set_max_delay 7.500 -from [get_ports lks]
set_false_path -hold -from [get_ports lks]

# rst_n is asserted at once in every domain and released through a synchroniser in each; its
# wire to every clear pin is bounded by a clk_ref half period
set_max_delay 3.750 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

#---- register port --------------------------------------------------------------------
set_input_delay  -clock clk_host 2.000 [get_ports {addr[*] wdata[*] we}]
set_output_delay -clock clk_host 2.000 [get_ports {rdata[*] busy}]

#---- control outputs ------------------------------------------------------------------
# retimed on clk_ref's falling edge: codes and enables, static for microseconds against the
# analog blocks they set
set_output_delay -clock clk_ref 1.000 [get_ports {ring_code[*] band[*] vco_en bias_en cp_en \
    preset div_rstb locked lol cal_fail}]

#---- drive and load -------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
