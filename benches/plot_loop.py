"""Lock transient plot from a loop bench run folder: phase error at each reference edge
and vctrl, against time.  Usage: python3 benches/plot_loop.py RUN_DIR OUT.png"""
import sys
from pathlib import Path

import numpy as np


def main(run_dir, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    run_dir = Path(run_dir)
    pe = run_dir / "phase_error.csv"
    wv = run_dir / "vctrl_settling.csv"
    for f in (pe, wv):
        if not f.exists():
            sys.exit(f"plot_loop: {f} is missing: run 'make loop' first")
    e = np.loadtxt(pe, delimiter=",", skiprows=1, ndmin=2)
    d = np.loadtxt(wv, delimiter=",", skiprows=1, ndmin=2)
    t, vctrl = d[:, 0], d[:, 1]
    keep = slice(None)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    a1.plot(e[:, 0] * 1e6, e[:, 1] * 1e12, ".-", ms=3)
    a1.axhspan(-20, 20, color="0.9")   # settled: within +-20 ps (design review R25)
    a1.set_ylabel("fb - ref (ps)")
    kind = ("behavioural blocks" if (run_dir / "cells_mixed.spice").exists()
            else "behavioural oscillator and dividers" if (run_dir / "settle.sp").exists()
            else "schematic transistors")
    a1.set_title(f"restrobe closed loop at {run_dir.name}, {kind} (loop bench)", fontsize=9)
    a2.plot(t[keep] * 1e6, vctrl[keep] * 1e3)
    a2.set_ylabel("vctrl (mV)")
    a2.set_xlabel("time (us)")
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_loop.py RUN_DIR OUT.png")
    main(*sys.argv[1:])
