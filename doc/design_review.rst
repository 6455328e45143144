.. ---------------------------------------------------------------------------
.. design_review.rst   restrobe design review findings and their runs
.. ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed twice before and after the first loop landed: once as an architecture
(findings R1 to R12), once as the first landed loop (R13 to R21), and once more on the
revised plan's sequences (S1 to S4). Each row below gives the failing case, its severity, the
fix or the reason for none, and the test or run that covers it with its result now. Severity
is *high* where a binding row or lock fails, *medium* where a margin or a budget fails, and
*low* where only a figure's trust is at stake.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 36

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and result now
   * - R1
     - Counting fb (133 MHz) for 1.1 µs gives ±0.7 % (±14 MHz at the VCO) against bands of
       28 to 45 MHz: the band search lands off the window and vctrl rails.
     - high
     - Count ring cycles (5 × fb edges plus div5's frozen state); keep the nearest band by
       measured count; step the band ±1 toward the count's sign in ACQUIRE.
     - Logic bench cases midway_slow and midway_fast (RTL around the model plant): the
       band kept is within 0.15 band of the nearest and the loop locks; a count at the
       trimmed free run (an unlocked ring) takes the side opposite the last locked count's,
       cases free_run_below_slow and free_run_below_fast. Model bench lock_us 9.064 µs at
       tt, slow and fast on its measured plants (signoff sim ... model, 2026-12-21, I_cp
       150 µA). With 150 µA in the logic bench's plant presets, midway_slow locks at
       10.715 µs: open (pending logic_plant_icp).
   * - R2
     - Trim lands off the lock-range centre (coarse count, and injection shifts the ring's
       mean current).
     - medium
     - Ring-cycle counting; trim target raised by the injected-against-free shift, a
       register whose default comes from the ilfd bench.
     - ilfd bench prints the trimmed code, free-run, lock edges and centre shift at tt,
       slow and fast; the seven-bit ring trims 11 % above 2.000 GHz / 3 (a 9 % offset lost
       lock at 2.05 GHz at fast), the register's reset value.
   * - R3
     - A β-multiplier makes I_cp·R1 move ×1.5 at slow and ×0.75 at fast.
     - high
     - I_cp = k·V_ref/R_b with R_b of R1's device; V_ref from a supply-independent source.
     - bias bench, project row icp_r1 (3.40 V ± 5 %): 3.405 / 3.404 / 3.397 V at tt / slow
       / fast with the bandgap core (schematic), 3.376 to 3.426 V at the four crossings
       (``make crossings``). The vdd-fraction V_ref of the first cut sat on the limits
       (3.2296 V at slow, 3.571 V at fast).
   * - R4
     - The first filter had 1.38 dB of peaking nominal and 1.65 dB at ×0.7 gain.
     - medium
     - R1 17 kΩ, C1 60 pF MIM, the varactors' port as C2, R3·C3 pole near 25 MHz.
     - model bench, worst over the lock points: peaking 0.70 / 0.75 / 0.81 dB at tt / slow
       / fast (met); bandwidth 4.15 / 4.58 / 3.45 MHz, over 4 MHz at tt and slow (see R19).
   * - R5
     - Equal 0°/180° injection skews I against Q by about 7° at the lock centre.
     - high
     - I cell injected by transconductors (in phase), Q cell by MIM coupling (leading
       90°), strengths matched at 2.0 GHz.
     - ilfd bench quad_err_deg over 1.90 to 2.10 GHz: 0.68° / 1.47° / 1.30° at the ring
       (tt / slow / fast, schematic, first loop's runs).
   * - R6
     - Inverters slicing single ring nodes at their own trip points give 3.8° and 2.1 %
       for a 20 mV trip offset.
     - high
     - A differential first stage in every buffer, with offset sized from the kit's
       Pelgrom coefficients.
     - bufdiv bench (offset, delay, duty) and ilfd_quad after the buffers.
   * - R7
     - The kit flop resets on RESET_B low, so an AND of the outputs holds both flops in
       reset.
     - high
     - NAND(up, dn) into a 150 to 250 ps delay into RESET_B.
     - pump bench: up and dn widths in lock 451 / 450 ps at tt (641 / 631 slow, 338 / 338
       fast), schematic.
   * - R8
     - A 2 mA NMOS-only tail gives 0.16 to 0.19 V a side; a divider sized on 0.4 V loses
       its lock range.
     - high
     - Tail about 4.5 mA; the divider is sized and benched at the VCO's least swing.
     - vco bench swing_min_mv 377 / 249 / 517 mV; the ilfd benches inject 250 mV behind
       150 Ω.
   * - R9
     - A trimmed ring hides a dead VCO or an unlocked divider: fb counts the target either
       way.
     - high
     - Each band trial counts at the trimmed code and at a probe code a step away, toward
       its count from the free run's, and where those differ at the code the other way; the
       step is sized on the ring's free run with the oscillator off (the least of 1 to 16
       codes rising 15 of 640, R49): a ring that follows the oscillator counts alike at one
       of them (within 6 of 640), a free one at neither, which holds with the trim offset at
       0, where a free ring counts the aim. The band kept counted alike: that is the proof;
       both bands about the target free, or the one kept more than 8 of 640 off with the
       other free, fail it. Lock needs a steady phase sample as well as equal counts.
       (Earlier proofs stepped the code by a number of codes: design failures.)
     - Logic bench cases vco_dead (band rail), injection_weak and injection_marginal
       (injection) end cal_fail = 1 with locked never high; proof_narrow_fast passes a
       healthy divider whose upper lock edge is 5 % above the aim; offset_zero_tt and
       offset_zero_slow lock the nearest band with the trim offset at 0 (RTL around the
       model plant, 2026-12-25). Open: on the known tt plant with injection × 0.38 to × 0.44
       the calibration ends in no_lock after six attempts (about 20 µs), not at the proof
       (design failures).
   * - R10
     - ilfd_quad at a default code measures an unlocked divider at slow, fast and once
       extracted.
     - high
     - Each sample trims its code as the logic does and proves lock before it is measured.
     - ilfd_quad prints per sample its code, free run, detuning, trim probes and lock at
       each frequency; a sample that does not lock at one of them fails its rows. In the
       second clean-clone CI run of 2026-12-21 all 40 tt and slow samples locked; at fast,
       2 did not lock at 2.00 GHz and most stopped in their trim (the ring still settling).
       Mended: a kick of the ring's running swing, the free run read over the deck's own
       cycles, 30 ns of re-lock after each step; two fast samples then locked at all three
       frequencies (design failures).
   * - R11
     - The ring drifts 0.15 to 0.8 %/°C after trim; a warm-up can slip the divider.
     - medium
     - Lock range with margin for drift; lol re-acquires and re-calibrates after three
       losses.
     - Logic bench cases three_losses and drift_recal (re-calibration after three losses
       and after a failed re-acquisition). ``make crossings-drift`` (schematic, 2026-12-21,
       crossings record): trimmed at −20 °C, 1.89 V (code 27) and kept at 100 °C, 1.71 V the
       divider locks 1.9125 to 2.025 GHz, 2.000 GHz inside but neither 1.90 nor 2.10; at
       100 °C, 1.71 V its own trim (code 31) does not lock at 2.000 GHz at all (the first
       ring). The rail-to-rail divider (``make crossings-drift``, schematic, 2026-12-22):
       trimmed at −20 °C, 1.89 V (code 25) and kept at 100 °C, 1.71 V it locks 1.50 to
       2.1125 GHz; trimmed at 100 °C, 1.71 V (code 27) and kept at the other end, 1.825 to
       2.475 GHz: met both ways. ``make crossings`` (ilfd bench) then trims at ss, −20 °C,
       1.71 V to the top code at 394.5 MHz (pending crossing_ss_cold). Datasheet section 1
       states the swing a calibration holds at each process.
   * - R12
     - The closed transistor loop may take 20 to 60 minutes a corner.
     - medium
     - Measured: the full run at tt is kept, slow and fast use the two-run form, each
       figure naming its run.
     - loop bench run_minutes and settling_on_transistors at each corner: the two-run form
       at slow and fast took 16.2 and 17.8 minutes in the clean-clone CI run of 2026-12-21
       (held 75 and 37 cycles).
   * - R13
     - Nine mismatch samples at tt, 2.00 GHz: σ 2.7° a quadrature gap after the buffers
       (worst 7.4°), 2.5° at the ring.
     - high
     - Ring and buffers sized for matching from the kit's Pelgrom coefficients to a
       written error budget; matched fingers as separate instances or one wide device.
     - ilfd_quad, 20 samples at tt, slow and fast, injected at 1.95, 2.00 and 2.05 GHz:
       up to 10.7° and 3.7 % at tt and 11.3° and 4.5 % at slow in the second clean-clone
       CI run of 2026-12-21 (attempt 1). Attempt 2: scratch decks with one part mismatched
       at a time put the spread in the buffers (2.4° rms of a gap after them) and not the
       ring (0.18°: its offsets are DC, which the buffers' coupling removes); one buffer
       edge reads 3.1 / 3.0° σ at the ring's 0.105 V swing, 2.9 / 2.6° with the
       transimpedance inverter at W 2/4, now built; four tt samples then read 2.0 to
       5.4°. The rows need about 0.8° an edge: open (attempt 2; attempt 3 needs a larger
       swing at the buffers' pins or one slicer a ring pair). The drawn divider
       (``layout/ilfd.py``) cuts each ring cell into mirrored halves placed I Q Q I, so a
       gradient moves both cells alike, with pairs and loads A B B A; its four ring nodes
       extract within 2.5 % (``signoff extract signoff/ilfd.toml ilfd``). Its mismatch
       samples are not run: the loop's benches still simulate the schematic.
   * - R14
     - With no mismatch the buffers add 4.2° (tt) and 9.8° (slow) and 5.6 % of duty at
       slow: their delay follows input amplitude.
     - high
     - A 5 ns input coupling that settles before the bench reads (the cause: the first
       cut's 11 ns coupling still drifted when the phases were read), and a pair W 6 L 0.5
       whose mean delay moves 2.1° from 0.1 to 0.3 V of input.
     - ilfd bench with these buffers on the six-bit ring: 0.33 / 1.25 / 0.92° and 0.27 /
       0.88 / 0.42 % after the buffers (tt / slow / fast, schematic); bufdiv bench
       qbuf_delay_amp_deg 2.14 / 2.36 / 1.61°.
   * - R15
     - CI took 60 minutes on 8 cores; a run on a loaded machine ran out of time.
     - medium
     - The tt loop runs only the cycles it needs (110); one ngspice process a mismatch
       sample with a short trim and a stepped injection; the longest bench listed first.
     - ``.ci/run`` prints its time; the README states it. signoff starts a bench's runs in
       the order of the rows that use them, the locked rows first, so the loop (whose rows
       come late in the locked file) starts after the block benches whatever the
       configuration's bench order; CI therefore runs over the 30 minutes aimed at. The
       clean-clone run of 2026-12-21 took 106 minutes with the machine shared, CI on the
       next version 112 minutes. A mismatch sample now takes about half as long (3.3 to
       4.2 minutes in single runs on a shared machine, against 6.9 to 7.3) and the model
       bench a third less (7.9 to 11.1 minutes at its three corners run together); the
       tt loop runs 125 cycles for the slower settling at I_cp 150 µA. This version's
       clean-clone run took 127 minutes (spec check 113, faults 14) with 25 minutes of
       other runs beside it. The next version: the ilfd bench 6 to 10 minutes a corner
       (25 to 40 before), mismatch samples with 15 to 24 % fewer time points, the
       transistor loop on KLU, and the drawn divider's configuration beside the top's;
       its clean-clone run failed (the vco and ilfd benches out of their 30-minute time-outs
       in the first wave; spec check 121 minutes), the drawn divider's runs taking cores in
       the first hour. Both benches now have 60 minutes. The project's CI on the version
       after it (commit 010c847: the drawn divider's configuration at nice 10, the loop at
       118 cycles) ran past 120 minutes. Then the drawn divider's configuration went into the
       idle scheduling class, the loop's oscillator fit, model runs and start-up were taken
       off its serial path, and the model's pump curve split by vcp level: the clean-clone
       run of commit 16c31bd took 117 minutes (spec check 102, faults 15) with three
       ngspice processes of a scratch study on three of the 8 cores for its first 33 minutes; the loop
       at tt took 41.4 minutes from minute 60.7. The faults' reruns get two cores each, so
       the vco bench (one process until then) and the model bench ran in two waves; the vco
       bench now runs its window ends on two processes and the model bench its ring free runs
       side by side. The clean-clone run of that version (commit 2a7de05), alone on the
       machine, took 50 minutes (spec check 43.6, faults 6.6), every figure as before; the
       same 118-cycle loop run took 955 s there against 2484 s in the run before, so the
       machine's speed varies up to 2.6 times. The clean-clone run of commit b90e456 had
       not ended at minute 190 on a machine 2.8 times slower, the drawn divider's
       configuration starved in the idle class; the vco, model and ilfd benches' serial
       chains were then cut and that configuration set to the top's priority (design
       failures, 2026-12-24); the clean-clone run of commit e64050f on that machine was
       still in its spec check at minute 120, its 60 mismatch samples taking 7.7 to 24.4
       minutes each, two thirds of that in 2 to 8 trim probes from fresh operating points.
       Since then a sample trims in one running transient and the injected runs' windows
       start earlier (design failures, 2026-12-25): a tt sample 2.8 to 3.0 minutes, against
       10.4 to 11.8. The clean-clone run of that version (commit 199a25b) took 132 minutes,
       the loop at tt 46 minutes from minute 62.7, and failed on KLU and the pump's
       time-out, both mended. With the ilfd benches' running trim, the model bench's runs side
       by side and the loop's shorter margin (design failures, 2026-12-25) the clean-clone run
       of commit 7c9418f took 61 minutes (spec check 52, faults 9.6), the loop at tt 15.5
       minutes from minute 29.5. Open until CI holds under 90 minutes with the extracted
       divider in the loop.
   * - R16
     - The pump bench's static phase (0.9 ps) is not reproduced by a PFD-and-pump sweep
       (zero near +11 ps, slope 1.4 × the DC current's).
     - medium
     - The model takes the pump's charge per cycle against phase over the step's range,
       not the DC current.
     - model bench: the pump's charge against phase at three vcp levels gives 238 to
       302 µA of gain near lock (1.2 to 1.5 × the DC current); the pump bench's static phase
       stands (stretch row). The independent sweep against the pump bench's figure is not
       reconciled yet.
   * - R17
     - The review table was not where the specification keeps it.
     - low
     - Moved here, with severity.
     - This table names R1 to R36 and S1 to S4.
   * - R18
     - On a fresh machine the README's two commands rely on packages that only CI
       installs, and ``make loop`` runs for long without a word.
     - low
     - The make targets install what they use; long runs print progress.
     - A fresh clone with an empty HOME running both commands: not run yet.
   * - R19
     - With the varactors' port as C2, K_vco of 46 to 67 MHz/V and the pump's gain near
       lock at 1.2 to 1.4 × 200 µA put bandwidth near 4 MHz at the high-gain lock points.
     - high
     - Narrow K_vco's spread over the lock points and re-centre I_cp·R1·K_vco.
     - model bench: K_vco 69.6 / 43.1 MHz/V at tt's two lock points, 76.2 / 46.4 at slow,
       56.0 / 54.6 at fast; with I_cp 200 µA bandwidth over 4 MHz at tt and slow (attempt
       1). Attempt 2, built: I_cp 150 µA (three icp units of the bias block), R1 and C1
       kept, icp_r1 row moved to 2.55 V ± 5 %: bandwidth 3.29 / 2.03, 3.69 / 2.16 and
       2.66 / 2.62 MHz at the lock points, peaking 0.74 / 0.55 / 0.90 dB at tt / slow /
       fast (signoff sim ... model, 2026-12-21). K_vco's spread itself is not narrowed.
       The loop settles later (cycle 81 at tt), so the tt loop runs 118 cycles (37 held).
   * - R20
     - The ring's code reaches only 1.23 × the slow trimmed current: an extracted ring at
       0.8 of the schematic's speed ends at a rail code at slow.
     - high
     - A seventh code bit, injection scaled with the ring current.
     - ``make ring-load`` at slow (outside CI, recorded in the ring-load record): at 0.8 of
       the schematic's speed the trim takes code 63 with 64 codes of headroom and locks 1.90
       to 2.05 GHz (edges not finished); at 0.45 the loaded ring ran unsettled at the
       schematic's code and, at its trim code near 96 in scratch runs, locks 2.10 but not
       1.90 GHz: open. The drawn divider (extracted, ``signoff sim signoff/ilfd.toml
       ilfd_drawn``, 2026-12-21) carries 110–113 fF of wiring a ring node and trims to code
       55 / 85 / 34 at tt / slow / fast (127 is the top), so the code range holds it; its lock
       range narrows and moves above the band (drawn_lock_margin, pending). The rail-to-rail
       ring's code reaches 1.89 × the slow trimmed current, and at 0.8 of its speed (6.9 fF a
       node) it trims to code 97 but locks 1.9125–2.075 GHz only (ring-load record,
       2026-12-22). Rerun with the units on ig (ring-load record, 2026-12-22): at 0.8 (6.9 fF a
       node) code 99, lock 1.9125–2.0625 GHz, both rows missed; at 0.45 (31.6 fF) the trim
       ends at the rail (code 127, 423.3 MHz) and nothing locks; the code reaches 1.86 × the
       slow trimmed current and the injection does not scale with the ring current: open.
   * - R21
     - The buffer offset rule (swing/60) leaves a worst case near 4.6° over 20 samples ×
       4 gaps × 3 corners.
     - high
     - Budget the worst case as about 2.6 σ of a gap plus the systematic part: ≤ 1°
       systematic, ≤ 0.5° a buffer edge, ≤ 0.5° of ring σ.
     - ilfd_quad (see R13): the budget is written in the datasheet's quadrature error
       budget. Measured at the ring's 0.105 V swing a buffer edge is 2.9 / 2.6° σ (not the
       1.3 to 1.7° read at 0.25 V), the ring 0.18° after the buffers; the buffer needs
       about 12 times the area in every group, and the pair 12 times the pin capacitance,
       which the ring's speed and code range do not absorb: open.
   * - S1
     - Quadrature and duty judged only at tt and 2.000 GHz miss a systematic error at
       another corner or frequency.
     - high
     - 20 samples at every corner, injected at 1.95, 2.00 and 2.05 GHz, the worst
       reported.
     - ilfd_quad rows quadrature and duty at tt, slow and fast (built; both rows open,
       see R13).
   * - S2
     - The lock sample could not see early feedback.
     - high
     - The PFD samples up 1.4 ns after ref and dn 1.4 ns after fb.
     - pump bench rows lks_late and lks_early (1.0) and lks_in_lock (0.0) at tt, slow and
       fast, schematic.
   * - S3
     - A one-count sampling ambiguity drops a good lock.
     - medium
     - LOCKED accepts ±1 ring count; lol only after several misses.
     - Logic bench case lock_loss: ±1 counts read in lock raise no lol; a real loss raises
       lol and re-acquires (RTL around the model plant).
   * - S4
     - An acquire time-out abandons a good band; a retry has no time to settle.
     - medium
     - div5 leaves reset in phase with ref as preset ends; each attempt budgets settling
       plus four windows.
     - Logic bench: four starting phases lock on the first attempt; fb's first edge lands
       within one to two ring cycles plus fb's delay less half a reference period of ref
       (−1.74 to −0.24 ns on the tt plant), asserted as stated: −1489, −288, −585 and
       −612 ps at 72, 144, 216 and 288° (RTL, 2026-12-22; the row said 1.1 to 1.6 ns before,
       which one case alone gave). Model lock_us: see R27.
   * - R22
     - Quadrature fails because the slicers see a shallow slope: ilfd_quad reads 10.6 /
       10.8 / 11.1° and 3.5 / 3.9 / 3.4 % (tt / slow / fast) with 8–10 mV of buffer offset
       against the ring's 0.44 V/ns a node.
     - high
     - A ring whose nodes swing rail to rail (current-starved inverter half cells with
       cross-coupled keepers), inverter slicers sized for their trip spread with a cross
       pair between complementary slicers, starving sources in strong inversion.
     - Built (schematic). ilfd bench (``signoff sim signoff/restrobe.toml ilfd``, units on
       ig, 2026-12-22): nodes swing 1.49 / 1.35 / 1.60 V peak to peak; without mismatch
       1.74 / 1.28 / 1.84° at the ring, 1.75 / 1.13 / 1.53° after the buffers, duty 0.65 /
       0.89 / 0.52 % at tt / slow / fast. ilfd_quad, four samples a corner (``--samples 4``,
       2026-12-22, every sample trimmed and locked): worst 4.58 / 3.58 / 4.22° and 1.72 /
       1.94 / 1.33 %; a gap's scatter over the samples 1.20 / 1.04 / 1.24°, the budget's
       1.1° (datasheet section 6.1). The budget then predicts about 5.1° for 20 samples × 4
       gaps × 3 corners: quadrature misses at attempt 3 (pending, with the analysis). Duty
       holds in every sample (at most 1.94 %, limit 3 %), so its row leaves the pending list
       for the 20-sample run of CI to judge (attempts 1 and 2: 3.72–4.51 % and 3.41–3.88 %
       worst, the first ring). The 20-sample run has not been made.
   * - R23
     - The drawn ring's nets are ten times too long (≈ 420 µm, 110 fF a ring node), because
       every code segment hangs on the ring nodes.
     - high
     - The code on the cells' internal rails only, a compact core with ring nets
       ≤ 40 µm, wire loads from a floorplan sketch, finer carry steps.
     - Built in the schematic: the code sits on cascoded units below each half cell's rail
       and no ring node reaches a code device; the wire loads come from the floorplan of
       datasheet section 6.2 (ring nets 30 µm in the core; the units' gate line ig and its
       mirrors added to the plan). The steps are not finer: codes 29 / 30 / 31 run 652.1 /
       676.5 / 697.0 MHz at tt (3.7 and 3.0 %), 56 / 57 / 58 661.2 / 665.9 / 671.1 MHz at
       slow (0.7 and 0.8 %), 7 / 8 / 9 / 10 614.6 / 645.6 / 665.1 / 688.7 MHz at fast (5.0,
       3.0 and 3.5 %) (``signoff sim signoff/restrobe.toml ilfd``, schematic, 2026-12-22):
       the free run rises about twice as fast as the units' current near the tt and fast
       trims, so a unit is worth 3–5 % there; open (pending ilfd_carry_steps). Drawn since
       (``layout/ilfd.py``, DRC and LVS clean): its ring nodes carry 11.1–13.5 fF of wiring
       (datasheet section 8).
   * - R24
     - Quadrature is judged on the schematic with 4 fF of wire a node.
     - high
     - Once drawn, every bench that uses the divider simulates the extraction.
     - Partly built: the rail-to-rail divider is drawn (``layout/ilfd.py``, 173.5 × 163.2 µm)
       and ``signoff run signoff/ilfd.toml`` (2026-12-22) reads no DRC violation, an LVS match
       of 153 devices and 16 ports, and drawn_lock_margin 5.62 % at tt, −1.94 % at slow and
       1.18 % at fast (extracted; pending ilfd:spec:drawn_lock_margin). The extracted ring
       nodes carry 11.1–13.5 fF of wiring against the 8 fF planned. The loop's benches still
       simulate the schematic with the floorplan's wire loads (datasheet section 6.2: 8 fF a
       ring node in the core, 5 fF to its slicers in the top; pending ilfd_layout).
   * - R25
     - The loop's held cycles were not a settled lock: 37 cycles inside ±100 ps at tt while
       the error still drifted (−64 ps at cycle 118, C1's 20 mV offset decaying with R1·C1).
     - high
     - Held cycles count only after the error has entered ±20 ps and stayed; the bench
       prints the last error, C1 − v_lock and vctrl − v_lock; the model's lock_us uses the
       same criterion (R27).
     - Loop bench at tt (``signoff sim signoff/restrobe.toml loop --corner tt``, schematic,
       2026-12-22, commit c1020d3): settled from cycle 28 of 142 (the model: 50), 114 held
       (row 32: met), last error −9.8 ps, C1 − v_lock +10.3 mV (v_lock now read on the whole
       top with the pump idle; the fit's own deck read 15 mV lower and the run before ended
       20 mV above it). Two-run form's behavioural settling run, 480 cycles: 234 held at
       fast; at slow first 0, the static phase ending at −20.9 ps, until fb reached the PFD
       through the reference's two kit inverters (design failures): 427 held, settled at
       cycle 53 (the model: 42), last −2.4 ps (commit aeaa540).
   * - R26
     - The two-run form's count could not see the divider: VCO crossings between reference
       edges read 15.0 with the VCO preset whatever the ring and div5 did.
     - high
     - VCO cycles counted between successive fb edges (the transistor ring and div5 make
       them) over ten fb cycles; the figure is the count furthest from 15; the largest
       ``|fb − ref|`` over them is printed.
     - tests/test_loop.py (a slip of one cycle either way and a doubled VCO are caught). Loop
       bench at tt: 15 in each of the last ten fb cycles, largest ``|fb − ref|`` 9.8 ps; at
       slow and fast (ten fb cycles on transistors, started 0.2 ns late, 2026-12-22): 15 in
       each, largest ``|fb − ref|`` 161 and 159 ps (the start's 0.2 ns decaying).
   * - R27
     - lock_us was the sequencer's schedule (9.064 µs at every corner), not a worst case;
       ACQUIRE dropped an attempt and re-preset vctrl on one window that saw lks while the
       phase converged; the logic bench's plants kept 200 µA.
     - high
     - ACQUIRE runs its windows back to back with the loop closed and locks on four good
       windows in a row within eight; lock_us is the worst settled lock (``|fb − ref|`` ≤
       20 ps from then on) over ten band targets across one band step, four starting phases
       and loop gain × 0.7, × 1, × 1.3, on each corner's plant with the pump's measured
       charge curve, the schedule and the tail printed apart; the calibration model sees
       lks through its synchroniser as the RTL does; the plants are generated (``make
       plants``) from the model bench's block runs, fb's delay, the tuning window (the
       pump's measured compliance, never past 0.45 V from a rail) and lks's window (a phase
       sweep of the PFD) measured there. Counts are in quarter ring cycles (R33): windows of
       4, 8 and 16 clk_half cycles for trim, coarse and fine band trials and lock, sixteen
       lock windows an attempt. Each band trial counts at the trimmed code and at a probe
       code, and where those differ at the code the other way (R9, R49): a ring that follows
       the oscillator counts alike at one of them, a free one at neither, so a free ring is
       told apart with the trim offset at 0 and the band kept is the injection's proof. Not
       built: the preset from the band count (R31).
     - Model bench through ``make plants`` (noise runs off, schematic block runs, the tree
       of commit 7ebd7d8, 2026-12-22): worst 6.41 µs at tt, 7.61 at slow, 5.65 at fast
       against the 10 µs row (met; the 7 µs aim missed at slow); the schedule to the
       release 3.59 µs at every corner, tails 2.82 / 4.02 / 2.06 µs worst; no case of 120
       fails at any corner; tuning window 0.45–1.35 / 0.45–1.26 / 0.45–1.44 V (compliance
       0.18–1.58 / 0.21–1.48 / 0.17–1.68 V), lks 438 / 512 / 338 ps (the nearer edge). Before
       the quarter counts (same day): 10.29 / 11.45 / 9.92 µs, schedule 7.47 µs. Logic bench
       on the new plants: 32 cases, no failure (RTL, Icarus, 2026-12-22): flags at 4.58 µs
       (tt, slow), 5.12 µs (fast), midway 5.12 / 4.72 µs; at a trim offset of 0 on plants
       whose lock range is centred on the free run it locks the nearest band at tt and slow.
   * - R28
     - agree_pct (rms of model − run over 60 cycles as a share of the step) read 12.3 % for
       a model with 1.5 × the loop gain.
     - high
     - The model's step response from the run's first error, with its loop-gain factor k
       and C1's start offset free, is fitted to the run; agree_pct = 100 (max(k, 1/k) − 1),
       25 % for × 0.8 and × 1.25; each figure names its run (agree_run 1: the full
       transistor run, 0: the behavioural settling run). The pump's charge curve is now
       measured into the loop filter, not a held vcp.
     - tests/test_model.py: × 0.8 and × 1.25 read 25 %, a garbled or short trace fails.
       Loop bench at tt with the held-vcp curve: k 0.557, 79.7 %; the behavioural settling
       runs at slow and fast: k 0.666 and 0.722 (transistor pump and filter, so the pump's
       side), and a scratch deck at tt showed the pump delivering 0.77 to 0.87 of its
       held-vcp charge into the filter. With the curve measured into the filter: tt k 0.71
       (40.8 %); then with v_lock read on the whole top, tt k 0.802, agree_pct 24.8 %
       (row 20 %: missed, pending), residual 4.8 %; slow and fast against the behavioural
       runs k 0.824 (21.3 %, missed) and 0.956 (4.6 %, met); with fb through the
       reference's receiver in those runs, the clean-clone CI run of commit 9f1c18f read
       24.8 % at tt, 12.5 % at slow (k 0.889) and 1.9 % at fast (k 1.02): open at tt.
       Attempt 3: the tt run had settled with fb 8.8 ps early, div5's kit buf_2 against the
       reference's inverter pair at the PFD; with div5's output stage the same inverter pair,
       the loop bench at tt (2026-12-22, schematic, first ring) read last error −0.3 ps,
       k 0.845, agree_pct 18.3 % (met), and at slow 12.5 % (k 0.889, unchanged: its
       settling run is behavioural).
   * - R29
     - The register port was sampled on clk_half, which the host does not see.
     - high
     - The port runs on clk_host: a write is held and handed to clk_half by a toggle
       handshake (busy until taken), the read-back is a handshaked copy in the host's
       domain; ``flow/restrobe_ctrl.sdc`` bounds each crossing's data path (7.5 ns host to
       clk_half, 10 ns back) with no hold check, and no clock group or blanket false path.
     - Logic bench cases register_host_clock (9.73 ns host clock, 40 writes at random
       phases) and register_slow_host_clock (22.87 ns, 20 writes): every write read back,
       the control side takes no value that was not written, a write while busy is not
       taken (RTL, 2026-12-22). Flow (``flow/run.sh``, routed on sky130hd, slow and fast
       Liberty with a 5 % derate; bench flow, signoff sim signoff/restrobe.toml flow,
       2026-12-23): the host to clk_half crossing holds its bound with +5.819 / +7.028 ns of
       slack at slow / fast, clk_half to the host +8.275 / +9.513 ns (the flow's
       restrobe_corners.rpt).
   * - R30
     - The documents disagreed with each other.
     - medium
     - ``doc/results.py`` takes a values.csv and the run's name and writes the README's
       table and the datasheet's generated tables (lock time, loop dynamics, loop run)
       from that run's values and its benches' logs.
     - tests/test_results.py on a small run in tests/cases (and garbled ones). The final
       CI run fills both documents; until then each table names the runs it holds.
   * - R31
     - From vmid a 10 to 18 MHz offset takes 3.0 to 3.7 µs to settle to 20 ps.
     - high
     - Preset vctrl from the band search's last count on a few ladder taps.
     - Not built (the pending list). With the quarter-cycle counts the model's tails from
       vmid read 2.82 / 4.02 / 2.06 µs worst at tt / slow / fast (model bench through
       ``make plants``, 2026-12-22); the slow corner's 7.61 µs misses the 7 µs aim by the
       tail the preset would shorten.
   * - R32
     - A settled transistor loop from a 1.5 ns step would take 210 to 350 cycles.
     - medium
     - Start at the bench's own fitted lock voltage (read between two points 60 mV
       apart) with a 0.3 ns step; the run's length is the model's settling plus 32 held
       cycles and a margin of 30 cycles or half the settling, the larger (60 cycles or the
       whole settling until 2026-12-25: the runs settled within 8 cycles of the model's
       prediction or before it, clean-clone CI run of commit dc2d9a0).
     - Loop bench at tt: 142 cycles (model 50 + 32 + 60), 20.2 minutes beside the other
       worktree's runs; it settled at cycle 28 (at 50 in the run before, started 15 mV
       further from lock).
   * - R33
     - A quarter-cycle count can read a whole ring cycle low.
     - high
     - Take div5's state where it is consistent with I and Q; lock tolerates ±1 quarter.
       Built: ph0 and ph1 leave the top from i's and q's fifth-tap slices through a hand
       inverter pair each; ring_meter reads (Q, I) as a two-bit Gray code through two flops
       with the state, and takes the state itself while I is low and sf, a copy that qcap
       takes beside div5 as Q falls (plus one ring cycle), while I is high, so the state it
       reads is still at every quadrant boundary. The logic samples pins only; its
       constraints time s and sf against I with data checks at the samplers.
     - A transistor deck of the slices, the phase pair and div5 driven by the ring's phases
       (scratch, 2026-12-22): the state moves 49–104 ps after ph0 at tt, 64–168 at slow,
       40–69 at fast. Logic bench (tests/logic/meter_bench.py, RTL, 2026-12-22): window ends
       swept across one ring cycle in 10 ps steps at the fast (ph0 286 ps, state 327 ps after
       I) and slow (432, 600 ps) delays, at a ring period that puts both ends at one phase
       and at one that does not: 592 windows, every count within one quarter (worst 0.62).
       The fault tests/faults/quarter_state_early.patch (the state taken with I and Q in
       every quadrant) reads up to 3.62 quarters off in 36 windows and the bench fails (11
       cases); in lock the counts read 159 to 161 of 160.
       The RTL bench gives the logic no delay of its own. The first routed logic
       (``flow/run.sh``, 2026-12-23), with the copy taken in the logic's flops on Q's fall,
       missed at the slow Liberty: a kit flop's clock-to-output there (0.8–1.1 ns) with the
       ring clocks' trees (0.6–0.9 ns) exceeds the quarter cycle (bench flow: setup −1.165
       ns, hold −0.356 ns on s into that copy). With qcap (qcap bench at 800 MHz, tt, slow
       and fast, schematic, 2026-12-23: every copy right; s 85–267 ps after ph0, sf 969–1070
       ps, 181 ps or more before I's next rise) the bench flow reads the data checks at
       +0.098 / +0.124 ns on their set-up side and +0.011 / +0.033 ns on their hold side at
       slow / fast, and the logic bench's sweep 592 windows within one quarter (worst 0.62).
   * - R34
     - A MIM straight onto a rail-to-rail node needs about the node's own capacitance at
       249 mV and pulls the tank.
     - high
     - Inject through devices that keep the node off the tank, sized from the third
       harmonic of the ring's impulse sensitivity.
     - Built: the injection enters each half cell's bottom rail (transconductors on the I
       rails, MIMs into common-gate sources on the Q rails), never a ring node; the
       transconductors' gate bias resistors are res_high_po (design failures, 2026-12-22).
       At 0.25 V, with the units on their own gate line ig, it locks 1.675–2.375 /
       1.775–2.125 / 1.8625–2.15 GHz at tt / slow / fast with 80 ns of pull-in at every
       corner (ilfd bench, ``signoff sim signoff/restrobe.toml ilfd``, schematic,
       2026-12-22). Injection onto the nodes locked but set the quadrature 24° off (design
       failures). Sized by scratch runs, not from the impulse sensitivity: open. vco bench
       with this divider as the tank's load (``signoff sim signoff/restrobe.toml vco``,
       schematic, 2026-12-22): band rows hold at tt, slow and fast (606.1–739.3,
       572.5–706.6, 639.3–769.3 MHz; overlap 52.11, 47.59, 55.12 %). With the band holding
       2.0 GHz at vdd / 2 and the ring's code stepped six codes each way from its trim (codes
       24–36, 55–63, 8–14 stay locked; at tt and slow the steps ended before the lock
       edges), the tank runs 2010 / 2009, 2008 / 2008 and 2002 / 2002 MHz at 458.7 / 458.9,
       393.4 / 392.9 and 540.3 / 541.4 mV at the lowest / highest locked code: the
       injection moves it by under 1 MHz and 1 mV. The pull cases run in bench vco_pull,
       whose row vco_pull_locked asks for the ring locked at its trimmed code at tt, slow
       and fast.
   * - R35
     - A two-cell inverter ring has a common-mode DC state (i and ib high) in which a
       symmetric netlist can settle when the bias rises with all nodes low.
     - high
     - A start device that holds i low and ib high until the units' gate line conducts
       (matched dummies on the other nodes), so the ring leaves reset apart.
     - Built. The start-up runs (all nodes at 0 V, the bias block starting with the ring,
       no kick, no mismatch; ilfd bench, schematic, 2026-12-22; bench ilfd_codes' since
       2026-12-25, -79.8 / -99.9 ns at tt there): the ring runs before the units'
       gate line ig has settled within 2 % at every corner and both code ends: 79.8 / 99.7 ns
       before it at tt (codes 0 / 127; the tt run's waveforms read again with the start-up
       window mended for a 331 MHz ring, design failures), 155.8 / 193.7 ns at slow, 11.5 /
       22.9 ns at fast. The gate line follows the bias block's own start-up (ig within 2 %
       at 217 ns at tt). The 'ring stuck' logic case is not built.
   * - R36
     - The pump current's mismatch (σ 3.3 %) moves I_cp·R1 by ±10 % at 3σ; slow's highest
       lock point at 3.69 MHz had 8 % to 4 MHz.
     - medium
     - The model bench prints bandwidth and peaking at I_cp × (1 ± 3σ). R1 15.3 kΩ was tried
       on the held-vcp model and taken back (R28: that model's gain was too high). Re-centred:
       R1 17 → 19.0 kΩ and C1 60 → 53.75 pF, so R1·C1 (the zero and the lock's slow tail)
       stays and the loop gain rises 12 %; the project's icp_r1 row moves with R1 to
       2.85 V ± 5 % (R19's fix).
     - Before (model bench, ``make plants``, R1 17 kΩ, 2026-12-22): at I_cp × (1 ± 3σ)
       1.38 to 2.96 MHz at tt, 1.44 to 3.32 at slow, 1.79 to 2.41 at fast; the low side
       missed 1.5 MHz at tt and slow. After (``signoff sim signoff/restrobe.toml model
       --corner tt,slow,fast``, R1 19.0 kΩ, C1 53.75 pF, schematic, 2026-12-22): bandwidth
       1.75 to 2.99 MHz at tt, 1.84 to 3.35 at slow, 2.25 to 2.45 at fast; at the spread
       1.57 to 3.26, 1.64 to 3.65 and 2.02 to 2.68 MHz, inside 1.5 to 4 MHz with 4.5 % left
       at tt's low side and 9 % at slow's high side; peaking at most 0.98 dB, 1.04 dB at the
       spread; lock_us 6.48 / 7.47 / 5.67 µs.
   * - R37
     - The ring's code is not a current DAC: the cascodes over the coded units (W 10 µm L 0.15
       at vcas = vdd/2) cannot pass the units' current, so the units sit in deep triode and the
       code only trims a degeneration.
     - high
     - Not built. The budget (datasheet section 6.3, scratch free runs of 2026-12-23 on the
       schematic) finds the cause beside the cascodes: a running half draws 91-151 µA against
       its units' 200-1250 µA, and part of its rail current leaves by the injection devices,
       so the bottom side is the stronger of a half's series stack and its units cannot be
       saturated at any vcas (1.10 and 1.25 V tried: drains at 10-70 mV). Planned: the top
       about twice the bottom, the units alone setting a half's current (about 1.3 µA a unit),
       cascodes biased from a replica stack, the injection's DC kept out of the ring, and an
       8-bit code with a floor (R39). Five scratch forms (datasheet section 6.4, schematic,
       2026-12-23, decks outside the project) chose the form: drawing the injection through
       the units locks widely only by clipping (R38), and a PMOS share into the rail makes
       the ring's current a difference of two mismatched currents.
     - The ilfd bench prints units_margin_mv, code_span and trim_step_pct at every corner,
       under the project rows ilfd_units_margin (≥ 100 mV), ilfd_code_span (≥ 2.2) and
       ilfd_trim_step (≤ 1.5 %), which stand pending until the rework; ilfd_quad prints each
       sample's free run at its start code before the trim (free_run_start_mhz). The
       clean-clone CI run of commit ca49227 (schematic) reads units_margin_mv -316.1 / -352.3 /
       -294.7 mV at tt / slow / fast (-254.6 at cold, printed before the bench stops on the
       lock), code_span 1.629 / 1.226 / 2.333 (1.000 at cold, trimmed to the top code) and
       trim_step_pct 3.76 / 0.78 / 3.54 % (0.17 at cold).
       Today's misses stand in signoff/pending: divider_lock_low and divider_lock_high at cold
       (code 127 runs 394.5 MHz), crossing_ss_cold, ring_load.
   * - R38
     - The injection clips, and the I/Q balance is set at one swing: the common-gate path
       drives about its own bias in peak current, the transconductors' gate swing exceeds their
       overdrive, and both biases follow iring, not the code.
     - high
     - Not built. Planned: common-gate bias at least twice the coupling capacitor's peak
       current, the transconductor's swing inside its overdrive, both paths following the code.
       The form (datasheet section 6.4, scratch runs, schematic, 2026-12-23, ideal loads,
       coupling capacitors and bias sources): each half's injection a stage of its own,
       AC-coupled into the bottom rail, its bias free of the ring's current; it locks
       1.75-2.15 / 1.85-2.10 / 1.75-2.20 GHz at tt / slow / cold at 250 mV with the common
       gate's current at 207-763 µA about 480 µA (never cut off); its transconductor still
       cuts off. With the kit's devices (res_high_po loads, 22 × 22 µm coupling MIMs, no
       dummies yet) it locks 1.70-2.20 GHz at tt and fast, 1.85-2.15 / 1.85-2.20 at slow /
       cold at 250 mV, the common gate at 196-870 µA, the transconductor at 17-996 µA. With
       its dummies (each half both stages) 1.80-2.20 / 1.90-2.15 / 1.85-2.20 / 1.70-2.20 GHz
       at tt / slow / cold / fast at 250 mV.
     - Not run yet. The ilfd and ilfd_quad benches are to inject at the least and the largest
       swing (swing constants from a recorded vco run, checked by a vco bench row);
       quadrature's change between the code ends under a project row. Quadrature stands pending
       (attempt 3 of 3).
   * - R39
     - The trim's step is coarser than the lock margin at fast: steps of 3.0-5.0 % about code 9
       against margins of 2.0 and 2.3 %.
     - high
     - Not built. The code's width is settled on paper (datasheet section 6.3): half a step
       plus the TRIM count's 1/160 and 0.5 % inside a 1.875 % margin needs 67 LSB at the least
       trim, and the trims' 2.2 x spread with R20's 2.2 x above slow's trim about 324 LSB, so
       an 8-bit linear code with a floor of about 60 LSB (7 bits cannot: a step of 3 % or
       more at the least trim); the last two TRIM windows at 16 clk_half cycles (0.16 %) and
       the wider lock range of R38 for slow's 1.2 %.
     - The ilfd bench prints trim_step_pct (row ilfd_trim_step, ≤ 1.5 %, pending). Not run
       yet: the lock proof at 1.90 and 2.10 GHz one code either side; pending
       ilfd_carry_steps.
   * - R40
     - The matching budget undercounts the top sources (lvt W 50 L 2 in the 13.89 mV·µm bin,
       not 10.89, at 40-50 % of its planned density).
     - high
     - Not built. Planned: the budget redone with each device's bin at its running density,
       slicers, ring inverters and keepers and top sources each at about twice their area.
     - Not run yet. ilfd_quad, 20 samples at tt, slow and fast, on the extracted divider;
       quadrature pending (attempt 3 of 3: 5.16 / 5.33 / 4.31 deg, clean-clone CI run of commit
       4e7bd7c, schematic).
   * - R41
     - The lock row at slow and fast takes the two-run form where the specification does not
       allow it (the full transistor run takes under 30 minutes a corner).
     - medium
     - Not built. Planned: the full form at tt, slow and fast side by side; the two-run form
       only for a corner whose full run is measured over 30 minutes.
     - Not run yet. The loop bench at three corners with settling_on_transistors = 1 at each;
       today slow and fast read settling_on_transistors = 0 (clean-clone CI run of commit
       4e7bd7c).
   * - R42
     - The bandwidth's margin is smaller than the model's measured error: the transistor loop
       answers at 0.855 x the model's gain at tt, and tt's bandwidth at I_cp x (1 - 3 sigma) is
       only 4.5 % over 1.5 MHz.
     - medium
     - Not built. Planned: the gain error found at its cause and mended, then I_cp·R1·K_vco
       re-centred with the spread of K_vco over the lock points flattened.
     - Not run yet. The model bench's bw_icp_low_mhz, bw_icp_high_mhz and peaking_icp_db under
       project rows, beside the loop bench's fitted gain.
   * - R43
     - The benches do not trim the ring as the chip does: each code is probed from a fresh
       operating point with a kick and 90 ns of settling, and start-up is tested without
       mismatch only.
     - medium
     - Partly built: the ilfd, ilfd_codes, ilfd_drawn and ilfd_quad benches' search runs in
       one running transient, each code stepped at a stop and read 25 ns after its step (the
       benches' own search, not the logic's SAR and windows). Planned: the logic's SAR and
       windows; a start-up case from 0 V at both code ends on mismatch samples at every
       corner.
     - ``signoff sim signoff/restrobe.toml ilfd_quad --corner tt --samples 2`` (schematic,
       2026-12-25): the codes, quadrature and duty of the fresh-start trim.
       ``signoff sim signoff/restrobe.toml ilfd --corner tt,slow,fast,cold`` (schematic,
       2026-12-25): codes 30 / 57 / 9 / 127 as the fresh probes gave, the kept codes' free
       runs within 0.03 % of theirs. The start-up case: not run yet.
   * - R44
     - The logic bench's plants can drift from the circuits unseen.
     - medium
     - Not built. Planned: the model bench compares the plant it generates with the committed
       tests/cases/plant_CORNER.toml and prints the drift.
     - Not run yet. The model bench's plant drift figure under a project row. The plant
       takes the ring code through the top's pins (c0..c6, read from circuits/restrobe.sp), so
       a code bit with no pin changes nothing: the logic bench with case ring_code_width
       reads 0 failures of 33 cases (2026-12-24).
   * - R45
     - CI cannot fit its limit on a smaller machine, and its time-outs outlast it.
     - medium
     - Partly built: each mismatch sample and each ilfd bench's trim one running transient,
       the loop's length margin cut (30 cycles or half the settling). Planned: no more ngspice
       processes than cores, every time-out inside CI's limit, RESTROBE_* overrides cleared by
       .ci/run.
     - Not met yet. The clean-clone CI run of commit 4e7bd7c took 87 minutes on 8 cores (spec
       check 70, faults 18) against the 60 minutes of R45's fix, and that of commit ca49227
       65 minutes (spec check 51.5, faults 14; the circuits as in 4e7bd7c), still without the
       extracted divider in the benches; their core-minutes are not measured.
       Form H at 8 bits (branch form-h-8bit) needs 200-250 ns of settling in every divider
       run, and its clean-clone run was still in its first wave at minute 42 (2026-12-24).
       The clean-clone run of commit 7c9418f took 61 minutes on 8 cores, its first wave over by
       minute 12, 17 to 30 ngspice processes at its ten-minute ticks.
   * - R46
     - The I and Q injection paths of the chosen form are different circuits (a
       transconductor and a common gate), so their 90° moves with corner, swing and bias by
       the common gate's source pole: 8-21° over the corners and its current.
     - high
     - Built on branch form-h-8bit (commit 7c2cf02), not on main: identical stages, each gate
       fed from its tank side through a block, then an RC low-pass (I) or a CR high-pass (Q)
       of the same res_high_po and MIM, and a shunt MIM; the transfers share their
       denominator.
     - That branch's ilfd bench, AC runs of the stages at codes 0 and 255, 1.90 / 2.00 / 2.10
       GHz (inj_quad_deg, project row ≤ 3°): 0.34 / 0.59 / 0.17° at tt / slow / cold in a
       clean-clone run of .ci/run (2026-12-24, schematic; fast not read, the run stopped).
   * - R47
     - Slow's low lock edge keeps no proven margin at 250 mV, and the extraction takes it
       away, because the injection does not follow the trim.
     - high
     - Built on branch form-h-8bit, not on main: the stages' bias is 16 × the code's current,
       so the injection follows the trim.
     - The same run: lock 1.425–2.225 / 1.8625–2.100 / 1.750–2.200 GHz at tt / slow / cold at
       250 mV, judged from 250 ns. Slow's high edge sits at the row's limit and tt's range is
       centred 8.7 % under its free run: the 6.6 % half-width plus the centre's offset is not
       met.
   * - R48
     - At cold the ring's own speed caps its code near 1.0 GHz, so code_span reaches about
       1.47 against 2.2.
     - high
     - Open. lvt ring NMOS raised the top code's free run at cold by 7 % in a scratch run and
       were not taken; R40's wider inverters or less of the code above the trim remain.
     - The same run: code_span 1.712 / 1.380 / 1.326 and the units' margin at the top code
       −22.3 / −45.7 / −31.1 mV at tt / slow / cold (rows ilfd_code_span, ilfd_units_margin,
       pending).
   * - R49
     - Drawn divider, slow: 0.25 % a code, lock range ±3 %; a step in codes read free
       rings as following.
     - high
     - Step sized on the free run (2.3 %); tolerance 6 of 640.
     - Rows probe_rise, probe_codes_locked, lock_time_drawn; case drawn_slow.
