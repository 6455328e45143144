*-------------------------------------------------------------------------------
* qcap.sp   div5's state taken as Q falls, beside div5, for the quarter counts
*-------------------------------------------------------------------------------
* The logic's quarter-cycle count reads div5's state together with the quadrant that I and Q
* give (design review R33). The state s moves a clock-to-state delay after I rises (0.36 ns at
* slow, qcap bench), inside the quadrants with I high, so the count reads:
*   s itself while I is low (T/2 to T): still from its step to the next, after the next
*   rise of I;
*   sf while I is high (T to 3T/2): the state taken here as Q falls (3T/4), still from 3T/4 +
*   d to 7T/4 + d, a quarter cycle less d clear of I's rise and of its fall, plus one cycle.
* Taken in logic flops this copy missed at the slow Liberty: a kit flop's clock-to-output and
* a clock tree there are longer than the quarter cycle (design failures). Here it is taken by
* single-phase flops on Q's own slice (the dummy qbuf on (q, qb)), as fast as div5's, which
* track the ring at every corner; the logic samples pins only, whose paths it must match.
* A copy on Q's rise for the quadrants with I low was tried: at slow, 800 MHz, s settles
* 362 ps after I's slice, after Q rises (312 ps), and the copy took the old state.
*
* Each copy is div5's flip-flop without its logic: an inverter that is transparent while its
* clock is low (pull-up in series with the clock's pfet), an n-precharge stage and an n-latch,
* p <= not d on the clock's rising edge, then a kit inverter back to d's sense for the pin.
* qcb is Q's slice's complement (rises as Q falls). No reset: each copy is rewritten every ring
* cycle, and the logic reads them only while the ring runs.
*
* Budget at 800 MHz (T = 1.25 ns), the ring's fastest against the logic's timing: s settles
* 0.36 ns after I's slice at slow, 0.58 ns before Q falls (0.94 ns), so the first stage (about
* 50 ps) has long settled; the copy's flop and inverter take 0.15-0.22 ns at slow, which
* leaves it 0.09-0.16 ns before I's slice rises again. At the pins, against ph0, the qcap
* bench reads sf 969-1070 ps after I's rise, 181 ps or more before the next (tt, slow, fast).
.subckt qcap vdd vss qcb s0 s1 s2 sf0 sf1 sf2
* ---- on Q's fall (qcb rises): sf <= s ----
* first stage: pull-up of two 0.84 pfets in series (about a 0.42 pfet) against a 0.42 nfet,
* div5's FF2 sizes; a small load on s, whose buf_1 also drives the logic's pin
XF0a af0 s0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF0b xf0 qcb af0 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF0c xf0 s0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* precharge and latch as div5's: y discharges through two 1.26 nfets, the latch's pull-up
* 1.26 against a weak 0.42 stack
XF0d yf0 qcb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF0e yf0 xf0 cf0 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XF0f cf0 qcb vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XF0g pf0 yf0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XF0h pf0 qcb df0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF0i df0 yf0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF0o pf0 vss vss vdd vdd sf0 sky130_fd_sc_hd__inv_1
* bits 1 and 2 as bit 0
XF1a af1 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF1b xf1 qcb af1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF1c xf1 s1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF1d yf1 qcb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF1e yf1 xf1 cf1 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XF1f cf1 qcb vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XF1g pf1 yf1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XF1h pf1 qcb df1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF1i df1 yf1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF1o pf1 vss vss vdd vdd sf1 sky130_fd_sc_hd__inv_1
XF2a af2 s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF2b xf2 qcb af2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF2c xf2 s2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF2d yf2 qcb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF2e yf2 xf2 cf2 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XF2f cf2 qcb vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XF2g pf2 yf2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XF2h pf2 qcb df2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF2i df2 yf2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF2o pf2 vss vss vdd vdd sf2 sky130_fd_sc_hd__inv_1
* wire loads, estimated at 0.1 fF/um as div5's: 5 um inside a flip-flop, 20 um on its output
Cw_xf0 xf0 vss 0.5f
Cw_yf0 yf0 vss 0.5f
Cw_pf0 pf0 vss 2f
Cw_xf1 xf1 vss 0.5f
Cw_yf1 yf1 vss 0.5f
Cw_pf1 pf1 vss 2f
Cw_xf2 xf2 vss 0.5f
Cw_yf2 yf2 vss 0.5f
Cw_pf2 pf2 vss 2f
.ends qcap
