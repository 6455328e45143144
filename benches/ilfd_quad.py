# ------------------------------------------------------------------------------
# ilfd_quad.py   quadrature and duty of one mismatch sample
# ------------------------------------------------------------------------------
"""One sample is one ngspice process: the kit draws its mismatch when the deck is read, and
the trim's probes and the injected run alter sources in that circuit, so every run of the
sample sees the same devices. The divider, its loads and the tank source are those of the
ilfd bench (least swing TANK_AMP_V behind 150 ohm).

A sample that does not lock at one of the injected frequencies has no quadrature or duty to
read there. The bench then prints the figures it has (code, free run, unlocked_points), names
the frequencies on stderr and exits non-zero, so that the sample's quadrature and duty rows
fail as not measured rather than pass on the frequencies that locked.
"""
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import ilfd, spice, wave  # noqa: E402
from benches.ilfd import (CODE_BITS, F_CENTRE, R_TANK, STEPS_PER_CYCLE,  # noqa: E402
                          TANK_AMP_V, TANK_DC_V, TRIM_OFFSET, check_probes, falls,
                          free_columns, parse_trim, start_free_run, trim_pick)

# ---- trim: the corner's nominal code, then a search around it, in one running transient
# (ilfd.trim_control: the ring runs through the search as the chip's does through its trim)
# Starting codes: the ilfd bench's own trims of the rail-to-rail ring (schematic, 2026-12-22).
# Any start reaches the same code, a wrong one only costs probes.
CORNER_CODE = {"tt": 30, "slow": 57, "fast": 9}
REL_SLOPE = ilfd.REL_SLOPE
MAX_PROBES = ilfd.RUN_MAX_PROBES
T_SETTLE_FREE = 50e-9     # the first probe, after the kick: the 60 samples' probes of that run
                          # (130 ns each) read from 50 ns within 0.075 % of their reading from 90 ns
T_CODE_SETTLE = ilfd.RUN_CODE_SETTLE
FREE_CYCLES = ilfd.RUN_CYCLES
KICK_A = 400e-6           # start-up kick: 20 fC, about the ring's running swing (a 5 fC kick
KICK_S = 50e-12           # left the fast ring's swing still growing at 35 ns)

# ---- injection: one run, the tank's frequency stepped with a continuous phase
# 2.05 GHz first: it sits nearest the trimmed free run (2.13 GHz / 3), so the ring pulls in
# soonest from its start; then two steps of 2.5 % down.
INJ_STEPS = (2.05e9, 2.00e9, 1.95e9)
# By corner: settling before the first window and after each step, cycles measured. The CI
# run of 2026-12-21 read again with earlier windows (schematic, 20 samples a corner): all
# locked with 8 cycles from 35 / 15 ns at tt (30 / 10 ns: 2 and 13 of 20 unlocked) and from
# 30 / 10 ns at slow, gaps within 0.05 deg of its own; fast's lock rings longest (8 cycles
# from 60 / 30 ns: 1 of 20 unlocked). A point still settling reads as unlocked (the ratio).
# The rail-to-rail ring: a tt sample still read 1.1e-4 off 2.05 GHz / 3 after 60 ns (2026-12-22);
# the 58 stepped runs of the clean-clone CI run of commit e64050f (100 / 40 ns) read again from
# 80 / 30 ns: every lock state the same, buffered gaps within 0.066 deg, duty within 0.022 %.
SCHEDULE = {"tt": (80e-9, 30e-9, 8), "slow": (80e-9, 30e-9, 8), "fast": (80e-9, 30e-9, 10)}
T_SETTLE, T_SETTLE_STEP, N_MEAS = SCHEDULE["fast"]     # any other corner: the longest
INJ_STEPS_PER_CYCLE = 25  # of the highest injection: 19.5 ps reads a tt sample's gaps within
                          # 0.03 deg of 9.8 ps

COLS = ["i", "ib", "q", "qb", "out_i", "out_ib", "out_q", "out_qb", "ph"]


