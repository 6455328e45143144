# Design failures

Each failure met while building restrobe: what failed, its cause, the fix, and the run that
showed it. Newest last.

## 2026-12-20 behavioural VCO: singular matrix at the operating point
Cause: the behavioural oscillator integrated its phase as a current into a 1 F capacitor,
which has no DC path, so the operating point had no solution.
Fix: the phase is an XSPICE integrator (`int`) with an initial value.
Run: loop bench with `RESTROBE_BEHAVIOURAL=bias,pfd,cp,vco,ilfd,qbuf,div5`, tt.

## 2026-12-20 kit tables: gm/ID cross-check off by 5.3 % (nfet, L 0.15)
Cause: the BSIM4 instance's own gm is taken inside the source and drain series resistances,
so it overstates the gm seen at the pins.
Fix: gm, gds and the capacitances are read from a 10 MHz AC analysis at each bias point; the
cross-check against d ln(id)/dVgs now agrees within 1 %.
Run: `python3 char/make_tables.py`.

## 2026-12-20 kit tables: capacitance cross-check off by 94 % (pfet, L 0.15)
Cause: the pfet's cgd is a small difference of two nearly equal charges, so its relative
error is meaningless.
Fix: the cgd error is judged against cgg.
Run: `python3 char/make_tables.py`.

## 2026-12-20 kit tables: gds cross-check off by 35 % (pfet, L 0.3, |Vgs| <= 0.3 V)
Cause: about 1 pA of junction leakage dominates the drain current at the +-50 mV steps.
Fix: only points with id >= 1 nA/um are cross-checked.
Run: `python3 char/make_tables.py`.

## 2026-12-20 kit tables: headline look-up failed on the pfet's weak-inversion hump
Cause: the kit's pfet gm/ID does not fall steadily with |Vgs| (a hump near 15-16 /V at
L 0.3 and 0.5), so a monotonic look-up failed.
Fix: the look-up walks back from the top of the sweep along the strong-inversion branch; the
tables' README warns to bias pfets at gm/ID <= 14.
Run: `python3 char/make_tables.py`.

## 2026-12-20 qbuf, first cut: duty 51 / 59 / 67 % at input common mode 0.9 / 1.2 / 1.5 V
Cause: the differential pair's PMOS-mirror output rested at 0.51 V (pfet threshold ~0.97 V at
L 0.5), far from the next inverter's trip point; it slewed rail to rail and its rest level
moved with common mode.
Fix: an inverter with resistive feedback holds that node at its own trip point.
Run: scratch transients of qbuf at tt (bufdiv checks).

## 2026-12-20 qbuf, second cut: duty 45.4 % at 1.5 V common mode
Cause: at 1.5 V common mode the pair's source node rose to ~0.85 V and the pair entered
triode on each input peak, skewing the edges.
Fix: MIM coupling into gates biased at 1.0 V inside the cell; delay and duty no longer depend
on the ring's common mode.
Run: scratch transients of qbuf at tt.

## 2026-12-20 m= on kit devices matches worse than one wide device
Cause: the kit model draws one mismatch value per instance, scaled by 1/sqrt(W L), and does
not divide it by m: 40 instances gave 11.6 % spread in drain current for W 1 m 4 against
4.2 % for W 4.
Fix: one wide device wherever matching matters (qbuf's pair and inverters).
Run: scratch mismatch deck, 40 instances, tt.

## 2026-12-20 div5: clock-edge dip on a held high node (fast corner)
Cause: charge sharing in the middle stage of each TSPC flop pulled a high p1 to ~1.4 V at each
rising clock edge.
Fix: wider middle-stage devices (1.26 um) and a weaker pull-down in the output latch
(0.42 um); p1 stays above 1.52 V at tt, slow and fast; top clock fell from ~5 to 4.09 GHz at tt.
Run: scratch div5 transients at tt, slow, fast.

## 2026-12-20 bias: far-off DC solutions of the operating point
Cause: the res_xhigh_po model's body term falls to zero resistance near 80 V, so nodes joined
only by such resistors could land on false solutions (icp 196 uA, a node at 7.6e14 V).
Fix: single-resistor filters, junction clamps between the R_b segments, an en pull-down; the
bias bench checks that the operating point's icp agrees with the transient's final value
within 0.5 %.
Run: signoff sim signoff/restrobe.toml bias --corner tt.

## 2026-12-20 bias: readings through 0 V sources rang under trapezoidal integration
Cause: trapezoidal ringing in the sensed currents, ~0.5 % decaying over microseconds; the
bench's flatness check failed.
Fix: gear integration in the bias bench (no clock in it).
Run: signoff sim signoff/restrobe.toml bias --corner tt.

## 2026-12-20 bias: start-up boost left steps and lasting error in icp
Cause: switching OTA1's tail boost off stepped icp by -1 to -4 %; fading it by an RC left
-0.7 %, since the OTA's offset follows its tail current.
Fix: no boost; a current-sensed kicker pulls the master gate line until the master carries
~45 % of its current.
Run: bias bench at tt (startup_ns 240, then 390).

## 2026-12-20 bias: filter-bypass gate kicked charge into the filtered line
Cause: the bypass transmission gate's PMOS was off at the gate line's 0.6 V and dumped charge
when the bypass ended (icp ~0.4 % low with a 1 us tail).
Fix: NMOS switch alone with a half-size dummy.
Run: bias bench at tt.

## 2026-12-20 bias: 110 uA drawn with en low
Cause: the en pull-up fed current backwards through the PMOS input pair into the NMOS load.
Fix: the NMOS-input OTA (below) has no such path.
Run: scratch operating point with en = 0.

## 2026-12-20 bias: leakage lifted the filtered gate line at ff, 100 C
Cause: the en pull-up on the filtered line (pfet W 1 L 0.15) leaked 18 nA; through 500 kOhm
it lifted the line 7.7 mV and cut every output by 6 %.
Fix: that pull-up is W 0.42 L 1.
Run: bias bench at ff, 100 C, 1.71 V (crossing, outside CI).

## 2026-12-20 bias: OTA offset of -1.5 % at ss, -20 C
Cause: in the PMOS-input OTA forcing 0.34 V across R_b, the NMOS load's level and the master
gate voltage moved apart at that crossing (-4.7 mV).
Fix: V_ref raised to 0.567 vdd (1.02 V) across three R_b in series (the same 20 uA), with an
NMOS-input OTA whose load sits at the master's own gate voltage: offset 0.1-0.4 mV at every
corner and crossing.
Run: bias bench at ss, -20 C, 1.71 V (crossing).

## 2026-12-20 bias: OTA phase margin 39 deg at fast after that change
Cause: 51 kOhm of R_b put the OTA's output pole near 20 MHz; 2 pF compensation was too little.
Fix: 6 pF: 64 deg at fast, 69 deg at tt.
Run: scratch AC loop-break runs at tt, slow, fast.

## 2026-12-20 bias: slow start from the reference string
Cause: a 600 kOhm string with cascode gates and 0.5 pF on its tap settled with ~75 ns time
constant.
Fix: a 200 kOhm string and no capacitor on the tap.
Run: scratch transients at tt.

## 2026-12-20 pump: up current low, 12.5 % up/down mismatch
Cause: the vbp diode (W 3, L 0.5) put vbp at 0.64 V and left the PMOS master at Vsd 0.04 V
(triode); the L 0.15 cascodes moved with their drain voltage.
Fix: vbp diode W 3 L 1 (vbp 0.50 V), source tails W 16 L 0.5 a unit, cascodes L 0.3, lvt
PMOS switches W 16: mismatch 1.4 % over vcp 0.45..1.35 V.
Run: signoff sim signoff/restrobe.toml pump --corner tt (its DC sweep).

## 2026-12-20 PFD: dn 45 ps behind up
Cause: the dummy PMOS gate load on dn had source and drain at vdd, so it stayed inverted over
most of the swing, while the real switch (source ~1.0 V) turned off early.
Fix: dummies with source tied to drain on the pump's tail nodes; up and dn rise within 1 ps.
Run: scratch transient, pfd + cp + lpf at tt.

## 2026-12-20 pump: break-before-make in the steering pairs, static phase -26 ps
Cause: the kit inverters (inv_1/inv_4, unequal rise and fall) made upb lead up by ~40 ps at a
pulse's start and lag it by ~60 ps at its end; the NMOS tail node fell from 0.71 to 0.43 V,
a -390 uA spike and +6.8 fC a cycle at zero phase.
Fix: hand-sized inverters with Wp = 2 Wn; skew 34 ps at the start, 17 ps at the end; static
phase +5.75 ps. Still open: both switches of a pair are nearly off as they cross mid-rail.
Run: signoff sim signoff/restrobe.toml pump --corner tt, before and after.

## 2026-12-20 PFD: lks high in lock
Cause: a sample ~0.95 ns after the clock edge caught the tail of the up pulse (high from ~0.35
to 0.85 ns after ref), inside the flop's setup time.
Fix: the sample delay is ~1.4 ns (three clkdlybuf4s50_1 and one clkdlybuf4s25_1): lks is 0 in
lock and 1 with fb 1 ns late or early.
Run: pump bench at tt and a scratch transient.

## 2026-12-20 pump bench: 16 minutes a run
Cause: every lock run kept the VCO oscillating at 10 ps steps.
Fix: the bisection runs hold the VCO's en low (its varactors still load vctrl) at 20 ps steps;
only the final run has it on: 5.5 minutes.
Run: signoff sim signoff/restrobe.toml pump --corner tt.

## 2026-12-20 coil: the two halves' coupling subtracted
Cause: the pi model's second half was written with its dotted end at lb, so a differential
current ran through the halves in opposite senses: L_diff = 2 * 0.75 nH * (1 - 0.6) = 0.6 nH.
The VCO ran at 4.19 GHz with a dying 49 mV swing.
Fix: the second half's dotted end at the centre tap's side; an AC run of the cell gives
2.42 nH and Q 10.2 at 2.0 GHz, now a test (tests/test_coil.py).
Run: signoff sim signoff/restrobe.toml vco --corner tt (failed, "amplitude still moving").

## 2026-12-20 VCO: varactor could not tune the top of the window
Cause: with the slices' bulk at vss, body effect lifted their threshold to ~0.7 V at vctrl
1.1 V, and the 1.95 V limit capped the top bias tap near 1.5 V: K_vco fell from 88 to
-2 MHz/V across the window.
Fix: each slice's bulk on vctrl (an isolated p-well in deep n-well; its junction to the deep
n-well is not in the kit model), so every terminal pair is referred to vctrl and the top tap
can be vdd.
Run: scratch VCO transients at tt.

## 2026-12-20 VCO: varactor gates and bias taps settled too slowly
Cause: 40 kOhm x 0.75 pF on each gate (30 ns) and a 510 kOhm ladder with 1 pF tap capacitors
(~60 ns) left the gates off their taps for tens of ns; the bench's settling check failed.
Fix: 5 kOhm gate resistors, a 20 kOhm ladder without tap capacitors.
Run: vco bench at tt (runs r1, r5).

## 2026-12-20 VCO: tail of 90 units drew 4.95 mA (8.9 mW)
Cause: the tail's larger drain voltage adds ~10 % over the mirror ratio.
Fix: 82 units: 4.45 mA at tt.
Run: vco bench at tt (run r1).

## 2026-12-20 VCO bench: the operating point carried between cases, and the wrong settling signal
Cause: in one ngspice process each case started from the last one's end, so the bias block
began off its point; and the settling check on outp alone saw the tank's common-mode ringing.
Fix: reset before each case; settling judged on the differential voltage.
Run: vco bench at slow (runs r4s, r6s).

## 2026-12-20 VCO: band overlap 29.2 %, then fast's lowest output 651 MHz
Cause: 126 fF bank units gave too little overlap; 114 fF units too little range at fast.
Fix: varactor x14 a slice, 139 fF units, 1.63 pF fixed capacitance: overlap 47.5-55.2 %,
range met at every corner.
Run: vco bench at tt, slow, fast (runs r2, r4f).

## 2026-12-20 ilfd: PMOS loads left no headroom
Cause: pfet_01v8 at L >= 0.3 needs ~1.0 V of Vsg at the cells' current density (diode Vsg at
1 uA/um: 0.70 V at L 0.15, 0.96 V at 0.3, 1.04 V at 0.5), so the ring's common mode sat near
0.6 V and the pair and tail had no room.
Fix: pfet_01v8_lvt loads; common mode 1.19 V.
Run: scratch DC sweeps of the delay cell at tt.

## 2026-12-20 ilfd: the injection's mean current stopped the ring at code 0
Cause: the I-cell transconductors' mean current (50 uA a side) ran through the ring's loads;
at code 0 the common mode fell to 0.84 V, the tail to 0.02 V, and the ring stopped.
Fix: PMOS sources supply that mean current on all four nodes.
Run: scratch transients at tt.

## 2026-12-20 ilfd: fixed loads stalled the ring at high codes
Cause: with fixed loads the swing grew with current until the tail fell to 0.12 V; the ring
stopped at codes 48 and 63 and topped out near 0.84 GHz.
Fix: segmented cells that switch pair, loads and tail together, so swing and common mode
hold while the frequency follows the current.
Run: scratch code sweeps at tt.

## 2026-12-20 ilfd: tail switches at the units' drains gave a slow large-swing mode
Cause: not isolated (the same capacitance on an ideal tail made the ring faster); with the
switches at the drains the ring ran at 0.93 GHz with 0.86 V peak to peak at code 63 and its
frequency fell above code 40.
Fix: switches at the units' sources: code 63 gives 1.65 GHz and the code is monotonic.
Run: scratch code sweeps at tt.

## 2026-12-20 ilfd: code 7 slower than code 0
Cause: bits c2..c0 all sat on the floor segment and crowded it (340 against 443 MHz).
Fix: a floor segment twice the size and c2 on a segment of its own.
Run: scratch code sweeps at tt.

## 2026-12-20 ilfd: Q-side DC offset of 15 mV
Cause: the first Q-side dummies (matching the I cell's transconductor load) were plain NMOS
sinks at another drain voltage than the pair's.
Fix: a dummy pair with its own tail; the offset is 0 mV.
Run: operating point at tt.

## 2026-12-20 ilfd bench: the ring measured before it had started; too short a settling time
Cause: without a kick, codes 8 to 16 were still starting in the window (trim picked code 9,
the run failed with 21 edges); and lock takes ~20 ns after the kick, so a 15 ns settle read
2.1 GHz as unlocked.
Fix: a differential kick at t = 0 with a check that the window has settled; 30 ns settle;
outward edge steps that double; an unlocked ring slower than f_inj/3 reads as not locked.
Run: signoff sim signoff/restrobe.toml ilfd --corner tt (first three runs).

## 2026-12-20 ilfd, first polarity: lock at 2.0 GHz only, q - i at 115 deg
Cause: the Q cell's MIM injection crossed the wrong way round for the ring's third harmonic.
Fix: transconductor gates injp -> i and injn -> ib; MIMs injn -> q and injp -> qb (the file's
header gives the phasor reasoning); quadrature error at the ring <= 0.70 deg over 1.90-2.10 GHz.
Run: scratch transient at tt, then the ilfd bench at tt.

## 2026-12-20 loop: the VCO's control port loaded the filter like a second C2
Cause: the varactors put ~1.6 pF on vctrl (80 fC for a 50 mV step through 2 kOhm into the
running VCO at tt, scratch run); through R3 (6.37 kOhm) that capacitance sat in parallel
with C2 (0.8 pF) at the crossover, so the loop had ~2.4 pF in C2's place: PM ~45 deg and
2.5 dB peaking by a transfer-function check at K_vco 70 MHz/V, and a 500 ps overshoot in the
loop with the divider chain behavioural.
Fix: the varactors take C2's part; R3 2 kOhm, C2 and C3 0.2 pF MIMs (PM 59 deg, 0.64 dB by
the same check). The loop bench now measures the control port's capacitance at each corner
(control_port_pf).
Run: loop bench at tt with RESTROBE_BEHAVIOURAL=ilfd,qbuf,div5 (held 28 cycles, overshoot
-500 ps).

