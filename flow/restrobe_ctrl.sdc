# ------------------------------------------------------------------------------
# restrobe_ctrl.sdc   clocks and crossings of the logic
# ------------------------------------------------------------------------------
# Five clocks (architecture, section 3): clk_ref in, clk_half = clk_ref / 2 from a flop, fb_clk
# (div5's output, its own domain), q_clk (the ring's Q, whose falling edge copies div5's state
# for the quarter counts, design review R33) and clk_host (the register port, design review
# R29). Only clk_ref and clk_half are related. Every crossing between the others goes through
# a synchroniser, a handshake or a copy read only while it is still; those paths are bounded
# here, not left unconstrained.

#---- clocks -------------------------------------------------------------------
create_clock -name clk_ref -period 7.500 [get_ports clk_ref]
# the divide-by-2 flop's output (its name as the synthesised netlist gives it; the flow,
# not built yet, must find exactly one pin here)
create_generated_clock -name clk_half -source [get_ports clk_ref] -divide_by 2 \
    [get_pins -hierarchical clk_half*/Q]
# fb: 133.3 MHz in lock; 20 % fast before lock (a band above the aim)
create_clock -name fb_clk -period 6.250 [get_ports fb_clk]
# the host's register clock: up to 100 MHz, any phase and frequency against clk_ref
create_clock -name clk_host -period 10.000 [get_ports clk_host]
# Q (ph[1]): its falling edge takes ring_meter's copy of div5's state; the ring runs up to
# 20 % fast before lock (667 MHz in lock)
create_clock -name q_clk -period 1.250 [get_ports {ph[1]}]

set_clock_groups -asynchronous \
    -group {clk_ref clk_half} \
    -group {fb_clk} \
    -group {q_clk} \
    -group {clk_host}

#---- crossings: bounded, not timed as synchronous --------------------------------
# host to clk_half: the held write (h_addr, h_data) is taken two clk_half edges after its
# request toggle is synchronised; the toggle itself enters a two-flop synchroniser
set_max_delay -datapath_only 7.500 -from [get_clocks clk_host] -to [get_clocks clk_half]
# clk_half to host: the acknowledge toggle and the read-back shadow, held until copied
set_max_delay -datapath_only 10.000 -from [get_clocks clk_half] -to [get_clocks clk_host]
# fb domain to clk_half: Gray edge counts, one bit changing at a time (ring_meter)
set_max_delay -datapath_only 6.250 -from [get_clocks fb_clk] -to [get_clocks clk_half]
# fb's Gray edge counts into Q's copy: fb moves 40-170 ps after ph0 rises, Q falls 3/4 of a
# ring cycle after it (0.94 ns with the ring 20 % fast)
set_max_delay -datapath_only 0.700 -from [get_clocks fb_clk] -to [get_clocks q_clk]
# Q's copy to clk_half: read only in the quadrants (I high) in which it is still
set_max_delay -datapath_only 1.250 -from [get_clocks q_clk] -to [get_clocks clk_half]

#---- ports ----------------------------------------------------------------------
# s[2:0], ph[1:0] and lks change with the ring and the PFD, unrelated to any clock here: each
# enters two flops of clk_half (ring_meter, restrobe_ctrl); s also Q's copy, taken where it is
# still; rst_n is asserted asynchronously and released through a synchroniser in each domain
set_false_path -from [get_ports {s[*] ph[*] lks rst_n}]
# the register port's inputs with the host's clock, its outputs to the host
set_input_delay  -clock clk_host 2.000 [get_ports {addr[*] wdata[*] we}]
set_output_delay -clock clk_host 2.000 [get_ports {rdata[*] busy}]
# control outputs to the analog blocks: retimed on clk_ref's falling edge, static for
# microseconds (codes, enables) or slow against the loop (preset, div_rstb)
set_output_delay -clock clk_ref 1.000 [get_ports {ring_code[*] band[*] vco_en bias_en cp_en \
    preset div_rstb locked lol cal_fail}]