# ------------------------------------------------------------------ schedule
def schedule(freqs=INJ_STEPS, t_first=T_SETTLE, t_step=T_SETTLE_STEP, n_meas=N_MEAS):
    """Segments of the stepped injection: dicts f, t_start, t_meas, t_end, n (cycles measured)
    and the tank's phase in cycles at t_start (continuous across the steps). The window holds
    n_meas + 2 output cycles at f / 3 after the settling time."""
    segs, t0, p0 = [], 0.0, 0.0
    for k, f in enumerate(freqs):
        if not (f > 0 and np.isfinite(f)):
            raise wave.MeasureError(f"injected frequency {f!r} is not a positive number")
        t_meas = t0 + (t_first if k == 0 else t_step)
        t_end = t_meas + (n_meas + 2) * 3.0 / f
        segs.append({"f": f, "t_start": t0, "t_meas": t_meas, "t_end": t_end, "n": n_meas,
                     "phase": p0})
        p0 += f * (t_end - t0)
        t0 = t_end
    return segs


def phase_pwl(segs):
    """PWL points of the tank's phase (cycles): linear in each segment, so its slope is f."""
    pts = [(0.0, 0.0)] + [(s["t_end"], s["phase"] + s["f"] * (s["t_end"] - s["t_start"]))
                          for s in segs]
    return " ".join(f"{t:.12g} {p:.15g}" for t, p in pts)


# ------------------------------------------------------------------ deck
def deck(hint, vdd, target, segs, tag="ilfd_quad", rel=REL_SLOPE["tt"]):
    """The sample's deck: the divider in the ilfd bench's loads, then its control part."""
    bits = "\n".join(f"Vc{k} c{k} 0 0" for k in range(CODE_BITS))
    ports = " ".join(f"c{k}" for k in range(CODE_BITS))
    two_pi = 2.0 * np.pi
    return f"""* ilfd_quad: one mismatch sample, trim from code {hint}, injection stepped
{spice.header()}
Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
* bias block, on; its other outputs into kit devices as the pump and the VCO take them
Xbias vdd 0 vdd icp iring ivco vmid bias
XMcp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvc ivco ivco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCvm vmid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* the tank behind its impedance: held at its DC level while trimming (amp 0), then a sine
* whose phase ph (cycles) ramps at each frequency in turn
Vamp amp 0 0
Vph ph 0 PWL({phase_pwl(segs)})
Btp tp 0 V = {TANK_DC_V} + v(amp) * sin({two_pi:.15g} * v(ph))
Btn tn 0 V = {TANK_DC_V} - v(amp) * sin({two_pi:.15g} * v(ph))
Rtp tp outp {R_TANK}
Rtn tn outn {R_TANK}
{bits}
Xilfd vddr 0 iring {ports} outp outn i ib q qb ilfd
* as the top wires them: a buffer a ring pair into 100 fF, a second on (i, ib) into div5, its dummy on (q, qb)
* (the top's qcap, on the dummy's complement, is left out: it loads only the dummy's outputs,
* past the slicers on the ring nodes)
Xqi vdd 0 i ib out_i out_ib qbuf
Xqq vdd 0 q qb out_q out_qb qbuf
Xqd vdd 0 i ib clk5 clk5b qbuf
Xqx vdd 0 q qb dum5 dum5b qbuf
Xdiv5 vdd 0 clk5 rstb fb s0 s1 s2 div5
Cli out_i 0 100f
Clib out_ib 0 100f
Clq out_q 0 100f
Clqb out_qb 0 100f
* div5's reset: low for the first 3 ns, 100 ps edge, through 50 ohm; fb into a PFD clock pin
Vrst rsts 0 PWL(0 0 3n 0 3.1n {vdd})
Rrst rsts rstb 50
Cfb fb 0 3f
* the top's estimated wire loads (0.1 fF/um)
Cw_i i 0 5f
Cw_ib ib 0 5f
Cw_q q 0 5f
Cw_qb qb 0 5f
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Cw_clk5 clk5 0 4f
Cw_dum5 dum5 0 4f
Cw_clk5b clk5b 0 4f
Cw_dum5b dum5b 0 4f
Cw_iring iring 0 10f
* a differential kick at the start of every run: charge into the ring nodes, not an .ic,
* which would leave the buffers' coupling capacitors charged ~0.1 V off their running level
* and skew the buffered phases for ~80 ns (their gate bias settles with a ~10 ns time constant)
Ikick ib i PULSE(0 {KICK_A:.4g} 0 10p 10p {KICK_S:.4g})
* ngspice's own solver: with KLU two of 60 samples stopped on a singular matrix in the clean-clone
* CI run of commit 199a25b
.option method=trap
{control(hint, vdd, target, segs, tag, rel)}
.end
"""