## 2026-12-20 loop bench: lock value read with vctrl driven directly
Cause: the varactors' second-harmonic current (4 GHz, ~29 mV on vctrl) rectifies: with vctrl
driven from an ideal source the VCO ran at 2.000 GHz at 0.768 V, but through the filter the
loop settled with vctrl's mean near 0.718 V, so the "20 mV" start was ~70 mV off.
Fix: the bench's oscillator runs tune through the loop filter with C1's side held, so the
lock value is C1's voltage, the one the start offsets.
Run: loop bench at tt with RESTROBE_BEHAVIOURAL=ilfd,qbuf,div5.

## 2026-12-20 loop: vctrl fell from 0.86 V to 0.11 V before the first reference edge
Cause: a flip-flop's state at the operating point is arbitrary; the PFD's dn flop came up set,
and with no edges until the step the pump pulled the filter down for 60 ns. The loop then
slipped cycles and was still recovering at 1.2 us (held_cycles 0, fb 220 ps late, the
constant error of a type-II loop slewing C1).
Fix: the bench starts the PFD cleared: its flops' RESET_B is held low for the operating point
(.ic), as the PFD's own reset would leave it.
Run: signoff sim signoff/restrobe.toml loop --corner tt (41.5 minutes).

## 2026-12-20 divider: lock range missed 2.10 GHz at fast
Cause: the trim aimed the free-running ring at 2.000 GHz / 3, but injection holds the ring
only 3-8 % above its free-run and 15-41 % below it; at fast the upper edge was 2.05 GHz.
Fix: the trim target is 6.5 % above 2.000 GHz / 3 (710 MHz), mid-way in the 681..749 MHz
of free-run that covers 1.90-2.10 GHz at tt, slow and fast (the logic's trim-offset default,
design review R2).
Run: signoff sim signoff/restrobe.toml ilfd --corner slow,fast (fast: 1.175-2.050 GHz).

## 2026-12-20 logic: ACQUIRE ping-ponged between two bands after a loss
Cause: the count's sign was read while vctrl was wound up on a rail at a band whose lock point
sat 6 mV inside the window, and a failed attempt with no count sign retried the same band.
Fix: with no sign, or a sign that would return to the band just left, the next attempt goes
back to the searched band, or from there to the other band around the target.
Run: logic bench, case three_losses (model plant), which ended in cal_fail before the fix.

## 2026-12-20 logic: a failed re-acquisition ended in FAIL
Cause: after a loss of lock from drift (design review R11) the re-acquisition could not lock
at the old codes, and the sequencer treated it as a first acquisition.
Fix: a re-acquisition that fails re-calibrates; only a first acquisition that fails ends in
FAIL.
Run: logic bench, case drift_recal (model plant).

## 2026-12-20 bias: I_cp * R1 at the limits at slow and fast (design review R3)
Cause: V_ref was 0.567 vdd, so I_cp * R1 = 10 (V_ref/3) R1/R_b moved exactly with the supply:
3.400 V at tt, 3.2296 V at slow (1.71 V) and 3.571 V at fast (1.89 V) against 3.23..3.57 V,
with the resistor ratio holding within 0.03 %.
Fix: icp comes from a bandgap core of the kit's pnp (1 : 8, OTA2 holding VBE across R2 and
ddVBE across R0, both res_xhigh_po of R1's width), so I_cp * R1 is a bandgap voltage times
R1/R2. iring and ivco stay on the vdd-fraction master they were sized on.
Run: signoff sim signoff/restrobe.toml bias --corner tt, slow, fast (3.4053, 3.4035,
3.3968 V).

## 2026-12-20 bias: bandgap core held a state with the pnps off
Cause: with ea and eb below ~0.4 V OTA2's lvt pair has no tail headroom, and with the pnps
off ea = eb = I R2 for any I; a kicker that stopped at 45 % of the current left slow (ss,
1.71 V) at 27 C there (icp 5.6 uA). A first cut also shared a node name (va) with the vmid
amplifier, which joined the two circuits.
Fix: the kicker runs while ea is below an lvt sense device's threshold (0.45..0.53 V; the
op's least ea is 0.64 V); the core's nodes are ea, eb.
Run: scratch transients of the bias cell from en low at tt, slow, fast, each at -20, 27 and
100 C.
## 2026-12-20 ilfd: the ring's code could not absorb extraction at slow
Cause: a 16-unit floor plus a 6-bit code gave at most 79 units, 1.23 x the 64 that slow
trimmed to (code 48), and less in frequency (1.17 x): an extracted ring at 0.8 of the
schematic's speed would end the trim at a rail code (design review R20).
Fix: a seventh bit c6 (64 units, a segment of 8 load units), so the tail spans 16..143 units;
units of 5 uA (a 5-unit diode on the 25 uA of iring) in place of 4.17 uA with 1.2 x the loads,
and the cross pair at 1.4 x the diode, so slow trims at code 44 (60 units: 2.4 x headroom).
With 4.17 uA units the first seven-bit cut trimmed to code 55 at slow (2.0 x only); 5 uA units
on the old loads put the ring in its slow large-swing mode at code 64 (580 MHz, 0.24 V); 1.2 x
loads and pairs with a 1.5 x cross pair trimmed near code 52 (2.1 x).
Run: signoff sim signoff/restrobe.toml ilfd --corner slow (seven-bit cuts), scratch
free-running transients at slow (build/ring).

## 2026-12-20 ilfd: one wide device in place of m= fingers slowed the ring to 446 MHz
Cause: rewriting every matched finger group as one wide device (the kit's mismatch draw is
per instance and m= does not divide it) moved the cell off its old operating point: at code
31 the free-run fell from 701 to 446 MHz with 0.18 V of amplitude, the large-swing mode. Not
separated further; the loads now fall in other model bins (pfet_01v8_lvt W 2 against m=2 of
W 1).
Fix: a weaker cross pair: 1.5 x the diode gave 662 MHz at code 31 (amplitude 0.11 V); the
final cell has 1.4 x (see the code-range note above).
Run: scratch free-running transients at tt (build/ring, xr 1.8 / 1.5 / 1.3: 446 / 662 / 838
MHz).

## 2026-12-20 ilfd: coded PMOS sources ran in triode
Cause: the first coded mean-current sources were 4/2 um pfets: ~1 V of overdrive at 46 uA,
so they ran in triode and loaded the ring nodes as resistors.
Fix: 20/1 um sources (one wide device each).
Run: scratch operating point at tt.

## 2026-12-20 ilfd: injection reference sunk into an NMOS diode
Cause: the coded reference array (NMOS, sinking) was tied to the NMOS diode of the
transconductor's tails; the diode sat at 0 V and the tails carried nothing.
Fix: the array sinks from the PMOS diode of the mean-current sources; a PMOS mirror of it
feeds the NMOS diode of the tails.
Run: scratch operating point at tt.

