# ==========================================================================================
# model.py: phase-domain model bench from block runs
# ==========================================================================================
"""model bench: the blocks measured at signoff's corner, then the phase-domain model.

Block runs (ngspice processes side by side, one thread each, the pump curve one a vcp level;
nothing cached, nothing typed in):
 1. Oscillator (VCO, coil, bias, the divider as load; vctrl through 1 kOhm, its mean read
    back): four bands at mid window place 2.000 GHz among the codes; the bands about it at
    both window ends give the bands whose window covers 2.000 GHz (the lock points that the
    band search can leave); at each, vctrl = v_lock -+ 50 mV gives K_vco, and a 20 mV step
    after the second point gives the control port's capacitance (its charge over the step).
 2. Ring divider (the ilfd bench's deck): free run at four codes, then at the code nearest
    the trim target each lock edge from the specification's 1.90 and 2.10 GHz: outward by
    0.1 GHz (and 0.2 GHz more at tt, for the jitter's injection bandwidth) until a probe
    fails, then one halving of the last step (the low edge beside the oscillator, the high
    edge after the pump and filter runs). A probe counts as locked as the logic counts it.
 3. Pump: PFD and pump with the bias block, ref and fb from 50 ohm sources through kit
    inverters, into the loop filter through an ammeter (vctrl loaded by the varactors' port,
    the filter started at the lock point and two other levels); the net charge of one
    reference cycle (the second) against fb - ref over -1.5..+1.5 ns.
 4. Filter: an AC run of lpf (preset off) from a current into vcp to vctrl, its vctrl loaded
    by each lock point's port capacitance.
 4b. Windows: the pump's compliance (bias block and pump, up or dn held on, vcp swept by a
    source; the range where its current stays within 10 % of the mid-supply value), which
    sets the tuning window (never past 0.45 V from a rail) that the band ends are measured at
    and the plant uses; and lks's window (the PFD with the pump and filter, fb off ref by a
    constant error, +-200..900 ps on a 25 ps grid, lks read after the second cycle's sample;
    each sign every 100 ps, then the grid's points between its last low and first high
    probe, one process a sign), whose nearer edge the plant uses.
 5. Device noise (tt only: the jitter row is at tt): .noise of the filter at vctrl (pump
    open), of the pump with up and dn both on (sampled over their overlap each cycle),
    and of the tank's and ring's nodes held at eight points of their cycles; the
    oscillators' impulse sensitivity from 24 charge kicks (VCO, ring) in one
    transient each.
Model: L(s) = I_cp Z(s) K_vco / (N s) at each lock point with its K_vco, its pump gain (the
slope of the measured charge curve within 100 ps of its zero, at its vcp) and Z from the AC
run; bw_mhz is the lock point whose bandwidth lies nearest or furthest outside 1.5..4 MHz,
peaking_db the highest. jitter_ps: an estimate from the device noise above (reference ideal),
integrated 10 kHz..50 MHz at the output; jitter_xo_ps adds the crystal oscillator of
model/noise.py (XO_PROFILE). lock_us (design review R27): model/calibration.py's worst_lock, the
worst settled lock (|theta| <= 20 ps from then on) over ten band targets across one band step,
four starting phases and loop gain x 0.7, 1 and 1.3 on this corner's plant with the pump's
measured charge curve; schedule (reset to the last release) and tail (release to settled) by
gain. lock_us_drawn (slow): the same on this plant with the drawn divider's ring, its free-run
law and lock range at slow (model/plant.py, DRAWN_RING_SLOW); lock_fail_cases_drawn its failed
cases. bw_icp_*: bandwidth and peaking at I_cp x (1 -+ 3 sigma), sigma 3.3 % (R36). Writes
plant.toml: the logic bench's plant at this corner (make plants).
stderr: K_vco, v_lock, port capacitance, pump gain, bandwidth and peaking at each lock point.
Writes model_report.txt and (tt) phase_noise.csv: one-sided S_phi at the output (rad^2/Hz)
by source; 'python3 benches/model.py --plot CSV PNG TITLE' draws it (TITLE names the run).
"""
import os
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

# this script's own folder off the path: its name would shadow the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != Path(__file__).resolve().parent]
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import ilfd, spice, wave  # noqa: E402
from model import loop, noise, params  # noqa: E402
from model.plant import DRAWN_RING_SLOW  # noqa: E402

F_REF = loop.F_REF
T_REF = loop.T_REF
V_EDGE = 0.45                 # the architecture's tuning window, 0.45 V .. vdd - 0.45 V: the
                              # measured window (the pump's compliance) never reaches past it
COMPLIANCE = 0.9              # a pump's current within 10 % of its mid-supply value is in the window
V_DC_STEP = 0.01              # the compliance sweep's step
LKS_DT = np.arange(200, 901, 25) * 1e-12   # |fb - ref| grid for lks's edges, each sign
LKS_COARSE = 4                # every 4th grid point first (100 ps), then the grid in the bracket
RING_NODE_LOAD = "30f"        # each ring node's slicers where the oscillator decks stand in for
                              # them (this bench's and the loop bench's K_vco decks)
PROBE_BANDS = (1, 5, 10, 14)  # mid-window probes that place 2.000 GHz among the codes
SPAN_BANDS = 2                # then the bands within 2 codes of it, at both window ends
V_KVCO = 0.05                 # K_vco from v_lock -+ 50 mV
V_STEP = 0.02                 # control-port step
T_SET = 15e-9                 # oscillator settling before its window (vco bench: ~10 ns varactor gates)
T_MEAS = 8e-9                 # 16 cycles at 2 GHz
T_AFTER = 8e-9                # after the port step: 1 kOhm x ~2 pF settles in 2 ns
T_STEP = 10e-12               # 50 steps a cycle at 2 GHz
# Free-run codes: the corner's known trim (the ilfd bench's, ilfd.TRIM_START) and one code
# each side, where the trim lands, and RING_SPAN codes further out for the plant's law. The
# rail-to-rail ring's free run is not one power law of its current: at tt codes 4 / 20 / 36 /
# 56 / 72 read 359.5 / 499.3 / 804.7 / 965.4 / 1022.4 MHz (this bench, 2026-12-22), so between
# 20 and 36 the line put code 29 at 671 MHz where it runs 652.1 MHz, and the trim one code off
# the ilfd bench's
RING_SPAN = 8


def ring_codes(corner, top=127):
    """The free-run codes at a corner: its known trim, +-1 and +-RING_SPAN, within 0..top."""
    if corner not in ilfd.TRIM_START:
        raise spice.SimError(f"no known ring trim for corner {corner!r}")
    c = ilfd.TRIM_START[corner]
    return tuple(sorted({min(max(c + d, 0), top) for d in (-RING_SPAN, -1, 0, 1, RING_SPAN)}))

RING_TARGET = 2.0e9 / 3 * (1 + ilfd.TRIM_OFFSET)
EDGE_START = (1.90e9, 2.10e9)  # the specification's range
EDGE_STEP = 0.1e9             # first outward step; a second one doubles
EDGE_OUT, EDGE_OUT_TT = 1, 2  # outward probes a side: more at tt (jitter)
EDGE_HALVINGS = 1             # of the bracket between the last locked and the first unlocked
# A probe is locked as the logic's count sees it: its ring runs f_inj / 3 within COUNT_TOL
# over the window (the finest band count is 1 in 640). The ilfd bench's own test also wants
# the phase settled by 50 ns, which the fast ring at 2.10 GHz still pulls in (1.0002). An
# unlocked ring beats at sqrt(d^2 - d_L^2) (Adler): past COUNT_TOL within 0.1 % of the edge.
COUNT_TOL = 1e-3
PROBE_STEPS = 25              # a lock probe's steps a cycle of the injection (ilfd_quad read a
                              # tt sample's gaps within 0.03 deg of 50 steps with 25)
PUMP_DT = np.array([-1500, -800, -300, -100, -40, 0, 40, 100, 300, 800, 1500]) * 1e-12
PUMP_LEVELS = (0.6, None, 1.2)   # None: the lock points' median; the outer two widen to cover them
T_FIRST = 2e-9                # first ref edge of a pump run; the second cycle is measured
PUMP_STEP = 20e-12            # the PFD's edges are breakpoints; 375 steps a reference cycle
F_GRID = np.logspace(3, 10, 561)  # 80 points a decade, past the VCO
NOISE_POINTS = 8
KICKS_VCO, KICK_VCO_Q, KICK_VCO_GAP = 24, 20e-15, 3.309e-9
KICKS_RING, KICK_RING_Q, KICK_RING_GAP = 24, 1e-15, 4.617e-9
KICK_WIDTH = 10e-12
# kick runs' steps: the sensitivity's rms at tt moved 1.1 % (VCO, 5 ps against 2.5 ps) and
# 0.7 % (ring, 10 ps against 5 ps)
ISF_STEP_VCO, ISF_STEP_RING = 5e-12, 10e-12
NOISY_OFF = "noisy=0"


