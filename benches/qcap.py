#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# qcap.py   div5's state copied on Q's edges: right, in time, at the logic's pins
# ------------------------------------------------------------------------------
"""qcap bench: div5 and its copy on Q's fall (qcap) as the top wires them, on their own.

Two qbufs slice a quadrature pair of sines at the logic's fastest ring, 800 MHz (20 % above
667 MHz; single-ended amplitude 0.75 V through 2 kOhm, common mode 0.80 V as the bufdiv
bench): I's slice clocks div5 and drives the ph0 pair, Q's slice the ph1 pair and, by its
complement, qcap. fb drives a kit dfrtp_1 clock pin; s, sf, ph0 and ph1 each a kit dfxtp_1
data pin and 6 fF of wire (the logic's synchronisers). Every edge is read at vdd/2, at the
pins, against ph0 (the logic's I), over the ring cycles after div5 has run for ten:
  errors          copies that differ from div5's state of their cycle (sf, taken as Q falls,
                  against s read half a cycle after I rises)
  s_min_ps        least time from ph0's rise to s's first step: s is read while I is low,
                  so it must not move before the logic sees I high
  s_max_ps        most time from ph0's rise to s's last step; s_lead_ps, least time from
                  that step to ph0's fall
  sf_min_ps, sf_max_ps   sf's first and last step after ph0's rise (3/4 of a cycle and the
                  copy's delay); sf_lead_ps, least time from sf's last step to ph0's next
                  rise, and sf_after_fall_ps, least time from ph0's fall to sf's first step
  copy_lead_ps    least time from s's last step to Q's fall at the slice (the copy's set-up)
The logic's constraints (flow/restrobe_ctrl.sdc) take the pins' times from these.

Prints only 'name = number' lines; any failed run or measurement exits non-zero.
"""
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import bufdiv, spice, wave  # noqa: E402

F_RING = 800e6            # the logic's fastest ring
AMP, CM, R_SRC = 0.75, 0.80, 2e3
T_RESET = 2.6e-9          # div5 leaves reset here
CYCLES, SETTLE = 40, 10   # ring cycles after reset, cycles skipped
BITS = 3


# ---------------------------------------------------------------- measurements (tested)

def state_at(t, bits, times, level):
    """div5's state (bit 0 first) read at each of `times` (interpolated), as integers."""
    out = np.zeros(len(times), dtype=int)
    for k, v in enumerate(bits):
        t, v = wave.checked(t, v)
        out |= (np.interp(times, t, v) > level).astype(int) << k
    return out


def first_last_after(t, bits, edges, level, span):
    """For each edge, the first and the last crossing of any bit within (edge, edge + span),
    as delays; NaN where no bit moves there."""
    cross = np.sort(np.concatenate([np.concatenate([wave.crossings(t, v, level, "rise"),
                                                    wave.crossings(t, v, level, "fall")])
                                    for v in bits]))
    first = np.full(len(edges), np.nan)
    last = np.full(len(edges), np.nan)
    for k, e in enumerate(edges):
        inside = cross[(cross > e) & (cross < e + span)]
        if inside.size:
            first[k], last[k] = inside[0] - e, inside[-1] - e
    return first, last


def copy_figures(t, ph0, q_slice, s, sf, level, period, t_from):
    """The bench's figures from the waveforms (s, sf: lists of three bit waveforms; ph0 the
    logic's I pin, q_slice Q's slice that clocks the copy on its fall).

    Cycles run from each rise of ph0 after t_from with a whole cycle after it; each must hold
    one fall of ph0 between a quarter and three quarters of a cycle, one fall of Q's slice in
    its second half and the next rise of ph0 within half a cycle of a period on, and s and sf
    must step in every cycle (div5 runs). sf's step is looked for from half a cycle to a cycle
    and a half after the rise."""
    rise = wave.crossings(t, ph0, level, "rise")
    fall = wave.crossings(t, ph0, level, "fall")
    q_fall = wave.crossings(t, q_slice, level, "fall")
    rise_all = rise
    rise = rise[(rise > t_from) & (rise + 1.5 * period < t[-1])]
    if rise.size < 4:
        raise wave.MeasureError(f"only {rise.size} whole ring cycles after {t_from:g} s")
    i_fall, qf, nxt = [], [], []
    for e in rise:
        f = fall[(fall > e + period / 4) & (fall < e + 3 * period / 4)]
        g = q_fall[(q_fall > e + period / 2) & (q_fall < e + period)]
        n = rise_all[(rise_all > e + period / 2) & (rise_all < e + 3 * period / 2)]
        if f.size != 1 or g.size != 1 or n.size != 1:
            raise wave.MeasureError(f"I's fall and Q's fall are not where a quadrature pair "
                                    f"puts them in the cycle from {e:.4g} s")
        i_fall.append(f[0])
        qf.append(g[0])
        nxt.append(n[0])
    i_fall, qf, nxt = np.array(i_fall), np.array(qf), np.array(nxt)
    s_first, s_last = first_last_after(t, s, rise, level, period / 2)
    if np.isnan(s_first).any():
        raise wave.MeasureError("div5's state does not step in every ring cycle")
    f_first, f_last = first_last_after(t, sf, rise + period / 2, level, period)
    f_first, f_last = f_first + period / 2, f_last + period / 2
    if np.isnan(f_first).any():
        raise wave.MeasureError("the copy sf does not step in every ring cycle")
    expect = state_at(t, s, rise + period / 2, level)
    got = state_at(t, sf, nxt + period / 4, level)
    errors = int(np.sum(got != expect))
    return {
        "errors": errors,
        "s_min_ps": float(np.min(s_first)) * 1e12,
        "s_max_ps": float(np.max(s_last)) * 1e12,
        "s_lead_ps": float(np.min(i_fall - (rise + s_last))) * 1e12,
        "sf_min_ps": float(np.min(f_first)) * 1e12,
        "sf_max_ps": float(np.max(f_last)) * 1e12,
        "sf_lead_ps": float(np.min(nxt - (rise + f_last))) * 1e12,
        "sf_after_fall_ps": float(np.min(rise + f_first - i_fall)) * 1e12,
        "copy_lead_ps": float(np.min(qf - (rise + s_last))) * 1e12,
    }


