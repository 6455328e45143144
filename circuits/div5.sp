* div5: TSPC divide-by-5 (architecture, section 2). clk is a qbuf output (CMOS, 667 MHz);
* out rises once every 5 rising clk edges and drives the PFD's fb input; s[2:0] is the state,
* buffered, for the logic's ring-cycle count (design review R1).
*
* Three positive-edge true-single-phase flip-flops. Each is an inverting first-stage gate G,
* with the clock's pfet in series with its pull-up (transparent while clk is low), an
* n-precharge stage and an n-latch: p <= G(inputs) on each rising clk edge.
*   FF1: p1 <= NOR(p2, rst)            = not p2          while rstb is high
*   FF2: p2 <= NAND(p3, rstb)          = not p3
*   FF3: p3 <= NOT((p1 OR p2b) AND rstb) = NOR(p1, not p2)
* State sequence (s2 s1 s0 = p3 p2 p1), one step each rising clk edge:
*   110 (reset, 6) -> 100 (4) -> 001 (1) -> 011 (3) -> 010 (2) -> 110 (6) -> ...
* Every step changes one bit except 100 -> 001 (s2 falls and s0 rises on the same edge, the
* edge that raises out); a sample taken during that edge can read 000 or 101, which are
* outside the sequence: decode them as 4 or 1. The three unused states (000, 101, 111) reach
* the sequence within two edges (000 -> 011 -> ..., 101 -> 001, 111 -> 000), so no lock-up.
* out = s0 = p1, high for 2 of 5 clk periods (40 %).
* Reset is synchronous through the first stages: while rstb is low each rising clk edge loads
* 110 (out low) and holds it as long as clk runs. After rstb rises, the first rising clk edge
* that sees it high steps to 100, and out rises on the 2nd rising edge after rstb rises, then
* on every 5th (an asynchronous rstb may move this by one edge). Without clk the dynamic
* nodes are not held; one clk edge with rstb low restores the reset state.
.subckt div5 vdd vss clk rstb out s0 s1 s2
* rst for FF1's NOR; p2b for FF3 (kit inverters, fan-out 1 and 2)
Xir rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
Xi2 p2 vss vss vdd vdd p2b sky130_fd_sc_hd__inv_1
* ---- FF1: p1 <= NOR(p2, rst) ----
* pull-up of three pfets in series (p2, rst, clk): 1.26 each, about a single 0.42 pfet
XA1 a1 p2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XA2 b1 rst a1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XA3 x1 clk b1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* parallel pull-down: minimum nfets are enough (single device each)
XA4 x1 p2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA5 x1 rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* n-precharge stage: y1 discharges fast (two 1.26 nfets in series) so that the latch's dip
* on a high p1 at each rising edge stays short and well above the buffers' trip
XA6 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA7 y1 x1 c1 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XA8 c1 clk vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* n-latch: strong pull-up (1.26), weak minimum pull-down stack against that glitch
XA9 p1 y1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XA10 p1 clk d1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA11 d1 y1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- FF2: p2 <= NAND(p3, rstb) ----
* pull-up: (p3 || rstb) in series with clk, 0.84 each; pull-down of two in series, 0.64 each
XB1 b2 p3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB2 b2 rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB3 x2 clk b2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB4 x2 p3 e2 vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XB5 e2 rstb vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
* precharge and latch as FF1
XB6 y2 clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB7 y2 x2 c2 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XB8 c2 clk vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XB9 p2 y2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XB10 p2 clk d2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB11 d2 y2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- FF3: p3 <= NOT((p1 OR p2b) AND rstb) ----
* pull-up: (p1 - p2b in series, 1.26) || rstb (0.84), then clk (1.26): three deep at most
XC1 a3 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XC2 b3 p2b a3 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XC3 b3 rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XC4 x3 clk b3 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* pull-down: (p1 || p2b) in series with rstb, 0.64 each (two deep)
XC5 x3 p1 e3 vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XC6 x3 p2b e3 vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XC7 e3 rstb vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
* precharge and latch as FF1
XC8 y3 clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XC9 y3 x3 c3 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XC10 c3 clk vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XC11 p3 y3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XC12 p3 clk d3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC13 d3 y3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- outputs: kit buffers make p1..p3 static for the loads and shield the dynamic nodes ----
* out: an inverter pair as the reference's receiver (W 1/2 then 2/4), so the PFD's two
* flip-flops see edges of one shape and the loop settles with fb on ref (a kit buf_2 here
* left fb 8.8 ps early at tt, design failures)
XMon  outm p1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ first: fan-out 2 from p1
XMop  outm p1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon2 out outm vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ second: the PFD's clock pin and its wire
XMop2 out outm vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* state: buf_1 each into the logic's synchronisers
Xb0 p1 vss vss vdd vdd s0 sky130_fd_sc_hd__buf_1
Xb1 p2 vss vss vdd vdd s1 sky130_fd_sc_hd__buf_1
Xb2 p3 vss vss vdd vdd s2 sky130_fd_sc_hd__buf_1
* wire loads, estimated at 0.1 fF/um: 5 um inside a flip-flop, 20 um for nets between them
Cw_rst rst vss 1f
Cw_p2b p2b vss 1f
Cw_a1 a1 vss 0.5f
Cw_b1 b1 vss 0.5f
Cw_x1 x1 vss 0.5f
Cw_y1 y1 vss 0.5f
Cw_c1 c1 vss 0.5f
Cw_d1 d1 vss 0.5f
Cw_p1 p1 vss 2f
Cw_b2 b2 vss 0.5f
Cw_x2 x2 vss 0.5f
Cw_e2 e2 vss 0.5f
Cw_y2 y2 vss 0.5f
Cw_c2 c2 vss 0.5f
Cw_d2 d2 vss 0.5f
Cw_p2 p2 vss 2f
Cw_a3 a3 vss 0.5f
Cw_b3 b3 vss 0.5f
Cw_x3 x3 vss 0.5f
Cw_e3 e3 vss 0.5f
Cw_y3 y3 vss 0.5f
Cw_c3 c3 vss 0.5f
Cw_d3 d3 vss 0.5f
Cw_p3 p3 vss 2f
Cw_outm outm vss 0.5f
.ends div5