def control(hint, vdd, target, segs, tag="ilfd_quad", rel=REL_SLOPE["tt"]):
    """The deck's control part: the running trim (ilfd.trim_control: free-run probes from code
    hint toward target in one transient, the first from T_SETTLE_FREE after the kick), then
    the stepped injection at the trimmed code from its own operating point. Writes
    TAG_free.txt (i, ib of the trim run) and TAG_inj.txt (COLS)."""
    tmax_free = 1.0 / (STEPS_PER_CYCLE * F_CENTRE / 3.0)
    tmax_inj = 1.0 / (INJ_STEPS_PER_CYCLE * max(s["f"] for s in segs))
    tstop = segs[-1]["t_end"]
    saved = " ".join(f"v({c})" for c in COLS)
    after = f"""
* injection at the least swing, stepped, from the trimmed code's own operating point
  alter vamp dc = {TANK_AMP_V}
  tran {tmax_inj:.4g} {tstop:.6g} 0 {tmax_inj:.4g}
  wrdata {tag}_inj.txt {saved}
"""
    return ilfd.trim_control(hint, vdd, target, T_SETTLE_FREE, tmax_free, tag, rel, saved, after)


def deck_cycles(t, d, t_from=T_SETTLE_FREE, n=FREE_CYCLES):
    """The deck's reading: n cycles from the first rising zero crossing after t_from
    (ilfd.deck_cycles, from this bench's first probe)."""
    return ilfd.deck_cycles(t, d, t_from, n)