## 2026-12-20 ilfd: the transconductor's DC split set most of the ring's mismatch
Cause: scratch mismatch runs at tt, 2.00 GHz, one device family at a time: the transconductor
pair on one tail and the dummy pair on one tail (nfet_01v8_lvt, 5.456 mV.um) moved the
crossings by about 1.1 deg in a sample where the loads moved them by 0.4 and the pairs by
0.2: their offset splits the mean current between i and ib (and q and qb), and every microamp
of it shifts the crossings.
Fix: each transconductor side and each dummy side on its own mirrored tail (the 10 x 10 MIM
XCJs joins the transconductor's sources at 2 GHz), mean-current sources one wide 20/1 pfet each,
and every matched device one wide device.
Run: scratch mismatch transients at tt, code 36, seed 12 (build/ring).

## 2026-12-20 ilfd, seven-bit ring: lock lost at 2.05 GHz at fast
Cause: with a 9 % trim offset the trim picked code 15 (709.6 MHz) over 16 (753.6 MHz); at
code 15 the floor segment carries 19 units on its 2 load units, and the denser cell locks over
a narrower range: 2.05 and 2.10 GHz did not lock (phase spread 6.0 and 8.0 deg against 5).
A transconductor 1.25 or 1.5 x stronger did not bring 2.10 GHz back (spread 19 and 13 deg).
Fix: an 11 % trim offset (740 MHz): fast picks code 16, which holds 1.90 and 2.10 GHz.
Run: signoff sim signoff/restrobe.toml ilfd --corner fast (9 % offset); scratch injected
transients at fast, codes 15 and 16 (build/ring).

## 2026-12-20 qbuf: quadrature after the buffers 3.9-4.2 deg with 0.5-0.8 deg at the ring
Cause: the input coupling (MIM into gates biased through 238 kOhm, a time constant of ~11 ns)
held the differential charge left by the ring's start-up, so each buffer still sliced off
centre 30 ns later, when the ilfd bench reads its phases. The buffers on (q, qb) and (qb, q)
drifted in opposite directions (rising-edge delay 411 to 369 ps and 317 to 356 ps over 16
cycles at 2.0 GHz, tt). The ring's own waveforms were clean: differential means within
0.3 mV, duty 49.95-50.00 %, slopes at the I and Q crossings within 3 %.
Fix: gate bias ~82 kOhm with the 4x4 um MIM, a 5 ns time constant. A shorter one, or a larger
MIM, damps the ring: the pin's loss conductance is about k Cc / tau (k the coupling gain), and
at 21 kOhm with a 6x6 um MIM (2 ns) the free-running ring stopped at tt, code 16, at 48 kOhm
(5 ns) at fast, code 8 (the ring held 240 mV there with the first cut, 210 mV now).
Run: ilfd bench decks at tt, code 35, rerun with each buffer variant (quadrature after the
buffers 3.0 / 3.9 deg at 1.90 / 2.10 GHz before, 0.2 deg at 2.10 GHz after); then
`signoff sim signoff/restrobe.toml ilfd` at tt, slow and fast: quadrature after the buffers
0.33 / 1.25 / 0.92 deg, duty error 0.27 / 0.88 / 0.42 %, lock 1.70-2.29 / 1.76-2.24 /
1.31-2.19 GHz at codes 34 / 51 / 18.

## 2026-12-20 qbuf: delay moved 33 ps with input amplitude
Cause: with the pair at W 3 and 0.56 of the pin swing at its gates, the pair's current ramp at
the crossing followed the input's slope, and so did the transimpedance stage's output and the
edges after it: the mean delay fell from 367 to 334 ps between 0.10 and 0.30 V single-ended
(8.0 deg at 667 MHz; 10 deg at slow, 5.4 deg at fast).
Fix: pair W 6 (gm ~0.3 mS) and mirror W 3: the mean delay moves 2.1 / 2.4 / 1.6 deg at tt /
slow / fast (bufdiv bench, qbuf_delay_amp_deg). A 6x6 um coupling MIM (0.74 at the gates)
balanced the mirror's lag against the pair's ramp to within 1 deg, but damped the ring (note
above), so the 4x4 um MIM stays. In the ring the I and Q crossings' slopes differ by ~3 %
(ilfd bench at 2.0 GHz, tt), worth ~0.1 deg at this sensitivity.
Run: scratch transients of qbuf at 0.10, 0.20, 0.30 V, tt, slow, fast; bufdiv bench.

## 2026-12-20 qbuf: random edge timing about 2 deg a buffer edge (open)
Cause: twelve mismatch samples of qbuf alone at tt, 0.20 V single-ended, read a rising-edge
sigma of 7.9 ps and a falling-edge sigma of 9.8 ps (1.9 and 2.3 deg), against the 0.5 deg a
buffer edge of design review R21 (pair W 6, mirror W 3, a 6x6 um MIM at 2 ns; the groups
below are of that cell). With mismatch switched off in all but one group (the kit's
draw divides by sqrt(mult), so mult = 1e6 silences an instance) the groups read, rise / fall:
input pair 3.7 / 3.8 ps, mirror 4.7 / 3.7 ps, transimpedance inverter and its resistor
5.1 / 7.8 ps, restore inverter 1.6 / 0.7 ps, driver 0.6 / 0.9 ps, bias 1.7 / 0.8 ps. Doubling
the pair's area did not lower the total (the first cut read 7.6 / 9.8 ps), and neither did a
mirror of W 6 or a transimpedance inverter of W 2/4 (15-36 uW more); one of L 0.3 was slower and
skewed the duty to 44 %.
The final cell (4x4 um MIM at 5 ns) read over eight samples of the bufdiv bench at tt
(0.25 V single-ended): rising edge 5.4 ps, falling edge 7.3 ps sigma (1.3 and 1.7 deg), and a
duty-equivalent input offset of 10.0 mV sigma at the pins (qbuf_offset_mv).
Fix: none yet. Meeting 0.5 deg needs about a fourth of the sigma in every group above, which
by the kit's Pelgrom terms is about 16 times the area of each, and in the input pair about
16 times the pin capacitance.
Run: scratch mismatch transients of qbuf at tt (seeds 1-12); `signoff sim` of the bufdiv bench
with 8 samples at tt through a scratch configuration that adds a sigma row on qbuf_offset_mv.

## 2026-12-20 logic: the injection proof failed a healthy divider at fast
Cause: a +-4 code step is +-12.5 % of the tail current at code 16, past the divider's upper
lock edge at fast; near the 11 % trim offset it also lands an unlocked ring's free-run on the
aim, where the count cannot see it.
Fix: a step of (16 + code)/32 codes, at least one (about 3 % of the current).
Run: model bench at fast (calibration ended 'injection' on the measured plant); logic bench
cases injection_marginal and proof_narrow_fast (model plant).

## 2026-12-20 ilfd mismatch sample: the ring stopped with iring at 1.18 V
Cause: in one scratch mismatch sample at tt (seed 13, the first seven-bit cut) the operating
point put the bias block's iring at 1.18 V (0.76 V without mismatch): every mirror of the ring
ran far above its current, the ring nodes sat at 1.45 and 0.40 V and the ring did not start.
The six-bit ring with the same seed ran (707 MHz, iring 0.77 V), but the draws differ between
netlists, so which device moved the bias block is not separated.
Fix: open (the bias block's operating point under mismatch).
Run: scratch free-running transient and operating point at tt, seed 13 (build/ring).

## 2026-12-20 divider: the trim stopped at fast on a ring still settling at code 8
Cause: with the buffers' 5 ns input coupling on every ring node, the seven-bit ring at fast
runs down slowly at the lowest codes (code 8: 610 then 623 MHz, amplitude 156 then 134 mV over
the window's halves), and the ilfd bench required every trial code of its trim to settle.
Fix: a trial code still settling is judged by its window's mean frequency, as the logic's
count judges it; the code the trim keeps must have settled. The model bench's free-run codes
start at 16.
Run: signoff sim signoff/restrobe.toml ilfd --corner fast and model --corner fast.

## 2026-12-20 ilfd_quad: every tt sample stopped in its trim
Cause: the bench read the ring's free run 15 ns after the kick, three time constants of the
buffers' 5 ns input coupling, so the free run still drifted 0.7 % between the window's halves;
and a sample trimmed 9 % above its 2.05 GHz injection was still pulling in at 40 ns.
Fix: the free run is read after 35 ns, and the injection settles 100 ns before its first
window.
Run: the clean-clone CI run of 2026-12-21 (20 of 20 tt samples failed the trim); signoff sim
signoff/restrobe.toml ilfd_quad --corner tt --samples 2 after the fix (sample 1 locked at
2.05, 2.00 and 1.95 GHz, 3.78 deg, 0.99 %).

## 2026-12-21 ilfd bench: the fast trim ended on a code still settling
Cause: the start-up kick leaves the ring at about 0.36 V, and with the buffers' 5 ns input
coupling it decays to its 0.15 V limit cycle over about 30 ns at fast, codes 15 and 16; the
bench read its free run from 15 ns, so the trimmed code 15 failed the settling check and the
model bench's probes at fast read a ring not yet pulled in.
Fix: the free run is read from 30 ns, and injected points from 50 ns.
Run: the clean-clone CI run of 2026-12-21 (ilfd at fast: 'the trimmed code 15 did not settle';
model at slow: code 16 not settled, model at fast: calibration ended band_rail on a lock range
probed too early), then signoff sim ... ilfd and model at fast and slow after the fix.

## 2026-12-21 logic bench: the planted band-sign fault read as a crash
Cause: in signoff's fault copy the project's root was already on PYTHONPATH, so the bench
did not move it ahead of benches/, and the cocotb module's `from model import calibration`
found benches/model.py instead of the model package.
Fix: the bench puts the root and tests/logic first and leaves benches/ off the path handed to
the simulator.
Run: the clean-clone CI run of 2026-12-21 (fault band_search_sign: 'no cocotb report');
then benches/logic.py with PYTHONPATH set to the root, clean (failures 0 of 22) and on a
patched copy (failures 17 of 22).

## 2026-12-21 ilfd_quad: no figure at fast
Cause: a 5 fC start-up kick left the fast ring's swing still growing 35 ns later, so most
samples stopped in their trim; and 16 ns after each 2.5 % step of the injection the lock's
ringing (about 6 ns a period, 0.5 deg of the ring's cycle) still moved the edges, so ten
cycles read a ratio 2e-4 off and a sample locked at 2.05 GHz read as unlocked at 2.00 GHz.
Fix: a 20 fC kick, about the ring's running swing; the deck's ten free-run cycles read from
30 ns and compared with the waveform over the same cycles; 30 ns of re-lock after each step.
Run: the second clean-clone CI run of 2026-12-21 (fast: 11 of 13 samples stopped in the trim,
2 unlocked at 2.00 GHz); signoff sim signoff/restrobe.toml ilfd_quad --corner fast --samples 2
after the fix (both locked at 2.05, 2.00 and 1.95 GHz: 2.97 and 5.85 deg, 0.96 and 2.55 %).

## 2026-12-21 logic: the band search walked to the rail from bands below the lock range
Cause: with the oscillator outside the divider's lock range the ring runs near its free run,
which the trim puts 11 % above the target, so the band search read such a band as fast and
stepped on to slower bands: a first trial below the lower lock edge walked to band 15. The
model bench's plant met it at slow and fast: its lock range came from four fixed probes
judged by the ilfd bench's phase test at 50 ns, which read rings still pulling in as unlocked
(slow, 1.80 GHz, code 45: f_inj / 3 within 1.0001; fast, 2.10 GHz, code 14: 1.0002), and at
fast the range shrank to 1.90 GHz alone.
Fix: a band count within 5/64 of the trimmed free run takes the side opposite the last
locked count's, with none yet fast; bands 8 and 12 both there, 12 not 16 counts slower, start a
second pass on bands 0-7 with such a count read as slow (one more 0.5 us window). The model
bench finds each lock edge at the ring's code by an outward step and a halving, and counts a
probe locked as the logic's count would (f_inj / 3 within 0.1 %).
Run: signoff sim signoff/restrobe.toml model --corner slow and fast (before: band_rail from
all four starting phases; after: slow 9.064 us); logic bench cases free_run_below_slow and
free_run_below_fast, which fail on the previous logic (cal_fail, band at rail) and pass now.

## 2026-12-21 model: the ring's locking bandwidth taken a third of what it is
Cause: the jitter estimate high-passed the ring divider's own noise at half its lock range
measured at the output (83 and 108 MHz at tt in the two clean-clone CI runs). A divide-by-3 is held by the injection on three
times its own phase (Adler: dphi/dt = w_free + w_L sin(theta_inj - 3 phi)), so its phase
error decays at 3 w_L cos(psi0): half the lock range at the injection, three times higher.
The ring's share read 2.30 and about 1.8 ps at tt against a 1.5 ps row.
Fix: the bandwidth by that relation from the bench's edge searches: 283 MHz at tt (range
1.60-2.20 GHz, a lower bound), with cos(psi0) for 2.000 GHz off the range's middle. The ilfd
bench's transient at tt, 2.000 GHz (second clean-clone CI run), pulls a 0.27-cycle phase
error to 0.02 within 3.4 ns.
Run: signoff sim signoff/restrobe.toml model --corner tt (2026-12-21): jitter 0.85 ps, the
ring 0.70 ps of it.

## 2026-12-21 ilfd at tt, 100 °C, 1.71 V: no lock at 2.000 GHz after its own trim
Cause: not separated yet. At that crossing the trim took code 31 (730.1 MHz, 1.4 % under
its aim; code 32 runs 758.7 MHz, a step four times the neighbouring codes' at the carry into
bit 5) and the injected ring locked at 2.05 and 2.10 GHz but ran free at 1.90 to 2.00 GHz: its
lock range sits above 2.000 GHz, where the 11 % trim offset put it about 2.000 GHz at tt, slow
and fast. The same die trimmed at −20 °C and 1.89 V (code 27) locks there at 1.9125 to
2.025 GHz, with a ring swing of 57 mV against 116 mV when cold.
Fix: none yet; listed in signoff/pending (crossing_tt_hot_low).
Run: make crossings-drift (python3 benches/crossings.py --drift), 2026-12-21; the crossings
record holds the figures.

## 2026-12-21 loop bench: I_cp 150 µA settles past the bench's 100 reference cycles
Cause: lowering I_cp from 200 to 150 µA (design review R19) slows the loop's answer to the
bench's 1.5 ns step and 20 mV offset; the undershoot's tail, which decays with R1·C1, stays
past −100 ps longer. The model, scaled to the clean-clone CI run's traces, put the first held
cycle near 100 at tt and past 150 at slow and fast; the tt run on transistors at 150 µA left
the ±100 ps window last at cycle 80, so a 100-cycle run would hold 19 (32 asked; 200 µA
held 54 of 110 in CI). Lowering C1 to speed the tail raised its size more than it shortened
it; raising it to 120 pF helped at tt and slow but not at fast.
Fix: the full run at tt goes on for 125 reference cycles (44 held expected; 150 held 69), the
two-run form's settling run for 240.
Run: signoff sim signoff/restrobe.toml loop --corner tt (held 69 of 150 cycles, 46.6 minutes);
scratch model runs on the CI run's phase-error traces.

## 2026-12-21 quadrature under mismatch: the buffers carry the spread, not the ring
Cause: scratch mismatch decks at tt, 2.00 GHz, code 29 (the ilfd bench's deck, with the kit's
mismatch left on in one part and silenced elsewhere by mult = 1e8). With the ring alone
mismatched (five seeds) its differential crossings moved by up to 4.7 deg (0.7 to 2.6 deg rms
a gap), but the gaps after the buffers moved by only 0.18 deg rms about their 0.9 deg without
mismatch: the ring's spread is mostly a DC offset between i and ib, which the buffers' MIM
coupling removes. With the buffers alone mismatched (four seeds) the gaps after the buffers
spread by 2.4 deg rms. The ring's swing at the pins is 0.105 V single-ended (ilfd bench:
ring_amp_mv 99 at tt), so a degree of an edge is only 2.1 mV at the gates. One buffer at that
swing (48 seeds) read an edge sigma of 3.1 deg rising and 3.0 deg falling; by group (16 seeds):
pair 1.9 / 2.1, mirror 1.7 / 1.6, transimpedance stage 0.7 / 1.2, restore 0.8 / 0.4, bias
0.7 / 0.7, driver 0.1 / 0.2 deg.
Fix (part): the transimpedance inverter at W 2/4: 2.9 / 2.6 deg over the same 48 seeds, the
pin 13.7 fF (14.5 before), the delay's shift with amplitude 0.9 deg (2.1 before). The ilfd
bench at tt then trims to code 29 as before, locks 1.6125-2.30 GHz (1.6125-2.2125 before) and
reads 1.36 deg after the buffers without mismatch (1.13 before) and 0.33 % duty (0.43).
At fast it trims to code 15 as before and locks 1.525-2.1125 GHz, 1.95 deg and 0.13 % after
the buffers without mismatch. The first four tt samples of ilfd_quad then read 2.99, 5.36, 2.28 and 2.01 deg and 0.94, 2.13,
1.35 and 1.54 % (sample 1 read 3.78 deg and 0.99 % with the W 1/2 inverter).
Tried and not kept: a 5x5 um coupling MIM (gain 0.69) with 110 kOhm gate bias read 2.6 / 2.3
deg, but the ring at tt, code 29, then ran unlocked at 1.90 GHz (ratio 1.103, and 1.11 after
200 ns; with the 4x4 MIM it locks from 20 ns), so the ilfd bench's quadrature points lost
1.90 GHz while its edges read 1.5875-2.275 GHz; the 4x4 MIM with the new inverter locks there.
A 6x6 MIM read 2.1 / 2.4 deg with the pin's loss at 123 kOhm. A pair of W 9 or 12 behind a
6x6 or 7x7 MIM read no better than the MIM alone; a mirror of L 1 or W 6, feedback of 11.5 or
46 kOhm, a tail of twice the current, a degenerated mirror and a resistor-loaded preamplifier
each read worse (slower stages, or a pin with negative loss).
Open: the rows need about 0.8 deg an edge (1 deg systematic plus 2.6 sigma of a gap of two
edges, 4 deg). Every group must fall about 3.5 times, 12 times its area by the kit's Pelgrom
terms; in the pair that is 12 times its gate and so about 12 times the pin (three pins a ring
node), which the ring's speed and code range do not have. The swing at the pins and the pins a
node are the levers left: twice the ring's swing halves every group in degrees, and one slicer
a ring pair driving both phases (one pin a node, not three) allows three times the area.
Run: scratch decks under build/ (not kept): qbuf alone and the ilfd bench's deck at tt,
seeds 1 to 48; signoff sim signoff/restrobe.toml bufdiv and ilfd at tt with each cell, bufdiv
at slow and fast and ilfd_quad --corner tt --samples 4 with the kept one.

## 2026-12-21 logic bench: a midway band at slow outlasts the lock-time budget at 150 µA
Cause: not separated yet. With the pump at 150 µA (design review R19) in the logic bench's
plant presets, the case with the target midway between two bands at slow locked at
10.715 µs, against the case's 9.3 µs budget and the lock-time row's 10 µs; at 200 µA every
case met its budget.
Fix: none yet; the presets keep 200 µA and the case is listed in signoff/pending
(logic_plant_icp).
Run: signoff sim signoff/restrobe.toml logic with icp = 150e-6 in tests/cases/plant_*.toml
(failures 1 of 24: midway_slow), 2026-12-21.

## 2026-12-21 ilfd_quad: a fast sample stopped on a trial code still settling
Cause: the bench required every trim probe to settle within 0.5 % between its window's
halves; one fast sample's trial code read 694.2 / 697.8 MHz (0.52 %), so the sample gave no
figure, although the logic's count judges a trial code by its window and only the code kept
must have settled (as the ilfd bench's trim does).
Fix: trial codes are read by their ten cycles; the kept code must still settle.
Run: the clean-clone CI run of 2026-12-21 on this version (fast sample 19: 'ring not
settled'); unit tests of the probe check.

## 2026-12-21 ilfd bench: a lock edge reported past a point that did not lock
Cause: each edge search stepped outward from the outermost point locked next to 2.000 GHz and
did not look at the points beyond it, so with a 5x5 buffer coupling MIM (a quadrature try) it
printed lock_low_ghz 1.5875 while 1.90 GHz did not lock; only quad_unlocked_points = 1 showed
it, and the divider_lock_low row would have read met.
Fix: an edge lies between the last point locked about 2.000 GHz and the first unlocked point
beyond it; the search only halves that bracket.
Run: signoff sim signoff/restrobe.toml ilfd --corner tt with the 5x5 coupling (scratch);
unit test of the edge search with a locked island beyond a gap; the clean-clone CI run of
2026-12-21 (edges 1.6125-2.30 / 1.8375-2.275 / 1.525-2.1125 GHz).

## 2026-12-21 divider layout: ring nodes at 154 to 196 fF of wiring, i-ib coupling 61 fF
Cause: the first floorplan gave each net of a channel its own met2 track, ordered i, ib, q,
qb next to the devices at 0.3 um spacing, and each ring node one met3 column. The I cell's gate
tracks (q, qb) and the Q cell's (i, ib) crossed the centre line, so the four nodes sat at
different track positions and the spread between them was 27 %.
Fix: nets share a track where they do not overlap; a ring node keeps an empty track on each
side, and i or ib comes first in alternate channels; each ring node has a second column beyond
the centre line, joined by a met4 jumper of the same length for all four, so the crossing
tracks share; the diode loads tie gate to drain in li; the ring's pairs and loads sit on
fingers of four, two and one load units; the ring columns stand 3.2 um or more apart and the
jumpers sit in the lowest ring channel; the row taps lie over the gate channels. The four nodes
then extract at 78.4 to 80.5 fF (i-ib 14.7 fF), and the ring alone (no buffers, iring 25 uA,
tt, code 29) runs free at 622 MHz against the schematic's 935 MHz, 0.67 of it (scratch decks
on the extracted netlist and on the schematic). With only the ring nodes' extracted
capacitance kept, an earlier cut ran at 538 MHz, and with only the other nodes' at 890 MHz:
the ring nodes' wiring sets the speed.
Run: `signoff extract signoff/ilfd.toml ilfd`, capacitance summed per node from
build/extracted/ilfd.spice.

## 2026-12-21 divider layout: MIM plates 0.6 um apart fail capm.2b and capm.11
Cause: the 3x3 MIMs were placed 4 um apart and the 10x10 one 0.4 um above a met3 column;
the kit asks 1.2 um between bottom plates (KLayout capm.2b) and 1.34 um from a MIM to any
other met3 (Magic capm.11).
Fix: centres 4.8 um apart (5x5 and 10x10 further out), and the MIM row raised 1.6 um above
the highest column end.
Run: `signoff run signoff/ilfd.toml --only drc`.

## 2026-12-21 divider layout: an x-gradient moved the I and Q cells oppositely
Cause: the floorplan above mirrored the cells about the centre line, I left and Q right, so a
linear gradient across the block shifted the I cell's devices one way and the Q cell's the
other, against the architecture (Layout, flow, faults: "the I and Q cells mirrored against
gradients"); only the tails sat on both sides.
Fix: each ring cell is cut into two mirrored halves on fingers of four, two and one load units
(half the fingers of each segment), placed I Q Q I across the block in every ring row, so both
cells are centred on the axis in x and share the rows in y; segment 2 (one of 35 load units)
cannot be halved and sits between the halves, the I cell's left and the Q cell's right, 17 um
off the axis, with the transconductor and its dummy. Every ring node now has a column each side
of the axis (q and qb at the inner edge of the I halves, i and ib beyond, so the Q cell's and
the I cell's drain tracks share a track) joined by a met4 jumper spanning the column zone, the
same for all four; ring columns stand 4 um apart, other columns 3 um from them; the ring
drains are carried by li along the finger with met1 from the top two contacts; the jumpers
stand 1.8 um apart. The cost is wiring: each node now has tracks on both sides. The four nodes extract at 109.9 to
112.7 fF (i-ib 19.3 fF, i-q 6.5 fF, net I-Q coupling -0.5 fF; block 156 x 162 um), against
78.4 to 80.5 fF before, and the ring alone (tt, code 29, iring 25 uA) ran free at 545 MHz,
0.148 V peak differential, with the nodes at 110 to 113 fF (columns 3.2 um apart; 538 MHz at
115 fF, 529 MHz at 121 fF), against 622 MHz and 0.155 V before and 935 MHz and 0.228 V on the
schematic (scratch decks on the extracted netlists).
Run: `signoff run signoff/ilfd.toml --only lock,drc,lvs,pex,faults` (all pass),
`signoff extract signoff/ilfd.toml ilfd`, capacitance summed per node from the extracted netlist.

## 2026-12-21 ilfd_quad: fast's trim probes read a ring still settling
Cause: at fast the free-running ring at codes 12 to 16 still speeds up through the probe's
window (30 to 52 ns after the start-up kick): read again from the waveforms, each cycle's
frequency reached the mean of the run's last three cycles within 5e-4 only at 23 to 48 ns,
and the ten-cycle reading from 30 ns sat 0.02 to 0.4 % under those last cycles (codes 13 to
15). The window's halves agree within the 0.5 % that the kept code must meet, so no probe
fails; the trim compares a slightly low reading with its target, and can keep a code about
half a step higher than a settled reading would. At tt and slow the codes near the target
settle within 5e-4 by 25 ns.
Fix: none yet; a settled reading at fast needs a longer probe there (about 20 ns more a
probe) or a settling check tight enough to wait for it.
Run: the clean-clone CI run of 2026-12-21 (schematic, 20 samples a corner), its probes'
waveforms read cycle by cycle.

## 2026-12-21 drawn divider at tt: no lock at 1.90-2.00 GHz after its trim
Cause: not separated yet. The extracted divider (layout of 2026-12-21, ring nodes 78-80 fF)
with the ilfd bench's loads runs free at 0.77 of the schematic at code 29 (572.8 against 740.9
MHz), trims to code 45 (737.6 MHz) and then locks from 2.05 to 2.25 GHz only (2.025 and 2.275
GHz did not; at 2.00 GHz the ring ran at 1.089 x f/3). The schematic at code 29 locks from
1.625 to 2.30 GHz. The extracted range is 0.20 GHz wide against 0.675, and its centre sits 2.8 %
under 3 x the free run against 11.7 %, so the trim offset of 11 % leaves 2.000 GHz below it:
lock_margin_pct would read -7.3 % (low side). At slow it trims to code 72 (746.5 MHz) and locks
at none of 1.80-2.10 GHz (the ring at 1.056-1.234 x f/3) but at 2.20 GHz: the range lies above
the band.
Fix: open. The I Q Q I cut that followed (ring nodes 110-113 fF) trims to code 55 / 85 / 34
and reads lock_margin_pct -9.52 % at tt (2.100-2.225 GHz), no lock at 1.90-2.10 GHz at slow
(no figure) and -3.80 % at fast (1.975-2.225 GHz) in the clean-clone CI run of commit feaf15d
(extracted).
Run: signoff sim signoff/ilfd.toml ilfd_drawn --corner tt and --corner slow on a scratch copy
with the layout key (extracted; at tt it stopped at 2.000 GHz unlocked, before the bench read
the range beside the band; at slow it stops with no point of the band locked), then an edge
search at code 45 from 2.05 GHz with the bench's functions (tt, scratch).

## 2026-12-21 CI: the vco and ilfd benches out of their time-outs in the first wave
Cause: the clean-clone run of commit feaf15d signed off both configurations side by side at the
same priority. The drawn divider's three ilfd_drawn runs (three processes each) joined the
top's first wave (three vco runs, three ilfd runs on three processes each), about 23 processes
on 8 cores, and the vco and ilfd benches ran past 30 minutes at every corner; their rows had
no figure and the check failed. The spec check took 121 minutes.
Fix: the drawn divider's configuration runs at nice 10, the block benches' ngspice at nice 5
under the loop's, and the vco and ilfd benches have 60 minutes. Not yet run as a whole CI.
Run: bash .ci/run on a clean clone, 2026-12-21, commit feaf15d.

## 2026-12-21 CI: the version with the drawn divider ran past CI's 120 minutes
Cause: the project's CI on commit 010c847 was stopped at 7200 s inside `make check` (its log
shows only the two configurations' start lines: `make check` prints a configuration's report
when it ends). The version before, without the drawn divider's configuration, had passed in
6546 s. Where this run's time went was not printed, so the cause is inferred, not measured:
this version added the drawn divider's configuration beside the top's at nice 10, which still
gives its nine processes a share of the cores while the top's fill them, and the top's tail is
a serial chain (the loop at tt: the oscillator fit's two runs one after the other, the start-up
run, the 118-cycle run, then the model's pump and filter runs; then the faults' reruns, of
which the model bench's pump curve ran its three vcp levels in one process).
Fix: the drawn divider's configuration runs in the idle scheduling class (`chrt --idle 0`),
so it takes only the cores the top leaves; the loop bench's oscillator fit runs its two levels
side by side, its model runs beside the transistor loop, and its start-up run stops 12 ns
after div5 leaves reset (its first edge came 2.6 ns after); the model bench's pump curve runs
one process a vcp level (model bench at slow alone: 7.7 minutes, every figure as before; loop
bench at tt for 12 cycles: K_vco, v_lock, first fb edge, pump gain and zero as before); the
drawn divider's bench no longer runs the outward edge probes ahead of its search. `.ci/run`
now prints progress every ten minutes and the longest runs at its end.
Run: the project's CI on commit 010c847 (time-out); signoff sim runs named above, 2026-12-21.

## 2026-12-21 CI: the faults' reruns ran the vco and model benches in two waves
Cause: signoff reruns each planted fault's rows on the whole machine's cores divided among the
faults (8 over three: two each). The band-weight fault reruns the vco bench at three corners,
then on one process each (about 8 minutes a corner), so two corners ran, then the third; the R1
fault's model reruns likewise. In the clean-clone run of commit 16c31bd the faults took 15.4
minutes of its 117, after the spec check.
Fix: the vco bench runs its two window ends on two processes (fast, beside the end of a CI run: 3.1 minutes, the same
32 cases and figures as that run), and the model bench its four ring free runs side by side
(slow alone: 3.1 minutes, every figure as in that run). The clean-clone run of commit 2a7de05
took 50 minutes, its faults 6.6 of them.
Run: bash .ci/run on a clean clone, 2026-12-21, commits 16c31bd and 2a7de05; signoff sim vco
--corner fast and model --corner slow.

## 2026-12-21 drawn divider at tt: ring-node capacitance alone does not narrow the lock range
Cause (not yet separated): scratch runs of the ilfd bench at tt on the schematic with capacitance
to ground added on each ring node trimmed and locked as follows: 40 fF code 39, 1.625-2.300 GHz;
80 fF code 47, 1.575-2.275 GHz; 110 fF code 55 (739.1 MHz, the drawn divider's code), 1.9125-
2.325 GHz (1.90 GHz beat at 1.115 x f/3 while 1.80 GHz locked). The extraction of the I Q Q I
layout, at the same code and free run, locks 2.100-2.225 GHz only. Adding the extraction's
capacitance on the injection gates and tails (gjp 22, gjn 32, tja 47, tjb 40 fF) to the
schematic still locked 1.95-2.10 GHz. At code 55 the schematic with 110 fF swings 0.202 V
differential at a 1.128 V common mode and 1.12 mA; the extracted divider (with its Q coupling
MIMs scaled up, code 55-56) 0.155 V at 1.153-1.165 V and 1.02-1.05 mA. The drawing cuts the wide
schematic devices into narrow fingers (pairs 5 / 2.5 / 1.25 um against up to 20 um, unit mirrors
1 um), and the kit's models are binned by width: the drawn devices are the suspected cause; the
run that would separate devices from wiring (the extraction with every wiring capacitor
removed) did not finish. Q coupling MIMs at 1.5 and 2 times their area did not lock at 2.00 GHz
after the trim (they also slow the ring). The free run steps 3.4-4.5 % at the code's carries
(39 to 40, 47 to 48, 55 to 56, 59 to 60 on the schematic), as much as the drawn range's half-width.
Fix: open (attempt 2 of the drawn divider): the schematic first given the drawn finger widths,
as separate instances, and the extracted node loads, so that it predicts the drawing; then the
ring's balance and injection set on those devices, the trim's carry steps made finer, and the
trim offset set from the drawn ring's own lock centre (2.6 % under 3 x its free run, against
11 %).
Run: scratch signoff sim runs of the ilfd bench and of the drawn bench's code at tt, 2026-12-21
(schematic with added capacitance; extraction of `make layout`), one ngspice process a case.

## 2026-12-22 lock_time read the sequencer's schedule, not a worst case (design review R27)
Cause: model.lock_us was the reset-to-flag time of one band target at four starting phases:
602 half-rate edges of fixed windows at every corner, the plant only choosing the branch; an
ACQUIRE attempt that saw lks in one window while the phase still converged re-preset vctrl.
Fix: ACQUIRE runs its windows back to back with the loop closed and locks on four good in a
row within eight (no re-preset on a bad window); lock_us is the worst settled lock (|fb − ref|
≤ 20 ps from then on) over ten band targets across one band step, four starting phases and
loop gain × 0.7, × 1, × 1.3, on each corner's plant with the pump's measured charge curve. The
row still misses (the pending list): the schedule to the loop's release is 7.5 µs before any
tail; the quarter-cycle counts and the preset from the band count (R31, R33) are not built.
Run: the model bench at tt, slow and fast (`make plants`, 2026-12-22).

## 2026-12-22 held cycles counted a drifting error (design review R25)
Cause: the loop bench counted cycles inside ±100 ps back from the run's end while C1's 20 mV
offset still decayed with R1·C1 (−64 ps at cycle 118 of the clean-clone CI run of 2a7de05).
Fix: held cycles are counted after the error has entered ±20 ps and stayed; the run starts at
the bench's own fitted lock voltage (read between two points 60 mV apart, not extrapolated)
with a 0.3 ns step, and its length is the model's predicted settling plus 32 held cycles and
a margin: at tt it settled at cycle 50 of 142 (92 held, last error 2.4 ps), but C1 ended
20 mV above the fit's lock voltage: the fit's deck drove vcp from an ideal source and loaded
the oscillator otherwise than the top does. The lock voltage is now read on the whole top with
the pump idle (15 mV higher): settled at cycle 28 of 142, 114 held, last error −9.8 ps, C1
still 10 mV above it (open, with the model's comparison).
Run: loop bench at tt (`signoff sim signoff/restrobe.toml loop --corner tt`, 2026-12-22).

## 2026-12-22 the two-run form's count could not see the divider (design review R26)
Cause: cycles_per_ref counted VCO crossings between reference edges; with the VCO preset in
lock it read 15.0 whatever the ring and div5 did.
Fix: VCO cycles are counted between successive fb edges, which the transistor ring and div5
make; the figure is the count furthest from 15 over ten fb cycles, and the largest |fb − ref|
over them is printed.
Run: loop bench at slow and fast (2026-12-22).

## 2026-12-22 agree_pct could not see a 20 % loop-gain error (design review R28)
Cause: the rms difference of two traces as a share of the step reads 12 to 15 % for a model
whose loop gain is × 0.6 or × 1.5.
Fix: the model's step response is fitted to the run with its loop gain's factor k and C1's
start offset free; agree_pct = 100 (max(k, 1/k) − 1) reads 25 % for × 0.8 and × 1.25
(tests/test_model.py).
Run: `python3 -m pytest -q tests/test_model.py`.

## 2026-12-22 the model's loop gain is higher than the circuit's (design review R28, R36)
Cause: under the fitted-gain metric the tt transistor loop answered like the model at 0.56 of
its loop gain, and the behavioural settling runs at slow and fast (transistor PFD, pump and
filter) like 0.67 and 0.72; the pump's charge curve was measured into a held vcp, but in the
loop vcp swings 0.1 to 0.15 V in a 250 ps pulse, and the pump then delivers 0.77 to 0.87 of
that charge (a scratch deck at tt with the filter on vcp). R1 15.3 kΩ, tried for R36's
margin on the model's bandwidth (1.61 to 3.67 MHz at I_cp × (1 ± 3σ)), would have moved the
real loop the wrong way, and was taken back to 17 kΩ.
Fix: the model bench's pump curve is measured into the loop filter (attempt 2 of the model's
comparison): the tt transistor run then fitted the model at 0.71 of its gain, and at 0.80
(24.8 %, still over the 20 % row) with the lock voltage read on the whole top; slow and fast
read 0.82 and 0.96 against their behavioural runs. On that model the bandwidth's low side
misses 1.5 MHz at I_cp × (1 − 3σ) at tt and slow, so R36's re-centring (R1 about 19 kΩ on
this model) waits for a model that agrees with the transistor loop. Open (the pending list).
Run: loop bench at tt (transistors), slow and fast (two-run form), model bench through
`make plants`, scratch pump decks at tt (2026-12-22).

## 2026-12-22 register port: the logic bench read stale status after the crossing (design review R29)
Cause: with the port on the host's clock the read-back is a copy refreshed by a handshake,
about 0.1 µs behind clk_half; the bench's failing cases read the fail causes the moment
cal_fail rose and found 0.
Fix: the bench waits 0.25 µs (two refresh loops) before it reads a status that has just
changed; a write returns only when busy has fallen and the copy has followed.
Run: benches/logic.py with SIGNOFF_DIR set to a scratch folder (the logic bench's command
outside signoff), 2026-12-22.

## 2026-12-22 S4's stated release phase was not what the design gives
Cause: the review table stated fb's first edge 1.1 to 1.6 ns before ref for the four starting
phases, but the bench asserted only |fb − ref| < 3.75 ns, and the release lands anywhere in one
ring cycle: −1489, −288, −585 and −612 ps at 72, 144, 216 and 288° on the tt plant.
Fix: the bench asserts the bound the design gives (fb − ref within one to two ring cycles
plus fb's delay less half a reference period, −1.74 to −0.24 ns at tt), and the row states it.
Run: logic bench cases start_phase_72 to start_phase_288 (RTL, 2026-12-22).

## 2026-12-22 ilfd, rail-to-rail rebuild: the floor segment read as one unit
Cause: the scratch netlist sized the code's floor as `w={wu*NF}`; inside a device line ngspice
reads NF as the transistor's own finger count (1), not the deck's parameter, so the floor was
one unit and the ring stalled at low codes at every corner.
Fix: the floor's parameter renamed (nfloor); no kit instance parameter name (nf, m, mult, w,
l, ad, as, pd, ps) is used for a deck parameter.
Run: scratch free-run decks of the rebuilt cell at tt, slow and fast, 2026-12-22 (schematic):
code 0 stalled near 0.8 V on every node with the floor at one unit, and ran at 458 MHz at tt
with 24 units.

## 2026-12-22 ilfd, rail-to-rail rebuild: injection onto the ring nodes set the quadrature
Cause: the first cut of the rebuilt ring (two current-starved inverter cells with
cross-coupled keepers, the code on NMOS units at each cell's bottom rail and a mirrored lvt
PMOS source at its top rail) injected the I nodes through class-B CMOS transconductors and
the Q nodes through 5 x 5 um MIMs into NMOS and PMOS common-gate sources biased at 86 uA.
Strong enough for the band, it slaved the nodes to the injection: at tt, code 38, the ring
locked at 1.95 to 2.10 GHz with q - i at 90 + 24 deg at every frequency, and with the Q
capacitors on the other tank phase at 1.80 to 2.20 GHz with 90 - 25 deg. A series resistor
before the I gates (a lag to match the common-gate source's, about atan(wC/gm) = 30 deg)
moved the skew to +22, +18 and +11 deg at 1, 2.5 and 5 kOhm, and lock was lost at 5 kOhm.
With the I pull halved the skew at 2.00 GHz fell to -1.3 deg but lock held only near 2.00 to
2.05 GHz.
Fix: not found yet. The common-gate path's phase error and the two pulls' balance have to be
set together, from the ring's impulse sensitivity, before strength is raised.
Run: scratch injected decks at tt, 2026-12-22 (schematic, no mismatch, ring with the bias
block, four buffers and the ilfd bench's tank source at 0.25 V behind 150 ohm), one ngspice
process a point.

## 2026-12-22 ilfd, rail-to-rail rebuild: unequal node loads and static injection current
Cause: in the same cut only the Q nodes carried the common-gate pair (drain capacitance and
86 uA of bias current each way) and only the I nodes the transconductor, so the cells ran at
different speeds: free run 826 MHz with the transconductors alone, 726 MHz with the
common-gate pairs alone, 716 MHz with both (tt, code 38), against 765 MHz without either.
Dummies of each kind on the other cell's nodes made the ring's own quadrature 1 to 3 deg, but
the ring then ran at 564 MHz at code 38 and needed code 60 (2.27 mW) for 664 MHz, and lock
was lost (ratios 1.0002 to 1.0005 at 1.90 to 2.00 GHz, q - i at 90 + 12 to 16 deg).
Fix: not found yet; the injection devices must be small beside the cells or the code range
must carry their load.
Run: scratch free-run and injected decks at tt, 2026-12-22 (schematic, as above).

## 2026-12-22 ilfd, rail-to-rail rebuild: slicers switched on the injection's ripple
Cause: with node injection the ring nodes carry a 2 GHz ripple of a few hundred mV on their
flat parts; near the slicers' trip it gave extra crossings (i crossed 0.9 V 10 times and ib
12 times in one 20 ns window), so the buffered gaps read 15 to 20 deg off the ring's.
Fix: not found yet; injection that keeps the nodes' flat parts clean (at the cells' internal
rails) does not ripple, but was too weak (next note).
Run: scratch injected decks at tt, 2026-12-22 (schematic).

## 2026-12-22 ilfd, rail-to-rail rebuild: injection at the internal rails too weak
Cause: a cut with each half-cell on its own internal rails (its inverter and keeper between
its own coded NMOS units and lvt PMOS source) and the injection into the bottom rails (a
transconductor on the I rails, a MIM on the Q rails, each rail balanced by a dummy of the
other kind) keeps the nodes clean (free run at tt, code 34: 660.5 MHz, 0.08 to 1.63 V, 3.0
V/ns at the trip, q - i within 0.6 deg) but the rails' own capacitance (about 200 fF of unit
drains) absorbs the injected current: injected at 2.00 GHz (1 % from the free run) the ring
ran at ratio 1.0025, not locked. The same cut jumped from 660 MHz at code 34 to 1260 MHz at
code 50, a second mode not yet explained.
Fix: not found yet.
Run: scratch free-run and injected decks at tt, 2026-12-22 (schematic).

## 2026-12-22 qbuf, inverter slicer: buffered duty 5 to 7 % off
Cause: a slicer of W 3/6 um at L 0.15 on each ring node, a cross-coupled pair of W 0.5/1 um
between the two slicers of a pair, a W 1.5/3 restore and a W 4/8 driver into 100 fF: the
chain's rise and fall delays differ and the weak cross pair does not centre the switching on
the pair's crossing; every locked or free-running scratch point read 5.2 to 6.8 % of duty
error after the buffers at tt, with the ring's own nodes symmetric.
Fix: not found yet (balance each stage's pfet to nfet ratio, a cross pair strong enough to
switch on the differential crossing).
Run: scratch decks at tt, 2026-12-22 (schematic, the rebuilt ring's candidates).

## 2026-12-22 ilfd, rail-to-rail rebuild: rail injection locked once the units were cascoded
Cause: in the half-cell cut above the coded units' drains (about 170 fF a rail) sat on the
rail and absorbed the injected current.
Fix: a cascode (W 10 L 0.15, gate at vcas) between each half's units and its bottom rail. The
scratch decks then locked at tt from 1.85 to 2.20 GHz at code 68 of a first unit size, q - i
within 2.1-3.6 deg of 90.
Run: scratch injected decks at tt, 2026-12-22 (schematic).

## 2026-12-22 ilfd, rail-to-rail rebuild: a second, fast regime
Cause: the ring has a slow regime, paced by each inverter overcoming its keeper (the one the
design uses: 600-900 MHz, frequency rising faster than the current), and a fast regime of a
plain starved ring at 1.2-1.6 GHz, also in quadrature. Keepers at half the inverter's width,
a cascode gate at 0.95 V instead of 0.90 V, or top sources 1.2 x the bottom's put the ring in
the fast regime at every code tried, where it cannot lock to 2 GHz / 3.
Fix: keepers as wide as the inverters, vcas at vdd / 2, top sources 1:1 with the replica.
Not proven at every corner and code under mismatch.
Run: scratch decks of the ilfd bench's own deck at tt, 2026-12-22 (schematic).

## 2026-12-22 ilfd, rail-to-rail rebuild: the free run drifted for 100 ns
Cause: vcas came from a 115 kOhm divider and the ring's kicks moved its mean with a ~17 ns
time constant (free run 590 to 675 MHz from 10 to 60 ns at tt, code 30); with an 11 kOhm
divider tt settles by 30 ns, but at fast iring's gate line (about 12 pF of unit gates on a
25 uA diode) still rose 8 mV over 140 ns and the free run drifted 0.7 % between the halves
of the bench's window.
Fix: vcas from 11 kOhm (40 uA); the bench reads the free run from 90 ns. The gate line's
drift is not mended (smaller unit gates or a buffered line).
Run: scratch decks of the ilfd bench's own deck at tt and fast, 2026-12-22 (schematic).

## 2026-12-22 ilfd, rail-to-rail rebuild: the top sources set the current
Cause: each bottom rail sinks its units plus the injection devices' mean current (about
90 uA), while its top source copies the replica of the units alone, so the bottom units sit
in triode (their drains at 45 mV) and the lvt top sources set each half's current; the
strong-inversion matching of the bottom units then does not count, and the frequency rises
about twice as fast as the current (one code 3.0-3.8 % at tt).
Fix: not found yet (a bottom-limited ring fell into the fast regime).
Run: scratch decks at tt and fast, 2026-12-22 (schematic), node voltages over the run.

## 2026-12-22 ilfd, rail-to-rail ring: no lock at fast within 80 ns
Cause: the ring stays in its slow regime only while the lvt top sources set each half's
current and the bottom units sit in triode; the injection enters the bottom rails, which the
triode units pin, and at fast (strongest units) it pulls the ring in slowly: at code 9
(665.7 MHz) the ring's phase against the tank still moved 0.2 deg a cycle after the bench's
80 ns at 1.95, 2.00 and 2.05 GHz, as iring's gate line also settled. A top source 1.2 x the
replica, a replica that also carries the injection devices' mean current, and injection moved
to the top rails with PMOS devices all put the ring in its fast regime (1.1-1.4 GHz).
Fix: the ilfd bench starts its injected runs 200 ns before the window at fast; the divider
then locks 1.8875-2.175 GHz there. The slow pull-in itself is not mended.
Run: signoff sim signoff/restrobe.toml ilfd --corner fast, 2026-12-22 (schematic), before and
after; scratch decks of the bench's own deck at tt and fast for the three variants.

## 2026-12-22 ilfd bench: the start-up run ended before the bias had settled at slow
Cause: the start-up run lasted 480 ns; at slow the bias block's iring gate line was still
rising at 450 ns (0.67 V of about 0.9 V), so the ring had only begun and the bench failed
'the ring does not run'. The start device held i low and ib high throughout, as meant.
Fix: the start-up run lasts 700 ns.
Run: signoff sim signoff/restrobe.toml ilfd --corner slow, 2026-12-22, then again after the fix.

## 2026-12-22 ilfd_quad: the trimmed code's free run still drifting at 90 ns
Cause: each trim probe in the sample's deck starts from its operating point, and iring's gate
line (about 12 pF of unit gates on a 25 uA diode) settles over ~100 ns, so in two of five tt
samples the kept code's free run still moved 0.6-0.8 % between the halves of its window from
90 ns, and the bench stopped on its own settling check. The samples' free run near code 29 also
read about 20 % above the ilfd bench's (805 against 656 MHz), not yet explained.
Fix: not found yet (a buffered or smaller unit gate line, or probes that continue one run).
Run: signoff sim signoff/restrobe.toml ilfd_quad --corner tt --samples 5, 2026-12-22.

## 2026-12-22 loop bench, two-run form: the behavioural fb edge set a static phase at slow
Cause: the behavioural oscillator and dividers gave fb as a tanh edge of about 0.24 ns through
200 ohm, while the reference reached the PFD through two kit inverters. The PFD's flops saw two
edge shapes, and the loop balanced them with fb 18 to 21 ps off the reference at vdd/2, so the
settling run at slow crept to -20.9 ps and held no cycle inside ±20 ps.
Fix: fb passes through two kit inverters sized as the reference's receiver, the behavioural
edge placed a receiver delay earlier.
Run: signoff sim signoff/restrobe.toml loop --corner slow, 2026-12-22 (commit aeaa540): 427 of
480 cycles held, settled at cycle 53 (the model: 42), last error -2.4 ps, C1 0.42 mV off its
lock value, agree_pct 12.5 %.

## 2026-12-22 the rail-to-rail divider with the model bench and the calibration
Cause: with the rail-to-rail divider (commit 78cbf92) in place of the first ring, the model
bench's ring runs did not agree with the ilfd bench's: at tt its free runs put 646.7 MHz at code
31, where the ilfd bench's trim read 701.6 MHz, and at fast its lock probes read no lock at
1.90 and 1.95 GHz although the ilfd bench locks from 1.8875 GHz. The calibration on the tt and
slow plants it wrote then ended in band_rail with every trim offset from 0 to 113. Not
separated: the ring's bias line (about 12 pF of unit gates on iring) settles over about 100 ns,
so a free run read early in a run depends on how the run starts, and the calibration's band
search tells an unlocked ring by its free run standing apart from the target, which an offset
near 0 no longer gives.
Fix: none yet. This version keeps the first ring; the rail-to-rail divider stays at commit
78cbf92 until the ring's bias settles faster and the band search reads an unlocked ring some
other way.
Run: make plants on the merge of both (scratch, 2026-12-22, stopped): model bench at tt, slow
and fast; the calibration on its tt plant in Python with offsets 0, 20, 50 and 113.

## 2026-12-22 the tt loop settled with fb 8.8 ps early: div5's output a kit buf_2
Cause: the reference reaches the PFD through the receiver's inverter pair (W 1/2 then 2/4),
fb through div5's kit buf_2. The PFD's two flip-flops saw edges of two shapes, and the loop on
transistors at tt balanced them with fb 8.8 ps early against a pump curve whose zero sat at
+3 ps; the model, fitted to that run, read the loop gain at 0.80 of the circuit's (agree_pct
24.8 %, commit c1020d3).
Fix: div5's output stage is the receiver's inverter pair, so both PFD inputs come from the same
two stages.
Run: signoff sim signoff/restrobe.toml loop --corner tt, 2026-12-22 (schematic, first ring):
112 of 142 cycles held, settled at cycle 30 (the model: 50), last error -0.3 ps, C1 10.2 mV
above the top's v_lock, agree_pct 18.3 % (k 0.845, residual 4.2 %), 17.1 minutes.

