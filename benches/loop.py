# ------------------------------------------------------------------------------
# loop.py   closed loop: settling, count, sign, model comparison
# ------------------------------------------------------------------------------
"""loop bench: the closed loop, from preset codes with a phase error.

Runs, all at signoff's corner, in one folder:
 1. The oscillator at the preset band: the VCO with its coil, bias and the divider as load,
    tuned through the loop filter with C1's side held at two levels. It gives K_vco, the C1
    voltage v_lock at which the VCO runs at 15 x f_ref, and the capacitance that the VCO's
    control port presents (the charge of a 20 mV step into it); then again at v_lock -+
    30 mV from that first estimate, so that the filter's start is read between two points;
    and at those two C1 levels on the whole top with the reference held low and div5 in
    reset (the pump idle, C1 holding), which gives the K_vco and v_lock the bench uses.
 2. The model's step (below) from the pump's charge curve and the filter's AC run: its
    settling cycle (|fb - ref| <= 20 ps from then on) sets the run's length, the predicted
    settling plus HELD_ROW held cycles plus a margin (design review R32).
 3. The settling run.
    Full form (tt): the whole top on transistors. A start-up run with the reference held low
    gives the time of div5's first rising edge after it leaves reset; then the closed loop:
    the filter starts at step 1's v_lock (design review R32: close to lock), the reference's
    first edge comes 0.3 ns before fb's (a phase step), and the run goes on for step 2's
    length.
    Two-run form (slow, fast): the full run takes over 30 minutes a corner (R12; the tt run
    is the measure), so, as the specification allows, the settling run has a behavioural
    oscillator and dividers fitted to step 1 at that corner (f = 15 f_ref + K_vco (vctrl -
    v_lock), the measured control-port capacitance on vctrl, an exact /15) with the bias,
    PFD, pump and filter on transistors; and a second run of eleven reference cycles on
    transistors alone, started in lock (C1 at v_lock) with fb 0.2 ns late, gives the count
    and the correction's sign.
Prints held_cycles (design review R25: the reference cycles after the error has entered
+-20 ps and stayed there to the run's end), settle_cycle and settle_model_cycle (the run's
and the model's first cycle of that hold), final_error_ps, vc1_minus_lock_mv (C1's mean over
the last ten cycles less v_lock), cycles_per_ref (design review R26: VCO cycles between
successive fb edges, through the transistor ring and div5, over the last ten fb cycles; the
figure is the count furthest from 15), fb_ref_max_ps (the largest |fb - ref| over those ten
cycles), correction_sign (+1 where the first cycle after the step moves vctrl the way that
corrects the error, given the measured sign of K_vco), power_mw (tt: supply power over the
last ten cycles, four phases into 100 fF), settling_on_transistors (1 full form, 0 two-run
form).

Comparison with the phase-domain model (agree_pct, design review R28): the model takes K_vco
and v_lock from step 1, the filter from an AC run of lpf with step 1's port capacitance on
vctrl (fitted to R1 C1 C2 R3 C3, the port in C3), and the pump's charge per reference cycle
against fb - ref over -1.5..+1.5 ns from a PFD-and-pump run into the filter started at
v_lock (the model bench's pump deck); nothing is fitted to the loop run but the two numbers below. The
metric: the model's step response from the run's own first error, with its loop gain scaled
by k and C1's start offset dv0, is fitted by least squares to the run's phase-error trace (fb edge minus ref edge at each
reference edge) over the first N_AGREE cycles; agree_pct = 100 (max(k, 1/k) - 1), the loop
gain by which the model misses the run (a model off by x 0.8 or x 1.25 reads 25 %). It is
compared with the settling run: the full run on transistors at tt (agree_run = 1), the
two-run form's behavioural settling run at slow and fast (agree_run = 0).
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# this script's own folder off the path: benches/model.py would shadow the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != Path(__file__).resolve().parent]
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice, wave  # noqa: E402

spice.NICE = 0              # the loop takes precedence over the block benches

F_REF = 133.333e6           # reference (architecture, section 1)
T_REF = 7.5e-9              # its period: 15 VCO cycles of 500 ps
N_DIV = 15
HOLD_PS = 20.0              # settled: |t_fb - t_ref| <= 20 ps from then on (design review R25)
HELD_ROW = 32               # held cycles the lock rows ask
STEP_NS = 0.3               # the phase step: fb starts 0.3 ns late (design review R32)
VCTRL_OFFSET = float(os.environ.get("RESTROBE_LOOP_OFFSET_MV", "0")) * 1e-3
                            # the filter starts at the oscillator fit's v_lock (R32); the
                            # variable moves it, for development only (printed as start_offset_mv)
T_REL = 60e-9               # div5 leaves reset once the VCO and ring have started
T_STARTUP = 12e-9           # start-up run: div5's first edge comes within 5 ring cycles (7.5 ns)
                            # of leaving reset (2.6 ns at tt in the clean-clone CI run of
                            # 2026-12-21); the run is on the loop's serial path at tt
N_CYCLES = os.environ.get("RESTROBE_LOOP_CYCLES")   # full form's length; unset: the
                            # model's settling plus the held cycles and a margin
N_MARGIN = 0.5              # of the model's predicted settling, at least N_MARGIN_MIN cycles:
N_MARGIN_MIN = 30           # the fit leaves C1 a few mV off, whose tail the model does not see;
                            # the runs of the clean-clone CI run of commit dc2d9a0 settled at
                            # cycles 27 / 50 / 64 against the model's 46 / 42 / 91 at tt / slow /
                            # fast (8 cycles late at most); a run that settles later holds fewer
                            # cycles, and the lock rows fail (60 and the whole settling before:
                            # the tt run's length is on CI's serial path)
N_MAX = 200                 # the full form's length is capped (CI's serial path, R32)
N_SETTLE = 480              # two-run form's behavioural settling run: as the full form's length (the
                            # model's settling, the held cycles and a margin), capped here; a fixed
                            # 480 cycles held 428 and 402 at slow and fast and took 14 minutes of
                            # CI's serial path (clean-clone CI run of commit eec073d)
STEP_LOCKED_NS = 0.2        # the ten-cycle transistor run starts in lock with fb 0.2 ns late
N_LOCKED = 11               # reference cycles of that run: ten whole cycles between edges
V_STEP_CV = 0.020           # the step that measures the control port's capacitance
FULL_FORM = ("tt",)         # corners whose settling run is on transistors (R12)

# Preset codes per corner, as the calibration would leave them (higher band = lower
# frequency). Bands from the vco bench at each corner (signoff sim ... vco): 2.000 GHz falls
# mid-window in band 7 at tt (~0.80 V), band 3 at slow (~0.76 V), band 12 at fast (~1.0 V).
# Ring codes from the ilfd bench's trim at each corner (signoff sim ... ilfd, rail-to-rail
# ring with the units on ig, 2026-12-22): 30 at tt (free-run 676.5 MHz, lock 1.675-2.375 GHz),
# 57 at slow (665.9 MHz, 1.775-2.125 GHz), 9 at fast (665.1 MHz, 1.8625-2.15 GHz).
PRESET = {
    "tt": {"band": 7, "ring": 30},
    "slow": {"band": 3, "ring": 57},
    "fast": {"band": 12, "ring": 9},
}
CELLS = ["bias", "pfd", "cp", "lpf", "coil", "vco", "ilfd", "qbuf", "div5", "qcap"]


def netlist_with_behavioural():
    """signoff's netlist, with the cells named in RESTROBE_BEHAVIOURAL replaced by the
    behavioural models of benches/behavioural (development only; figures are renamed)."""
    names = [c for c in os.environ.get("RESTROBE_BEHAVIOURAL", "").split(",") if c]
    net = Path(spice.env("NETLIST"))
    if not names:
        return str(net), []
    unknown = [c for c in names if c not in CELLS]
    if unknown:
        raise spice.SimError(f"no behavioural model for {unknown}")
    out, skip = [], False
    for line in net.read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1] in names:
            skip = True
        if not skip:
            out.append(line)
        if skip and low.startswith(".ends"):
            skip = False
    for c in names:
        out.append(f".include {spice.ROOT / 'benches' / 'behavioural' / (c + '.sp')}")
    path = spice.workdir() / "cells_mixed.spice"
    path.write_text("\n".join(out) + "\n")
    return str(path), names


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def controls(vdd, band, ring, preset_level=0):
    """Static control levels (the logic is not in this netlist yet) and the top's ports."""
    lines = [f"Vben bias_en 0 {vdd}", f"Vven vco_en 0 {vdd}", f"Vpre preset 0 {preset_level}"]
    for k, b in enumerate(bits(band, 4)):
        lines.append(f"Vb{k} b{k} 0 {vdd * b}")
    for k, b in enumerate(bits(ring, 7)):
        lines.append(f"Vc{k} c{k} 0 {vdd * b}")
    return "\n".join(lines)


