# Divider ring under an extraction-sized load

Design review R20: an extracted ring runs at 0.45 to 0.8 of its bare schematic's speed, and
the trim must still land inside the code with the divider locked over 1.90-2.10 GHz at slow.
This record is outside CI.

Run: `make ring-load` on 2026-12-20, that is `RESTROBE_RING_SPEED=0.8` and `=0.45` with
`signoff sim signoff/restrobe.toml ilfd --corner slow` (ss, 1.71 V, 100 °C, res/cap high).
Schematic of ilfd, qbuf, div5 and bias with their estimated wire loads, as the ilfd bench
runs them; the bench first trims the unloaded schematic (the same 7-bit search and 11 % offset
as the logic's default), then finds by a secant search the capacitance that, added to each ring
node (i, ib, q, qb), slows the free-running ring at that code to the share asked (within 1 %),
and then trims, injects at the least tank swing and searches the lock edges with that load.

## 0.8 of the schematic's speed (`make ring-load RING_SPEEDS=0.8`)

The unloaded schematic trims to code 46 at slow (739.4 MHz). 60.2 fF added to each ring node
slows it there to 590.6 MHz (0.799 of its speed). With that load the trim lands on code 63
(733.2 MHz; 64 codes of headroom to the rail), and injected at the least tank swing the ring
locks at 1.90, 1.95, 2.00 and 2.05 GHz (phase spread 0.98, 0.73, 0.59, 0.54 deg; read with the
bench's own lock test from the run's waveforms). The run was stopped before its 2.10 GHz point
and its edge search finished, so the lock edges under this load are open.

## 0.45 of the schematic's speed (`make ring-load RING_SPEEDS=0.45`)

The unloaded schematic trims to code 46 at slow (739.4 MHz; the 11 % offset's target is
740 MHz). The search's first guess, 183.3 fF added to each ring node, slowed the ring at code
46 to 410 MHz (0.55 of its speed), but the ring there ran in its large-swing mode (0.23 V
amplitude against 0.12 V unloaded) and had not settled in the window (halves 409.6 / 411.9
MHz), so the bench stopped: `ilfd bench failed: ring not settled`. The rows were not measured
in this run.

Scratch runs of the same deck at slow with 183 fF a node (schematic, build/ring, not a make
target) show where the trim would go and what it would lock:

| code | free-run (MHz) | amplitude (mV) | injected at 1.90 GHz | at 2.10 GHz |
|---|---|---|---|---|
| 46 | 410 (not settled) | 230 | | |
| 64 | 549.3 | 106 | | |
| 96 | 743.8 | 105 | not locked (ring at 1.158 x f/3) | locked |
| 127 | 900.9 | 107 | | |

So with a load that slows the ring to about 0.55 of its schematic speed, the code still
reaches the trim target (near code 96, 31 codes of headroom to the rail), but the lock range
at that code no longer reaches 1.90 GHz. The transconductor's tails follow the code (1.9 x at
code 96 against 46) but the Q cell's MIM coupling does not, and each node carries about twice
its capacitance: the likely cause, not separated. Meeting R20 at 0.45 needs a stronger
injection under load, a ring with less capacitance of its own, or both; this is open.

## Rail-to-rail ring (2026-12-22)

Stale: the run below was made before the units' gates got their own line (ig) and with the trim at code 56; the section after it is the rerun.

The divider rebuilt rail to rail (design review R22) was run the same way at 0.8 of its
schematic's speed, `make ring-load RING_SPEEDS=0.8` (trim offset 0, the bench's present
default). The 0.45 case was not run.

The unloaded schematic trims to code 56 at slow (667.0 MHz). The rebuilt ring slows far more
steeply with node load than the first ring: 6.5 fF added to each ring node slowed it at code
56 to 540.0 MHz (0.81) and 37.5 fF to 273.7 MHz (0.41); 6.9 fF gave 533.2 MHz (0.799). The
first attempt of the run stopped when the load search stepped back from 37.5 to 6.5 fF (its
check took that for a frequency that does not fall with load; mended). With 6.9 fF a node
the trim lands on code 97 (666.8 MHz, 30 codes of headroom to the rail), and injected at the
least tank swing the divider locks from 1.9125 to 2.075 GHz only: 1.90 and 2.10 GHz do not
lock, so both lock rows would fail at 0.8 of the schematic's speed. Quadrature without
mismatch over the points that locked is 1.36° at the ring and 1.29° after the buffers, duty
0.62 %, 1.20 mW.

Table 2 gives the free run against code at slow with the 6.9 fF load, from the run's trim.

| code | 56 | 57 | 58 | 77 | 78 | 88 | 96 | 97 | 98 |
|---|---|---|---|---|---|---|---|---|---|
| MHz | 533.2 | 538.8 | 545.0 | 623.6 | 626.3 | 650.4 | 665.5 | 666.8 | 668.4 |

The rebuilt ring's speed is set by each inverter overcoming its keeper, so a few femtofarads
of extra node load both slow it and weaken the injection's hold; with about 20 fF of wiring a
node expected once drawn, R20 and R24 are open for this ring, and the code's range (1.89 x
the slow trimmed current) and its injection have to grow with the extraction in view.

## Rail-to-rail ring with the units on ig (2026-12-22, rerun)

The same two cases after the units' gates got their own line (ig), run as `make ring-load`
runs them: `RESTROBE_RING_SPEED=0.8` and `=0.45` with `signoff sim signoff/restrobe.toml ilfd
--corner slow` (schematic, trim offset 0, 2026-12-22; the 0.45 case with the load search's
first guess taken from this ring's node capacitance, 28 fF, since 183 fF stopped the ring).
The unloaded schematic trims to code 57 at slow (665.9 MHz).

| share of speed | load a ring node | trimmed code | free run | lock | result |
|---|---|---|---|---|---|
| 0.799 | 6.9 fF (code 57: 532.3 MHz) | 99 (28 codes of headroom) | 666.2 MHz | 1.9125–2.0625 GHz | both lock rows missed |
| 0.448 | 31.6 fF (code 57: 298.0 MHz) | 127, the rail (423.3 MHz) | — | no lock at 2.000 GHz | trim at the rail, no lock |

At 0.8 the points that locked read 1.39° of quadrature at the ring and 1.28° after the buffers,
duty 0.61 %, 1.89 mW. The loaded ring trims at 123 units against 81, so its current is 1.5
times the unloaded trim's while the injection's transconductors and common-gate sources keep
their bias: the injection's share of the ring current, and with it the lock range (±3.8 %
against −11 / +6 %), shrinks. Design review R20 stays open for this ring: the code must reach
beyond 2.2 × the slow trimmed current (it reaches 1.86 ×) and the injection must scale with
the ring current.