# ---------------------------------------------------------------- deck

def pin_loads(names):
    return "".join(f"Xl_{n} 0 {n} 0 0 vdd vdd q_{n} sky130_fd_sc_hd__dfxtp_1\nCw_{n} {n} 0 6f\n"
                   for n in names)


def deck(vdd, out):
    T = 1.0 / F_RING
    pins = ["ph0", "ph1"] + [f"s{k}" for k in range(BITS)] + [f"sf{k}" for k in range(BITS)]
    return f"""* div5 and qcap on quadrature slices at {F_RING:g} Hz
{spice.header()}{bufdiv.loads_include()}
Vdd vdd 0 {vdd}
* the ring's I and Q (Q a quarter behind) through its nodes' source impedance
Vip ip 0 sin({CM} {AMP} {F_RING} 0 0 0)
Vin in 0 sin({CM} {AMP} {F_RING} 0 0 180)
Vqp qp 0 sin({CM} {AMP} {F_RING} 0 0 -90)
Vqn qn 0 sin({CM} {AMP} {F_RING} 0 0 90)
Rip ip i {R_SRC}
Rin in ib {R_SRC}
Rqp qp q {R_SRC}
Rqn qn qb {R_SRC}
* as the top (circuits/restrobe.sp) wires them: I's fifth-tap slice clocks div5 and drives
* the ph0 pair; Q's slice the ph1 pair, and its complement qcap
Xqd vdd 0 i ib clk5 clk5b qbuf
Xqx vdd 0 q qb dum5 dum5b qbuf
Xdiv5 vdd 0 clk5 rstb fb s0 s1 s2 div5
Xqcap vdd 0 dum5b s0 s1 s2 sf0 sf1 sf2 qcap
XMph0a ph0m clk5 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMph0b ph0m clk5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMph0c ph0 ph0m 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMph0d ph0 ph0m vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMph1a ph1m dum5 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMph1b ph1m dum5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMph1c ph1 ph1m 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMph1d ph1 ph1m vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ph0m ph0m 0 1f
Cw_ph1m ph1m 0 1f
Cw_clk5 clk5 0 4f
Cw_clk5b clk5b 0 4f
Cw_dum5 dum5 0 4f
Cw_dum5b dum5b 0 4f
Vr rs 0 pwl(0 0 {T_RESET} 0 {T_RESET + 100e-12} {vdd})
Rr rs rstb 50
Xfb fb vdd vdd 0 0 vdd vdd fbq sky130_fd_sc_hd__dfrtp_1
Cw_fb fb 0 2f
{pin_loads(pins)}.option method=trap
.control
set num_threads=1
tran {T / 100} {T_RESET + CYCLES * T} 0 {T / 100}
wrdata {out} v(dum5) {' '.join(f'v({p})' for p in pins)}
.endc
.end
"""


def main():
    _, vdd, _ = spice.corner()
    _, (d,) = spice.run("qcap", deck(vdd, "qcap.dat"), outputs=["qcap.dat"])
    n = 3 + 2 * BITS
    if d.shape[1] != 2 * n:
        raise spice.SimError(f"qcap.dat holds {d.shape[1]} columns, not {2 * n}")
    t = d[:, 0]
    col = [d[:, 2 * k + 1] for k in range(n)]
    q_slice, ph0 = col[0], col[1]
    s, sf = col[3:3 + BITS], col[3 + BITS:3 + 2 * BITS]
    T = 1.0 / F_RING
    fig = copy_figures(t, ph0, q_slice, s, sf, vdd / 2, T, T_RESET + SETTLE * T)
    spice.figure("errors", fig["errors"], "{:d}")
    for name in ("s_min_ps", "s_max_ps", "s_lead_ps", "sf_min_ps", "sf_max_ps", "sf_lead_ps",
                 "sf_after_fall_ps", "copy_lead_ps"):
        spice.figure(name, fig[name])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.MeasureError, ValueError, OSError) as exc:
        print(f"qcap: {exc}", file=sys.stderr)
        sys.exit(1)