def columns(data, what="wrdata"):
    """The injected run's waveforms by name (time, value pairs in COLS order), checked."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLS) or data.shape[0] < 3:
        raise spice.SimError(f"{what} has shape {data.shape}, (n >= 3, {2 * len(COLS)}) expected")
    if not np.all(np.isfinite(data)):
        raise spice.SimError(f"{what} holds NaN or inf")
    t = data[:, 0]
    if not np.all(data[:, 0::2] == t[:, None]):
        raise spice.SimError(f"{what}: the columns are not on one time base")
    w = {name: data[:, 2 * k + 1] for k, name in enumerate(COLS)}
    w["t"] = t
    return w


def ring_gaps(t, i, ib, q, qb, t_from):
    """Quadrature errors at the ring, degrees: the four gaps between the differential phases
    i - ib, q - qb, ib - i, qb - q (rising zero crossings, in that order), each minus 90."""
    di = np.asarray(i, dtype=float) - np.asarray(ib, dtype=float)
    dq = np.asarray(q, dtype=float) - np.asarray(qb, dtype=float)
    return ilfd.quad_errors_buffered(t, di, dq, -di, -dq, 0.0, t_from)


def segment(w, seg, vdd):
    """Lock, quadrature and duty in one window of the stepped run."""
    t = w["t"]
    m = (t >= seg["t_start"]) & (t <= seg["t_end"])
    if np.count_nonzero(m) < 3 or t[m][-1] < seg["t_end"] - 0.5 / seg["f"]:
        raise wave.MeasureError(f"run ends before the {seg['f'] / 1e9:.3f} GHz window does")
    s = {k: v[m] for k, v in w.items()}
    ts, t_from, f = s["t"], seg["t_meas"], seg["f"]

    # the source ran as planned: its phase rose at f over the window
    k = np.nonzero(ts >= t_from)[0]
    if k.size < 3:
        raise wave.MeasureError(f"no samples in the {f / 1e9:.3f} GHz window")
    f_src = (s["ph"][k[-1]] - s["ph"][k[0]]) / (ts[k[-1]] - ts[k[0]])
    if abs(f_src / f - 1.0) > 1e-6:
        raise wave.MeasureError(f"tank at {f_src / 1e9:.6f} GHz, {f / 1e9:.3f} planned")

    di = s["i"] - s["ib"]
    locked, ratio, spread = ilfd.lock_state(ts, di, f, t_from, n_cycles=seg["n"])
    out = {"f": f, "locked": locked, "ratio": ratio, "spread": spread}
    if not locked:
        return out
    lvl = vdd / 2
    out["ring"] = ring_gaps(ts, s["i"], s["ib"], s["q"], s["qb"], t_from)
    out["ring_duty"] = [abs(100.0 * wave.duty(ts, d, 0.0, t_from) - 50.0)
                        for d in (di, s["q"] - s["qb"])]
    out["buf"] = ilfd.quad_errors_buffered(ts, s["out_i"], s["out_q"], s["out_ib"],
                                           s["out_qb"], lvl, t_from)
    out["duty"] = ilfd.duty_errors_pct(ts, [s["out_i"], s["out_ib"], s["out_q"], s["out_qb"]],
                                       lvl, t_from)
    return out


def summary(res):
    """The sample's figures: the worst over every gap, output and frequency. A frequency that
    did not lock has no phases to read, and voids the sample."""
    unlocked = [r["f"] for r in res if not r["locked"]]
    if not res or unlocked:
        raise wave.MeasureError("not locked at " + ", ".join(f"{f / 1e9:.3f} GHz"
                                                             for f in unlocked)
                                + ": no quadrature or duty for this sample")
    return {"quad_err_ring_deg": ilfd.worst_abs(e for r in res for e in r["ring"]),
            "duty_err_ring_pct": ilfd.worst_abs(e for r in res for e in r["ring_duty"]),
            "quad_err_deg": ilfd.worst_abs(e for r in res for e in r["buf"]),
            "duty_err_pct": ilfd.worst_abs(e for r in res for e in r["duty"])}


# ------------------------------------------------------------------ sample
def main():
    t_start = time.time()
    name, vdd, _ = spice.corner()
    target = F_CENTRE / 3.0 * (1.0 + TRIM_OFFSET)
    hint = CORNER_CODE.get(name, 1 << (CODE_BITS - 1))
    segs = schedule(INJ_STEPS, *SCHEDULE.get(name, (T_SETTLE, T_SETTLE_STEP, N_MEAS)))
    tag = "ilfd_quad"
    log, (free, inj) = spice.run(tag, deck(hint, vdd, target, segs, tag,
                                           REL_SLOPE.get(name, REL_SLOPE["tt"])),
                                 outputs=[f"{tag}_free.txt", f"{tag}_inj.txt"])

    # trim
    probes, code_deck, starts = parse_trim(log)
    code, f_free = trim_pick(probes, target)
    check_probes(*free_columns(free, f"{tag}_free.txt"), probes, starts, settled={code})
    if code != code_deck:
        raise wave.MeasureError(f"deck trimmed to code {code_deck}, its probes give {code}")
    print("trim: " + ", ".join(f"{c}: {f / 1e6:.2f} MHz" for c, f in probes), file=sys.stderr)
    f_start = start_free_run(probes, hint)
    for a, b in falls(probes):
        print(f"trim: free run falls from code {a} to {b}", file=sys.stderr)

    # lock, quadrature, duty at each frequency
    w = columns(inj, f"{tag}_inj.txt")
    res = [segment(w, s, vdd) for s in segs]
    for r in res:
        line = (f"{r['f'] / 1e9:.3f} GHz: locked {int(r['locked'])} ratio {r['ratio']:.6f} "
                f"spread {r['spread']:.2f} deg")
        if r["locked"]:
            line += (" ring gaps " + " ".join(f"{e:+.2f}" for e in r["ring"])
                     + " | buffered gaps " + " ".join(f"{e:+.2f}" for e in r["buf"])
                     + " | duty i ib q qb " + " ".join(f"{e:.2f}" for e in r["duty"]) + " %")
        print(line, file=sys.stderr)

    spice.figure("code", code, "{:d}")
    spice.figure("free_run_mhz", f_free / 1e6)
    spice.figure("detuning_pct", 100.0 * (F_CENTRE / 3.0 / f_free - 1.0))
    spice.figure("start_code", hint, "{:d}")
    spice.figure("free_run_start_mhz", f_start / 1e6)
    spice.figure("trim_probes", len(probes), "{:d}")
    unlocked = [r["f"] for r in res if not r["locked"]]
    spice.figure("unlocked_points", len(unlocked), "{:d}")
    for name, value in summary(res).items():
        spice.figure(name, value)
    spice.figure("run_minutes", (time.time() - t_start) / 60.0, "{:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.MeasureError) as exc:
        print(f"ilfd_quad bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