def band_bits(vdd, band, noisy=True):
    tail = "" if noisy else f" {NOISY_OFF}"
    return "\n".join(f"Vb{k} b{k}_s 0 {vdd if (band >> k) & 1 else 0}\nRb{k} b{k}_s b{k} 1k{tail}"
                     for k in range(4))


def oscillator_top(vdd, ring_code, noisy=True):
    """VCO, coil, bias and the divider as its load, as the vco bench wires them."""
    tail = "" if noisy else f" {NOISY_OFF}"
    bits = "\n".join(f"Vc{k} c{k}_s 0 {vdd if (ring_code >> k) & 1 else 0}\nRc{k} c{k}_s c{k} 1k{tail}"
                     for k in range(ilfd.CODE_BITS))
    codes = " ".join(f"c{k}" for k in range(ilfd.CODE_BITS))
    return f"""{spice.header()}
Vddv vddv 0 {vdd}
Vdda vdda 0 {vdd}
Xbias vdda 0 en icp iring ivco vmid bias
Xvco vddv 0 en ivco vctrl b0 b1 b2 b3 la lb ct outp outn vco
Xcoil la lb ct 0 coil
Xdiv vdda 0 iring {codes} outp outn i ib q qb ilfd
Cli i 0 {RING_NODE_LOAD}
Clib ib 0 {RING_NODE_LOAD}
Clq q 0 {RING_NODE_LOAD}
Clqb qb 0 {RING_NODE_LOAD}
XMcp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cvmid vmid 0 1p
Ven en_s 0 {vdd}
Ren en_s en 1k{tail}
{bits}
"""


# ---- 1. oscillator --------------------------------------------------------------------------

def vco_cases(vdd, ring_code, cases, name):
    """Each case (band, vctl, step): f over the window, mean vctrl, and with step the port's
    charge for V_STEP. One ngspice process."""
    lines = [f"* model bench: oscillator cases ({name})", oscillator_top(vdd, ring_code),
             band_bits(vdd, 0),
             "Vctl vctl_s 0 PULSE(0.9 0.9 1 100p 100p 1 2)",
             "Vam vctl_s vctl_m 0", "Rctl vctl_m vctrl 1k",
             f".ic v(la)={0.35 * vdd + 0.1:.3f} v(lb)={0.35 * vdd - 0.1:.3f}",
             ".option method=trap", ".control", "set num_threads=1", "set wr_singlescale"]
    outs = []
    for k, (band, vctl, step) in enumerate(cases):
        t_stop = T_SET + T_MEAS + (T_AFTER if step else 0.0)
        v2 = vctl + (V_STEP if step else 0.0)
        out = f"{name}_{k}.dat"
        outs.append(out)
        lines += ["reset", f"alter @vctl[pulse] = [ {vctl:.5f} {v2:.5f} {T_SET + T_MEAS:.4e} 100p 100p 1 2 ]"]
        lines += [f"alter vb{j} dc={vdd if (band >> j) & 1 else 0}" for j in range(4)]
        lines += [f"tran {T_STEP:g} {t_stop:.4e} 0 {T_STEP:g}",
                  f"wrdata {out} v(outp) v(outn) v(vctrl) i(vam)", "destroy all"]
    lines += [".endc", ".end"]
    _, arrays = spice.run(name, "\n".join(lines) + "\n", outs)
    results = []
    for (band, vctl, step), data in zip(cases, arrays):
        if data.shape[1] != 5:
            raise spice.SimError(f"{name}: {data.shape[1]} columns, 5 expected")
        t, vd, vc, i = data[:, 0], data[:, 1] - data[:, 2], data[:, 3], data[:, 4]
        w = (t >= T_SET) & (t <= T_SET + T_MEAS)
        if 0.5 * np.ptp(vd[w]) < 0.1:
            raise spice.SimError(f"band {band} at {vctl:.3f} V: the VCO is not oscillating")
        f = wave.frequency(t[w], vd[w], level=0.0, min_edges=12)
        v_mean = float(np.trapezoid(vc[w], t[w]) / (t[w][-1] - t[w][0]))
        r = {"band": band, "vctl": vctl, "f": f, "v": v_mean}
        if step:
            t0 = T_SET + T_MEAS
            i0 = float(np.trapezoid(i[w], t[w]) / (t[w][-1] - t[w][0]))
            a = t >= t0
            q = float(np.trapezoid(i[a] - i0, t[a]))
            late = t >= t[-1] - 3e-9
            v_end = float(np.trapezoid(vc[late], t[late]) / (t[late][-1] - t[late][0]))
            # i(vam): from vctl_s through the ammeter toward the port
            r["c_port"] = params.port_capacitance(q, v_end - v_mean)
        results.append(r)
    return results


def band_probes(vdd, ring_code):
    """The probe bands at mid-supply (they need no tuning window): lock_points' first step."""
    return vco_cases(vdd, ring_code, [(b, 0.5 * vdd, False) for b in PROBE_BANDS], "vco_probe")


def lock_points(vdd, ring_code, log, window, probes=None):
    """Bands whose window covers 2.000 GHz, each with v_lock, K_vco and the port's capacitance.
    window: (v_lo, v_hi), the tuning window measured at this corner; probes: band_probes' runs
    (made here when None)."""
    v_lo, v_hi = round(window[0], 4), round(window[1], 4)
    if probes is None:
        probes = band_probes(vdd, ring_code)
    fs = np.array([p["f"] for p in probes])
    if np.any(np.diff(fs) >= 0):
        raise spice.SimError(f"probe bands {PROBE_BANDS} do not fall in frequency: {fs / 1e6}")
    centre = float(np.interp(-params.F_TARGET, -fs, PROBE_BANDS))
    bands = [b for b in range(16) if abs(b - centre) <= SPAN_BANDS + 0.5]
    ends = {}
    while True:
        todo = [b for b in bands if b not in ends]
        rows = vco_cases(vdd, ring_code, [(b, v, False) for b in todo for v in (v_lo, v_hi)],
                         f"vco_ends_{len(ends)}")
        for b in todo:
            pair = [r for r in rows if r["band"] == b]
            ends[b] = (pair[0]["f"], pair[1]["f"])
            print(f"band {b:2d}: {pair[0]['f'] / 1e6:8.2f} MHz at {pair[0]['v']:.3f} V, "
                  f"{pair[1]['f'] / 1e6:8.2f} MHz at {pair[1]['v']:.3f} V", file=log, flush=True)
        cover = params.covering_bands(ends)
        grow = [b for b in (min(ends) - 1, max(ends) + 1)
                if 0 <= b <= 15 and (not cover or b in (min(cover) - 1, max(cover) + 1))]
        if not grow:
            break
        bands = sorted(set(bands) | set(grow))
    if not cover:
        raise spice.SimError(f"no band's window covers {params.F_TARGET / 1e9:.3f} GHz")
    estimates = {b: params.lock_voltage([v_lo, v_hi], list(ends[b])) for b in cover}
    cases = []
    for b in cover:
        v0 = min(max(estimates[b], v_lo + V_KVCO), v_hi - V_KVCO)
        cases += [(b, v0 - V_KVCO, False), (b, v0 + V_KVCO, True)]
    rows = vco_cases(vdd, ring_code, cases, "vco_kvco")
    points = []
    for b in cover:
        lo, hi = [r for r in rows if r["band"] == b]
        k = params.slope((lo["v"], hi["v"]), (lo["f"], hi["f"]))
        v_lock = lo["v"] + (params.F_TARGET - lo["f"]) / k
        points.append({"band": b, "k_vco": k, "v_lock": v_lock, "c_port": hi["c_port"],
                       "f_pair": (lo["f"], hi["f"])})
    return points, ends


# ---- 2. ring divider -------------------------------------------------------------------------

def ring_runs(vdd, corner):
    """Free run at the corner's ring_codes (a code whose ring is still settling is left out of
    the law, at least three must settle) and the code nearest the trim's aim."""
    unsettled = set()
    codes_run = ring_codes(corner)

    def one(code):
        w = ilfd.simulate(code, vdd)
        f = ilfd.window_frequency(w["t"], w["i"] - w["ib"], ilfd.T_SETTLE_FREE, unsettled, code)
        return f, fb_delay(w["t"], w["i"] - w["ib"], w["fb"], vdd, ilfd.T_SETTLE_FREE)

    # the codes side by side, one process each: the R1 fault reruns this bench at every corner
    with ThreadPoolExecutor(max_workers=len(codes_run)) as pool:
        got = list(pool.map(one, codes_run))
    freqs = [f for f, _ in got]
    delays = dict(zip(codes_run, (d for _, d in got)))
    measured = list(zip(codes_run, freqs))
    kept = [(c, f) for c, f in measured if c not in unsettled]
    if unsettled:
        print(f"ring free run: codes {sorted(unsettled)} still settling, left out", file=sys.stderr)
    if len(kept) < 3:
        raise wave.MeasureError(f"only {len(kept)} ring codes settled: {measured}")
    codes, freqs = [c for c, _ in kept], [f for _, f in kept]
    code = params.ring_code_for(codes, freqs, RING_TARGET)
    # fb's delay at the measured code nearest the trimmed one
    near = min(delays, key=lambda c: abs(c - code))
    return {"codes": codes, "free_run_hz": freqs, "code": code, "locked": {},
            "fb_delay_s": delays[near], "fb_delay_code": near}


