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

BLOCK_TABLE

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
  tt measures at most ILFD_QUAD° of quadrature error at the ring nodes over 1.90–2.10 GHz.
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
