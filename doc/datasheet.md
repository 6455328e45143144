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
| ACQUIRE | div5 released on ref's falling edge as preset ends; settling, then four windows within ±1 ring count and lks low | 1.65 µs |
| LOCKED | three missed windows in a row raise lol and re-acquire; three losses re-calibrate | |
| FAIL | cal_fail: trim or band at a rail code, injection not proven, count out of tolerance, no lock | |

Lock is reached 9.065 µs after reset on the model plants of tt, slow and fast (logic bench,
RTL), and 9.62 µs on the slow plant with its lower lock edge at the specification's 1.90 GHz,
where bands 8 and 12 read the free run. An unlocked ring does not count the oscillator: with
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
| addr[3:0], wdata[7:0], we | in | register write, synchronous to clk_half |
| rdata[7:0] | out | register read-back |
| ring_code[6:0], band[3:0] | out | to c6..c0 and b3..b0 |
| vco_en, bias_en, cp_en, preset, div_rstb | out | to the top; div_rstb and preset retimed on clk_ref's falling edge |
| locked, lol, cal_fail | out | status |

## 3. Registers

The register block is 8 bits wide and written on clk_half. Table 4 gives its map; unused
addresses read 0.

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
| ilfd | four current-starved half cells (inverter and keeper) on their own rails; 7-bit code on cascoded units (24 + 1..127 units at each bottom rail), lvt top sources from a replica; I rails injected by transconductors, Q rails by MIMs into common-gate sources; start device | trimmed code 29 [56 / 9], free run 656.3 MHz [667.0 / 665.7]; lock 1.65–2.35 GHz [1.775–2.125 / 1.8875–2.175, pulled in over 200 ns]; quadrature 1.67° at the ring, 1.70° after the buffers [1.26 / 1.16°, 1.79 / 1.59°], duty error 0.65 % [0.89 / 0.53 %] with no mismatch; nodes 0.04–1.6 V; 1.45 mW [1.10 / 1.97] (schematic, signoff sim signoff/restrobe.toml ilfd at each corner, 2026-12-22) | ilfd |
| qbuf | inverter slicer on each node of a ring pair (W 3/6), a W 2/4 cross pair between them, restore inverters, drivers into 100 fF; one buffer serves both phases of a pair | delay 289 ps, duty 49.45 % at a 0.75 V sine about 0.80 V through 2 kΩ; 865 µW for both outputs; 8.9 fF a pin; the delay moves 10.4° from 0.60 to 0.85 V of input (`signoff sim signoff/restrobe.toml bufdiv --corner tt`, 2026-12-22) | bufdiv |
| div5 | TSPC, synchronous reset, state 110→100→001→011→010 | top clock 4.09 GHz [2.65 / 5.91]; 53 µW | bufdiv |

## 5. Loop dynamics and noise

The loop's figures come from the phase-domain model, L(s) = I_cp·Z(s)·K_vco/(N·s), with every
parameter measured at the corner by the model bench: K_vco and the lock voltage of each band
whose window covers 2.000 GHz, the pump's charge per reference cycle against phase over
±1.5 ns at three vcp levels, the filter's impedance with the varactors' port by an AC run, the
ring's free run against code and its lock edges, and device noise by .noise at eight points
of the cycle with the impulse sensitivity from charge kicks in one transient. The bandwidth
and peaking are the worst over the lock points; the lock time is the logic's own algorithm
run on a plant built from the same runs, worst over four starting phases. Table 6 gives the
model bench's figures from the runs named under it.

| figure | tt | slow | fast |
|---|---|---|---|
| closed-loop bandwidth at the two lock points, MHz | 3.29, 2.03 | 3.69, 2.16 | 2.66, 2.62 |
| peaking, worst, dB | 0.74 | 0.55 | 0.90 |
| K_vco at the lock points, MHz/V | 69.6, 43.1 | 76.2, 46.4 | 56.0, 54.6 |
| pump gain near lock, µA (I_cp 150 µA) | 187 | 165 | 218 |
| divider lock range at the trimmed code, GHz (edge search) | 1.60–2.20 (code 28) | 1.80–2.20 (45) | 1.85–2.10 (14) |
| integrated jitter 10 kHz to 50 MHz, ps (estimate) | 0.83 | — | — |
| reset to lock, µs | 9.06 | 9.06 | 9.06 |