def fb_delay(t, ring, fb, vdd, t_from):
    """Ring edge to fb edge (the clock buffer and div5): the median, over fb's rising edges
    after t_from, of the time since the ring's last rising crossing (i - ib through 0)."""
    er = wave.crossings(t, ring, 0.0, "rise")
    ef = wave.crossings(t, fb, vdd / 2, "rise")
    ef = ef[ef >= t_from]
    if ef.size < 2 or er.size < 2:
        raise wave.MeasureError(f"fb delay: {ef.size} fb and {er.size} ring edges after the start")
    d = []
    for e in ef:
        before = er[er < e]
        if before.size == 0:
            continue
        d.append(e - before[-1])
    if len(d) < 2:
        raise wave.MeasureError("fb delay: no fb edge after a ring edge")
    period = float(np.median(np.diff(er)))
    out = float(np.median(d))
    if not 0 < out < period:
        raise wave.MeasureError(f"fb delay {out * 1e12:.0f} ps is not within a ring cycle")
    return out


def counts_locked(point):
    """An ilfd point locked as the logic counts: its own test, or f_inj / 3 within COUNT_TOL."""
    return bool(point["locked"]) or abs(point["ratio"] - 1.0) <= COUNT_TOL


def edge_search(probe, start, direction, out_steps, halvings=EDGE_HALVINGS, step=EDGE_STEP):
    """{f: locked} of a lock edge's probes: start, then outward (direction -1 low, +1 high)
    by step, doubling, at most out_steps probes until one fails, then at most `halvings`
    halvings of the last bracket. An unlocked start is halved toward F_TARGET instead.
    probe(f) -> bool. The edge is the outermost locked probe (a lower bound of the range)."""
    seen = {}

    def at(f):
        seen[f] = int(bool(probe(f)))
        return seen[f]

    if at(start):
        good, bad = start, None
        for _ in range(out_steps):
            f = good + direction * step
            step *= 2
            if at(f):
                good = f
            else:
                bad = f
                break
    else:
        good, bad = params.F_TARGET, start
    if bad is not None:
        for _ in range(halvings):
            f = 0.5 * (good + bad)
            if at(f):
                good = f
            else:
                bad = f
    return seen


def lock_edge(ring, vdd, side, out_steps):
    """One lock edge's probes at the ring's code, side 0 low and 1 high."""
    code = ring["code"]
    return edge_search(lambda f: counts_locked(ilfd.point(code, vdd, f, steps=PROBE_STEPS)),
                       EDGE_START[side], (-1, 1)[side], out_steps)


def lock_range(locked, centre=params.F_TARGET):
    """(low, high): the outermost probes locked without a gap either side of the centre.
    locked = {f_inj: 0/1}; a side with no locked probe fails."""
    below = sorted((f for f in locked if f < centre), reverse=True)
    above = sorted(f for f in locked if f > centre)
    lo = hi = None
    for f in below:
        if not locked[f]:
            break
        lo = f
    for f in above:
        if not locked[f]:
            break
        hi = f
    if lo is None or hi is None:
        raise wave.MeasureError(f"no lock range about {centre / 1e9:.3f} GHz in the probes {locked}")
    return lo, hi


def injection_bandwidth(locked, centre=params.F_TARGET, n=3):
    """The divider's phase-tracking bandwidth (Hz) from its lock range, by Adler's relation.

    Injected at n times its own frequency, the ring obeys dphi/dt = w_free + w_L sin(psi),
    psi = theta_inj - n phi: it holds f_inj within +-n w_L / 2 pi of n f_free, and a phase
    error of its own decays at n w_L cos(psi0), sin(psi0) = (centre - mid) / half. Its own
    noise is high-passed there: half the lock range at the injection, times cos(psi0), not
    the half range at the output. locked = {f_inj: 0/1}; the range is the probes locked
    without a gap either side of the centre (a lower bound, so is this), and 1.90..2.10 GHz
    must be inside it."""
    if not any(f < centre for f in locked) or not any(f > centre for f in locked):
        raise wave.MeasureError("lock probes must lie on both sides of the centre")
    lo, hi = lock_range(locked, centre)
    if lo > 1.90e9 or hi < 2.10e9:
        raise wave.MeasureError(f"the divider does not hold 1.90..2.10 GHz: {locked}")
    half, mid = (hi - lo) / 2, (hi + lo) / 2
    w_l = 2 * np.pi * half / n                  # at the output
    sin_psi = (centre - mid) / half
    return float(n * w_l * np.sqrt(1.0 - sin_psi ** 2) / (2 * np.pi))


# ---- 3. pump ------------------------------------------------------------------------------------

def receiver(name, vdd):
    """A 50 ohm source into two kit inverters on their own supply."""
    return f"""Rs_{name} {name}_src {name}_r 50
XM1n_{name} {name}_m {name}_r 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1p_{name} {name}_m {name}_r vdrx vdrx sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2n_{name} {name} {name}_m 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2p_{name} {name} {name}_m vdrx vdrx sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def pump_top(vdd):
    return f"""{spice.header()}