def inverter_pair(tag, inp, mid, out):
    """Two kit inverters on the receiver's supply vdrx: inp -> mid -> out."""
    return f"""XM{tag}1n {mid} {inp} 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM{tag}1p {mid} {inp} vdrx vdrx sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM{tag}2n {out} {mid} 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM{tag}2p {out} {mid} vdrx vdrx sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def receiver(vdd):
    """The reference's source: 100 ps edges through 50 ohm into two kit inverters on their
    own supply (so the IP's power excludes them)."""
    return f"""Vdrx vdrx 0 {vdd}
Rsrc refsrc refr 50
{inverter_pair("r", "refr", "refm", "refc")}"""


def receiver_deck(vdd):
    """The reference receiver alone, one edge: its delay moves the step's first edge."""
    return f"""loop bench: reference receiver delay
.include {spice.env('HEADER')}
{receiver(vdd)}
Vref refsrc 0 PULSE(0 {vdd} 1n 100p 100p 3.65n 7.5n)
Cin refc 0 5f
.tran 1p 6n
.control
set num_threads=1
run
wrdata rx.txt v(refsrc) v(refc)
.endc
.end
"""


def kvco_deck(net, vdd, band, ring, v_c1, out, t_cv=40e-9, t_stop=60e-9):
    """VCO, coil, bias and divider (its load), tuned through the loop filter with its C1 side
    held at v_c1: one frequency point. Through the filter, because the varactors' 4 GHz current
    into vctrl (the tank's second harmonic) moves vctrl's mean off C1's voltage; the lock value
    that the loop reaches is C1's."""
    from benches.model import RING_NODE_LOAD
    return f"""loop bench: VCO with the filter's C1 side at {v_c1:.4f} V, band {band}
.include {spice.env('HEADER')}
.include {net}
Vdd vdd 0 {vdd}
{controls(vdd, band, ring)}
Vvc vcp 0 PWL(0 {v_c1} {t_cv:.4e} {v_c1} {t_cv + 0.1e-9:.4e} {v_c1 + V_STEP_CV})
Xbias vdd 0 bias_en icp iring ivco vmid bias
Xlpf vdd 0 vcp vctrlf preset vmid lpf
* ammeter: the charge into the VCO's control port
Vam vctrlf vctrl 0
Xvco vdd 0 vco_en ivco vctrl b0 b1 b2 b3 la lb ct outp outn vco
Xcoil la lb ct 0 coil
Xilfd vdd 0 iring c0 c1 c2 c3 c4 c5 c6 outp outn i ib q qb ilfd
Cli i 0 {RING_NODE_LOAD}
Clib ib 0 {RING_NODE_LOAD}
Clq q 0 {RING_NODE_LOAD}
Clqb qb 0 {RING_NODE_LOAD}
Ricp icp 0 20k
.ic v(la)=0.73 v(lb)=0.53
.options method=trap
.tran 2p {t_stop:.4e} 0 10p
.control
set num_threads=1
run
let vd = v(outp) - v(outn)
wrdata {out} vd v(vctrl) i(vam)
.endc
.end
"""


def top_deck(net, vdd, band, ring, v_init, t_ref0, t_stop, with_ref, out="loop_wave.txt"):
    ref = (f"Vref refsrc 0 PULSE(0 {vdd} {t_ref0:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})"
           if with_ref else "Vref refsrc 0 0")
    return f"""loop bench: restrobe closed loop
.include {spice.env('HEADER')}
.include {net}
.include {spice.ROOT / 'circuits' / 'restrobe.sp'}
Vdd vdd 0 {vdd}
{controls(vdd, band, ring)}
{receiver(vdd)}
{ref}
Vrst div_rstb 0 PWL(0 0 {T_REL:.6e} 0 {T_REL + 100e-12:.6e} {vdd})
Xtop vdd 0 refc bias_en vco_en preset div_rstb b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6
+ out_i out_ib out_q out_qb fb lks s0 s1 s2 sf0 sf1 sf2 ph0 ph1 restrobe
* the PHY's loads: 100 fF on each phase
Cli out_i 0 100f
Clib out_ib 0 100f
Clq out_q 0 100f
Clqb out_qb 0 100f
* the filter starts at v_init; the oscillator gets a kick; the PFD starts cleared (its
* flops' RESET_B held low for the operating point: a flop's state there is arbitrary, and a
* flop left high would pump until the first edge)
.ic v(xtop.vcp)={v_init:.5f} v(xtop.vctrl)={v_init:.5f} v(xtop.xlpf.nc1)={v_init:.5f}
+ v(xtop.la)=0.73 v(xtop.lb)=0.53 v(xtop.xpfd.rstb)=0
* KLU: the whole loop's matrix factors faster (30 ns at tt: 69 s against 89 s)
.options method=trap klu
.tran 2p {t_stop:.6e} 0 10p
.control
set num_threads=1
save v(refc) v(fb) v(xtop.outp) v(xtop.outn) v(xtop.vctrl) i(vdd) v(xtop.xlpf.nc1)
run
let vd = v(xtop.outp) - v(xtop.outn)
let pwr = -i(vdd) * {vdd}
wrdata {out} v(refc) v(fb) vd v(xtop.vctrl) pwr v(xtop.xlpf.nc1)
.endc
.end
"""


# ---- measurements (product code: tests in tests/test_loop.py) -----------------------------

def edge_errors(t, ref, fb, vdd, t_from):
    """(ref edge times, fb - ref in s) for each reference rising edge after t_from,
    paired with the nearest fb rising edge."""
    er = wave.crossings(t, ref, vdd / 2, "rise")
    ef = wave.crossings(t, fb, vdd / 2, "rise")
    er = er[er >= t_from]
    if er.size < 2 or ef.size < 2:
        raise wave.MeasureError(f"{er.size} reference and {ef.size} fb edges: the loop did not run")
    err = []
    for r in er:
        k = np.argmin(np.abs(ef - r))
        err.append(ef[k] - r)
    return er, np.asarray(err)


def held_cycles(err, hold=HOLD_PS * 1e-12):
    """Reference cycles at the end of the run whose |fb - ref| <= hold, counted back from the
    last: the cycles after the error entered +-hold and stayed (design review R25)."""
    n = 0
    for e in err[::-1]:
        if abs(e) > hold:
            break
        n += 1
    return n


def cycles_per_fb(t, vd, fb_edges, n_last=10):
    """VCO rising zero crossings between successive fb rising edges over the last n_last fb
    cycles (design review R26: through the ring and div5, whose edges they are). Returns the
    counts, one an fb cycle."""
    if fb_edges.size < n_last + 1:
        raise wave.MeasureError(f"only {fb_edges.size} fb edges; {n_last + 1} needed")
    ev = wave.crossings(t, vd, 0.0, "rise")
    e = fb_edges[-n_last - 1:]
    if ev.size < 3 or ev[0] > e[0] or ev[-1] < e[-1]:
        raise wave.MeasureError("the VCO's crossings do not span the fb cycles counted")
    # the windows' ends moved to half a VCO period from the crossings: fb's edges hold a phase
    # against the VCO, and an edge within a few ps of a crossing (slow, 2026-12-22) would
    # count one crossing in the cycle before or after as that phase drifts a few ps
    period = float(np.median(np.diff(ev)))
    last = np.array([ev[ev <= a][-1] for a in e])
    ang = 2 * np.pi * (e - last) / period
    phase = np.arctan2(np.mean(np.sin(ang)), np.mean(np.cos(ang))) % (2 * np.pi)
    e = e + (0.5 - phase / (2 * np.pi)) * period
    if ev[0] > e[0] or ev[-1] < e[-1]:
        raise wave.MeasureError("the VCO's crossings do not span the fb cycles counted")
    counts = [int(np.count_nonzero((ev >= a) & (ev < b))) for a, b in zip(e[:-1], e[1:])]
    if min(counts) == 0:
        raise wave.MeasureError("an fb cycle without a VCO cycle")
    return counts


def count_figure(counts, n=N_DIV):
    """The count furthest from n (the higher on a tie): a single miscount shows."""
    return max(counts, key=lambda c: (abs(c - n), c))


def fb_edges(t, fb, vdd, t_from):
    e = wave.crossings(t, fb, vdd / 2, "rise")
    return e[e >= t_from]


def correction_sign(t, vctrl, t_step, e0, kvco, window=T_REF):
    """+1 when vctrl moves after the step the way that corrects e0 (fb late: e0 > 0 needs the
    VCO faster), given the sign of K_vco; -1 when it moves the wrong way."""
    if e0 == 0 or kvco == 0:
        raise wave.MeasureError("phase step or K_vco is zero: no sign to judge")
    dv = (time_average(t, vctrl, t_step + window, t_step + 2 * window)
          - time_average(t, vctrl, t_step - window, t_step))
    if dv == 0:
        raise wave.MeasureError("vctrl did not move after the step")
    return int(np.sign(dv) * np.sign(e0) * np.sign(kvco))


def running_mean(t, v, width, step):
    """v averaged over the preceding `width`, on a uniform grid of `step` (for plots: the
    varactors' 4 GHz ripple on vctrl averages out)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 3 or t[-1] - t[0] <= width:
        raise wave.MeasureError("waveform shorter than the averaging window")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    tg = np.arange(t[0] + width, t[-1], step)
    return tg, (np.interp(tg, t, integral) - np.interp(tg - width, t, integral)) / width


def time_average(t, p, t0, t1):
    """Time average of p over [t0, t1] (trapezoids over the non-uniform steps)."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 10:
        raise wave.MeasureError("too few samples in the window")
    return np.trapezoid(p[sel], t[sel]) / (t[sel][-1] - t[sel][0])


def settle_deck(net, vdd, fit, v_init, t_ref0, t_fb1, t_stop):
    """Two-run form, settling: bias, PFD, pump and filter on transistors; the oscillator and
    the dividers behavioural, fitted at this corner (osc_div)."""
    f_init = fit["f_lock"] + fit["kvco"] * (v_init - fit["v_lock"])
    th0 = (-2 * np.pi * f_init * t_fb1 / N_DIV) % (2 * np.pi)
    t_gate = t_fb1 - 0.25 * T_REF           # fb's first rising edge is the one at t_fb1
    return f"""loop bench: settling run, behavioural oscillator and dividers fitted at this corner
.include {spice.env('HEADER')}
.include {net}
.include {spice.ROOT / 'benches' / 'behavioural' / 'osc_div.sp'}
Vdd vdd 0 {vdd}
Vben bias_en 0 {vdd}
Vpre preset 0 0
{receiver(vdd)}
Vref refsrc 0 PULSE(0 {vdd} {t_ref0:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
Xbias vdd 0 bias_en icp iring ivco vmid bias
Xpfd vdd 0 refc fb up upb dn dnb lks pfd
Xcp vdd 0 up upb dn dnb icp vcp cp
Xlpf vdd 0 vcp vctrl preset vmid lpf
Xosc vdd 0 vctrl fbs osc_div f0={fit['f_lock']:.6e} kv={fit['kvco']:.6e} v0={fit['v_lock']:.5f}
+ cv={fit['c_port']:.4e} th0={th0:.6f} tg={t_gate:.6e}
* fb through two kit inverters like the reference's receiver: the PFD's two flops then see
* edges of one shape (the tanh edge alone balanced 18-21 ps off at slow and fast)
{inverter_pair("f", "fbs", "fbm", "fb")}* the bias block's other outputs into the diodes of the VCO and the ring
XMiv ivco ivco vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMir iring iring 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw_fb fb 0 5f
.ic v(vcp)={v_init:.5f} v(vctrl)={v_init:.5f} v(xlpf.nc1)={v_init:.5f} v(xpfd.rstb)=0
.options method=trap
.tran 5p {t_stop:.6e} 0 25p
.control
set num_threads=1
save v(refc) v(fb) v(vctrl) v(xlpf.nc1)
run
wrdata loop_wave.txt v(refc) v(fb) v(vctrl) v(xlpf.nc1)
.endc
.end
"""


V_FIT = (0.8, 1.0)          # the oscillator fit's first C1 levels
V_FIT_HALF = 0.03           # then a pair this far either side of the first estimate


def oscillator_fit(net, vdd, band, ring):
    """Step 1: f at two C1 voltages through the filter, and the control port's capacitance;
    then again at v_lock -+ V_FIT_HALF from that first estimate, so that v_lock is read
    between two close points, not extrapolated (the filter starts there, R32)."""
    t_cv, t_stop = 40e-9, 60e-9

    def one(v):
        tag = f"kvco_{int(round(v * 10000))}"
        _, (d,) = spice.run(tag, kvco_deck(net, vdd, band, ring, v, tag + ".txt", t_cv, t_stop),
                            outputs=[tag + ".txt"])
        return d

    def pair(vpts):
        f, cv = [], []
        # the two levels side by side, two processes: they lie on the loop's serial path at tt
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = list(pool.map(one, vpts))
        for d in runs:
            t, vd, vc, iam = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
            sel = t <= t_cv
            f.append(wave.frequency(t[sel], vd[sel], level=0.0, t_from=20e-9, min_edges=20))
            dv = (time_average(t, vc, t_stop - 5e-9, t_stop) - time_average(t, vc, t_cv - 5e-9, t_cv))
            q = np.trapezoid(iam[t >= t_cv], t[t >= t_cv])
            if dv <= 0.5 * V_STEP_CV:
                raise spice.SimError(f"vctrl moved {dv * 1e3:.1f} mV for a {V_STEP_CV * 1e3:.0f} mV step")
            cv.append(q / dv)
        kvco = (f[1] - f[0]) / (vpts[1] - vpts[0])
        if not kvco > 0:
            raise spice.SimError(f"the oscillator does not speed up with vctrl: {f} at {vpts} V")
        v_lock = vpts[0] + (N_DIV * F_REF - f[0]) / kvco
        return {"kvco": kvco, "v_lock": v_lock, "f_lock": N_DIV * F_REF, "f": f,
                "vpts": tuple(vpts), "c_port": float(np.mean(cv))}

    first = pair(V_FIT)
    v0 = min(max(first["v_lock"], 0.45 + V_FIT_HALF), vdd - 0.45 - V_FIT_HALF)
    vpts = (round(v0 - V_FIT_HALF, 4), round(v0 + V_FIT_HALF, 4))
    # the same two C1 levels on the whole top, the pump idle: v_lock and K_vco as the closed
    # loop sees them (its bias, pump and dividers load the oscillator as the fit's deck does
    # not: the closed loop at tt locked with C1 20 mV above the deck's v_lock); beside the
    # fit's second pair, which gives the port's capacitance (four processes, on the loop's
    # serial path at tt)
    with ThreadPoolExecutor(max_workers=1) as side, ThreadPoolExecutor(max_workers=2) as pool:
        second = side.submit(pair, vpts)
        f_top = list(pool.map(lambda v: top_frequency(net, vdd, band, ring, v), vpts))
        fit = second.result()
    fit["first"] = first
    k_top = (f_top[1] - f_top[0]) / (vpts[1] - vpts[0])
    if not k_top > 0:
        raise spice.SimError(f"the top's oscillator does not speed up with C1: {f_top} at {vpts} V")
    fit["deck"] = {"kvco": fit["kvco"], "v_lock": fit["v_lock"], "f": fit["f"]}
    fit["kvco"] = k_top
    fit["v_lock"] = vpts[0] + (N_DIV * F_REF - f_top[0]) / k_top
    fit["f"] = f_top
    return fit


T_TOP_FIT = 40e-9           # the top's oscillator, C1 held by the idle pump: 20 ns to settle


def top_frequency(net, vdd, band, ring, v_c1):
    """The VCO's frequency on the whole top with the filter started at v_c1, the reference
    held low and div5 in reset (the PFD and the pump idle, so C1 holds its voltage)."""
    tag = f"topfit_{int(round(v_c1 * 10000))}"
    deck = top_deck(net, vdd, band, ring, v_c1, 0.0, T_TOP_FIT, False, tag + ".txt")
    deck = deck.replace(f"Vrst div_rstb 0 PWL(0 0 {T_REL:.6e} 0 {T_REL + 100e-12:.6e} {vdd})",
                        "Vrst div_rstb 0 0")
    if "Vrst div_rstb 0 0\n" not in deck:
        raise spice.SimError("top fit: the deck's div5 reset line was not found")
    _, (d,) = spice.run(tag, deck, outputs=[tag + ".txt"])
    t, vd, vc1 = d[:, 0], d[:, 5], d[:, 11]
    drift = abs(time_average(t, vc1, 35e-9, 40e-9) - time_average(t, vc1, 20e-9, 25e-9))
    if drift > 1e-3:
        raise spice.SimError(f"top fit: C1 drifted {drift * 1e3:.2f} mV with the pump idle")
    return wave.frequency(t, vd, level=0.0, t_from=20e-9, min_edges=20)


def receiver_delay(vdd):
    _, (d,) = spice.run("receiver", receiver_deck(vdd), outputs=["rx.txt"])
    t_src = wave.crossings(d[:, 0], d[:, 1], vdd / 2, "rise")
    t_rx = wave.crossings(d[:, 0], d[:, 3], vdd / 2, "rise")
    if t_src.size != 1 or t_rx.size != 1:
        raise spice.SimError("the reference receiver did not pass one edge")
    return t_rx[0] - t_src[0]


def first_fb_edge(net, vdd, band, ring, v_init):
    """Start-up without the reference: the time of div5's first rising edge out of reset."""
    _, (d,) = spice.run("startup", top_deck(net, vdd, band, ring, v_init, 0.0, T_REL + T_STARTUP, False),
                        outputs=["loop_wave.txt"])
    efb = wave.crossings(d[:, 0], d[:, 3], vdd / 2, "rise")
    efb = efb[efb > T_REL]
    if efb.size == 0:
        raise spice.SimError("div5 gave no edge after leaving reset: the VCO or the ring did not start")
    return efb[0]


# ---- comparison with the phase-domain model ------------------------------------------------

N_AGREE = 60                # reference cycles compared: the settling (R15: ~60 to settle)


def model_step(vdd, fit):
    """The model for the bench's step, from runs made here: the pump's charge curve at v_lock
    and the filter's AC run with the measured port capacitance. Returns model_of(k, dv0, n)
    (the trace with the loop gain x k and C1 dv0 above lock), the pump curve and the filter."""
    from benches import model as model_bench
    from model import loop as model_loop
    from model import params as model_params
    q, _ = model_bench.pump_curve(vdd, [fit["v_lock"]], fit["c_port"])
    curve = model_params.PumpCurve(model_bench.PUMP_DT, [fit["v_lock"]], q)
    zs, _ = model_bench.filter_ac(vdd, fit["v_lock"], [fit["c_port"]], False)
    filt = model_loop.fit_filter(model_bench.F_GRID, *zs[0])

    def model_of(k, dv0, n=N_AGREE, e0=STEP_NS * 1e-9):
        return model_loop.step_response(filt, lambda e: k * curve.charge(e), fit["kvco"],
                                        e0, dv0, n)
    return model_of, curve, filt


def predicted_length(model_of, n_max=N_MAX):
    """(the model's settling cycle, the run length): settling plus the held cycles plus a
    margin, at most n_max (N_MAX for the full form, N_SETTLE for the two-run form's)."""
    from model import loop as model_loop
    err = model_of(1.0, VCTRL_OFFSET, n_max)
    settle = model_loop.settle_cycle(err, HOLD_PS * 1e-12)
    if settle >= n_max - HELD_ROW:
        raise spice.SimError(f"the model settles only at cycle {settle}: no run of {n_max} cycles "
                             f"holds {HELD_ROW} after it")
    length = settle + HELD_ROW + max(N_MARGIN_MIN, int(np.ceil(N_MARGIN * settle)))
    return settle, min(length, n_max)


def agreement(model_of, err_run):
    from model import loop as model_loop
    n = min(N_AGREE, err_run.size)
    e0 = float(err_run[0])          # the step the run made: the model starts from the same
    return model_loop.agreement_pct(lambda k, dv0: model_of(k, dv0, n, e0), err_run[:n], e0, n)


def main():
    t_start = time.time()
    name, vdd, _temp = spice.corner()
    if name not in PRESET:
        raise spice.SimError(f"no preset codes for corner {name!r}")
    band, ring = PRESET[name]["band"], PRESET[name]["ring"]
    net, behavioural = netlist_with_behavioural()
    prefix = "behavioural_" if behavioural else ""
    full = name in FULL_FORM
    log = open(spice.workdir() / "loop_report.txt", "w")

    fit = oscillator_fit(net, vdd, band, ring)
    kvco, v_lock = fit["kvco"], fit["v_lock"]
    first = fit["first"]
    print(f"band {band} ring {ring}: first f({first['vpts'][0]}) = {first['f'][0]/1e9:.5f} GHz, "
          f"f({first['vpts'][1]}) = {first['f'][1]/1e9:.5f} GHz, v_lock {first['v_lock']:.4f} V; then",
          file=log, flush=True)
    print(f"band {band} ring {ring}: the fit's deck: K_vco {fit['deck']['kvco']/1e6:.2f} MHz/V, "
          f"v_lock {fit['deck']['v_lock']:.4f} V; on the whole top, the pump idle:", file=log, flush=True)
    print(f"band {band} ring {ring}: f({fit['vpts'][0]}) = {fit['f'][0]/1e9:.5f} GHz, "
          f"f({fit['vpts'][1]}) = {fit['f'][1]/1e9:.5f} GHz, K_vco = {kvco/1e6:.2f} MHz/V, "
          f"v_lock = {v_lock:.4f} V, control port {fit['c_port']*1e12:.2f} pF", file=log, flush=True)
    if not (0.45 <= v_lock <= vdd - 0.45):
        raise spice.SimError(f"v_lock {v_lock:.3f} V lies outside the tuning window at band {band}")
    v_init = v_lock + VCTRL_OFFSET
    d_rx = receiver_delay(vdd)

    # the model's runs (pump curve, filter) need only step 1: beside the start-up run
    with ThreadPoolExecutor(max_workers=1) as side:
        model_job = side.submit(model_step, vdd, fit)
        if full:
            t_fb1 = first_fb_edge(net, vdd, band, ring, v_init)
        model_of, curve, filt = model_job.result()
    settle_model, length = predicted_length(model_of, N_MAX if full else N_SETTLE)
    if full and N_CYCLES:
        length = int(N_CYCLES)
    print(f"model: settles to +-{HOLD_PS:.0f} ps at cycle {settle_model}; run length "
          f"{length} cycles", file=log, flush=True)

    if full:
        # the whole top on transistors: settling, count, sign and power from one run
        t_ref0 = t_fb1 - STEP_NS * 1e-9 - d_rx
        print(f"first fb edge {t_fb1*1e9:.3f} ns; receiver delay {d_rx*1e12:.1f} ps; "
              f"reference source's first edge {t_ref0*1e9:.3f} ns", file=log, flush=True)
        _, (d,) = spice.run("loop", top_deck(net, vdd, band, ring, v_init, t_ref0,
                                             t_ref0 + length * T_REF, True),
                            outputs=["loop_wave.txt"])
        t, ref, fb, vd, vctrl, pwr, vc1 = (d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9],
                                           d[:, 11])
        er, err = edge_errors(t, ref, fb, vdd, t_ref0 - 0.1e-9)
        counts = cycles_per_fb(t, vd, fb_edges(t, fb, vdd, t_ref0))
        err_count = err[-10:]
        sign = correction_sign(t, vctrl, er[0], err[0], kvco)
        p = time_average(t, pwr, er[-11], er[-1])
    else:
        # two-run form: settling with the oscillator and dividers behavioural, fitted above
        t_ref0 = T_REL                      # any time: the behavioural fb is placed from it
        t_fb1 = t_ref0 + d_rx + STEP_NS * 1e-9
        # the behavioural source's edge comes a receiver delay ahead of fb's
        _, (d,) = spice.run("settle", settle_deck(net, vdd, fit, v_init, t_ref0, t_fb1 - d_rx,
                                                  t_ref0 + length * T_REF),
                            outputs=["loop_wave.txt"])
        t, ref, fb, vctrl, vc1 = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
        er, err = edge_errors(t, ref, fb, vdd, t_ref0 - 0.1e-9)
        # eleven reference cycles on transistors, started in lock with fb 0.2 ns late: the
        # count through the ring and div5 over ten fb cycles
        t_fb1 = first_fb_edge(net, vdd, band, ring, v_lock)
        t_ref1 = t_fb1 - STEP_LOCKED_NS * 1e-9 - d_rx
        _, (d2,) = spice.run("locked", top_deck(net, vdd, band, ring, v_lock, t_ref1,
                                                t_ref1 + N_LOCKED * T_REF + 1.0e-9, True,
                                                "locked_wave.txt"),
                             outputs=["locked_wave.txt"])
        t2, ref2, fb2, vd2, vctrl2 = d2[:, 0], d2[:, 1], d2[:, 3], d2[:, 5], d2[:, 7]
        er2, err2 = edge_errors(t2, ref2, fb2, vdd, t_ref1 - 0.1e-9)
        counts = cycles_per_fb(t2, vd2, fb_edges(t2, fb2, vdd, t_ref1))
        err_count = err2[-10:]
        sign = correction_sign(t2, vctrl2, er2[0], err2[0], kvco)
        p = None
        print(f"ten-cycle transistor run: fb - ref from {err2[0]*1e12:.1f} to {err2[-1]*1e12:.1f} ps",
              file=log, flush=True)

    np.savetxt(spice.workdir() / "phase_error.csv", np.column_stack([er, err]),
               delimiter=",", header="t_ref_s,fb_minus_ref_s", comments="")
    tg, vg = running_mean(t, vctrl, 2e-9, 0.5e-9)
    np.savetxt(spice.workdir() / "vctrl_settling.csv", np.column_stack([tg, vg]),
               delimiter=",", header="t_s,vctrl_mean_2ns_v", comments="")
    v_end = time_average(t, vctrl, er[-11], er[-1])
    vc1_end = time_average(t, vc1, er[-11], er[-1])
    held = held_cycles(err)
    settle_run = err.size - held
    print(f"{'full' if full else 'two-run'} form: initial error {err[0]*1e12:.1f} ps, "
          f"last {err[-1]*1e12:.1f} ps; settled (|fb - ref| <= {HOLD_PS:.0f} ps from then on) at "
          f"cycle {settle_run} of {err.size}, the model's prediction {settle_model}; {held} held; "
          f"over the last ten cycles vctrl {v_end:.4f} V, C1 {vc1_end:.4f} V, C1 - v_lock "
          f"{(vc1_end - v_lock) * 1e3:+.2f} mV (C1 started at {v_init:.4f} V); VCO cycles per fb "
          f"cycle {counts}, largest |fb - ref| {np.max(np.abs(err_count)) * 1e12:.1f} ps; "
          f"run {time.time()-t_start:.0f} s", file=log, flush=True)
    spice.figure(prefix + "held_cycles", held, "{:d}")
    spice.figure(prefix + "settle_cycle", settle_run, "{:d}")
    spice.figure(prefix + "settle_model_cycle", settle_model, "{:d}")
    spice.figure(prefix + "run_cycles", err.size, "{:d}")
    spice.figure(prefix + "cycles_per_ref", count_figure(counts), "{:d}")
    spice.figure(prefix + "fb_ref_max_ps", np.max(np.abs(err_count)) * 1e12, "{:.1f}")
    spice.figure(prefix + "correction_sign", sign, "{:d}")
    if p is not None:
        spice.figure(prefix + "power_mw", p * 1e3, "{:.3f}")
    spice.figure(prefix + "settling_on_transistors", 1 if full else 0, "{:d}")
    spice.figure(prefix + "initial_error_ps", err[0] * 1e12, "{:.1f}")
    spice.figure(prefix + "final_error_ps", err[-1] * 1e12, "{:.1f}")
    spice.figure(prefix + "vctrl_minus_lock_mv", (v_end - v_lock) * 1e3, "{:.2f}")
    spice.figure(prefix + "vc1_minus_lock_mv", (vc1_end - v_lock) * 1e3, "{:.2f}")
    spice.figure(prefix + "start_offset_mv", VCTRL_OFFSET * 1e3, "{:.2f}")
    spice.figure(prefix + "kvco_mhz_v", kvco / 1e6, "{:.2f}")
    spice.figure(prefix + "control_port_pf", fit["c_port"] * 1e12, "{:.3f}")
    agree, k, dv0, res = agreement(model_of, err)
    n = min(N_AGREE, err.size)
    run_name = "the full run on transistors" if full else "the two-run form's behavioural settling run"
    print(f"model against {run_name}: pump gain "
          f"{curve.gain() * 1e6:.0f} uA, zero at {curve.zero() * 1e12:+.1f} ps; filter R1 "
          f"{filt['r1'] / 1e3:.2f} kOhm, C1 {filt['c1'] * 1e12:.1f} pF, C2 {filt['c2'] * 1e12:.3f} pF, "
          f"R3 {filt['r3'] / 1e3:.2f} kOhm, C3 with the port {filt['c3'] * 1e12:.3f} pF; "
          f"best fit over {n} cycles: loop gain x {k:.3f}, C1 start {dv0 * 1e3:+.2f} mV, residual "
          f"{res:.1f} % of the run's rms; agree {agree:.1f} %", file=log, flush=True)
    np.savetxt(spice.workdir() / "model_compare.csv",
               np.column_stack([np.arange(n), err[:n], model_of(1.0, VCTRL_OFFSET, n, err[0]),
                                model_of(k, dv0, n, err[0])]),
               delimiter=",", header="cycle,run_fb_minus_ref_s,model_fb_minus_ref_s,model_fit_s",
               comments="")
    spice.figure(prefix + "agree_pct", agree, "{:.1f}")
    spice.figure(prefix + "agree_gain", k, "{:.3f}")
    spice.figure(prefix + "agree_residual_pct", res, "{:.1f}")
    spice.figure(prefix + "agree_run", 1 if full else 0, "{:d}")
    spice.figure(prefix + "run_minutes", (time.time() - t_start) / 60, "{:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.MeasureError, ValueError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