## 2026-12-22 calibration: quarter windows let ACQUIRE give up before the tail settled
Cause: with quarter-cycle counts the lock windows shrank from 14 to 4 clk_half cycles, so
ACQUIRE's eight windows lasted about 1 µs instead of 2.2 µs. Targets midway between two bands
at loop gain × 0.7 were still outside the lks window when the eight ran out, the band stepped,
and 10 of 40 cases at slow ended without lock (1 of 40 at tt).
Fix: sixteen windows an attempt (M_ACQ 16; 8-cycle windows with eight an attempt left cases
at 12.5 and 17.7 µs). The worst settled lock then reads 6.42 / 7.46 / 5.66 µs.
Run: model/calibration.py's worst_lock on tests/cases/plant_{tt,slow,fast}.toml (Python,
2026-12-22).

## 2026-12-22 logic bench: the plant's ring lost a div5 step under jitter
Cause: the bench drew a separate jitter for each of a ring cycle's five marks (I, Q and the
state step), so with the state 10 ps after I a state step could come before I's edge; and on
a reference edge just after a mark emitted late, the ring's phase was re-anchored from the
mark's ideal time past the next mark, which was then skipped: div5 missed a step and a lock
window counted 156 instead of 160.
Fix: one jitter a ring cycle, drawn at I's rise (I, Q and the state come from the same ring
edge), and a re-anchoring that never passes a mark not yet emitted.
Run: logic bench, case lock_loss (RTL, Icarus, 2026-12-22).

