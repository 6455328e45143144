# Kit tables for sizing (sky130A, tt)

Sweeps of the kit's own devices at tt (27 °C, 1.8 V) that restrobe's circuits are sized
from. Each CSV starts with `#` lines saying how its numbers were made; do not edit them.

| file | what |
|---|---|
| `nfet_01v8.csv`, `pfet_01v8.csv` | sky130_fd_pr__nfet_01v8 / pfet_01v8, W = 1 µm one finger (ad = 0.29 µm², pd = 2.58 µm), L = 0.15, 0.3, 0.5 µm, \|Vds\| = 0.9 V, \|Vgs\| 0.2 to 1.8 V in 50 mV steps. Per µm of width: id, gm/ID, fT, gds, gm/gds, cgg, cgd, cdb (drain junction). |
| `inverter_delay.csv` | an inverter of nfet 0.84/0.15 and pfet 1.68/0.15 (junction areas, no wire load), driven by an identical inverter at the same fan-out, loaded by 1, 2, 4, 8, 16 identical inverters: tphl, tplh, tavg, 20-80 % rise and fall. |
| `make_tables.py` | the generator (Python, NumPy, ngspice one thread a run). |

Remake them with `make tables` (which runs `python3 char/make_tables.py`; about 20 s on one
thread). Decks, logs and waveforms go to `build/char/` and are not kept. The model header
is the one signoff builds for tt, from `$PDK_ROOT`; a missing kit file, an ngspice error or
a NaN stops the run and no table is written from it.

How the figures are read: id from the BSIM4 instance's operating point; gm, cgg (gate
driven) and gds, cgd (drain driven) from a 10 MHz AC analysis at each point, so they are
terminal values with the series resistances and overlaps in; cdb is the instance's capbd.
Each run checks gm/ID against the slope of ln(id), gds against ±50 mV in Vds, and cgg, cgd
against the instance's own charges, and stops if they disagree (tolerances in the script).

## Headline figures

Run: `python3 char/make_tables.py`, 2026-12-20, ngspice-45, sky130A tt. Per µm of width at
\|Vds\| = 0.9 V, interpolated on the strong-inversion branch of gm/ID.

| device | L (µm) | gm/ID 10: ID, fT, gm/gds | gm/ID 15: ID, fT | gm/ID 20: ID, fT |
|---|---|---|---|---|
| nfet | 0.15 | 21.3 µA/µm, 27.6 GHz, 18 | 5.66 µA/µm, 11.5 GHz | 0.99 µA/µm, 2.9 GHz |
| nfet | 0.30 | 12.5 µA/µm, 9.2 GHz, 61 | 3.89 µA/µm, 4.5 GHz | 0.68 µA/µm, 1.2 GHz |
| nfet | 0.50 | 8.08 µA/µm, 4.0 GHz, 93 | 2.69 µA/µm, 2.0 GHz | 0.53 µA/µm, 0.59 GHz |
| pfet | 0.15 | 4.06 µA/µm, 6.0 GHz, 8.2 | 0.34 µA/µm, 0.86 GHz | not reached (see below) |
| pfet | 0.30 | 3.08 µA/µm, 2.8 GHz, 59 | 0.54 µA/µm, 0.84 GHz | 0.003 µA/µm (hump) |
| pfet | 0.50 | 2.05 µA/µm, 1.2 GHz, 128 | 0.44 µA/µm, 0.43 GHz | 0.004 µA/µm (hump) |

Inverter (nfet 0.84/0.15, pfet 1.68/0.15), tavg: FO1 25.4 ps, FO2 40.6 ps, **FO4 71.7 ps**
(tphl 69.0, tplh 74.4; rise 80.8, fall 57.7 ps 20-80 %), FO8 134.5 ps, FO16 260.5 ps:
about 15.7 ps for each inverter of load.

Things the tables show that sizing must respect:
- The kit's pfet has a hump in weak inversion: gm/ID stalls near 15-16 /V (L 0.3, 0.5) or
  falls and rises again (L 0.15, peak 15.4 /V at 0.2 V) before the strong-inversion branch.
  Above about 15 /V a pfet's current density drops a hundredfold or more; bias pfets at gm/ID ≤ 14.
- At L = 0.15 the pfet's intrinsic gain is about 8 up to |Vgs| 1.2 V, the nfet's 18-24 at
  gm/ID 10-20: use L ≥ 0.3 for mirrors and cascodes that must hold a current.
- The pfet's gate-drain overlap is small (cgd 0.01-0.09 fF/µm against the nfet's
  0.24-0.31 fF/µm).
- Below about 1 nA/µm the drain terminal current is mostly junction leakage (about 1 pA);
  the tables give the channel current there.
- The figures are for W = 1 µm: the kit's models are binned in W and L, so a much wider or
  multi-finger device can differ by some per cent; sweep it if it matters.
