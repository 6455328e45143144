# restrobe datasheet (first cut: schematic at tt)

restrobe is a 667 MHz quadrature clock PLL for a DDR3-1333 PHY on SKY130 (sky130A), 1.8 V
± 5 %, −20 to 100 °C. This sheet describes the first cut: every analog block as hand-written
transistors (schematic with junction areas and estimated wire loads), the closed loop locking
at the typical corner. The logic, the phase-domain model and the divider's layout are not
built yet; the rows that need them stand in `signoff/pending`.

Every figure below names its run. "schematic" means the transistor netlists of `circuits/`
with estimated wire loads; no figure here comes from the model or from an extracted layout.

## Top-level pins (`circuits/restrobe.sp`)

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5 % |
| ref | in | 133.33 MHz reference, CMOS levels |
| bias_en | in | bias block on (high) |
| vco_en | in | oscillator tail on (high) |
| preset | in | ties vctrl and C1 to vmid (high) |
| div_rstb | in | div5 held in reset while low (synchronous: the ring's clock must run) |
| b3..b0 | in | band code, binary; higher code = more capacitance = lower frequency |
| c5..c0 | in | ring code, binary; higher code = more current = faster ring |
| out_i, out_ib, out_q, out_qb | out | the four phases at 650–683 MHz, CMOS, each into 100 fF |
| fb | out | div5's output (15 × below the VCO), the logic's fb_clk |
| s2..s0 | out | div5's state, for counting ring cycles |
| lks | out | high while the loop is out of phase (fb more than ~0.5 ns early or late) |

## Blocks

Figures are tt, with slow / fast in brackets, from `signoff sim signoff/restrobe.toml BENCH
--corner tt,slow,fast` on the schematic (2026-12-20).

| block | first cut | figures (tt [slow / fast]) | bench |
|---|---|---|---|
| bias | OTA forces 0.567·vdd across three R_b (each the filter's R1 device); 5 µA cascoded units; vmid buffer; start-up kicker | icp 20.0 µA [16.5 / 24.7]; I_cp·R1 3.400 V [3.230 / 3.571]; vmid 0.901 V; 0.32 mW; start-up 245 ns [368 / 153] | bias |
| pfd | two dfrtp_1, NAND → 190 ps delay → RESET_B; matched true/complement paths; two-sided lock sample 1.4 ns after each edge | up/dn widths in lock 451 / 450 ps; lks high with fb 1 ns late and early, low in lock (all corners); 0.18 mW | pump |
| cp | low-voltage cascode current steering ×10, dummy branch held by a rail-to-rail unity-gain OTA | 199.1 / 200.1 µA at 0.9 V; mismatch 1.4 % [2.8 / 1.1] over 0.45–1.35 V; static phase 0.9 ps [5.6 / 1.6]; 0.47 mW | pump |
| lpf | R1 17 kΩ, C1 60 pF MIM; the varactors (1.2–2.1 pF) take C2's part; R3 2 kΩ; C2, C3 0.2 pF | reference spur −78.5 dBc [−72.3 / −75.3] at the output | pump |
| coil | pi model, 2 × 0.75 nH with k = 0.6 | 2.42 nH, Q 10.2 at 2.0 GHz | tests/test_coil.py |
| vco | NMOS cross pair, lvt PMOS tail ×82 of ivco (4.45 mA), 4-slice AC-coupled varactor on a bias ladder, 4-bit MIM bank | output 606–739 MHz [573–707 / 640–769]; overlap ≥ 52 % [47.5 / 55.2]; least swing 377 mV [249 / 517]; K_vco 46–67 MHz/V; 8.3 mW [6.4 / 11.0] | vco |
| ilfd | two segmented differential cells, I cell gm-injected, Q cell MIM-injected; 6-bit code | trimmed code 31 [48 / 16]; lock 1.525–2.275 GHz [1.84–2.28 / 1.31–2.25]; quadrature at the ring ≤ 0.68° [1.47 / 1.30], after the buffers 4.2° [9.8 / 2.8]; duty error 2.0 % [5.6 / 1.0]; 1.02 mW | ilfd |
| qbuf | MIM-coupled NMOS pair biased at 1.0 V, mirror load, self-biased inverter, two inverters | delay 336 ps [424 / 262]; duty 50.5 % [51.7 / 49.7]; 437 µW [375 / 525]; 9.2 fF a pin | bufdiv |
| div5 | TSPC, synchronous reset, state 110→100→001→011→010 | top clock 4.09 GHz [2.65 / 5.91]; 53 µW; clock to out 176 ps | bufdiv |

Open in these figures: I_cp·R1 follows vdd exactly (V_ref is a fraction of vdd), so it sits on
the ±5 % limits at slow and fast; the buffers add 3.5–8° of quadrature error and up to 5.6 %
of duty error at slow with no mismatch at all; the VCO's K_vco is 1.2–1.4 times the plan's
50 MHz/V, and its start-up margin is under 3 at slow's highest band codes.

## How the loop was closed

The loop bench was first run with every block behavioural (`benches/behavioural/`), then
with the blocks swapped for transistors a few at a time, at tt, 160 reference cycles each
(development runs of the loop bench with `RESTROBE_BEHAVIOURAL`, 2026-12-20):

| transistors | behavioural | held cycles | what it showed |
|---|---|---|---|
| lpf, coil | bias, pfd, cp, vco, ilfd, qbuf, div5 | 60 | the bench and its measures work; 1 minute |
| + pfd, cp | bias, vco, ilfd, qbuf, div5 | 72 | the PFD and pump lock the loop; 11 minutes |
| + bias, vco | ilfd, qbuf, div5 | 28 | the varactors' control-port capacitance and the lock value's shift (design failures) |
| all | none | 0 | the PFD's arbitrary start-up state (design failures) |
| all, after the fixes | none | 104 | lock on transistors; 34 minutes, and 104 cycles again in CI |

## Changes from the reference divider design

The divider follows the ring-type injection-locked divide-by-3 of "Analysis and design of a
wideband injection-locked frequency divider with odd division ratio" (MSc thesis, Isfahan
University of Technology, 2010; title translated from Persian), with these changes:

- **Differential input, quadrature output.** The reference design takes a quadrature input;
  restrobe has one differential LC oscillator (0°/180°) and no quadrature VCO. Equal 0°/180°
  injection into both cells of the four-phase ring skews I against Q most at the lock centre
  (design review R5), so the I cell is injected through NMOS transconductors (current in phase
  with the tank voltage) and the Q cell through MIM coupling capacitors (current leading by
  90°), strengths matched at 2.0 GHz. Both pulls then vanish at the centre: the ilfd bench at
  tt measures at most 0.68° of quadrature error at the ring nodes over 1.90–2.10 GHz (1.47° at
  slow, 1.30° at fast); the buffers after it are the open part.
- **A narrow range held at every corner by trim, not a wide natural range.** restrobe needs
  only 1.90–2.10 GHz at its input, but at every corner; a 6-bit current code, set by the
  logic's free-run trim, centres the ring instead of relying on a 1–6 GHz natural range.
  The cells are segmented (pair, loads and tail switch together) so the swing and common mode
  hold while the code moves the frequency.
- **SKY130 at 1.8 V**: lvt PMOS loads for headroom, L 0.3 µm input pairs for flicker noise;
  the figures are re-derived for this kit, none copied.
- **Differential-to-CMOS buffers** (design review R6): each phase leaves the ring through a
  MIM-coupled differential stage whose delay and duty do not depend on the ring's common mode,
  not an inverter slicing one node at its own trip point.

## Not built yet

The SystemVerilog logic (sequencer, ring trim, band search, lock detection, registers), the
phase-domain model (bandwidth, peaking, jitter, lock time, model agreement), the ilfd_quad
mismatch bench, the divider's layout and its extracted runs, the logic's OpenROAD flow, the
four planted faults, and the `make crossings` runs. `signoff/pending` lists each.
