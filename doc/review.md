# Review table

One line per finding of the design review of the architecture (first round, R1–R12) and of
the second review of the plan (S1–S4), with the test or run that covers it and its result
now. A finding whose part is not built yet names that part and stays open.

| id | finding (short) | test or run | result now |
|---|---|---|---|
| R1 | band search counts coarser than a band tunes | logic and model case, target midway between two bands at slow and fast K_vco (logic bench, model bench) | open: logic and model not built yet; div5 exposes its state s[2:0] for ring-cycle counting |
| R2 | trim lands off the lock-range centre | ilfd bench prints free-run at the chosen code, lock centre and lock edges | ilfd bench (signoff sim, tt/slow/fast, schematic): trim 6.5 % above f/3; free-run 701 / 714 / 711 MHz, lock 1.525–2.275 / 1.84–2.28 / 1.31–2.25 GHz: rows met at every corner; the lock centre sits 4–17 % below 3 × free-run, which sets the trim offset |
| R3 | I_cp·R1 must be a resistor ratio | bias bench prints icp_r1_v at each corner (own row, 3.40 V ± 5 %) | bias bench: 3.400 V at tt, 3.2296 V at slow and 3.571 V at fast (limits 3.23–3.57): the resistor ratio holds within 0.03 % (icp_r1_norm_v), but V_ref is a fraction of vdd, so the product moves ±5 % with the supply and lands on the limits; pending (attempt 1) |
| R4 | loop-filter peaking margin | model bench, K_vco ×0.7 and ×1.3 at each corner: bw_mhz, peaking_db | open: model not built yet; lpf holds the R4 values (R1 17 kΩ, C1 60 pF MIM, C2 0.8 pF, R3·C3 25 MHz) |
| R5 | equal 0°/180° injection skews I/Q at the lock centre | ilfd bench sweeps 1.90–2.10 GHz at the preset code, printing quad_err_deg | ilfd bench: quadrature at the ring ≤ 0.68° at tt, 1.47° at slow, 1.30° at fast over 1.90–2.10 GHz: the technique works at the ring; after the buffers 4.2° / 9.8° / 2.8° with no mismatch: the buffers are open (quadrature row pending with ilfd_quad) |
| R6 | inverters slicing ring nodes at their trip points | qbuf has a differential first stage; ilfd_quad prints quadrature and duty after the buffers | open: ilfd_quad not built yet (needs mismatch samples and the drawn divider); qbuf's first stage is differential |
| R7 | PFD reset polarity of the kit flop | pump bench prints up and dn widths in lock | pump bench: up 451 ps, dn 450 ps in lock at tt (641 / 631 slow, 338 / 338 fast); the PFD resets through NAND → 190 ps delay → RESET_B |
| R8 | too little swing from a 2 mA tail | vco bench prints swing_min_mv; ilfd bench injects at that swing | vco bench: swing_min_mv 377 (tt), 249 (slow), 517 (fast); the ilfd bench injects at 250 mV through 150 Ω |
| R9 | a trimmed ring hides a dead VCO or an unlocked divider | logic cases 'VCO dead' and 'injection too weak' | open: logic not built yet |
| R10 | ilfd_quad at the default code measures an unlocked divider | ilfd_quad trims each sample and proves lock | open: ilfd_quad not built yet |
| R11 | drift after trim | `make crossings` (outside CI): trim at one extreme, run at the other | open: crossings run not built yet |
| R12 | the closed transistor loop may miss CI's time | loop bench prints run_minutes at each corner | measured: the full transistor run at tt took 45.8 minutes in CI (8 cores, clean clone; 33.8 in an earlier run), over 30, so slow and fast use the two-run form (16.5 and 15.8 minutes in CI), named by settling_on_transistors; the whole of CI took 60 minutes, over the 30 aimed at and under CI's limit: open |
| S1 | quadrature and duty measured only at tt and at 2.000 GHz | ilfd_quad must run its 20 samples at every corner and inject 1.95, 2.00 and 2.05 GHz in each, reporting the worst | open: ilfd_quad not built yet; the rule stands in its pending row |
| S2 | the lock sample cannot see early feedback | pump bench: lks with fb 1 ns late and 1 ns early must both read 1, and 0 in lock (own rows) | fixed: the PFD samples up 1.4 ns after ref and dn 1.4 ns after fb; pump bench rows lks_late, lks_early (1.0) and lks_in_lock (0.0) met at tt, slow and fast |
| S3 | a one-count sampling ambiguity drops a good lock | logic case: LOCKED accepts ±1 ring count, lol only after several misses; div5 state read so that a sample taken during a change is at most one state off | open: logic not built yet |
| S4 | acquire timeout abandons a good band; the retry has no time to settle | logic and model: div5's reset released in phase with ref as preset ends; each attempt budgets settling plus four windows; lock_us over starting phases | open: logic and model not built yet; the loop bench already releases div5 at a known phase to the reference |
