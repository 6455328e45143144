# restrobe datasheet

restrobe is a 667 MHz quadrature clock PLL for the clock and DQS strobe timing of a DDR3-1333
PHY on SKY130 (sky130A), at 1.8 V ± 5 % from −20 to 100 °C. A 133.33 MHz reference drives a
tri-state PFD, a cascoded current-steering charge pump and a passive third-order filter, which
tune an LC oscillator at 1.95 to 2.05 GHz. A ring injection-locked divide-by-3 turns the
differential oscillator into four quadrature phases at 650 to 683 MHz, and a TSPC divide-by-5
closes N = 15. A SystemVerilog controller trims the ring, searches the oscillator's band and
watches lock.

Every figure names its run and its source. "Schematic" means the transistor netlists of
`circuits/` with junction areas and estimated wire loads; "model" means the phase-domain model
with its parameters from block runs on those netlists; "RTL" means the logic in Icarus. No
figure comes from an extracted layout yet.

## 1. Operation

After reset the controller powers the bias, trims the divider's ring with the oscillator off,
turns the oscillator on, searches its 16 bands for the one nearest 2.000 GHz, proves that the
ring follows the oscillator, and releases the loop. Lock is declared when the ring's count
agrees with the reference over four windows and the PFD's lock sample is low. Table 1 gives
the sequence as the logic runs it (clk_half = 66.67 MHz, 15 ns a cycle).

| state | action | time |
|---|---|---|
| BIAS | bias_en; wait | 0.42 µs |
| TRIM | vco off; 7-bit SAR on ring_code toward 5 × f_ref × (1 + trim offset), ring cycles counted in 14-cycle windows | 2.0 µs |
| BAND | vco on, preset; 4-bit SAR on band (0.5 µs windows for the first two bits, 1 µs for the last two), nearest band by count, a neighbour counted again in 1 µs; a count within 5/64 of the trimmed free run takes the side opposite the last locked count's, with none yet fast; bands 8 and 12 both at the free run (12 not 16 counts slower) start a second pass on bands 0–7, a free run then slow | 4.2 µs (4.8 µs with the second pass) |
| proof | ring_code moved by (16 + code)/32 codes each way: the count must not move (design review R9) | 0.63 µs |
| ACQUIRE | div5 released on ref's falling edge as preset ends; settling, then windows back to back with the loop closed: four in a row within ±1 ring count and lks low lock it; a bad window restarts the run without a re-preset (design review R27); no lock in eight windows steps the band toward the count's sign | 1.65 to 2.7 µs to the flag |
| LOCKED | three missed windows in a row raise lol and re-acquire; three losses re-calibrate | |
| FAIL | cal_fail: trim or band at a rail code, injection not proven, count out of tolerance, no lock | |

The locked flag rises 9.065 µs after reset on the logic bench's plants (RTL); lock as the
lock-time row counts it is a settled phase (|fb − ref| ≤ 20 ps from then on, design review
R25), which the model gives, worst over ten band targets across one band step, four starting
phases and loop gain × 0.7, × 1 and × 1.3 on each corner's plant with the pump's measured
charge curve (design review R27):

<!-- figures:lock_time -->
<!-- /figures:lock_time -->

The schedule up to the loop's release does not fit the 7 µs that the architecture aims at,
and the tail from a preset at vmid adds the filter's slow pole: the quarter-cycle counts and
the preset from the band search's last count (design review R31 and R33) that would shorten
both are not built yet (the pending list).
An unlocked ring does not count the oscillator: with
the oscillator on it ran 0.93 to 1.0 times its trimmed free run in the ilfd bench (injected
below and above its lock range at tt, slow and fast, clean-clone CI run of 2026-12-21), which
is above the target whichever side the oscillator is on, so such a count alone gives no side;
a locked count below the free-run mark does, and the bank's order settles the rest. Just
below the lower edge the ring is pulled further (0.90 of its free run at fast, 1.80 GHz, code
14, in the model bench of that run): below the target, it reads slow, the right side. A ring cycle count is 5 × fb edges plus div5's state read at the window's end; each fb
edge keeps a Gray count and the one not changing at the sample is used, so a sample taken on
div5's one two-bit step reads at most one state off.

## 2. Pins

Table 2 lists the top's pins (`circuits/restrobe.sp`); the controller's pins follow in Table 3.

