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

# clk_half is clk_ref gated to every other rising edge (high for half a reference period of
# each two): exactly one gate's output must match
set half_q [get_pins -hierarchical u_half_gate*/GCLK]
if {[llength $half_q] != 1} {
  error "restrobe_ctrl.sdc: [llength $half_q] pins match u_half_gate*/GCLK, not one"
}
create_generated_clock -name clk_half -source [get_ports clk_ref] -edges {1 2 5} $half_q

# the host's register clock: up to 100 MHz, any phase and frequency against clk_ref
create_clock -name clk_host -period 10.000 [get_ports clk_host]

#---- ring clocks ----------------------------------------------------------------------
# One timeline at the ring's fastest, 20 % above 667 MHz (T = 1.25 ns), I (ph[0]) rising at 0
# and falling at T/2. A virtual clock: no flop here takes the ring's edges, and as an input
# ph[0] gets the same input buffer as the pins timed against it. fb (div5's s0) moves 40-170
# ps after I at the logic's pins and is high for two ring cycles of five.
create_clock -name ring -period 1.250 -waveform {0.000 0.625}
set_input_delay -clock ring -rise 0.000 [get_ports {ph[0]}]
set_input_delay -clock ring -clock_fall -fall 0.000 -add_delay [get_ports {ph[0]}]
create_clock -name fb_clk -period 6.250 -waveform {0.000 2.500} [get_ports fb_clk]
set_clock_latency -source -early 0.040 [get_clocks fb_clk]
set_clock_latency -source -late  0.170 [get_clocks fb_clk]

#---- uncertainty ----------------------------------------------------------------------
set_clock_uncertainty -setup 0.100 [get_clocks {clk_ref clk_half clk_host}]
set_clock_uncertainty -hold  0.050 [get_clocks {clk_ref clk_half clk_host}]
set_clock_uncertainty 0.020 [get_clocks {ring fb_clk}]

#---- propagated once the tree is built ------------------------------------------------
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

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
# read with the state that picks it, a ring cycle or more after its edge in that state: with s
# while I is low, 1.5 T after the edge at the earliest, with sf while I is high, 2 T; so
# 1.5 T less fb's latest step (0.17 ns) and its tree (0.25 ns allowed, as the bound leaves
# the trees out)
set_max_delay -ignore_clock_latency 1.455 -from [get_clocks fb_clk] -to [get_clocks clk_half]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks clk_half]

#---- inputs from the ring and the PFD ---------------------------------------------------
# At the pins, against I's rise (qcap bench at 800 MHz, tt, slow and fast, schematic): div5's
# state s moves 85-267 ps after it, qcap's copy sf (the state taken as Q falls) 969-1070 ps
# after it, 344-445 ps after I's fall; each range widened by 20 ps for the ring's quadrature
# error. Q (ph[1]) moves a quarter cycle after each edge of I.
set_input_delay -clock ring -min 0.065 [get_ports {s[*]}]
set_input_delay -clock ring -max 0.287 [get_ports {s[*]}]
set_input_delay -clock ring -clock_fall -min 0.324 [get_ports {sf[*]}]
set_input_delay -clock ring -clock_fall -max 0.465 [get_ports {sf[*]}]
set_input_delay -clock ring -rise 0.3125 [get_ports {ph[1]}]
set_input_delay -clock ring -clock_fall -fall 0.3125 -add_delay [get_ports {ph[1]}]

# The quarter count (design review R33) reads s while its sample of I is low and sf while it
# is high, so each must be still while the samplers see I that way: at the first samplers'
# data pins, s moves after I rises and settles before I falls; sf moves after I falls and
# settles before I rises. Data checks state exactly that, at both corners, with the paths'
# own delays; they leave each a margin of the inputs' ranges above. OpenSTA takes a data
# check on the related edge at or before the launch for set-up and a cycle before that for
# hold; the multicycle pair below moves set-up to the next edge (I's fall after s's launch on
# I's rise, I's rise after sf's on its fall) and hold to the launching edge itself.
set i_d [get_pins -hierarchical {u_meter.ph_s1[0]*/D}]
set s_d [get_pins -hierarchical {u_meter.s_s1*/D}]
set sf_d [get_pins -hierarchical {u_meter.sf_s1*/D}]
foreach {name pins want} [list "I's sampler" $i_d 1 "s's samplers" $s_d 3 "sf's samplers" $sf_d 3] {
  if {[llength $pins] != $want} {
    error "restrobe_ctrl.sdc: [llength $pins] pins match $name, not $want"
  }
}
foreach pin $s_d {
  set_data_check -rise_from $i_d -to $pin -hold 0.000
  set_data_check -fall_from $i_d -to $pin -setup 0.000
}
foreach pin $sf_d {
  set_data_check -fall_from $i_d -to $pin -hold 0.000
  set_data_check -rise_from $i_d -to $pin -setup 0.000
}
set_multicycle_path -setup 1 -from [get_ports {s[*] sf[*]}] -to [get_clocks ring]
set_multicycle_path -hold -1 -from [get_ports {s[*] sf[*]}] -to [get_clocks ring]

# The samplers themselves take the pins unrelated to clk_half through two flops; a ring cycle
# bounds each pin's path to them. The PFD's lks within a clk_half period.
set_max_delay -ignore_clock_latency 1.250 -from [get_clocks ring] -to [get_clocks clk_half]
set_false_path -hold -from [get_clocks ring] -to [get_clocks clk_half]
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