Runs: `signoff sim signoff/restrobe.toml model --corner tt,slow,fast` of 2026-12-21, with
I_cp 150 µA, the band search's free-run reading and the bench's edge searches (before the
buffers' transimpedance inverter went to W 2/4). All are model figures on the
schematic's block runs. A lock range is the outermost probes locked without a gap about
2.000 GHz (outward 0.1 GHz from 1.90 and 2.10 GHz, a further 0.2 GHz at tt, one halving of the
last step): the divider holds at least that much. The jitter is an estimate from simulated
device noise and impulse sensitivities, never from a noiseless transient: the ring divider's
own noise 0.70 ps, the pump 0.44 ps, the VCO 0.08 ps, R1 0.08 ps. The ring's noise is
high-passed at its phase-tracking bandwidth, 283 MHz, by Adler's relation: a divide-by-3
corrects three times its own phase error, so a ring's phase error decays at half the lock
range measured at the injection (here 300 MHz) times cos ψ0 for 2.000 GHz off the range's
middle. The range is a lower bound, so that share is an upper bound. The kit's poly resistors
are silent in .noise, so R1's and R3's thermal noise is added through the fitted filter; the
bias block's resistors are not counted. Figure `phase_noise_tt.png` plots the phase noise by
source.

With I_cp 200 µA the bandwidth exceeded 4 MHz at the low-vctrl lock point at tt and slow
(4.15 and 4.58 MHz; design review R19). I_cp is now 150 µA (three units of the bias block's
icp instead of four), a common gain of × 0.75 chosen on the model from the measured lock
points (K_vco 43.1 to 76.2 MHz/V), with R1, C1 and the zero kept: the lock points lie at
2.03 to 3.69 MHz with peaking at most 0.90 dB. The lower gain settles the loop bench's step
later (cycle 81 instead of 56 at tt on transistors), and the bench runs longer for it.

The loop bench compares the model's response to its own 1.5 ns phase step with the transistor
run's phase-error trace (the rms difference of the two traces, fb edge minus ref edge at
each reference edge over the first 60 cycles, as a share of the step): 8.5 % at slow and 7.3 % at fast against the two-run form's settling run, in the
clean-clone CI run of 2026-12-21.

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

### 6.1 Rail-to-rail divider: budget before its mismatch run

The rebuilt divider (design review R22) slices ring nodes that swing nearly rail to rail, so
the slicers' offsets cost little time. Table 7a gives its budget, worked from the kit's
figures and the schematic's slopes before any mismatch run. An edge costs 1° per 4.17 ps at
667 MHz.