## 2026-12-22 injection proof at two codes: a range that misses the target on its low side
Cause: the band trial's second code lies (16 + code)/16 codes below the trimmed one, which
moves the ring's lock range down about 5 %; a weak range whose lower edge sits a little above
the target still locks a band about 1.25 % fast at both codes, and the band across the target
runs free. With the band kept within 8 of 640 of the aim the proof passes, and ACQUIRE then
cannot pull the ring to the target: on the known tt plant with injection × 0.38 to × 0.44 the
calibration ends in no_lock after six attempts (about 20 µs) rather than at the proof.
Fix: partial. A band kept more than 8 of 640 off with the band across the target free fails the
proof (× 0.2 to × 0.35 now fail there, × 0.47 and more lock); the narrower
gap needs a second trial code above the trimmed one, not built.
Run: model/calibration.py on tests/cases/plant_known_tt.toml, injection × 0.2 to × 0.77 in
steps of 0.03 (Python, 2026-12-22).

## 2026-12-22 ilfd: the ring's free run depended on the run's start (the units' gate line)
Cause: every coded unit, the top sources' replica array, the common-gate biases and the
transconductor bias mirror hung their gates (about 760 um of W at L 2, about 13 pF) on iring,
whose 25 uA diode has gm near 0.15 mS: a gate line that settled over about 100 ns from any
operating point. A free run read in the first 100 ns therefore depended on how the run had
started (646.7 MHz at code 31 in the model bench against 701.6 MHz in the ilfd bench), the
model bench's lock probes at fast read no lock at 1.90 and 1.95 GHz, ilfd_quad's trims stopped
on their settling check, and the ilfd bench needed 200 ns of pull-in at fast.
Fix: the units' gates have a line of their own, ig, held by a diode 48 units wide at 16 x
iring (400 uA, gm about 2.3 mS): XMg1 (2 x the iring diode) into an lvt PMOS diode, and a 1:8
PMOS mirror into the ig diode. The line now follows the bias block within a few ns, and the
bench's lock probes pull in within 80 ns at every corner. The extra 450 uA cost 0.8 mW at tt
(power 2.34 mW against 1.45 mW; the row is 3 mW).
Run: signoff sim signoff/restrobe.toml ilfd --corner tt, slow, fast (2026-12-22): code 30 /
57 / 9, free run 676.5 / 665.9 / 665.1 MHz, lock 1.675-2.375 / 1.775-2.125 / 1.8625-2.15 GHz
with 80 ns of pull-in at every corner, power 2.34 / 1.80 / 3.10 mW.