Vdd vdd 0 {vdd}
Vdrx vdrx 0 {vdd}
Xbias vdd 0 vdd icp iring ivco vmid bias
XMiv ivco ivco vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMir iring iring 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cvmid vmid 0 1p
Xcp vdd 0 up upb dn dnb icp vcpo cp
"""


def pump_curve(vdd, levels, c_port):
    """Charge of the second reference cycle against fb - ref at each vcp level, delivered
    into the loop filter itself (lpf, its vctrl loaded by the varactors' port c_port, every
    node started at the level), and the overlap of up and dn at zero phase (the pump's noise
    duty). Into the filter, not into a held vcp: vcp swings 0.1 to 0.15 V in a 250 ps
    pulse, and the pump then delivers 0.77 to 0.87 of its held-vcp charge (scratch decks at
    tt, 2026-12-22; design review R28)."""
    high = 0.5 * T_REF - 100e-12
    t_stop = T_FIRST + 1.5 * T_REF + 0.5 * T_REF

    def level(j):
        """One process a vcp level (they lie on the bench's serial path): its phase points."""
        lines = ["* model bench: pump charge per cycle against phase", pump_top(vdd),
                 receiver("ref", vdd), receiver("fb", vdd),
                 "Xpfd vdd 0 ref fb up upb dn dnb lks pfd", "Clks lks 0 5f",
                 "Vim vcpo vcp 0", "Xlpf vdd 0 vcp vctrl pre vmid lpf", "Vpre pre 0 0",
                 f"Cport vctrl 0 {c_port:.4e}",
                 f".ic v(vcp)={levels[j]:.5f} v(vctrl)={levels[j]:.5f} v(xlpf.nc1)={levels[j]:.5f}",
                 f"Vref ref_src 0 PULSE(0 {vdd} {T_FIRST:.4e} 100p 100p {high:.4e} {T_REF:.6e})",
                 f"Vfb fb_src 0 PULSE(0 {vdd} {T_FIRST:.4e} 100p 100p {high:.4e} {T_REF:.6e})",
                 ".option method=trap", ".control", "set num_threads=1", "set wr_singlescale"]
        outs = []
        for k, dt in enumerate(PUMP_DT):
            out = f"pump_{j}_{k}.dat"
            outs.append(out)
            lines += ["reset",
                      f"alter @vfb[pulse] = [ 0 {vdd} {T_FIRST + dt:.5e} 100p 100p {high:.4e} {T_REF:.6e} ]",
                      f"tran {PUMP_STEP:g} {t_stop:.5e} 0 {PUMP_STEP:g}",
                      f"wrdata {out} i(vim) v(up) v(dn)", "destroy all"]
        lines += [".endc", ".end"]
        return spice.run(f"pump_curve_{j}", "\n".join(lines) + "\n", outs)[1]

    with ThreadPoolExecutor(max_workers=len(levels)) as pool:
        arrays = [a for got in pool.map(level, range(len(levels))) for a in got]
    q = np.zeros((len(levels), PUMP_DT.size))
    overlap = None
    a, b = T_FIRST + 0.5 * T_REF, T_FIRST + 1.5 * T_REF    # the second cycle, quiet edges
    for j in range(len(levels)):
        for k, dt in enumerate(PUMP_DT):
            d = arrays[j * PUMP_DT.size + k]
            if d.shape[1] != 4:
                raise spice.SimError(f"pump run: {d.shape[1]} columns, 4 expected")
            t, i = d[:, 0], d[:, 1]
            m = (t >= a) & (t <= b)
            # i(vim): into the ammeter from the pump, i.e. out of the pump into vcp
            q[j, k] = float(np.trapezoid(i[m], t[m]))
            if dt == 0 and j == len(levels) // 2:
                both = (d[:, 2] > 0.5 * vdd) & (d[:, 3] > 0.5 * vdd)
                overlap = float(np.trapezoid(both[m].astype(float), t[m]))
    if not overlap or overlap <= 0:
        raise spice.SimError("up and dn never overlap at zero phase: no reset pulse seen")
    return q, overlap


def lks_edges(dt, high):
    """lks's window from probes of a constant phase error: (late edge, early edge), s, each the
    midpoint between the largest |dt| of its sign with lks low and the smallest with lks high,
    lks high at every probe beyond. dt: fb - ref (> 0 fb late), high: lks read high."""
    dt, high = np.asarray(dt, dtype=float), np.asarray(high, dtype=bool)
    if dt.shape != high.shape or dt.size == 0 or not np.all(np.isfinite(dt)):
        raise wave.MeasureError("lks probes: one reading for each phase, and some phases")
    edges = []
    for sign in (1, -1):
        side = sign * dt > 0
        d, h = np.abs(dt[side]), high[side]
        order = np.argsort(d)
        d, h = d[order], h[order]
        if d.size < 2 or h[0] or not h[-1]:
            raise wave.MeasureError(f"lks probes, fb {'late' if sign > 0 else 'early'}: low at "
                                    f"the smallest error and high at the largest are needed: "
                                    f"{list(zip(d * 1e12, h))}")
        first = int(np.argmax(h))
        if not np.all(h[first:]):
            raise wave.MeasureError(f"lks falls again beyond its edge at {d[first] * 1e12:.0f} ps")
        edges.append(0.5 * (d[first - 1] + d[first]))
    return tuple(edges)


def lks_fine(d, high, grid=LKS_DT, every=LKS_COARSE):
    """The grid points to probe after a coarse pass: those between its largest |dt| read low
    and the next coarse point (read high), where the coarse pass has one of each with the
    low below the high; none otherwise (lks_edges then fails on the coarse readings)."""
    d, high = np.asarray(d, dtype=float), np.asarray(high, dtype=bool)
    if d.shape != high.shape or d.size == 0:
        raise wave.MeasureError("lks coarse probes: one reading for each phase, and some phases")
    order = np.argsort(d)
    d, high = d[order], high[order]
    if high[0] or not high[-1]:
        return np.array([])
    first = int(np.argmax(high))
    lo, hi = d[first - 1], d[first]
    return np.array([g for g in grid if lo + 1e-15 < g < hi - 1e-15])


def lks_deck(vdd, dts, tag):
    """One process's lks probes: a run for each phase error in dts (fb - ref, s)."""
    high = 0.5 * T_REF - 100e-12
    t_read = T_FIRST + T_REF + 3.5e-9
    lines = ["* model bench: lks against a constant phase error", pump_top(vdd),
             receiver("ref", vdd), receiver("fb", vdd),
             "Xpfd vdd 0 ref fb up upb dn dnb lks pfd", "Clks lks 0 5f",
             "Vim vcpo vcp 0", "Xlpf vdd 0 vcp vctrl pre vmid lpf", "Vpre pre 0 0",
             "Cport vctrl 0 1.5p",
             f".ic v(vcp)={0.5 * vdd:.4f} v(vctrl)={0.5 * vdd:.4f} v(xlpf.nc1)={0.5 * vdd:.4f}",
             f"Vref ref_src 0 PULSE(0 {vdd} {T_FIRST:.4e} 100p 100p {high:.4e} {T_REF:.6e})",
             f"Vfb fb_src 0 PULSE(0 {vdd} {T_FIRST:.4e} 100p 100p {high:.4e} {T_REF:.6e})",
             ".option method=trap", ".control", "set num_threads=1", "set wr_singlescale"]
    outs = []
    for k, dt in enumerate(dts):
        out = f"{tag}_{k}.dat"
        outs.append(out)
        lines += ["reset",
                  f"alter @vfb[pulse] = [ 0 {vdd} {T_FIRST + dt:.5e} 100p 100p {high:.4e} {T_REF:.6e} ]",
                  f"tran {PUMP_STEP:g} {t_read + 0.2e-9:.5e} 0 {PUMP_STEP:g}",
                  f"wrdata {out} v(lks)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", outs, t_read


def lks_probes(vdd, dts, tag):
    """lks read high (bool) at each phase error of dts, from one ngspice process."""
    if len(dts) == 0:
        return []
    text, outs, t_read = lks_deck(vdd, dts, tag)
    arrays = spice.run(tag, text, outs)[1]
    high_at = []
    for d in arrays:
        t, v = d[:, 0], d[:, 1]
        if t[-1] < t_read:
            raise spice.SimError(f"lks run ended at {t[-1] * 1e9:.2f} ns, before its reading")
        high_at.append(float(np.interp(t_read, t, v)) > 0.5 * vdd)
    return high_at


def lks_window(vdd):
    """The PFD's lock sample at this corner: fb offset from ref by a constant error, the pump
    and filter as in the pump runs at mid-supply; lks read after the second reference cycle's
    samples (~1.4 ns after each edge). Each sign on its own process: LKS_DT's every
    LKS_COARSE-th point, then the grid's points inside the bracket that they find (lks_fine).
    Returns (late edge, early edge), s, from every probe read (lks_edges)."""
    def one_sign(sign):
        tag = "lks_late" if sign > 0 else "lks_early"
        d = LKS_DT[::LKS_COARSE]
        high = lks_probes(vdd, sign * d, tag + "_coarse")
        fine = lks_fine(d, high)
        return (np.concatenate([d, fine]) * sign,
                list(high) + lks_probes(vdd, sign * fine, tag + "_fine"))

    with ThreadPoolExecutor(max_workers=2) as pool:
        sides = list(pool.map(one_sign, (1, -1)))
    dts = np.concatenate([sides[0][0], sides[1][0]])
    return lks_edges(dts, sides[0][1] + sides[1][1])


def compliance_edges(v, i, vdd, share=COMPLIANCE):
    """The pump's output range from its current against vcp: (low, high), the lowest vcp from
    which the sinking current stays within `share` of its mid-supply value upward, and the
    highest to which the sourcing current does. v: vcp (rising), i: {'up': A, 'dn': A}."""
    v = np.asarray(v, dtype=float)
    if v.size < 5 or np.any(np.diff(v) <= 0) or not (v[0] < 0.5 * vdd < v[-1]):
        raise wave.MeasureError("compliance sweep: rising vcp through mid-supply is needed")
    out = []
    for key, toward in (("dn", -1), ("up", 1)):
        a = np.abs(np.asarray(i[key], dtype=float))
        if a.shape != v.shape or not np.all(np.isfinite(a)):
            raise wave.MeasureError(f"compliance sweep: {key} current garbled")
        mid = float(np.interp(0.5 * vdd, v, a))
        if mid <= 0:
            raise wave.MeasureError(f"compliance sweep: no {key} current at mid-supply")
        idx = np.arange(v.size)
        start = int(np.searchsorted(v, 0.5 * vdd))
        path = idx[start::toward] if toward > 0 else idx[start::-1]
        edge = v[path[-1]]
        for k in path:
            if a[k] < share * mid:
                edge = v[k - toward]
                break
        else:
            raise wave.MeasureError(f"compliance sweep: the {key} current never leaves "
                                    f"{share:.0%} of its mid value: no edge inside 0..vdd")
        out.append(float(edge))
    if not out[0] < 0.5 * vdd < out[1]:
        raise wave.MeasureError(f"compliance edges {out} do not straddle mid-supply")
    return tuple(out)


def compliance_deck(vdd, side, lo=0.0, hi=None, tag=None):
    """The pump with up (side 'up') or dn ('dn') held on, vcp swept by a source from lo to hi
    (default 0 to vdd) in V_DC_STEP; written to TAG.dat (default comp_SIDE)."""
    hi = vdd if hi is None else hi
    tag = tag or f"comp_{side}"
    up = vdd if side == "up" else 0
    dn = vdd if side == "dn" else 0
    lines = [f"* model bench: the pump's output range, {side} on", pump_top(vdd),
             f"Vcp vcpo 0 {0.5 * vdd:.4f}",
             f"Vup up 0 {up}", f"Vupb upb 0 {vdd - up}", f"Vdn dn 0 {dn}", f"Vdnb dnb 0 {vdd - dn}",
             ".control", "set num_threads=1", "set wr_singlescale",
             f"dc Vcp {lo:.4f} {hi:.4f} {V_DC_STEP:g}", f"wrdata {tag}.dat i(vcp)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_parts(vdd, step=V_DC_STEP):
    """The compliance sweep's grid 0..vdd in two parts, (0, m) and (m + step, vdd), m the last
    grid point at or under mid-supply: each part its own process."""
    m = round(np.floor(0.5 * vdd / step + 1e-9) * step, 6)
    return ((0.0, m), (round(m + step, 6), vdd))


def tuning_window(vdd):
    """The pump's compliance at this corner (bias block and pump, up or dn held on, vcp swept
    by a source; each sweep in two parts (sweep_parts), the four side by side, one process
    each, as every point of a sweep reaches its operating point by gmin stepping, half a
    second a point alone): its edges, and the window the bench uses, never past the
    architecture's V_EDGE from each rail. Returns (window (lo, hi), edges (lo, hi))."""
    parts = sweep_parts(vdd)

    def part(job):
        side, k = job
        tag = f"comp_{side}_{k}"
        return spice.run(f"pump_compliance_{side}_{k}", compliance_deck(vdd, side, *parts[k], tag),
                         [f"{tag}.dat"])[1][0]

    jobs = [(side, k) for side in ("up", "dn") for k in range(len(parts))]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        got = dict(zip(jobs, pool.map(part, jobs)))
    up, dn = (np.vstack([got[(side, k)] for k in range(len(parts))]) for side in ("up", "dn"))
    if up.shape != dn.shape or up.shape[1] != 2 or not np.allclose(up[:, 0], dn[:, 0]):
        raise spice.SimError("compliance runs: the two sweeps differ in their points")
    edges = compliance_edges(up[:, 0], {"up": up[:, 1], "dn": dn[:, 1]}, vdd)
    window = (max(edges[0], V_EDGE), min(edges[1], vdd - V_EDGE))
    return window, edges


# ---- 4. filter --------------------------------------------------------------------------------

def filter_ac(vdd, v_dc, c_ports, with_noise):
    """Z(f) = v(vctrl) / I into vcp for each port capacitance; with_noise: the filter's noise
    at vctrl for the first (pump open: vcp held only through a noiseless 1 TOhm)."""
    fstart, fstop = F_GRID[0], F_GRID[-1]
    lines = ["* model bench: loop filter AC and noise", spice.header(),
             f"Vdd vdd 0 {vdd}", "Vpre preset 0 0", f"Vm vmid 0 {v_dc:.4f}",
             "Xlpf vdd 0 vcp vctrl preset vmid lpf", "Cport vctrl 0 1p",
             f"Rb vcp vb 1e12 {NOISY_OFF}", f"Vb vb 0 {v_dc:.4f}", "Iin 0 vcp DC 0 AC 1",
             ".control", "set num_threads=1", "set wr_singlescale", "set sqrnoise"]
    outs = []
    for k, c in enumerate(c_ports):
        out = f"filter_ac_{k}.dat"
        outs.append(out)
        lines += [f"alter cport {c:.5e}", f"ac dec 80 {fstart:g} {fstop:g}",
                  f"wrdata {out} vr(vctrl) vi(vctrl) vr(vcp) vi(vcp)", "destroy all"]
    if with_noise:
        lines += [f"alter cport {c_ports[0]:.5e}",
                  f"noise v(vctrl) Iin dec 80 {fstart:g} {fstop:g} 1",
                  "setplot noise1", "wrdata filter_noise.dat onoise_spectrum"]
        outs.append("filter_noise.dat")
    lines += [".endc", ".end"]
    _, arrays = spice.run("filter", "\n".join(lines) + "\n", outs)
    zs = []
    for d in arrays[:len(c_ports)]:
        f = d[:, 0]
        if f.size != F_GRID.size or not np.allclose(f, F_GRID, rtol=1e-6):
            raise spice.SimError("filter AC run is not on the model's grid")
        if d.shape[1] != 5:
            raise spice.SimError(f"filter AC run: {d.shape[1]} columns, 5 expected")
        zs.append((d[:, 1] + 1j * d[:, 2], d[:, 3] + 1j * d[:, 4]))
    s_filter = None
    if with_noise:
        s_filter = on_grid(arrays[-1], "filter noise")
    return zs, s_filter


def on_grid(d, what):
    if d.shape[1] != 2:
        raise spice.SimError(f"{what}: {d.shape[1]} columns, 2 expected")
    f = d[:, 0]
    if f.size != F_GRID.size or not np.allclose(f, F_GRID, rtol=1e-6):
        raise spice.SimError(f"{what} is not on the model's grid")
    return d[:, 1]


# ---- 5. noise (tt) ---------------------------------------------------------------------------

def pump_noise(vdd, v_lock):
    """Current noise (A^2/Hz) of the pump and the bias block with up and dn both on."""
    lines = ["* model bench: pump noise, up and dn on", pump_top(vdd),
             f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
             "Vim vcpo vcp 0", f"Rl vcp vl 10k {NOISY_OFF}", f"Vl vl 0 {v_lock:.4f}",
             "Iin 0 vcp DC 0 AC 1",
             ".control", "set num_threads=1", "set wr_singlescale", "set sqrnoise",
             f"noise v(vcp) Iin dec 80 {F_GRID[0]:g} {F_GRID[-1]:g} 1",
             "setplot noise1", "wrdata pump_noise.dat inoise_spectrum", ".endc", ".end"]
    _, (d,) = spice.run("pump_noise", "\n".join(lines) + "\n", ["pump_noise.dat"])
    return on_grid(d, "pump noise")


def kick_source(node, t0, gap, n, q):
    pts = ["0 0"]
    amp = q / KICK_WIDTH
    for k in range(n):
        tk = t0 + k * gap
        pts += [f"{tk:.5e} 0", f"{tk + 2e-12:.5e} {amp:.5e}", f"{tk + KICK_WIDTH:.5e} {amp:.5e}",
                f"{tk + KICK_WIDTH + 2e-12:.5e} 0"]
    return f"Ik_{node} 0 {node} PWL(" + " ".join(pts) + ")"


def isf(t, vd, kicks, q, before, settle):
    """Fourier coefficients of the sensitivity, the period and the crossings."""
    e = wave.crossings(t, vd, 0.0, "rise")
    quiet = e[e < kicks[0] - 0.2e-9]
    if quiet.size < 6:
        raise wave.MeasureError("too few crossings before the first kick")
    period = float(np.mean(np.diff(quiet[-5:])))
    x, h = noise.kick_phases(e, kicks + 0.5 * KICK_WIDTH, period, q, before, settle)
    return noise.fourier_fit(x, h, order=3), period, e


def cycle_points(t, nodes, edge, period):
    """Node voltages at NOISE_POINTS phases of the cycle that starts at a rising crossing."""
    xs = 2 * np.pi * np.arange(NOISE_POINTS) / NOISE_POINTS
    return xs, [{n: float(np.interp(edge + x / (2 * np.pi) * period, t, v)) for n, v in nodes.items()}
                for x in xs]


def vco_noise(vdd, band, v_lock, ring_code):
    """Free-running S_phi of the VCO at a lock point (rad^2/Hz on F_GRID)."""
    t_end = T_SET + KICKS_VCO * KICK_VCO_GAP + 2e-9
    deck = (f"* model bench: VCO impulse sensitivity, {KICKS_VCO} kicks\n"
            + oscillator_top(vdd, ring_code) + band_bits(vdd, band) + "\n"
            + f"Vctl vctl_s 0 {v_lock:.5f}\nRctl vctl_s vctrl 1k\n"
            + kick_source("la", T_SET, KICK_VCO_GAP, KICKS_VCO, KICK_VCO_Q) + "\n"
            + f".ic v(la)={0.35 * vdd + 0.1:.3f} v(lb)={0.35 * vdd - 0.1:.3f}\n"
            + ".option method=trap\n.control\nset num_threads=1\nset wr_singlescale\n"
            + f"tran {ISF_STEP_VCO:.3g} {t_end:.4e} 0 {ISF_STEP_VCO:.3g}\n"
            + "wrdata vco_isf.dat v(la) v(lb)\n.endc\n.end\n")
    _, (d,) = spice.run("vco_isf", deck, ["vco_isf.dat"])
    t, la, lb = d[:, 0], d[:, 1], d[:, 2]
    kicks = T_SET + np.arange(KICKS_VCO) * KICK_VCO_GAP
    coef, period, e = isf(t, la - lb, kicks, KICK_VCO_Q, 1.6e-9, 1.5e-9)
    edge = e[e < T_SET - 1e-9][-1]
    xs, pts = cycle_points(t, {"la": la, "lb": lb}, edge, period)
    # noise currents into la and lb, and into la minus lb, with the tank held at each point
    lines = [f"* model bench: VCO noise at {NOISE_POINTS} points of the cycle",
             oscillator_top(vdd, ring_code, noisy=False), band_bits(vdd, band, noisy=False),
             f"Vctl vctl_s 0 {v_lock:.5f}", f"Rctl vctl_s vctrl 1k {NOISY_OFF}",
             "Vla la_s 0 DC 0.6 AC 1", "Vlb lb_s 0 0.6",
             f"Rma la_s la 1 {NOISY_OFF}", f"Rmb lb_s lb 1 {NOISY_OFF}",
             ".control", "set num_threads=1", "set wr_singlescale", "set sqrnoise"]
    outs = []
    for j, p in enumerate(pts):
        lines += [f"alter vla dc={p['la']:.5f}", f"alter vlb dc={p['lb']:.5f}"]
        for key, out_node in (("aa", "v(la,la_s)"), ("bb", "v(lb,lb_s)"), ("dd", "v(la,lb)")):
            out = f"vco_noise_{j}_{key}.dat"
            outs.append(out)
            lines += [f"noise {out_node} Vla dec 80 {F_GRID[0]:g} {F_GRID[-1]:g} 1",
                      "setplot noise1", f"wrdata {out} onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    _, arrays = spice.run("vco_noise", "\n".join(lines) + "\n", outs)
    s_nodes = []
    for j in range(NOISE_POINTS):
        aa, bb, dd = (on_grid(arrays[3 * j + k], "VCO noise") for k in range(3))   # V^2 on 1 ohm
        s_nodes.append({("la", "la"): aa, ("lb", "lb"): bb, ("la", "lb"): 0.5 * (aa + bb - dd)})
    s_phi = noise.oscillator_noise(F_GRID, coef, xs, s_nodes, {"la": 0.0, "lb": np.pi}, 1 / period)
    return s_phi, coef, period


def ring_noise(vdd, code):
    """Free-running S_phi of the ring at its output (rad^2/Hz on F_GRID): four nodes alike."""
    t0 = 15e-9
    t_end = t0 + KICKS_RING * KICK_RING_GAP + 2e-9
    deck = ilfd.deck(code, vdd, None, "ring_isf")
    deck = deck.replace(".ic v(i)", kick_source("i", t0, KICK_RING_GAP, KICKS_RING, KICK_RING_Q)
                        + "\n.ic v(i)")
    deck = "\n".join(ln if not ln.startswith("tran ") else
                     f"tran {ISF_STEP_RING:.3g} {t_end:.4e} 0 {ISF_STEP_RING:.3g}"
                     for ln in deck.splitlines()) + "\n"
    _, (d,) = spice.run("ring_isf", deck, ["ring_isf.txt"])
    w = ilfd.columns(d, "ring_isf.txt")
    t = w["t"]
    kicks = t0 + np.arange(KICKS_RING) * KICK_RING_GAP
    coef, period, e = isf(t, w["i"] - w["ib"], kicks, KICK_RING_Q, 2.9e-9, 1.5e-9)
    edge = e[e < t0 - 0.5e-9][-1]
    xs, pts = cycle_points(t, {n: w[n] for n in ("i", "ib", "q", "qb")}, edge, period)
    base = ilfd.deck(code, vdd, None, "ring_noise")
    head = base[:base.index(".ic ")]
    lines = [head, f"Rmi i_s i 1 {NOISY_OFF}", "Vi i_s 0 DC 0.9 AC 1", "Vib ib 0 0.9", "Vq q 0 0.9",
             "Vqb qb 0 0.9", ".control", "set num_threads=1", "set wr_singlescale", "set sqrnoise"]
    outs = []
    for j, p in enumerate(pts):
        lines += [f"alter vi dc={p['i']:.5f}", f"alter vib dc={p['ib']:.5f}",
                  f"alter vq dc={p['q']:.5f}", f"alter vqb dc={p['qb']:.5f}"]
        out = f"ring_noise_{j}.dat"
        outs.append(out)
        lines += [f"noise v(i,i_s) Vi dec 80 {F_GRID[0]:g} {F_GRID[-1]:g} 1",
                  "setplot noise1", f"wrdata {out} onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    _, arrays = spice.run("ring_noise", "\n".join(lines) + "\n", outs)
    s_nodes = [{("i", "i"): on_grid(a, "ring noise")} for a in arrays]
    s_phi = 4 * noise.oscillator_noise(F_GRID, coef, xs, s_nodes, {"i": 0.0}, 1 / period)
    return s_phi, period


# ---- model ----------------------------------------------------------------------------------

RING_FLOOR_UNITS = 24          # each ring half's units at code 0 (circuits/ilfd.sp: the floor)


def plant_inputs(ring, ends, points, pump, r1, c1, c2, window, lks, pump_dt=None, pump_q=None):
    """window: the tuning window (lo, hi), V; lks: lks's edges (late, early), s."""
    return {"ring_codes": ring["codes"], "ring_free_run_hz": ring["free_run_hz"],
            "ring_code": ring["code"], "ring_lock_probes_hz": ring["locked"],
            "band_ends_hz": ends, "lock_points": points, "pump_gain_a": pump,
            "pump_dt_s": list(PUMP_DT if pump_dt is None else pump_dt), "pump_q_c": list(pump_q),
            "r1_ohm": r1, "c1_f": c1, "c2_f": c2, "fb_delay_s": ring["fb_delay_s"],
            "window_v": tuple(window), "lks_edges_s": tuple(lks)}


def plant_from_runs(inputs, vdd):
    """The calibration's plant (model/plant.py) from this bench's block runs.

    Ring: f = f_at ((units + code) / (units + code_at))^k, f_at read between the measured
    codes (log-linear), k by least squares on the codes within one of code_at (on all where
    fewer than two are); lock range from the probes locked without a gap about 2.000 GHz. Bands: f at mid-window
    f_top / sqrt(1 + step band), from the band ends; K_vco per band from its window, linear
    in band. Pump: the measured charge a cycle against phase at the lock points' median vcp,
    its slope near zero as the small-signal current. C2: the filter's own plus the varactors'
    port at the lock points. Tuning window and lks window as measured: the window the bench
    used, lks's nearer edge (it rises there whichever way fb is off)."""
    from model.plant import Plant
    codes = np.asarray(inputs["ring_codes"], dtype=float)
    f_free = np.asarray(inputs["ring_free_run_hz"], dtype=float)
    code = inputs["ring_code"]
    # the law near the trim: the exponent from the codes within one of it (all codes where
    # fewer than two are), f_at read between the measured codes, never off the fit (at fast
    # the ring at code + 8 runs 54 % above code's free run for 24 % more current, and a fit
    # over all five put f_at 5.6 % above the measured free run)
    if not codes.min() <= code <= codes.max():
        raise spice.SimError(f"ring code {code} lies outside the measured codes {codes.tolist()}: "
                             "its free run would be read off the end")
    near = np.abs(codes - code) <= 1
    sel = near if np.count_nonzero(near) >= 2 else np.ones_like(near)
    k_ring, _ = np.polyfit(np.log(RING_FLOOR_UNITS + codes[sel]), np.log(f_free[sel]), 1)
    f_at = float(np.exp(np.interp(np.log(RING_FLOOR_UNITS + code),
                                  np.log(RING_FLOOR_UNITS + codes), np.log(f_free))))
    low, high = lock_range(inputs["ring_lock_probes_hz"])
    bands = np.array(sorted(inputs["band_ends_hz"]), dtype=float)
    if bands.size < 2:
        raise spice.SimError("fewer than two bands measured: the band law cannot be fitted")
    ends = np.array([inputs["band_ends_hz"][int(b)] for b in bands], dtype=float)
    v_lo, v_hi = (float(x) for x in inputs["window_v"])
    if not 0 < v_lo < 0.5 * vdd < v_hi < vdd:
        raise spice.SimError(f"tuning window {v_lo:.3f} .. {v_hi:.3f} V is not about mid-supply")
    edges = [float(x) for x in inputs["lks_edges_s"]]
    if len(edges) != 2 or not all(0 < e < T_REF / 2 for e in edges):
        raise spice.SimError(f"lks edges {edges} s: two, each within half a reference period")
    lks = min(edges)
    f_mid = ends.mean(axis=1)
    slope, inv_top2 = np.polyfit(bands, 1.0 / f_mid ** 2, 1)
    k_band = (ends[:, 1] - ends[:, 0]) / (v_hi - v_lo)
    k_slope, k_top = np.polyfit(bands, k_band, 1)
    c_port = float(np.mean([p["c_port"] for p in inputs["lock_points"]]))
    return Plant(f_ref=F_REF, n_ilfd=3, n_div5=5,
                 ring_f_at=f_at, ring_code_at=int(code), ring_units=float(RING_FLOOR_UNITS),
                 ring_exponent=float(k_ring), ring_speed=1.0,
                 lock_low=low / (3 * f_at), lock_high=high / (3 * f_at),
                 injection=1.0,
                 vco_f_top=float(1.0 / np.sqrt(inv_top2)), band_step=float(slope / inv_top2),
                 kvco_top=float(k_top), kvco_bottom=float(k_top + 15 * k_slope),
                 v_mid=0.5 * vdd, v_low=v_lo, v_high=v_hi, vco_alive=True,
                 icp=float(inputs["pump_gain_a"]), pump_gain=1.0,
                 pump_dt=tuple(float(x) for x in inputs["pump_dt_s"]),
                 pump_q=tuple(float(x) for x in inputs["pump_q_c"]),
                 r1=float(inputs["r1_ohm"]), c1=float(inputs["c1_f"]),
                 c2=float(inputs["c2_f"]) + c_port,
                 lks_window=lks, fb_delay=float(inputs["fb_delay_s"]))


CAL_LIMIT_US = 40.0           # the calibration model runs this long before it gives up
# the drawn divider's ring by corner (model/plant.py; recorded at slow only): lock_us_drawn
DRAWN_RINGS = {"slow": DRAWN_RING_SLOW}


def lock_us(plant_inputs_, vdd, log, plant=None):
    """lock_us as design review R27 defines it (model/calibration.py's worst_lock): the worst
    settled lock over band targets across one band step, starting phases and loop gain x 0.7,
    1 and 1.3, by the logic's own algorithm on this corner's plant with the pump's measured
    charge curve. A failed or unsettled case reads CAL_LIMIT_US and is counted. Returns
    (worst, failed cases, {gain: (worst settled, worst schedule, worst tail)})."""
    from model.calibration import worst_lock
    plant = plant or plant_from_runs(plant_inputs_, vdd)
    print(f"plant: {plant}", file=log, flush=True)
    worst, rows = worst_lock(plant, limit_us=CAL_LIMIT_US)
    failed = 0
    by_gain = {}
    for g, j, ph, lock in rows:
        ok = np.isfinite(lock.settled_us)
        failed += not ok
        print(f"gain x {g:.1f}, target {j}, start {ph:.0f} deg: flag {lock.us:.3f} us, release "
              f"{lock.release_us:.3f} us, settled {lock.settled_us:.3f} us, ring {lock.ring_code}, "
              f"band {lock.band}{'' if ok else ', ' + (lock.cause or 'not settled')}",
              file=log, flush=True)
        w = by_gain.setdefault(g, [0.0, 0.0, 0.0])
        s_us = min(lock.settled_us, CAL_LIMIT_US)
        w[0] = max(w[0], s_us)
        w[1] = max(w[1], min(lock.release_us, CAL_LIMIT_US))
        w[2] = max(w[2], s_us - min(lock.release_us, s_us))
    for g, (a, b, c) in sorted(by_gain.items()):
        msg = (f"lock at loop gain x {g:.1f}: worst settled {a:.3f} us; schedule to the last "
               f"release {b:.3f} us worst; tail from release to settled {c:.3f} us worst")
        print(msg, file=log, flush=True)
        print(msg, file=sys.stderr, flush=True)
    return min(worst, CAL_LIMIT_US), failed, by_gain


ICP_SIGMA = 0.033             # the pump current's mismatch sigma (design review R36: 60 bias samples)


def icp_spread(points, f, z_of, sigma=ICP_SIGMA):
    """Bandwidth and peaking at I_cp x (1 -+ 3 sigma) at every lock point (R36): (low bw at
    the low current, high bw at the high current, highest peaking of either)."""
    lo = loop.worst_over([{**p, "i_cp": p["i_cp"] * (1 - 3 * sigma)} for p in points], f, z_of)
    hi = loop.worst_over([{**p, "i_cp": p["i_cp"] * (1 + 3 * sigma)} for p in points], f, z_of)
    return lo[1], hi[2], max(lo[3], hi[3])


def main():
    t_start = time.time()
    name, vdd, temp = spice.corner()
    d = spice.workdir()
    log = open(d / "model_report.txt", "w")
    # the jitter row is at tt; RESTROBE_MODEL_NOISE=0 leaves the noise runs out (make plants)
    noisy = name == "tt" and os.environ.get("RESTROBE_MODEL_NOISE", "1") != "0"
    ring_code_load = 32

    # up to nine processes: the pump's compliance (two a side) beside the oscillator's probe
    # bands, then its lock points, then side by side the pump's curve (one a vcp level), the
    # filter and (tt) the VCO's and the pump's noise; the ring's free runs (one a code), low
    # lock edge and (tt) ring noise beside them; lks's window (one a sign), then the high lock
    # edge, beside both once the free runs give the ring's code
    out_steps = EDGE_OUT_TT if noisy else EDGE_OUT
    free_runs = Future()

    def ring_side():
        try:
            ring = ring_runs(vdd, name)
        except BaseException as exc:
            free_runs.set_exception(exc)
            raise
        free_runs.set_result(ring)
        ring["locked"].update(lock_edge(ring, vdd, 0, out_steps))
        return ring

    with ThreadPoolExecutor(max_workers=1) as side, ThreadPoolExecutor(max_workers=1) as edge, \
            ThreadPoolExecutor(max_workers=1) as probe:
        ring_job = side.submit(ring_side)
        # the probe bands at mid-supply beside the tuning window, which the band ends need
        probe_job = probe.submit(band_probes, vdd, ring_code_load)
        # lks's window beside the rest; the tuning window first (the band ends are measured
        # at its edges): a DC sweep of the pump, a second or two
        lks_job = edge.submit(lks_window, vdd)
        window, compliance = tuning_window(vdd)
        msg = (f"pump compliance (within {COMPLIANCE:.0%} of its mid-supply current) "
               f"{compliance[0]:.3f} .. {compliance[1]:.3f} V; tuning window "
               f"{window[0]:.3f} .. {window[1]:.3f} V (never past {V_EDGE} V from a rail)")
        print(msg, file=log, flush=True)
        print(msg, file=sys.stderr, flush=True)
        high_job = edge.submit(lambda: lock_edge(free_runs.result(), vdd, 1, out_steps))
        if noisy:
            ring_noise_job = side.submit(lambda: ring_noise(vdd, free_runs.result()["code"]))
        points, ends = lock_points(vdd, ring_code_load, log, window, probe_job.result())
        if noisy:
            centre = min(points, key=lambda p: abs(p["v_lock"] - 0.5 * vdd))
        v_mid = float(np.median([p["v_lock"] for p in points]))
        v_locks = [p["v_lock"] for p in points]
        levels = [max(window[0], min(PUMP_LEVELS[0], min(v_locks) - 0.02)), v_mid,
                  min(window[1], max(PUMP_LEVELS[2], max(v_locks) + 0.02))]
        # the pump's curve, the filter and (tt) the VCO's and pump's noise need only the lock
        # points: side by side
        with ThreadPoolExecutor(max_workers=4) as after:
            curve_job = after.submit(pump_curve, vdd, levels,
                                     float(np.mean([p["c_port"] for p in points])))
            filter_job = after.submit(filter_ac, vdd, v_mid, [p["c_port"] for p in points], noisy)
            if noisy:
                vco_job = after.submit(vco_noise, vdd, centre["band"], centre["v_lock"],
                                       ring_code_load)
                pump_noise_job = after.submit(pump_noise, vdd, centre["v_lock"])
            q, overlap = curve_job.result()
            zs, s_filter = filter_job.result()
            if noisy:
                s_vco, coef, period = vco_job.result()
                s_pump = pump_noise_job.result()
        if noisy:
            s_ring, ring_period = ring_noise_job.result()
        high = high_job.result()
        ring = ring_job.result()
        lks = lks_job.result()
        ring["locked"] = dict(sorted({**ring["locked"], **high}.items()))
    msg = (f"lks rises beyond {lks[0] * 1e12:.0f} ps with fb late and {lks[1] * 1e12:.0f} ps "
           f"with fb early (the model takes the nearer)")
    print(msg, file=log, flush=True)
    print(msg, file=sys.stderr, flush=True)

    curve = params.PumpCurve(PUMP_DT, levels, q)
    print(f"fb delay (ring edge to fb edge) {ring['fb_delay_s'] * 1e12:.0f} ps at code "
          f"{ring['fb_delay_code']}", file=log, flush=True)
    print(f"ring free run {', '.join(f'{c}: {f / 1e6:.1f}' for c, f in zip(ring['codes'], ring['free_run_hz']))} MHz; "
          f"code {ring['code']} locks at {', '.join(f'{f / 1e9:.3f} GHz: {v}' for f, v in ring['locked'].items())}",
          file=log, flush=True)
    for j, v in enumerate(levels):
        print(f"pump at vcp {v:.3f} V: " + " ".join(f"{dt * 1e12:+.0f}:{c * 1e15:+.1f}"
                                                   for dt, c in zip(PUMP_DT, q[j])) + " (ps:fC)",
              file=log, flush=True)
    fit = loop.fit_filter(F_GRID, *zs[0])
    for p, (z, _) in zip(points, zs):
        p["i_cp"] = curve.gain(p["v_lock"])
        p["z"] = z
        p["static_ps"] = curve.zero(p["v_lock"]) * 1e12
    rows, bw_lo, bw_hi, pk = loop.worst_over(points, F_GRID, lambda p: p["z"])
    for r in rows:
        msg = (f"band {r['band']:2d}: v_lock {r['v_lock']:.3f} V, K_vco {r['k_vco'] / 1e6:.1f} MHz/V, "
               f"port {r['c_port'] * 1e12:.2f} pF, pump gain {r['i_cp'] * 1e6:.0f} uA "
               f"({r['i_cp'] * 1e3:.3f} fC/ps, zero at {r['static_ps']:+.1f} ps), "
               f"bandwidth {r['bw'] / 1e6:.2f} MHz, peaking {r['peaking']:.2f} dB")
        print(msg, file=sys.stderr, flush=True)
        print(msg, file=log, flush=True)
    with (d / "lock_points.csv").open("w") as fh:
        fh.write("band,v_lock_v,k_vco_hz_v,c_port_f,i_cp_a,bw_hz,peaking_db,r1,c1,c2,r3,c3\n")
        for r, z in zip(rows, zs):
            ff = loop.fit_filter(F_GRID, *z)
            fh.write(",".join(f"{x:.6g}" for x in (r["band"], r["v_lock"], r["k_vco"], r["c_port"],
                                                    r["i_cp"], r["bw"], r["peaking"], ff["r1"],
                                                    ff["c1"], ff["c2"], ff["r3"], ff["c3"])) + "\n")
    print(f"filter fit: R1 {fit['r1'] / 1e3:.2f} kOhm, C1 {fit['c1'] * 1e12:.1f} pF, "
          f"C2 {fit['c2'] * 1e12:.3f} pF, R3 {fit['r3'] / 1e3:.2f} kOhm, C3+port "
          f"{fit['c3'] * 1e12:.3f} pF", file=log, flush=True)
    spice.figure("bw_mhz", loop.bandwidth_figure(bw_lo, bw_hi) / 1e6)
    spice.figure("bw_low_mhz", bw_lo / 1e6)
    spice.figure("bw_high_mhz", bw_hi / 1e6)
    spice.figure("peaking_db", pk)
    spice.figure("lock_points", len(rows), "{:d}")
    spice.figure("kvco_min_mhz_v", min(r["k_vco"] for r in rows) / 1e6)
    spice.figure("kvco_max_mhz_v", max(r["k_vco"] for r in rows) / 1e6)
    spice.figure("pump_gain_ua", np.mean([r["i_cp"] for r in rows]) * 1e6)
    # R36: the rows' margin for the pump current's mismatch spread
    bw_s_lo, bw_s_hi, pk_s = icp_spread(points, F_GRID, lambda p: p["z"])
    msg = (f"I_cp x (1 -+ 3 x {ICP_SIGMA:.3f}): bandwidth {bw_s_lo / 1e6:.3f} .. {bw_s_hi / 1e6:.3f} "
           f"MHz (row 1.5 to 4), peaking {pk_s:.3f} dB (row 1.5) beside {bw_lo / 1e6:.3f} .. "
           f"{bw_hi / 1e6:.3f} MHz and {pk:.3f} dB")
    print(msg, file=sys.stderr, flush=True)
    print(msg, file=log, flush=True)
    spice.figure("bw_icp_low_mhz", bw_s_lo / 1e6)
    spice.figure("bw_icp_high_mhz", bw_s_hi / 1e6)
    spice.figure("peaking_icp_db", pk_s)

    if noisy:
        centre = min(rows, key=lambda p: abs(p["v_lock"] - 0.5 * vdd))
        lg = loop.open_loop(F_GRID, centre["z"], centre["i_cp"], centre["k_vco"])
        f_lock = injection_bandwidth(ring["locked"])
        src = noise.to_output(F_GRID, lg, centre["i_cp"], centre["k_vco"],
                              s_pump=noise.pump_noise(F_GRID, s_pump, overlap / T_REF), s_filter=s_filter, s_vco=s_vco,
                              s_ring=s_ring, f_lock_out=f_lock)
        # the kit's poly bodies are voltage-dependent behavioural resistors, silent in .noise:
        # their 4kTR comes in through the fitted filter (at centre's port capacitance)
        body = noise.resistor_noise(F_GRID, loop.fit_filter(F_GRID, *zs[rows.index(centre)]), temp)
        for key in ("R1", "R3"):
            src[key] = noise.to_output(F_GRID, lg, centre["i_cp"], centre["k_vco"],
                                       s_filter=body[key])["filter"]
        total = sum(src.values())
        jit = noise.integrated_jitter(F_GRID, total)
        s_xo = noise.to_output(F_GRID, lg, centre["i_cp"], centre["k_vco"],
                               s_ref=noise.xo_phase_noise(F_GRID))["reference"]
        jit_xo = noise.integrated_jitter(F_GRID, total + s_xo)
        cols = [F_GRID] + [src[k] for k in ("pump", "R1", "R3", "filter", "vco", "ring")] + [s_xo, total]
        np.savetxt(d / "phase_noise.csv", np.column_stack(cols), delimiter=",",
                   header="f_hz,pump,R1,R3,filter,vco,ring,reference_xo,total_ideal_ref",
                   comments="")
        for k, s in src.items():
            print(f"{k}: {noise.integrated_jitter(F_GRID, s) * 1e15:.1f} fs", file=log, flush=True)
        print(f"band {centre['band']}, pump overlap {overlap * 1e12:.0f} ps, injection bandwidth "
              f"{f_lock / 1e6:.1f} MHz (Adler, at least), VCO period {period * 1e12:.1f} ps, ring "
              f"{ring_period * 1e12:.1f} ps", file=log, flush=True)
        spice.figure("jitter_ps", jit * 1e12)
        spice.figure("jitter_xo_ps", jit_xo * 1e12)
    spice.figure("lks_late_ps", lks[0] * 1e12, "{:.0f}")
    spice.figure("lks_early_ps", lks[1] * 1e12, "{:.0f}")
    spice.figure("window_low_v", window[0], "{:.3f}")
    spice.figure("window_high_v", window[1], "{:.3f}")
    spice.figure("run_minutes", (time.time() - t_start) / 60, "{:.1f}")
    inputs = plant_inputs(ring, ends, [{k: r[k] for k in ("band", "v_lock", "k_vco", "c_port", "i_cp")}
                                       for r in rows], curve.gain(v_mid), fit["r1"], fit["c1"], fit["c2"],
                          window, lks, PUMP_DT, q[1])
    plant = plant_from_runs(inputs, vdd)
    rule = "-" * 78
    (d / "plant.toml").write_text(plant.to_toml([
        rule, f"plant_{name}.toml   the logic bench's plant at {name}", rule,
        "Generated by benches/model.py from its block runs at this corner (make plants);",
        "not edited by hand. Ring, bands, pump charge curve and filter as measured there."]))
    t_lock, failed, by_gain = lock_us(inputs, vdd, log, plant)
    spice.figure("lock_us", t_lock)
    spice.figure("lock_fail_cases", failed, "{:d}")
    for g, (a, b, c) in sorted(by_gain.items()):
        tag = f"{int(round(g * 10)):02d}"
        spice.figure(f"lock_us_gain{tag}", a)
        spice.figure(f"schedule_us_gain{tag}", b)
        spice.figure(f"tail_us_gain{tag}", c)
    if name in DRAWN_RINGS:
        # the same plant with the drawn divider's ring (its free-run law and lock range)
        print("drawn divider's ring:", file=log, flush=True)
        t_drawn, failed, _ = lock_us(inputs, vdd, log, plant.but(**DRAWN_RINGS[name]))
        spice.figure("lock_us_drawn", t_drawn)
        spice.figure("lock_fail_cases_drawn", failed, "{:d}")


def plot(csv_path, png_path, title):
    """Phase noise by source at the output (L(f), dBc/Hz) from the bench's phase_noise.csv."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = np.genfromtxt(csv_path, delimiter=",", names=True)
    need = ("f_hz", "pump", "R1", "R3", "filter", "vco", "ring", "reference_xo", "total_ideal_ref")
    if data.dtype.names is None or any(n not in data.dtype.names for n in need) or data.size < 10:
        raise ValueError(f"{csv_path}: not a phase_noise.csv of this bench")
    f = data["f_hz"]
    m = (f >= 1e4) & (f <= 1e8)
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for name, style in (("vco", "-"), ("pump", "-"), ("R1", "-"), ("R3", "-"), ("filter", "-"), ("ring", "-"),
                        ("reference_xo", "--"), ("total_ideal_ref", "k-")):
        label = {"filter": "filter (heads, switches)", "reference_xo": "reference (XO)",
                 "total_ideal_ref": "total, ideal reference", "R1": "R1 body", "R3": "R3 body",
                 "vco": "VCO", "ring": "ring divider"}.get(name, name)
        ax.semilogx(f[m], noise.dbc(np.maximum(data[name][m], 1e-30)), style, lw=1.0, label=label)
    ax.axvspan(1e4, 5e7, color="grey", alpha=0.08)
    ax.set_ylim(-180, -80)
    ax.set_xlabel("offset from 667 MHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=7)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(png_path)
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "--plot":
        plot(*sys.argv[2:])      # CSV PNG title naming the run
        sys.exit(0)
    try:
        main()
    except (spice.SimError, wave.MeasureError, loop.ModelError, OSError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