| pin | dir | function |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5 % |
| ref | in | 133.33 MHz reference, CMOS levels |
| bias_en | in | bias block on (high) |
| vco_en | in | oscillator tail on (high) |
| preset | in | ties vctrl and C1 to vmid (high) |
| div_rstb | in | div5 held in reset while low (synchronous: the ring's clock must run) |
| b3..b0 | in | band code; a higher code adds capacitance and lowers the frequency |
| c6..c0 | in | ring code; a higher code adds tail current and speeds the ring |
| out_i, out_ib, out_q, out_qb | out | the four phases at 650 to 683 MHz, each into 100 fF |
| fb | out | div5's output, the controller's fb_clk |
| s2..s0 | out | div5's state, for counting ring cycles |
| lks | out | high while fb is more than about 0.5 ns early or late |

| controller pin | dir | function |
|---|---|---|
| rst_n | in | asynchronous reset, active low |
| clk_ref | in | the reference; clk_half = clk_ref / 2 is made inside |
| fb_clk, s[2:0], lks | in | from the top |
| clk_host | in | the host's register clock, unrelated to clk_ref (up to 100 MHz) |
| addr[3:0], wdata[7:0], we | in | register write, on clk_host; taken while busy is low |
| rdata[7:0] | out | register read-back at addr, on clk_host |
| busy | out | high from a write's clk_host edge until clk_half has taken it |
| ring_code[6:0], band[3:0] | out | to c6..c0 and b3..b0 |
| vco_en, bias_en, cp_en, preset, div_rstb | out | to the top; div_rstb and preset retimed on clk_ref's falling edge |
| locked, lol, cal_fail | out | status |

## 3. Registers

The register block is 8 bits wide. The host writes and reads on its own clk_host (design
review R29): a write (we high at a clk_host edge while busy is low) is held and handed to
clk_half by a toggle handshake through two-flop synchronisers, and busy stays high until
clk_half has taken it (a write while busy is not taken). The read-back is a copy in the host's
domain of every register, refreshed by a second handshake, so rdata follows a change inside
clk_half within about 0.25 µs. `flow/restrobe_ctrl.sdc` states the crossings. Table 4 gives
the map; unused addresses read 0.

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0x0 | CTRL | [0] enable, [1] ring override, [2] band override, [7] restart (write 1, reads 0) | 0x01 | rw |
| 0x1 | RING_OVR | [6:0] ring code used while overridden | 0x20 | rw |
| 0x2 | BAND_OVR | [3:0] band used while overridden | 0x07 | rw |
| 0x3 | TRIM_OFS | [7:0] trim offset in units of 1/1024 above 5 × f_ref | 0x71 (11.04 %) | rw |
| 0x4 | STATUS | [2:0] state (0 idle, 1 BIAS, 2 TRIM, 3 BAND, 4 ACQUIRE, 5 LOCKED, 6 FAIL), [3] locked, [4] lol sticky, [5] cal_fail, [6] re-calibrated sticky | — | r; write 1 to bit 4 or 6 to clear |
| 0x5 | FAIL | [0] trim at rail, [1] band at rail, [2] injection not proven, [3] count out of tolerance, [4] no lock, [7:6] losses since calibration | 0 | r |
| 0x6 | RING_CODE | [6:0] ring code as driven | — | r |
| 0x7 | BAND | [3:0] band as driven | — | r |

With the ring override set, trim and the injection proof are skipped; with the band override
set, the band search is skipped and ACQUIRE keeps the band. The trim offset's reset value is
the ilfd bench's (the ring's free run at the trimmed code sits 11 % above 2.000 GHz / 3,
because injection holds the ring far below its free run but only a few percent above it).

## 4. Blocks

Table 5 gives each block's first cut and its figures at tt, with slow and fast in brackets,
from `signoff sim signoff/restrobe.toml BENCH --corner tt,slow,fast` on the schematic
(2026-12-20) unless the row says otherwise.