## 2026-12-22 ilfd: res_xhigh_po on the transconductors' gates overflowed in gmin stepping
Cause: the loop bench's oscillator fit on the whole top at slow (100 C, C1 at 0.773 V) stopped
with `Error: 1.32171e+183, 2 out of range for ^` in b.xtop.xilfd.xrgqb.brbody (earlier
attempt, same divider). The kit's res_xhigh_po is a behavioural body whose resistance is
R0 (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228: it falls with the voltage
across it and crosses zero past about 230 V across a 0.35 x 20 um body. The four injection-gate nodes
have no DC path but that resistor, so one large Newton step in gmin stepping ran away.
Fix: the gate bias resistors and the vcas divider are res_high_po (a plain resistor in the
kit's model, 50 kOhm and 2 x 28 kOhm), so no divider node has a voltage-dependent resistor.
No deck needs a work-round.
Run: a transient start of the whole top at slow (ss, 1.71 V, 100 C, band 3, ring code 56, C1
0.773 V, the loop bench's top deck with the reference held) with the old and the new divider
(scratch, 2026-12-22): both completed gmin stepping here, so this run did not reproduce the
overflow; the fix removes the expression itself. With the new resistors the loop bench at
slow (`signoff sim signoff/restrobe.toml loop --corner slow`, 2026-12-22, band 3, ring code
57) passed the step that had stopped: its oscillator fit on the whole top at C1 0.7144 and
0.7744 V read 1.99636 and 2.00086 GHz (K_vco 74.92 MHz/V, v_lock 0.7629 V).

## 2026-12-22 ilfd bench: start-up at code 0 read 469 ns
Cause: the start-up check asked every 5 ns window after the first full edge for two edges; the
ring at code 0 runs 331 MHz at tt (3.02 ns), so one window in three holds a single edge and the
check passed only near the run's end.
Fix: the window is at least 2.5 of the ring's own last periods; the same waveforms then read
-79.8 ns (running before the units' gate line has settled); a test with a 330 MHz ring.
Run: signoff sim signoff/restrobe.toml ilfd --corner tt (2026-12-22), its start-up waveforms
read again with the mended measurement.

## 2026-12-22 logic: the band search cannot calibrate the rail-to-rail ring
Cause: the band search reads a ring count within 5/64 of the trimmed free run as a free-running
(unlocked) ring; that holds while the trim offset puts the free run 11 % above the target, as
the first ring needed. The rail-to-rail ring's lock range centres on 3 x its free run, so its
trim offset is 0 and a locked count sits at the free run: with the register's reset value 0
the logic bench reads 20 failures of 26 cases on the first ring's plants (stuck in BAND), and
the calibration model ends in band_rail on the new ring's plants at every corner (12 of 12
cases, lock_us 40 us) and on a tt plant of the ilfd bench's figures with any offset from 0 to
113.
Fix: not made here (the logic's part): the free-run test and the plants follow in the logic's
rework (pending calibration_rail_to_rail, logic_failures, lock_time).
Run: signoff sim signoff/restrobe.toml logic (RTL) and RESTROBE_MODEL_NOISE=0 signoff sim
signoff/restrobe.toml model --corner tt, slow, fast (schematic), 2026-12-22.

## 2026-12-22 injection proof with the rail-to-rail divider: one probe code below failed at tt
Cause: the rail-to-rail ring steps about 3.4 % a code at tt near its trim (codes 29 / 30 / 31,
model bench), so the band trial's second code, (16 + code)/16 = 2 codes below, moved its free
run 6.6 % down, and the target then lay above the lock range's upper edge (8.4 % over the
trimmed free run, with the trim 1.9 % under the aim). Every band read free, and the model's
calibration on the merged plants ended at the proof for five of ten band targets at tt
(lock_us 40 µs, its limit); the logic bench failed 5 of 32 cases. A single probe above instead
failed free_run_below_fast (a fast plant with its lower edge at 1.94 GHz: one code up is 3.5 %)
and injection_marginal (no injection factor failed at the proof alone).
Fix: the probe above first and, where the ring differs there, the same step below; a ring
that follows the oscillator counts alike at one of them, a free ring at neither.
Run: model/calibration.py's worst_lock on tests/cases/plant_{tt,slow,fast}.toml (Python,
2026-12-22): 6.42 / 7.45 / 5.67 µs, no case of 120 fails; signoff sim signoff/restrobe.toml
logic (RTL, Icarus, 2026-12-22): 32 cases, no failure; the band-search and quarter-state
faults read 21 and 11 failures.

## 2026-12-22 model bench: a ring law fitted over eight codes either side of the trim at fast
Cause: at fast the rail-to-rail ring at code 17 runs 1026.5 MHz against 665.1 MHz at code 9
(54 % faster for 24 % more current), off the power law that codes 1, 8, 9 and 10 follow; the
least-squares law over all five put the plant's free run at the trimmed code 5.6 % above the
measured one (702.6 MHz), and with it the lock range's edges relative to it (upper edge at
1.02 of the free run): the calibration on that plant never locked at fast (lock_us 40 µs).
Fix: the plant's free run at its code is read between the measured codes, and the law's
exponent from the codes within one of it.
Run: make plants (model bench at tt, slow and fast, noise runs off, schematic, 2026-12-22):
fast now reads f_at 665.1 MHz, exponent 1.07, lock edges 0.952 and 1.077 of it.


## 2026-12-22 loop bench at slow: a VCO cycle counted twice at an fb edge
Cause: the ten transistor cycles at slow counted [15, 15, 15, 15, 15, 15, 15, 15, 16, 15] VCO
cycles per fb cycle, while every fb period read 7.493-7.499 ns (15 VCO periods) and fb - ref
moved smoothly from 154.2 to 97.4 ps: no cycle slipped. fb's edges sat within a few ps of the
VCO's rising crossings, and as the ring's phase against the VCO drifted a few ps one crossing
moved from one counting window into the next. Nothing in the circuit was wrong; the count was.
Fix: the counting windows' ends are moved to half a VCO period from the crossings (by fb's mean
phase against the VCO), so a drift under a quarter period cannot move a crossing, while a real
slip of one VCO cycle still reads 16 or 14; its test drifts fb's edges across a crossing.
Run: signoff sim signoff/restrobe.toml loop --corner slow, 2026-12-22 (schematic): the run's
own waveform counted again with the mended count reads 15 in each of the ten cycles; 428
cycles held, agree_pct 12.4 % (k 0.890).

## 2026-12-22 the drawn divider's configuration with a bench and no drawing
Cause: signoff/ilfd.toml kept the bench ilfd_drawn while the rail-to-rail divider has no
drawing; the bench stopped at once with that reason, and signoff counts a bench that gives no
figure as an error, not as the open row that signoff/pending lists, so the configuration read
SIGNOFF FAIL in the clean-clone CI run of commit eec073d.
Fix: the bench is configured with the drawing; until then the row reads "no [[bench]] named
ilfd_drawn yet", which its pending row covers.
Run: signoff run signoff/ilfd.toml on a clean clone of commit afa3351 (2026-12-22): SIGNOFF
OPEN, exit 0.

## 2026-12-22 drawn divider: the extracted ring ran at 0.6 of the schematic at slow (model bins)
Cause: the first drawing of the rail-to-rail divider split the bottom rails' devices into
2 µm fingers (cascode W 10, common gate W 8, transconductor W 4) and the top sources and the
replica diode into 5 µm fingers; the kit's models are binned by finger width, so these
fingers took other bins than the schematic's single wide devices. At slow and code 65 the
extracted ring ran at 432 MHz, 562 MHz with all its wiring removed, against the schematic's
703 MHz; the trim ended at code 127 (593.1 MHz) and no point of 1.90-2.10 GHz locked
(drawn_lock_margin: 4.00 % at tt, none at slow, 6.67 % at fast).
Fix: each device at the schematic's finger width where the bins differ (the rails' devices one
finger each, the top sources five fingers of 10 µm, the replica diode 12.5 µm fingers); the
same case then reads 803 MHz without wiring and 604 MHz with it.
Run: signoff run signoff/ilfd.toml, 2026-12-22 (commit 311580f), and scratch decks of the
ilfd_drawn bench at slow, code 65, on the extracted netlist with and without its capacitors.

## 2026-12-22 drawn divider: lock margin at slow -1.94 % (ring node wiring)
Cause: the ring nodes carry 11.1-13.5 fF of extracted wiring against the 8 fF that the
floorplan planned (each node has a met2 track in each of the core's four channels, its own met3
column, and 4 fF of that to vss and 2.9 fF to vdd alone on i). At slow and code 65 the free
run reads 604 MHz with the wiring and 859 MHz without the ring nodes' wiring (schematic 703
MHz), so the ring trims to code 89 (schematic 57), where the rail-to-rail ring locks over
1.9375-2.0625 GHz only, as design review R20's loaded case did.
Fix: not yet made; shorter ring tracks in the core (fewer channels a node, the core's P and
N halves facing one channel) or the wider code and injection scaled with the ring current of
design review R20. tt (5.62 %) and fast (1.18 %) are met.
Run: signoff run signoff/ilfd.toml, 2026-12-22 (commit de30447 drawing), 17 minutes on 3
processes beside other runs.

## 2026-12-22 the vctrl preset's ladder and a quadrature sample that stops at slow
Cause: with the preset's ladder and its selector in the bias block (design review R31), the
bias block's new devices changed every mismatch sample's draws, and in the clean-clone CI run
of that version (commit cea0a84, 102 minutes) slow sample 14 of the quadrature bench stopped in
its first free-run probe, 3.4 ns in, on a timestep too small; run again with gear it stopped at
the same place (signoff sim signoff/restrobe.toml ilfd_quad --corner slow --samples 14). With
no figure in one run of 60, the quadrature and duty rows had none and the run failed. The same
deck run by hand outside signoff did not stop; what differs is not separated.
Fix: not yet made. The preset (ladder, selector, vt3..vt0, the tap in the logic, the model and
their tests, and that run's documents) is taken back out of this version (commits e03c0bc to
f47fa63, in the history); it was built with its register at the middle tap, since the vmid
amplifier's 1.2-1.7 us step into C1 made the lock longer (design review R31). It returns with
a faster amplifier and the sample's failure understood.
Run: the clean-clone CI run of commit cea0a84 (SIGNOFF FAIL on that sample; the drawn divider's
configuration OPEN; every fault caught).

