# restrobe

restrobe is a 667 MHz quadrature clock PLL for the clock and DQS strobe timing of a DDR3-1333
PHY on SKY130 (sky130A), at 1.8 V ± 5 % from −20 to 100 °C. A 133.33 MHz reference drives a
tri-state PFD of two kit flip-flops, a cascoded current-steering charge pump and a passive
third-order filter, which tune a cross-coupled NMOS LC oscillator at 1.95–2.05 GHz (MOS
varactor, 4-bit MIM bank). A ring injection-locked divide-by-3 with multi-point injection
turns the differential oscillator into four quadrature phases at 650–683 MHz with 50 % duty;
a TSPC divide-by-5 closes N = 15. A resistor-referenced bias block feeds the pump, the ring
and the oscillator's tail, and differential-to-CMOS buffers drive each phase into 100 fF.

```
 ref 133.33 MHz             +---------- bias: V_ref/R references -----------+
   |                        | icp (R_b matched to R1)  | iring     | ivco     |
   v                        v                          v           v          |
 [pfd]-up/dn->[cp]-vcp->[lpf 3rd order]-vctrl->[vco LC 2.0 GHz]<--[coil pi model]
   ^   \_lks                 ^ preset/vmid                | b[3:0] MIM bank
   |                                                      | outp/outn (0/180 deg)
   |                                                      v
 fb 133 MHz <-[div5 TSPC]<-[qbuf]<-i-[ilfd ring /3: I gm-injected, Q C-injected]<- c[5:0]
                                   i ib q qb -[qbuf x4]-> out_i out_ib out_q out_qb (100 fF)
 logic (SystemVerilog, ref/2): sequencer, ring trim, band search, lock detect, registers
                               (not built yet)
```

## Results

What is built: every analog block as first-cut transistors (schematic with junction areas and
estimated wire loads), the closed loop locking at tt on transistors, and the block benches at
tt, slow (ss, 1.71 V, 100 °C, res/cap high) and fast (ff, 1.89 V, −20 °C, res/cap low). Not
built yet: the logic, the phase-domain model, the mismatch bench for quadrature and duty, the
divider's layout, the logic's flow, three of the four planted faults (`signoff/pending`).

The loop bench's settling run is on transistors at tt (the full form: LOOPMIN minutes on one
core). That is over 30 minutes a corner (design review R12), so at slow and fast it takes the
specification's two-run form: a settling run with the oscillator and dividers behavioural,
fitted at that corner by the bench's own oscillator runs (about 12 minutes), and ten reference
cycles on transistors alone, started in lock, for the count and the correction's sign. The
bench prints `settling_on_transistors` (1 or 0) to say which.

<!-- results -->
<!-- /results -->

## Commands

- `make loop` runs the main job: the closed loop at tt on transistors, from preset codes,
  vctrl 20 mV off its lock value and a 1.5 ns phase step; it prints the lock figures and
  writes `docs/lock_transient_tt.png`.
- `make check` passes the tests: the measurement code's unit tests, then `signoff run` whole
  on each configuration in `signoff/`. CI (`.ci/run`) runs it and prints `signoff/pending`.

Other targets: `make tables` (kit tables in `char/`), `make vco|ilfd|pump|bias|bufdiv
[CORNER=slow]` (one block bench at one corner), `make plots`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines (`signoff help`).
It runs every bench at the tt, slow and fast corners and holds each figure to the
specification's locked rows (`signoff/restrobe.limits.toml`, included by
`signoff/restrobe.toml`). The last line of its report is its verdict, and only
**SIGNOFF PASS** is signed off: SIGNOFF OPEN means that everything that failed stands on the
pending list, `signoff/pending`, with its reason.

## Layout of the repository

- `circuits/`: one block a file (bias, pfd, cp, lpf, coil, vco, ilfd, qbuf, div5) and the top
  `restrobe.sp`; hand-written SPICE with the reason for each size beside the device.
- `benches/`: the benches signoff runs (vco, ilfd, pump, bias, bufdiv, loop) and their shared
  measurement code; `benches/behavioural/` holds the behavioural blocks the loop was first
  closed on (development only).
- `char/`: kit tables at tt (gm/ID, fT, gds, capacitances, inverter delay) and their generator.
- `tests/`: unit tests of every measurement; `tests/cases/` inputs written here.
- `docs/`: datasheet, review table, design failures, plots.