| block | first cut | figures, tt [slow / fast] | bench |
|---|---|---|---|
| bias | bandgap core of the kit's pnp (1 : 8, R2 and R0 of R1's device) for icp; OTA forcing 0.567·vdd across R_b for iring and ivco; 5 µA cascoded units; vmid buffer; start-up kickers | icp 15.0 µA [13.1 / 17.6] (three units, design review R19); I_cp·R1 2.554 V [2.553 / 2.548]; vmid 0.901 V; 0.34 mW [0.28 / 0.43]; start-up 211 ns [414 / 172] (`signoff sim signoff/restrobe.toml bias`, 2026-12-21) | bias |
| pfd | two dfrtp_1, NAND → 190 ps delay → RESET_B; two-sided lock sample 1.4 ns after each edge | up and dn widths in lock 451 / 450 ps; lks high with fb 1 ns late and early, low in lock, at every corner | pump |
| cp | low-voltage cascode current steering × 10, dummy branch held by a unity-gain OTA | 149.7 / 150.3 µA at 0.9 V (design review R19); mismatch 1.2 % [1.8 / 1.0]; static phase 1.8 ps [4.9 / 6.3]; 0.35 mW (`signoff sim signoff/restrobe.toml pump`, 2026-12-21) | pump |
| lpf | R1 17 kΩ, C1 60 pF MIM (zero at 156 kHz); the varactors' control port takes C2's part; R3 2 kΩ | reference spur −78.2 dBc [−72.0 / −75.3] at the output with I_cp 150 µA | pump |
| coil | pi model, 2 × 0.75 nH with k = 0.6 | 2.42 nH, Q 10.2 at 2.0 GHz | tests |
| vco | NMOS cross pair, lvt PMOS tail (4.45 mA), 4-slice AC-coupled varactor, 4-bit MIM bank | output 606–739 MHz; overlap ≥ 52 %; least swing 377 mV [249 / 517]; K_vco 44–70 MHz/V at the lock points (model bench) | vco |
| ilfd | two segmented differential cells, I cell gm-injected, Q cell MIM-injected; 7-bit code on 16 + 1..64 units of 5 µA; injection tails from a coded reference | trimmed code 29 [47 / 15]; lock 1.625–2.30 GHz [1.8375–2.275 / 1.525–2.100], edges to 12.5 MHz within 0.1 GHz of the band and 25 MHz beyond; quadrature after the buffers 1.36° [0.62 / 1.97], duty error 0.32 % [0.64 / 0.12] with no mismatch; 1.34 mW [1.41 / 1.20] (schematic with the W 2/4 transimpedance inverter, signoff sim signoff/restrobe.toml ilfd at each corner, 2026-12-21). The drawn divider's extracted figures are in section 8 | ilfd |
| qbuf | MIM-coupled NMOS pair (W 6 L 0.5, one device) biased at 1.0 V with a 5 ns coupling, mirror load, transimpedance inverter, restore inverter, driver | delay 344 ps [426 / 268]; duty 50.3 % [51.0 / 49.8]; 472 µW [408 / 571]; 13.7 fF and 214 kΩ a pin; mean delay shift 0.9° [0.2 / 1.4] from 0.1 to 0.3 V input | bufdiv |
| div5 | TSPC, synchronous reset, state 110→100→001→011→010 | top clock 4.09 GHz [2.65 / 5.91]; 53 µW | bufdiv |

## 5. Loop dynamics and noise

The loop's figures come from the phase-domain model, L(s) = I_cp·Z(s)·K_vco/(N·s), with every
parameter measured at the corner by the model bench: K_vco and the lock voltage of each band
whose window covers 2.000 GHz, the pump's charge per reference cycle against phase over
±1.5 ns at three vcp levels, the filter's impedance with the varactors' port by an AC run, the
ring's free run against code and its lock edges, and device noise by .noise at eight points
of the cycle with the impulse sensitivity from charge kicks in one transient. The bandwidth
and peaking are the worst over the lock points; the lock time is the logic's own algorithm
run on a plant built from the same runs (section 1). Table 6 gives the model bench's figures.

<!-- figures:loop_dynamics -->
<!-- /figures:loop_dynamics -->

A lock range is the outermost probes locked without a gap about 2.000 GHz (outward 0.1 GHz
from 1.90 and 2.10 GHz, a further 0.2 GHz at tt, one halving of the last step): the divider
holds at least that much. The jitter is an estimate from simulated device noise and impulse
sensitivities, never from a noiseless transient. The ring's noise is high-passed at its
phase-tracking bandwidth by Adler's relation: a divide-by-3 corrects three times its own phase
error, so a ring's phase error decays at half the lock range measured at the injection times
cos ψ0 for 2.000 GHz off the range's middle. The range is a lower bound, so that share is an
upper bound. The kit's poly resistors are silent in .noise, so R1's and R3's thermal noise is
added through the fitted filter; the bias block's resistors are not counted. Figure
`phase_noise_tt.png` plots the phase noise by source.