## 2026-12-22 the preset's tap select shorted the bias block's amplifier tails
Cause: the tap select's ports were first named t0..t3 inside the bias block, where t1 and t2
are already the tails of OTA1 and of the bandgap's OTA2; with the select tied low both tails
sat at vss and the block's outputs ran away (icp 126.3 µA against 15.0, I_cp·R1 21.5 V).
Fix (in the preset's commits, since taken back out): the select is vt0..vt3 inside the block as on the top; every new net name checked against
the block's own.
Run: signoff sim signoff/restrobe.toml bias --corner tt (schematic, 2026-12-22): icp 15.03 µA,
I_cp·R1 2.554 V, as before the taps.

## 2026-12-22 the preset's step into C1 through the vmid amplifier
Cause: the budget took the vmid amplifier's 1.1 MHz unity gain (τ ≈ 145 ns) for the preset's
settling, about 0.6 µs for the ladder's full step. The step is slew-limited first: the first
stage's 2.3 µA into the 2 pF Miller capacitor moves vmid at ~1.1 V/µs, so 0.36 V into 60 pF
takes ~0.3 µs, and then rings (23 mV under at tt): C1's plate stays within 5 mV only 1.24 µs
after the code's step at tt, 1.67 µs at slow, 0.88 µs (2 mV) at fast. Keeping the start-up
boost (+16 µA) on while a tap off the middle is selected raised the slew but not the settling
(47 mV under at 0.6 µs) and lost the upper taps: with the boosted tail the input pair leaves
saturation above ~1.1 V and vmid rose to the rail at the top code (tap_follow_mv 720).
Fix (in the preset's commits, since taken back out): the boost is not used; ALIGN holds the preset for 116 clk_half cycles
(1.74 µs), above the slow corner's 1.67 µs, and the model's schedule carries it. Next: an
amplifier with a wider input range and a faster settling into C1 (or the preset's time scaled
with the tap's distance from the middle), which gives back up to 1.2 µs of the schedule.
Runs: signoff sim signoff/restrobe.toml bias --corner tt, slow, fast (schematic, 2026-12-22):
preset_settle_ns 1241 / 1673 / 881, taps 0.540..1.221 /
0.514..1.156 / 0.567..1.286 V, follow error at most 6.3 / 2.6 / 10.7 mV.

## 2026-12-23 the meter's position arithmetic took more than a clk_half period at slow
Cause: ring_meter turned the sampled Gray counts and div5's state into a position (Gray to
binary, five times the fb count plus div5's phase, the wrap), then the window's span and its
saturation, in one clk_half cycle. On sky130hd's ss Liberty (100 °C, 1.60 V) with the 5 % late
derate that chain reads 17.4 ns against the 15 ns period: setup slack −2.86 ns on
u_meter.qfall_s2[8] to u_meter.count[0].
Fix: the position is registered (pos_q) and both window ends are taken one edge later, so the
span is unchanged and a count is acted on four edges after its window closes (the model's
DONE_LAG follows). The logic bench reads 32 cases, 0 failures, and the quarter-state fault is
still caught (10 failures).
Run: flow/run.sh (stock OpenROAD flow, slow and fast Liberty, 2026-12-23), then signoff sim
signoff/restrobe.toml logic.

## 2026-12-23 the quarter-cycle count's ring-rate crossings at the slow Liberty
Cause: ring_meter reads Q's copy of div5's state and fb's counts (made on Q's fall) once the
sampled ph says I is high, a quarter ring cycle later, and reads the pins s and ph themselves
beside it. Routed on sky130hd, a flop's clock-to-output at the slow Liberty (0.8–1.1 ns) and
the ring clocks' trees (0.6–0.9 ns) exceed that quarter (0.31 ns at 800 MHz): setup −1.165 ns
at slow and −0.281 ns at fast on Q's copy into clk_half's samplers, and hold −0.356 ns at slow
on s into Q's copy, whose clock arrives after the next rise of I. The RTL bench, which gives
the logic no delay, did not show it.
Fix (second attempt): the copy is taken beside div5 (qcap, next notes) and the logic samples
pins only. A copy on any ring edge inside the logic cannot serve both corners: from Q's fall to the copy at the samplers,
less I's own path to them, takes 1.51 ns at slow and 0.53 ns at fast, while the copy must
move inside the half cycle in which it is not read (0.625 ns at 800 MHz) and its flop must
take s between div5's steps; a difference of a ring cycle between the corners is not
something the count can tell apart. On the ring's own transistors the copy tracks the ring at
every corner, and the logic needs only its pins' paths to match, which the constraints state
as data checks against I at the samplers: the bench flow reads +0.098 / +0.124 ns on their
set-up side and +0.011 / +0.033 ns on their hold side at slow / fast (2026-12-23).
Run: flow/run.sh (2026-12-23), then the bench flow (signoff sim signoff/restrobe.toml flow,
2026-12-23), the flow's restrobe_corners.rpt; the copy's path against I's read with OpenSTA on
that run's finished layout.

## 2026-12-23 a copy of div5's state on Q's rise, beside div5
Cause: the first cut of qcap copied div5's state on both of Q's edges, one copy for each half
of the cycle, so that the logic would read no pin that moves near I's edges. At slow and
800 MHz div5's state settles 362 ps after I's fifth-tap slice rises, after Q's slice rises
(a quarter cycle, 312 ps): the copy on Q's rise took the old state in 24 of 60 cycles (qcap
bench, first cut, 2026-12-23).
Fix: the quadrants with I low read the state itself, which moves 85 ps or more after I at the
pins (slow and fast) and settles 360 ps or more before I falls; only the copy on Q's fall
(sf) stays, read while I is high. Every copy right at tt, slow and fast (qcap bench).
Run: signoff sim signoff/restrobe.toml qcap --corner slow (first cut), then --corner
tt,slow,fast.

## 2026-12-23 clk_half's own tree against clk_ref's falling edge
Cause: clk_half was a divide-by-2 flop's output with a tree of its own. The control outputs
are retimed on clk_ref's falling edge, half a reference period after a clk_half edge; at the
slow Liberty clk_half reached its sinks 2.0 ns after clk_ref reached the retimers (the
divider's clock-to-output 0.80 ns and three levels of clkbuf_16), and the sequencer's state to
bias_en missed by 0.74 ns, ring_ovr to ring_code by 0.62 ns (bench flow with qcap's pins,
2026-12-23). The first flow run hid these behind the ring-rate misses.
Fix: clk_half is clk_ref gated to every other rising edge by the kit's clock gate (dlclkp,
through the flow's OPENROAD_CLKGATE map; a latch and an AND of the same behaviour in the RTL
benches), its edges where the divider's rose and none in reset; the tree builder balances its
sinks with clk_ref's. Worst setup slack +0.054 ns at slow on the same kind of path; the logic
bench reads 32 cases, 0 failures.
Run: signoff sim signoff/restrobe.toml flow, then logic (2026-12-23).

## 2026-12-23 the ring's code sets no current: the ring takes a fraction of its units' current
Cause: the coded units (24 + 0..127 units of 8.3 µA on each bottom rail) are sized for
200-1250 µA a half, but a running half draws 91-151 µA from its top source (codes 0 to 127 at
tt), and 52 µA of the 91 at code 0 leaves its bottom rail by the two injection devices, not
the cascode. In a half's series stack only the weaker side sets the current; the bottom
(units plus the injection's DC) is the stronger, so the units' drains sit at 10-40 mV and the
units are a switch, and the top sources' copy of a replica crushed under its cascode sets
the current. A design review had read it as cascodes too narrow for the units' current;
raising vcas to 1.10 and 1.25 V left the units' drains at 10-70 mV and only sped the ring.
Fix: not built. The budget (datasheet section 6.3): the top about twice the bottom, the
injection's DC drawn through the coded units, the units at about the ring's demand
(1.4 µA a unit), inverters faster than the top code, and an 8-bit code with a floor. A
scratch check with the injection's DC off the rails puts the units' drains at 0.08-0.36 V and
the free run in step with the current up to about code 64.
Run: scratch free runs of circuits/ilfd.sp with the bias block and slicers, 0 V meters in a
half's rails, at tt and cold (ss, 1.71 V, -20 C), and the scratch variants of section 6.3
(2026-12-23, schematic; decks outside the project).

## 2026-12-23 the units probe's operating point at fast
Cause: the ilfd bench's first units probe ran an op before a free run at code 127 to read the
floor devices' vdsat. At fast the op's gmin stepping failed and source stepping passed through
a singular matrix on the bias block (xbias.vh), which the bench rightly takes as a failed run;
the bench stopped at fast (cut-short clean-clone CI run of commit 7f2c2c8).
Fix: the probe rides on the top code's start-up run, which starts from 0 V with no operating
point: vdsat is saved through the run beside the drains and the margin is taken sample by
sample over its last 45 ns, where the ring is settled as a free run must be. The same run
gives the top code's free run for code_span. tt reads -316.1 mV (-316.3 with the op), fast
-294.7 mV.
Run: signoff sim signoff/restrobe.toml ilfd --corner fast, then tt,cold (2026-12-23).

## 2026-12-23 the injection's current shared with the ring's: linear is too weak, clipped breaks R38
Cause: scratch forms of the reworked divider (datasheet section 6.4) that draw the injection
through the coded units, so that the units set the ring's current and stay saturated, lock
widely only where the Q path's MIM drives several times the cascode's current (1.90-2.20 and
1.75-2.20 GHz at 250 mV with 308 and 509 µA peak, calculated, against 79 µA at tt), which must
cut it off each cycle (calculated from the peak; the cascode's current was not read), which
design review R38 forbids; inside its bias (77 µA) the lock is
2.05-2.10 GHz. Raising the common gate's bias above the ring's current with a PMOS share into
the rail leaves the lock at 1.95-2.05 GHz at best and makes the ring's current the difference
of two mismatched currents. A first attempt at the code path alone (the replica made a true
DAC, the halves unchanged) made the free run follow the code in jumps of about 3 % a code at
tt, with the halves' units still in triode.
Fix: not built. The form chosen keeps the injection's DC out of the ring: each half's
injection stage has its own load and bias and reaches the bottom rail through a coupling
capacitor. In scratch runs with ideal loads, coupling capacitors and bias sources it locks
1.75-2.15 GHz at tt, 1.85-2.10 at slow and 1.75-2.20 at cold at 250 mV, its common gate never
cut off (207-763 µA about 480); its transconductor still cuts off, and fast's trim sits at
the floor. With the kit's devices (res_high_po loads, 22 × 22 µm coupling MIMs) it locks
1.70-2.20 GHz at tt and fast and 1.85-2.15 / 1.85-2.20 GHz at slow / cold at 250 mV.
Run: scratch free and lock runs of five forms of circuits/ilfd.sp with the bias block and
slicers, at tt, slow, fast and cold (2026-12-23, schematic; decks outside the project).

## 2026-12-24 form H at 8 bits: the start device held the ring static
Cause: form H's unit runs at 0.55 µA, and the start's pull-down XMsb kept its four units:
2.2 µA against the 1-2 µA of its pull-up XMsa. st stayed high, so XMs1 and XMs5 held i low and
ib high, and the ring read no frequency at codes 30 to 90 at every corner.
Fix: XMsb at 16 units (~9 µA at tt), on branch form-h-8bit.
Run: scratch free runs of form H with the bias block and the slicers at tt, slow, fast and
cold (schematic, decks outside the project).

## 2026-12-24 form H: the operating point at fast with the oscillator
Cause: with form H beside the oscillator and the bias block, the operating point at fast fails
Newton and both gmin steppings; source stepping then passes through a singular matrix on the
bias block's res_xhigh_po string (xbias.vref), or fails outright for the loop's whole deck. The
ilfd bench's decks had the same trouble with an .ic on i and ib.
Fix (branch form-h-8bit): the ilfd bench kicks the ring with 20 fC instead of an .ic; the decks
with the oscillator and the divider take a 1 GΩ shunt on every node (1 nA at 1 V against the
divider's least branch current of 0.55 µA); 1 TΩ was not enough for the loop's whole deck.
Run: signoff sim signoff/restrobe.toml loop --corner fast, and its decks by hand.

## 2026-12-24 form H: fast's band 13 locked at its flat top
Cause: form H loads the tank a little less, and at fast band 13 reached 2.000 GHz only 1.5 MHz
under the top of its window (1.288 V), where the varactor is flat: K_vco 9.8 MHz/V, bandwidth
0.47 MHz and 3.0 dB of peaking in the model bench.
Fix (branch form-h-8bit): the oscillator's fixed MIM at 28.2 µm (was 28.4), about 8 MHz up,
so that 2.000 GHz lies 15 to 90 % up every lock point's band by the model bench's band edges at
tt, slow and fast (vco cases at the window ends, 2026-12-24); the model bench was not run to
its end with it.
Run: signoff sim signoff/restrobe.toml model --corner tt,slow,fast without noise (make plants).

## 2026-12-24 form H: the drawing's ring nets are unequal
Cause: the drawing routes i and ib about 10 µm longer than q and qb (13.4, 11.9, 12.8 and 10.9
fF extracted). With those loads on the schematic's ring nets the ilfd bench read 2.4-2.8 % of
duty error and 2.9-3.3° of quadrature after the buffers at 1.95-2.05 GHz at tt without
mismatch; with their mean on each, 1.0-1.1 % and 0.1-0.4°.
Fix: not yet in the drawing; the branch's schematic takes the mean.
Run: the ilfd bench's decks at tt and slow with each set of loads (schematic, no mismatch).

## 2026-12-24 form H: its check does not fit CI's time
Cause: form H's free run slows about 1 % from 90 to 270 ns after its operating point while its
units' gate line settles its last millivolt, and a lock follows it, so its benches judge free
runs from 200 ns and locks from 250 ns (90 and 80 ns before). With the larger circuit, a
clean-clone run of .ci/run on branch form-h-8bit was still in its first wave at minute 42:
the ilfd bench took 35-39 minutes a corner, the vco bench 22-25 and each ilfd_quad sample
8-20, so the whole check would pass CI's 120 minutes. It was stopped, and form H stays off
main.
Fix: not yet. The gate line (or whatever sets the tail) must settle in tens of ns, so that the
benches' windows can return near 100 ns.
Run: CI=true bash .ci/run on a clean clone of commit 69031d8 (2026-12-24), stopped at minute 42.

## 2026-12-24 the controller's 8-bit ring code on the 7-bit divider
Cause: the controller went to an 8-bit ring code (ring_code[7:0]) for the divider's rework
while the top and the divider kept c6..c0, so bit 7 reached nothing. The trim's first trial
(128) ran the ring at code 0, kept the bit and ended at 128 + k, and the band search's probe
step, (16 + code) / 16, grew from 1-8 codes to 9-16: at fast the probes landed on codes 19 and
1, where the ring does not follow the oscillator, every band trial read a free ring and the
search ended at band 15 (cal_fail, band at rail). The model and the logic bench did not show
it, because the plant extended the ring's law over all 256 codes, so code 128 ran fast there
and the trim dropped bit 7.
Fix: the plant takes the ring code only through the top's pins (model.plant.ring_code_pins,
read from circuits/restrobe.sp), in the model's calibration and lock time and in the logic
bench; the logic back at the divider's 7 bits (the controller of commit 4e7bd7c), with the
8-bit trim to come with the divider that takes c7.
Run: on the 8-bit logic with the plant through the pins, the logic bench read 20 failures of
34 cases (nominal_tt and nominal_fast among them), and the model's calibration on the committed
plants ended in band_rail at tt and fast (codes 158 and 137) and calibrated at slow (code 185).
On the 7-bit logic the logic bench reads 0 failures of 33 cases, and the model's worst lock
6.72 / 7.74 / 5.91 µs at tt / slow / fast on the committed plants (signoff sim
signoff/restrobe.toml logic and model.calibration.worst_lock, 2026-12-24).

## 2026-12-24 CI: the clean-clone run of commit b90e456 ran past 120 minutes
Cause: the benches that had passed CI in 68 to 94 minutes ran about 2.8 times slower on this
machine: the vco bench at tt alone took 16.2 minutes and 41 core-minutes, against 7.2
minutes on two processes on 2026-12-22; eight copies of one vco deck side by side finished
4.4 times sooner than one after another, sixteen 4.9 times. Three of the benches' serial
chains were longer than their work needs: the vco bench's pull cases stepped code by code
from the trim (13 runs at tt, 10 at slow and fast, about 70 % of the bench's work); the model
bench's lks window ran its 58 probes in one process and its pump compliance both sweeps in
one (every point of each reaches its operating point by gmin stepping); the ilfd bench's two
start-up runs, its longest, held two of its three processes for their whole length, so the
trim's probes ran one after another (tt: 19 minutes before the first injected run). The drawn
divider's configuration, in the idle class, got almost no core while the top's benches kept
20 to 35 ngspice processes running: its DRC had not finished after 90 minutes and its four
runs ran out of their 110 minutes, and the vco bench at slow and fast ran out of its 60.
Fix: the pull cases run the trimmed code and the far code each way (six codes) side by side,
end a side where its far code locks and otherwise halve the bracket (3 runs at tt, 5 at
slow); lks's window probes every 100 ps, then the 25 ps grid inside the bracket, one
process a sign (22 probes); the compliance sweeps run one process each; the ilfd bench's
start-up runs have two processes of their own beside four (not three) for the trim and the
points, and the vco bench's bands run on four processes (not two), so that the first wave's
longest benches hold a larger share of the cores; the drawn divider's configuration runs at
the same priority as the top's (its DRC alone takes 10 s).
Run: `signoff sim signoff/restrobe.toml` vco at slow (7.8 minutes beside the model bench:
bands, overlap, swings and the pull cases' codes 55-63, tank frequencies and swings as in
design review R34's run of 2026-12-22) and, on four band processes, at tt (7.5 minutes and 26
core-minutes beside the ilfd bench: every figure as in the run before the change), model at
slow and tt (9.3 and 13.7 minutes: every figure and tt's plant as in the clean-clone run of
b90e456), ilfd at fast and, on four processes, at slow (14.1 and 12.6 minutes beside other
benches: every figure as in design review R34 and the pending rows); `signoff sim
signoff/ilfd.toml ilfd_drawn --corner tt` 17.3 minutes, 38 core-minutes (lock margin 5.618 %,
as recorded), all 2026-12-24; `signoff run signoff/ilfd.toml --only drc` 10 s. The clean-clone
run of commit e64050f on the same machine did not fit either: at minute 120 it was still in
the top's spec check, 58 runs begun; its first wave ended at minute 72 with its figures as
before (all of vco at tt and slow and ilfd at slow and fast, the rows' elsewhere) and every run
inside its time-out (ilfd at fast 58.3 of 60 minutes, vco at fast 57.9),
and its 60 mismatch samples took 7.7 to 24.4 minutes each, about two thirds of it in their trim
probes (a fit of their times against their probe counts). Not mended: the samples' trim
(design review R43's running trim).

## 2026-12-25 CI: the mismatch samples' trim and the first wave's windows
Cause: on the machine of the 2026-12-24 note the clean-clone run of commit e64050f took about
1390 core-minutes of ngspice in its first 179 minutes (its runs' processes over time, each
weighted by its share of the 8 cores): the 60 mismatch samples 690, the ilfd bench 270, the
vco bench 140, the model bench 140, the pump bench 110, the loop 40. A sample alone took
10.4 to 11.8 minutes, 1.5 minutes a trim probe and 2.5 for the stepped injection: each probe
ran 130 ns from a fresh operating point (90 ns of them settling after the kick), where the
chip's ring runs on through its trim. The loop at tt, whose rows come last in the locked
file, starts only when the block benches' runs have begun, and then runs about 44 minutes
(clean-clone run of commit b90e456), so CI's time is the block benches' core-minutes over the
8 cores, then that loop run, then the faults. The injected runs' and pull cases' windows
started later than their own waveforms need.
Fix: the ilfd_quad bench trims in one running transient: the code is stepped at a stop and
the run resumed, each probe read 25 ns after its step (the first 50 ns after the kick); the
search's first step takes the corner's free-run slope near its trim, and inside the bracket
the line between its ends; the stepped injection starts 80 ns after its kick and 30 ns after
each step (100 and 40 before). The ilfd bench's (and
the model bench's) injected runs read 20 cycles from 50 ns (30 from 80), and the pull cases
read from 80 ns (150); they now run in a bench of their own, vco_pull, under a project row
(the ring locked to the tank at its trimmed code), so that the band-weight fault reruns the
bands alone; the ilfd bench's two 700 ns start-up runs and the code's figures (span, step,
the units' margin) are bench ilfd_codes', which trims again; both benches serve project rows
alone, so signoff starts them after the locked rows' benches, beside the loop. Every window cut was read first from the waveforms of the e64050f run: the 83
injected runs' lock states from 40 ns and 20 cycles, the 17 pull cases' lock states and tank
frequencies from 50 ns (within 2e-4), the 58 stepped injections' lock states, buffered gaps
(within 0.066 deg) and duty (within 0.022 %) from 80 / 30 ns, the 60 samples' probes from 50
ns (within 0.075 % of their reading from 90 ns). A scratch run of a tt sample's ring stepped
30-31-34-33-32 read each code within 0.045 % of its fresh start 20 ns after its step.
Run: `signoff sim signoff/restrobe.toml ilfd_quad --corner tt --samples 2` (2026-12-25): codes
32 and 33, quadrature 3.579 / 4.533 deg and duty 1.538 / 1.724 %, as with the fresh-start trim
(3.579 / 4.534 deg, 1.538 / 1.724 %), 4 probes a sample (5 and 6 before), 2.8 to 3.0 minutes a
sample against 10.4 to 11.8; at slow two samples trimmed to codes 58 and 66 in 3 probes each, as
in the e64050f run. The injection at 16 steps a cycle (30 ps) moved the buffered gaps by up to
0.18 deg and was not taken. At fast two samples trimmed to code 11 as before, quadrature
4.269 / 2.723 deg (4.306 / 2.715 in the e64050f run), duty 1.261 / 1.32 % (1.261 / 1.318).
`signoff sim signoff/restrobe.toml` ilfd at fast (9.3 minutes, 2026-12-25): code 9, lock
1.8625-2.15 GHz as before, quadrature 1.841 / 1.524 deg (1.843 / 1.527), duty 0.515 % (0.520);
ilfd_codes at tt (6.3 minutes): code 30, span 1.629, step 3.76 %, margin -316.1 mV, start-up
-79.8 / -99.9 ns (-99.7 before); vco_pull at slow (3.6 minutes): locked at the trim, codes
55-63, tank 2008 MHz at 393 mV. The loop at tt itself (about 44 minutes on this machine, from
the block benches' end) was not shortened.

## 2026-12-25 ilfd_quad on KLU: three mismatch samples void, and the pump past its time-out
Cause: the clean-clone CI run of commit 199a25b (the running trim above, with KLU on the ilfd
and ilfd_quad decks) took 132 minutes and ended SIGNOFF FAIL on two causes. Three of the 60
samples gave no figure: at slow samples 4 and 20 KLU reported a singular matrix (nodes qb and
the bias block's pnp emitter), which voids a run; at tt sample 5 the ring came up at 1086.5
MHz at code 30 (599.4 MHz with ngspice's own solver, the run of commit e64050f) and the running
trim carried that state through its probes to code 8, where the injected run from its own
operating point did not run. The pump bench at fast did not finish within its 30 minutes (the
default 10 times patience 3): it now runs beside the loop and the project rows' benches (tt and
slow took 28.6 and 28.4 minutes). Every other row read as before: the lock edges, bands, model,
loop, logic and qcap rows, vco_pull_locked at every corner, the four faults caught (1364 s).
Fix: the schematic decks of the ilfd, ilfd_quad and model benches solve with ngspice's own
solver again (KLU stays on the extracted divider); the pump bench has 20 minutes (60 with
patience).
Run: `signoff sim signoff/restrobe.toml ilfd_quad --corner tt --samples 5` (2026-12-25): sample
5 reads 599.39 MHz at code 30 and trims to 33, as in the e64050f run; the five samples' worst
quadrature 4.533 deg and duty 1.724 %; `--corner slow --samples 20`: all 20 samples (4 and
20 among them) trimmed and locked, worst quadrature 5.379 deg (4 of 20 over 4 deg) and duty
2.485 %, as in the 199a25b run's 18; pump at fast beside those 20 samples: 15.0 minutes,
static phase 6.306 ps, spur -75.59 dBc, the lks rows met; ilfd at tt (5.3 minutes): code 30,
lock 1.675-2.375 GHz as before, quadrature 1.741 / 1.783 deg, duty 0.656 %. No clean-clone run
of the mended version was made in this session.

## 2026-12-25 CI: the recommitted work's clean-clone run ran past 7200 s
Cause: the project's CI of the commits above (the controller at the divider's 7 bits, the
drift statement and the CI-time cuts of 199a25b and efec482) did not finish within its 7200
s: at minute 110 it had begun 91 of restrobe's runs and its loop at tt was still running. A
profile of the benches at tt run side by side (signoff sim, 2026-12-25, each ngspice run timed
in its folder's ngspice_times.txt, user CPU from the shell) read the ilfd bench 957
CPU-seconds, ilfd_codes 715, ilfd_drawn 1296, model 1589, pump 671, vco 557, vco_pull 232 and
a mismatch sample 189: the ilfd benches' trims still probed three codes a round from fresh
operating points (135 ns each), the model bench's compliance sweeps (385 s each under that
load) and lock points ran one after another ahead of its pump curve, filter and noise, and
the loop at tt, started after the 60 samples, ran its oscillator fits one pair after another
and 60 cycles of margin past the held cycles.
Fix: the ilfd, ilfd_codes and ilfd_drawn benches trim in one running transient, the search
ilfd_quad runs (ilfd.trim_control), its first probe from 50 ns (T_SETTLE_FREE, 90 ns before:
ten cycles from 50 ns read within 0.013 % of those from 90 ns at tt, slow, fast and cold);
the model bench runs its compliance sweeps in two parts each beside the probe bands, then its
pump curve, filter and noise side by side; the loop runs the oscillator fit's second pair
beside the top's fit and ends 30 cycles or half the model's settling after the held cycles;
the block benches' ngspice runs take nice 10, the loop's 0 and the drawn divider's 19.
Run: signoff sim at tt, slow, fast and cold (schematic, 2026-12-25): the ilfd bench trims to
30 / 57 / 9 / 127 as before with every figure as before (cold stops on the lock as before),
662 against 957 CPU-seconds at tt; ilfd_drawn at tt code 35; model at tt 11.2 minutes with
every figure as before. The clean-clone run of commit 7c9418f (`HOME=$(mktemp -d) CI=true
bash .ci/run`, nothing else on the machine) took 61 minutes: SIGNOFF OPEN for both
configurations with only pending rows failing, the four faults caught in 573 s; the first
wave's ilfd and vco benches 7-12 minutes, the samples 1.7 to 8.7, the loop at tt 15.5 minutes
from minute 29.5, the drawn divider's runs 37-59 minutes at nice 19; lock held 81 / 54 / 105
cycles at tt / slow / fast (111 / 84 / 150 with the longer runs), lock_time 6.74 / 7.72 /
5.96 us (6.73 / 7.74 / 5.91: the ring's free runs read from 50 ns).

## 2026-12-25 band search on the drawn divider at slow: a free ring read as following
Cause: a band trial counted the ring at the trimmed code and at a probe code (16 + code)/16
codes above it, and counts within 12 of 640 (1.9 %) read as a ring that follows the
oscillator. The drawn divider at slow moves its free run 0.25 % a code at its trim (659.0 /
667.0 / 673.6 MHz at codes 85 / 89 / 93, free runs on the ilfd_drawn bench's deck, extracted,
scratch run 2026-12-25), so the 6-code probe moved a free ring 1.47 %, inside the tolerance,
and its lock range, 1.9375-2.0625 GHz about 3 x 667.0 MHz (-3.2 / +3.1 %), is narrower than
the schematic's. The model's and the logic bench's plants were the schematic's (0.74 % a code
at slow, lock range -10 / +5 %), and no row held the probe's rise on the drawn divider.
Shown: slow's plant (tests/cases/plant_slow.toml) with the drawn divider's ring
(model/plant.py, DRAWN_RING_SLOW: the free-run law through code 89 fitted over codes 80-104,
and that lock range) ends in band_rail in the model of commit 900b7b7 (every case, so
lock_us reads the 40 us limit), and the logic bench's new case drawn_slow on that commit's RTL
ends unlocked 3.29 us after reset.
Fix: the probe step is sized on the ring's own free run. After the trim, with the oscillator
still off, the logic counts the trimmed code and the code 16 above it for 8 cycles each (STEP,
0.44 us with the edge that sizes it) and takes the least step of 1 to 16 codes whose share of that rise reaches 15 of 640
(2.3 %); probe windows are 8 cycles (4 before) and the tolerance 6 of 640 (12 before), so a
ring that follows counts within 3 at two codes and a free one 11 or more apart. The first
probe goes toward the count from the free run's (the code below for a count under it), the
other only where the first differs. The first build found the step in the same cycle as the
second count (the count's subtraction, 16 products and the priority in one path): the flow's
setup slack read -1.462 ns on clk_half (signoff sim signoff/restrobe.toml flow); the rise is
now registered and the step found a cycle later (STEP_END). Rows: lock_time_drawn (model.lock_us_drawn at slow,
signoff/restrobe.toml), probe_rise and probe_codes_locked (ilfd_drawn at tt, slow and fast,
signoff/ilfd.toml); logic case drawn_slow. Two logic cases were sized on the earlier step:
injection_weak (injection x 0.3) now locks, as its ring follows at the trimmed code and the
one-code probe (lock range -3.4 / +2.5 % against a 3.3 % step at tt), so it takes x 0.1;
injection_marginal found no factor that fails by the proof alone on tt's plant, so it takes
that plant with its bank 1 % slower, where factors x 0.17 to x 0.28 do. The model's unit test of
a lock range that reaches neither probe code now sets that range 0.8 of the step wide.
Run (2026-12-25): the model on the committed plants, worst settled lock 7.47 / 8.49 / 6.63 us
at tt / slow / fast (6.72 / 7.74 / 5.91 before) and 9.33 us on slow's plant with the drawn
ring (no case of 120 fails); with that ring's free run moved -0.4 to +0.5 % the worst stays
9.30-9.33 us; with its lock range set to +-2.6 % about 2.000 GHz the calibration fails, at
+-2.7 % it locks (9.33 us); signoff sim signoff/restrobe.toml model --corner slow: lock_us
8.486 us, lock_us_drawn 9.334 us (no failed case). Logic bench: 34 cases, none fails (drawn_slow locks at 6.47 us). signoff
sim signoff/ilfd.toml ilfd_drawn (extracted): tt code 35, step 1, 688.2 / 658.2 MHz about
671.3 (2.09 x the tolerance); slow code 89, rise 23.5/640 over 16 codes, step 11, 684.7 /
643.4 MHz about 667.0 (2.83 x); fast code 11, step 1, 687.1 / 633.3 MHz about 655.0 (3.52 x);
2.000 GHz locks at both probe codes at every corner. Flow (signoff sim signoff/restrobe.toml
flow): setup slack 0.062 ns, hold 0.002 ns, no routing violation. A step in codes stays out: one code moves
the schematic's ring 3.3 % at tt and the drawn ring 0.25 % at slow. Pulling is not in the
plants.

## 2026-12-25 CI: the pump bench at tt past its 20-minute time-out
Cause: in the clean-clone run of commit 8086320 (`HOME=$(mktemp -d) CI=true bash .ci/run`, 64
minutes, load about 30 on 8 cores; the drawn divider's corners ran 60-64 minutes at nice 19
beside the top's benches) the pump bench at tt had not ended at its 20-minute time-out: its
static-phase runs took 107-129 s each, one after another, and its lks runs were still going;
at slow and fast it took 16.5 and 18.0 minutes. signoff kept none of the bench's rows at any
corner, and restrobe read SIGNOFF FAIL on them alone.
Fix: the pump bench's time-out is 40 minutes. Alone on the machine it takes 5.7 minutes at tt
(signoff sim signoff/restrobe.toml pump --corner tt, 2026-12-25: spur -78.19 dBc, static
phase 1.76 ps, the lks rows met, as in the run of commit 7c9418f).