| part | figure | σ, or systematic | source |
|---|---|---|---|
| slicer edge | W 3/6 inverter, σ_trip ≈ 5.8 mV (the kit inverter's 5 mV at W 4/8, scaled by area) over 2.8–3.2 V/ns at the trip | 0.45–0.5° an edge | kit notes; slope from scratch free-run decks at tt, 2026-12-22 (schematic) |
| ring inverters | W 2/4 at L 0.15, σ_trip ≈ 7 mV, at the same slope | ≈ 0.55° an edge | kit notes, as above |
| ring currents | each half's lvt top source W 50 L 2 (10.89 mV·µm, gm/ID ≈ 5): σ_I/I ≈ 0.55 %; a cell's delay error 45° × δI/I | ≈ 0.35° a gap | kit's Pelgrom coefficients (models_global) |
| σ of a gap | two slicer edges, two ring edges, the currents | ≈ 1.1° | sum of the rows above |
| systematic, after the buffers, no mismatch | tt / slow / fast over 1.90–2.10 GHz | 1.70 / 1.16 / 1.59° | ilfd bench (signoff sim signoff/restrobe.toml ilfd), 2026-12-22 |
| predicted worst of 20 × 4 gaps × 3 corners | 2.8 σ of a gap plus the systematic part | ≈ 3.1 + 1.7 = 4.8° | this table |

The prediction sits near the row's 4° once the systematic part passes about 1°. Three of
five mismatch samples at tt read 3.58, 1.96 and 0.92° and 1.73, 1.35 and 0.73 % (ilfd_quad,
`signoff sim signoff/restrobe.toml ilfd_quad --corner tt --samples 5`, 2026-12-22); the other
two stopped on the bench's check that the trimmed code had settled. The ring's
top sources were not made larger than W 50 L 2 because they were sized last, and the bottom
code units sit in triode while the top sources set the current (section 4), so the top
sources carry the current's mismatch; the full 60-sample ilfd_quad run has not been made.

### 6.2 Floorplan (before drawing)

The rebuilt divider is planned as a core of four half cells (a starved inverter and a keeper
each) in a common-centroid row I_a Q_a Q_b I_b, with the I and Q halves mirrored about the
centre line. Each half's rails leave the core sideways: the bottom rail to its cascode and
coded units, the top rail to its lvt source, so no code, tail or bias net crosses the core.
The injection devices sit at the rails' ends, and the four slicer pairs sit across the core's
long edge, facing their nodes.

```
   [ top sources Ia Qa Qb Ib + replica diode ]        lvt W 50 L 2 each
   [ inj Ia ][  Ia  |  Qa  ||  Qb  |  Ib  ][ inj Ib ] core: ~30 um, ring nets inside it
   [ inj Qa ][ cascodes + coded units x 4  ][ inj Qb ] bottom rails to the side
   [ slicers i ib ][ slicers q qb ]                   20 um from the core
```

The schematic's wire loads come from this plan at 0.26 fF/µm, the capacitance per µm that the
first drawing's extraction gave its ring nets (110 fF over about 420 µm, met2 to met4 with
coupling): ring nets 30 µm in the core (8 fF) and 20 µm to the slicers (5 fF, in the top),
rails 15 µm (4 fF), unit drains 20 µm (5 fF), gate lines 40–60 µm (10–16 fF).

## 7. Changes from the reference divider design

The divider follows the ring-type injection-locked divide-by-3 of "Analysis and design of a
wideband injection-locked frequency divider with odd division ratio" (MSc thesis, Isfahan
University of Technology, 2010; title translated from Persian), with these changes.

- **Differential input, quadrature output.** The reference design takes a quadrature input;
  restrobe has one differential oscillator. Equal 0°/180° injection into both cells skews I
  against Q most at the lock centre (design review R5), so the I cell is pulled by current in
  phase with the tank and the Q cell by current leading it by 90°, and both pulls vanish at
  the centre.
- **Injection into the cells' rails, not the ring nodes.** Each ring node is a half cell on
  rails of its own; the I halves' bottom rails take NMOS transconductors and the Q halves'
  bottom rails MIM coupling into common-gate sources (design review R34). Injected at the
  ring nodes, the pulls set the quadrature (24° off) and their ripple crossed the slicers'
  trip (design failures, 2026-12-22).
- **Rail-to-rail nodes.** Current-starved inverters with cross-coupled keepers swing the
  nodes over most of the supply, so plain inverter slicers see 2.8–3.2 V/ns rather than the
  first ring's 0.44 V/ns (design review R22); a keeper as strong as its inverter holds the
  ring in its slow, latch-paced regime (at half strength it runs at 1.2–1.6 GHz).
- **A narrow range held at every corner by trim.** restrobe needs only 1.90 to 2.10 GHz at
  its input, but at every corner and after extraction; a 7-bit code on each half's coded
  units, set by the controller's free-run trim, centres the ring.
- **SKY130 at 1.8 V**: lvt PMOS top sources for headroom; matched devices as one wide device,
  because the kit draws one mismatch value per instance.

## 8. Layout

The divider is not drawn at the moment. The first ring's drawing (155.8 × 161.5 µm, DRC and
LVS clean) missed its lock band because every code segment hung on its ring nodes, about
110 fF of wiring a node (design review R23); it was retired with that ring. The rail-to-rail
divider is drawn next, to the floorplan of section 6.2, and signoff's configuration for the
drawn divider notes the block until then.

## 9. Not built yet

The extracted divider back in the loop's benches, the logic's OpenROAD flow and a mend for the
drift crossing of design review R11 are not built yet. The drawn divider's lock margin, the
ring's and the buffers' matching, the loop gain at the low-vctrl lock points and the ring's
noise are open. The project's pending list names each with its figures.