The pump current spreads with the bias block's mismatch: 60 samples at each of five corners
read σ ≈ 3.3 % of icp (design review R36), so I_cp·R1 moves about ±10 % at 3σ. Table 6's
third and fourth rows give the bandwidth and peaking with every lock point's pump gain at
I_cp × (1 ± 3σ); the margin to the rows (1.5 to 4 MHz, 1.5 dB) is what they leave. In the
runs named under Table 6 the low side has none: at I_cp × (1 − 3σ) the lowest lock point
falls under 1.5 MHz at tt and slow, while the high side keeps about 17 % and the peaking
about 0.4 dB. I_cp, R1 and C1 are unchanged (the icp_r1 row stays 2.55 V ± 5 %); the
re-centring (R1 about 19 kΩ on this model, not run) waits for the model's comparison with
the transistor loop, which still finds the loop's gain at about 0.7 of the model's (the
pending list).

The loop bench (Table 6b) starts the loop 0.3 ns off with the filter at the lock voltage of
its own oscillator fit (design review R32), runs for the model's predicted settling plus
32 held cycles with a margin (the larger of 60 cycles and the settling), and counts held cycles only after the error has entered
±20 ps and stayed (R25). At slow and fast the settling run has a behavioural oscillator and
dividers fitted at the corner, and the count comes from eleven reference cycles on
transistors: VCO cycles between successive fb edges, through the transistor ring and div5
(R26). The model's comparison (R28) fits the model's step response, from the run's own first
error, to the run's trace over the first 60 cycles with two free numbers, the loop gain's
factor k and C1's start offset; agree_pct = 100 (max(k, 1/k) − 1), so a model whose gain is
× 0.8 or × 1.25 the run's reads 25 %. At tt it compares with the full transistor run, at slow
and fast with the behavioural settling run.

<!-- figures:loop_run -->
<!-- /figures:loop_run -->

## 6. Quadrature error budget

The quadrature row holds the worst of 20 mismatch samples × 4 gaps × 3 corners × 3 injection
frequencies to 4°, which sits near 2.6 σ of one gap plus the systematic error added linearly.
Table 7 sets the budget against what the schematic reads now.

| part | budget | now | run |
|---|---|---|---|
| systematic, after the buffers, no mismatch | ≤ 1° | 1.36° at tt (1.13° [0.74] at tt [slow] with the W 1/2 transimpedance inverter) | ilfd bench: signoff sim ilfd --corner tt of 2026-12-21 (schematic); before, the clean-clone CI run of 2026-12-21 |
| ring, σ of a gap after the buffers | ≤ 0.5° | 0.18° rms (0.7–2.6° at its own crossings: a DC offset that the buffers' coupling removes) | five scratch mismatch samples at tt, 2.00 GHz, code 29, the ring alone mismatched (schematic) |
| buffer, σ of an edge | ≤ 0.5° (≈ 1.8 mV at the pins at the ring's 0.105 V swing) | 2.9° rising, 2.6° falling at the ring's swing (3.1° and 3.0° with the W 1/2 transimpedance inverter) | 48 scratch mismatch samples of one buffer at tt (schematic) |
| worst of the row | ≤ 4° | 10.57° at tt, 10.84° at slow, 11.11° at fast (19 of 20 samples) with the W 2/4 transimpedance inverter; 10.7° at tt and 11.3° at slow with the W 1/2 | ilfd_quad, 20 samples a corner: the clean-clone CI run of this version, 2026-12-21, and before it the second clean-clone CI run of 2026-12-21 (schematic) |

The buffer's spread comes from several stages (16 scratch samples, each group alone, rising /
falling: input pair 1.9 / 2.1°, mirror 1.7 / 1.6°, transimpedance stage 0.7 / 1.2°, restore
0.8 / 0.4°, bias 0.7 / 0.7°). The row needs about 0.8° an edge: about 12 times the area in
each group, and in the pair about 12 times the input capacitance, which slows the ring past its
code range (design review R20). A larger swing at the pins and one pin a ring node, rather than
three, are the levers left. The ring's own spread is mostly a DC offset between its nodes, and
the buffers' MIM coupling removes it.

## 7. Changes from the reference divider design

The divider follows the ring-type injection-locked divide-by-3 of "Analysis and design of a
wideband injection-locked frequency divider with odd division ratio" (MSc thesis, Isfahan
University of Technology, 2010; title translated from Persian), with these changes.

- **Differential input, quadrature output.** The reference design takes a quadrature input;
  restrobe has one differential oscillator. Equal 0°/180° injection into both cells skews I
  against Q most at the lock centre (design review R5), so the I cell is injected through
  NMOS transconductors (current in phase with the tank) and the Q cell through MIM coupling
  capacitors (current leading by 90°), strengths matched at 2.0 GHz, and both pulls vanish at
  the centre.
- **A narrow range held at every corner by trim.** restrobe needs only 1.90 to 2.10 GHz at
  its input, but at every corner and after extraction; a 7-bit current code set by the
  controller's free-run trim centres the ring, and the injection's tails follow the code.
  The cells are segmented so the swing and common mode hold while the code moves the
  frequency.
- **SKY130 at 1.8 V**: lvt PMOS loads for headroom; matched devices as one wide device,
  because the kit draws one mismatch value per instance.
- **Differential-to-CMOS buffers** (design review R6, R14): each phase leaves the ring through
  a MIM-coupled differential stage whose delay holds within about 2° from 0.1 to 0.3 V of
  input, not an inverter slicing one node at its own trip point.

## 8. Layout

The divider `ilfd` is the one drawn block. `layout/ilfd.py` (gdstk) draws it in
155.8 × 161.5 µm (25,173 µm²), shown in `doc/ilfd_layout.png` (generated by `layout/plot.py`).
`signoff run signoff/ilfd.toml` finds no DRC violation (the kit's KLayout deck and Magic's full
rules) and an LVS match of 193 devices and 16 ports, against the schematic without its
estimated wire loads. The matching measures are these.

- Each ring cell is cut into two mirrored halves, placed I Q Q I across the block in every
  ring row, so that both cells are centred on the axis in x and share the rows in y, and a
  linear gradient moves them alike.
- Pairs, diode loads and cross pairs are A B B A or mirrored A B within each half, on fingers
  of four, two and one load units. Segment 2 (one of 35 load units) cannot be halved and sits
  whole between the halves, 17 µm off the axis.
- The tail units of both cells are split about the centre line, with I and Q alternating
  inner and outer by row. The transconductor, its dummy and their tails are A B B A, and the
  coupling, balance and injection MIMs stand in mirrored places.
- Every strip ends in dummy poly, every row has its own substrate or n-well tap, and a p-tap
  guard ring surrounds the block. The tank taps leave on 2 µm met4, and every port is
  labelled on metal.
- Each ring node has one met3 column on each side of the axis, joined by met4 links of equal
  length.

Table 8 compares the extracted divider (capacitance only) with its schematic. The extracted
figures come from `signoff extract signoff/ilfd.toml ilfd` and from
the ilfd_drawn bench of the clean-clone CI run of 2026-12-21, which trims the divider as the
logic does and injects it at the least swing with its buffers and div5 as load.

| figure | schematic | extracted |
|---|---|---|
| ring node capacitance (i, ib, q, qb) | 4 fF estimated wiring each | 109.9, 111.6, 110.9, 112.7 fF of wiring (within 2.5 %) |
| i–ib and q–qb coupling | none | 19.3 and 21.2 fF |
| trimmed code, tt [slow / fast] | 29 [47 / 15] | 55 [85 / 34] |
| lock range at tt | 1.625–2.300 GHz | 2.100–2.225 GHz |
| lock range at slow and fast | 1.8375–2.275 and 1.525–2.100 GHz | slow: no lock at 1.90–2.10 GHz; fast: 1.975–2.225 GHz |
| lock margin (drawn_lock_margin, ≥ 0 %) | 8.70 % at tt (schematic run of the same bench) | −9.52 % at tt, none at slow, −3.80 % at fast |

The drawn divider misses its lock band. Its ring nodes carry about 110 fF of wiring, so the
ring runs at about 0.6 of the schematic's speed at a code and trims to a higher code, where the
Q cell's fixed MIM coupling is relatively weaker and the swing lower. Its lock range then
narrows and moves above the band that the 11 % trim offset centres. The loop's benches
(`signoff/restrobe.toml`) still simulate the schematic, so every other figure of this
datasheet is the schematic's.

## 9. Not built yet

The extracted divider back in the loop's benches, the logic's OpenROAD flow and a mend for the
drift crossing of design review R11 are not built yet. The drawn divider's lock margin, the
ring's and the buffers' matching, the loop gain at the low-vctrl lock points and the ring's
noise are open. The project's pending list names each with its figures.
