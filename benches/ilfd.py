"""ilfd bench: the divide-by-3's free-run trim, lock range and quadrature at the least swing.

The divider (ilfd) runs as it does in the loop: its iring from the bias block (en high, its
icp and ivco pins into kit diodes as the pump and VCO would take them), each ring node loaded
by two qbuf slicers as the top wires them (a buffer on (i, ib) and one on (q, qb) into 100 fF
each output, a second on (i, ib) clocking div5, its dummy on (q, qb)) and the top's estimated
wire loads. The tank is a differential sine source behind 150 ohm a side (the tank's
impedance, Q w L / 2 = 10 x 2pi 2 GHz x 2.4 nH / 2), DC TANK_DC_V, single-ended amplitude
TANK_AMP_V: the VCO's least swing. Code bits are static logic levels.

1. Trim, as the logic does: the code its 7-bit SAR reaches on the ring code with the injection
   off (the tank held at its DC level: the VCO is off while the logic trims), toward 2.000 GHz
   / 3 raised by TRIM_OFFSET (the trim-offset register's default, design review R2): the last
   code whose free run is at or under the target, or the next one up where that is nearer
   (for a frequency rising with the code, as the SAR assumes; probes that do not split at one
   code fail). The bench finds that pair in one running transient, as the chip's ring runs
   through its trim (running_trim): the ring started by a differential kick at the corner's
   known code (TRIM_START), each probe RUN_CYCLES cycles read from T_SETTLE_FREE (the first)
   or RUN_CODE_SETTLE after its code's step, each step by the corner's free-run slope
   (REL_SLOPE) or that of the last two probes until the target is bracketed, then inside the
   bracket. Printed as code and free_run_mhz. Every probe is read again from the run's
   waveform; the kept code must have settled there (its window's halves agree within 0.5 %
   in frequency and 10 % in amplitude), a trial code still settling counts by its mean.
2. Injection at the least swing at 1.90, 1.95, 2.00, 2.05, 2.10 GHz: lock and quadrature.
3. Lock edges, each side on its own: from the outermost point of step 2 that locked next to
   2.000 GHz, or between it and the first that did not, EDGE_WIDTH probes at once. Outward,
   probes at 0.1, 0.2 and 0.3 GHz beyond the last locked point (at most EDGE_ROUNDS such
   rounds) until one fails; then the bracket between the last locked point and the first
   failed one is cut into equal parts on the resolution's grid until it is EDGE_RES (12.5 MHz)
   wide where its locked end lies within EDGE_NEAR (0.1 GHz) of the row's limit (1.90 or 2.10
   GHz), and EDGE_RES_FAR (25 MHz) wide beyond that. The edge printed is the last locked point
   before the first failed one: no probe steps over an unlocked point. A row at its limit is
   decided by step 2's point at the limit itself.
   The outward round from 1.90 and 2.10 GHz is started with step 2's points (a probe beyond a
   point that then fails is dropped or ignored).
The runs share WORKERS ngspice processes, one thread each.

A point is locked when the ring's differential output (i - ib) runs at f_inj / 3 within 1e-4
over N_CYCLES (20) of its cycles after T_SETTLE, and the phase of its edges against the
injection stays within PHASE_TOL_DEG (of the injection's period) of its mean.

Prints:
  code              the trimmed ring code (0..127)
  code_headroom     codes left above it to the rail (127 - code)
  free_run_mhz      free-running ring frequency at that code (injection off)
  lock_low_ghz, lock_high_ghz   the lock edges (last locked frequency each side)
  centre_ghz        their midpoint; centre_shift_pct: centre/3 against free-run, % (R2's offset)
  quad_unlocked_points   how many of the 5 points did not lock (their phases are not read)
  quad_err_deg      worst |phase(q - qb) - phase(i - ib) - 90| at the ring, over the locked points
                    (both the rising and the falling differential crossings)
  quad_err_buf_deg  worst |delay - 90 deg| of out_q after out_i, out_ib after out_q, out_qb after
                    out_ib and out_i after out_qb, over the locked points
  duty_err_pct      worst |duty - 50 %| of the four buffered outputs over the locked points
  ring_cm_v, ring_amp_mv   mean level and least single-ended amplitude (half peak to peak) of
                    i, ib, q, qb at 2.0 GHz: the qbuf inputs' operating point
  power_mw          the ilfd cell's own supply power, injected at 2.0 GHz
  fb_mhz            div5's output at 2.0 GHz (f_inj / 15 expected)
With --codes (bench ilfd_codes) it trims as in step 1, then runs step 4 and the trimmed code's
neighbours side by side, and prints code, free_run_mhz and
  code_span         free run at the top code (127) over that at the trimmed code (the top
                    code's from the last T_FREE_MEAS of its start-up run, settled as a free run
                    must be, unless the trim probed it)
  trim_step_pct     the largest relative free-run step from the trimmed code to a neighbour,
                    100 x max(f(k + 1) / f(k) - 1, f(k) / f(k - 1) - 1) over the codes that
                    exist (the trim's probes, else free runs of their own); a free run that does
                    not rise with the code there fails
  units_margin_mv   at the top code, the least over the five coded unit arrays (the replica's
                    and the four halves') of their common drain less their floor device's vdsat,
                    both saved through the top code's start-up run, over its last T_FREE_MEAS;
                    the array that sets it on stderr
4. Start-up (design review R35; with --codes): from every node at 0 V (the bias block starting with the
   ring, no kick, no mismatch) at codes 0 and 127, the time from the units' gate line (ig) settling
   within 2 % to the ring running (every later 5 ns holds two differential edges of over
   vdd / 2 each way; negative where the ring runs before the bias has settled).
   Printed as startup_code0_ns and startup_code127_ns; a ring that never runs fails.
With RESTROBE_RING_SPEED set (`make ring-load`, outside CI) it first finds the schematic's
trimmed code, then the capacitance per ring node that slows the free-running ring there to that
share of its speed, and runs the whole bench with it, printing ring_load_ff, ring_speed and
schematic_code as well.
With --drawn (bench ilfd_drawn, signoff/ilfd.toml) the netlist holds the divider alone, as
drawn once its layout is set: the deck brings the rest from the schematics of circuits/ (bias,
qbuf, div5, and the kit's standard cells that div5 uses), the same loads as above with the
top's estimated wire loads between the blocks. In a run without mismatch the kit's transistors
that share their nets and sizes (an extracted divider's fingers and units) are simulated as one
instance with m = their count (fold_parallel), the same circuit in fewer devices, and ngspice
solves with KLU. It prints code, free_run_mhz, lock_low_ghz, lock_high_ghz and
  lock_margin_pct   100 x min((1.90 GHz - low) / low, (high - 2.10 GHz) / high): the least
                    distance of the edges beyond the band, as a share of that edge
Writes ilfd_points.csv (f_inj_ghz, locked, ratio, phase_spread_deg, quad_deg, quad_buf_deg,
duty_err_pct) in the run folder ('python3 benches/ilfd.py --plot CSV PNG [TITLE]' draws lock and
quadrature against the injected frequency from it).  Exits non-zero if a simulation or a
measurement fails, or if 2.0 GHz does not lock (with --drawn: if none of the five points locks;
where 2.0 GHz does not, the edges are those of the range about the locked point nearest it).
"""
import csv
import os
import re
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice, wave  # noqa: E402
from model import calibration  # noqa: E402

# ---- the injection source: the VCO's tank (least swing; the vco bench reports the real ones)
# The VCO's tank: DC 0.62..0.67 V over the corners, least single-ended swing 249 mV (slow,
# band 15 at the window's top; vco bench at slow and tt, scratch runs of the same bench).
# The injection is MIM-blocked, so the DC level matters little; the swing is the least.
TANK_DC_V = 0.65
TANK_AMP_V = 0.25
R_TANK = 150.0
F_CENTRE = 2.0e9
# Trim target: 2.0 GHz / 3 raised by the trim offset, the logic's trim-offset register
# default (design review R2), read from its one place (rtl/ctrl_regs.sv, through the
# calibration model). The rail-to-rail ring's lock range sits about its own 3 x free run
# (this bench at tt, slow and fast, 2026-12-22), so the offset is 0.
TRIM_OFFSET = calibration.TRIM_OFFSET / 1024.0
QUAD_POINTS = (1.90e9, 1.95e9, 2.00e9, 2.05e9, 2.10e9)

# ---- timing
T_SETTLE = 50e-9          # injected runs: start-up and lock transient before the window
                          # (a point still settling reads as unlocked, so the edges err
                          # inward); the 83 injected runs of the clean-clone CI run of commit
                          # e64050f (ilfd and model benches, every corner), read again from
                          # 40 ns and 20 cycles, gave every lock state as from 80 ns and 30
# A corner that needs a longer start (main sets T_SETTLE). None since the units' gate line ig
# has its own 400 uA diode (~6 ns): fast had needed 200 ns while iring's own ~12 pF gate line
# settled over ~100 ns
T_SETTLE_CORNER = {}
N_CYCLES = 20             # output cycles measured (at f_inj / 3)
T_SETTLE_FREE = 50e-9     # free-run: start-up before the window. Ten cycles read from 50 ns lie
                          # within 0.013 % of those from 90 ns at tt, slow, fast and cold (the
                          # first probes of the running trims, schematic, 2026-12-25; 30 ns: up
                          # to 0.06 %), within 0.05 % on the drawn divider at tt (fresh runs);
                          # 90 ns before, since the rail-to-rail ring at fast drifted 0.7 %
                          # between a window's halves from 45 ns while the units' gates hung on
                          # iring's own line, ~100 ns (ig now settles in ~6 ns)
T_FREE_MEAS = 45e-9       # free-run window: 30 cycles at 667 MHz
STEPS_PER_CYCLE = 50      # of the free-running ring
INJ_STEPS_PER_CYCLE = 25  # of the injection: the ring's own cycle still has ~75 (ilfd_quad read
                          # a tt sample's gaps within 0.03 deg of 50 with 25)

# ---- criteria and search limits (counts, not time)
FREQ_TOL = 1e-4
MIN_RUNNING_EDGES = 8
PHASE_TOL_DEG = 5.0       # of the injection period
EDGE_STEP = 0.1e9         # outward probes at 1, 2, 3 steps beyond the last locked point
EDGE_WIDTH = 3            # probes at once on one side
EDGE_ROUNDS = 4           # outward rounds at most (1.2 GHz)
EDGE_RES = 12.5e6         # bracket width where its locked end lies within EDGE_NEAR of the limit
EDGE_RES_FAR = 25e6       # and beyond that
EDGE_NEAR = 0.1e9
LIMIT_LOW = 1.90e9        # the band the lock rows hold (specification, divider lock range)
LIMIT_HIGH = 2.10e9
FREE_FREQ_TOL = 5e-3       # free-run window halves: frequency
FREE_AMP_TOL = 0.1         # and amplitude
CODE_BITS = 7
# Trim starts: this bench's trims of the rail-to-rail ring with the units on ig (2026-12-22,
# schematic). Any start reaches the same code; a wrong one costs rounds.
TRIM_START = {"tt": 30, "slow": 57, "fast": 9}
# Start-up run (design review R35): long enough for the bias block (its gate line still rose
# at 450 ns at slow, 2026-12-22) and the ring's first tens of ns
T_START = 700e-9
START_SETTLE_TOL = 0.02   # the units' gate line ig within 2 % of its final value
START_WINDOW = 5e-9       # every later window holds START_EDGES differential edges
START_EDGES = 2
# --drawn: first guesses for the extracted divider (the schematic's trims and a few codes more)
TRIM_START_DRAWN = {"tt": 36, "slow": 66, "fast": 13}
TRIM_WIDTH = 3            # trim with fresh probes (trim with a measure): codes probed at once
TRIM_ROUNDS = 10          # rounds at most
# The coded unit arrays, by their names in the divider's schematic: each array's common drain
# and its floor device (24 units in one device, on the gate line ig and the body as every unit)
UNIT_ARRAYS = {"replica": ("aR", "XMRuf"), "Qa": ("aQa", "XMQauf"), "Qb": ("aQb", "XMQbuf"),
               "Ia": ("aIa", "XMIauf"), "Ib": ("aIb", "XMIbuf")}
# Recorded run outside CI (design review R20, `make ring-load`): with RESTROBE_RING_SPEED set,
# each ring node gets the capacitance that slows the free-running ring to that share of the
# schematic's speed at the schematic's trimmed code, as extraction would, before the trim.
RING_SPEED = os.environ.get("RESTROBE_RING_SPEED")
LOAD_TOL = 0.01           # the loaded free-run within 1 % of the share asked
LOAD_STEPS = 6            # secant steps at most
C_NODE_EST = 28e-15       # a ring node's own capacitance as its speed sees it, for the first guess
                          # (the rail-to-rail ring at slow: 6.9 fF a node gives 0.80 of its speed;
                          # 150 fF put the 0.45 case's first guess at 183 fF, where the ring stops)
C_LOAD = 0.0              # added capacitance per ring node (set by main for that run)
WORKERS = 4               # ngspice processes at once (one thread each)
# --drawn: the deck's includes (models, the divider, its own blocks; main sets them), the
# figures printed, and the header's mark of a run without mismatch (the only one folded)
LOADS = None
SOLVER = ""               # " klu" with --drawn: the extracted divider's matrix (3400 equations)
                          # factors four times faster (a free run at tt, 93 s to 23 s); not on
                          # the schematic (two ilfd_quad samples stopped on a singular matrix)
NO_MISMATCH = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)
DRAWN_FIGURES = ("code", "free_run_mhz", "lock_low_ghz", "lock_high_ghz", "probe_step",
                 "probe_rise_tol", "probe_codes_locked")
SHOWN = None
# Recorded run outside CI (design review R11, `make crossings`' drift case): with
# RESTROBE_ILFD_CODE set, the ring keeps the code trimmed at another condition.
PRESET_CODE = os.environ.get("RESTROBE_ILFD_CODE")

CSV_FIELDS = ["f_inj_ghz", "locked", "ratio", "phase_spread_deg", "quad_deg", "quad_buf_deg",
              "duty_err_pct"]


# ------------------------------------------------------------------ measurement maths
def lock_state(t, diff, f_inj, t_from, n_cycles=N_CYCLES, freq_tol=FREQ_TOL,
               phase_tol_deg=PHASE_TOL_DEG):
    """Is the divider locked at f_inj / 3?  Returns (locked, ratio, phase_spread_deg).

    diff: the ring's differential output (i - ib); its rising zero crossings after t_from are
    its edges.  ratio = measured frequency / (f_inj / 3) over the first n_cycles + 1 edges.
    phase_spread_deg: largest distance of an edge's phase against the injection (degrees of
    the injection's period, the injection a sine of zero phase at t = 0) from their circular
    mean.  A ring slower than f_inj / 3 gives fewer than n_cycles + 1 edges in the window and
    reads as not locked (ratio from the edges it gave); a window too short for n_cycles + 1
    cycles at f_inj / 3, or fewer than MIN_RUNNING_EDGES edges (a stopped ring), raise
    MeasureError: a failed measurement, not an unlocked divider.
    """
    if not (f_inj > 0 and np.isfinite(f_inj)):
        raise wave.MeasureError(f"injection frequency {f_inj!r} is not a positive number")
    e = wave.crossings(t, diff, 0.0, "rise")
    e = e[e >= t_from]
    window = float(np.asarray(t)[-1]) - t_from
    if window * f_inj / 3.0 < n_cycles + 1:
        raise wave.MeasureError(f"window of {window:g} s holds fewer than {n_cycles + 1} cycles "
                                f"at f_inj / 3")
    if e.size < MIN_RUNNING_EDGES:
        raise wave.MeasureError(f"{e.size} ring edges after {t_from:g} s: the ring has stopped")
    short = e.size < n_cycles + 1      # a ring slower than f_inj / 3: not locked, ratio below 1
    e = e[:n_cycles + 1]
    f = (e.size - 1) / (e[-1] - e[0])
    ratio = f / (f_inj / 3.0)
    ang = 2 * np.pi * ((e * f_inj) % 1.0)
    mean = np.angle(np.mean(np.exp(1j * ang)))
    dev = np.angle(np.exp(1j * (ang - mean)))
    spread = float(np.degrees(np.max(np.abs(dev))))
    locked = not short and abs(ratio - 1.0) <= freq_tol and spread <= phase_tol_deg
    return bool(locked), float(ratio), spread


def _wrap(deg):
    """An angle in degrees, into (-180, 180]."""
    w = (deg + 180.0) % 360.0 - 180.0
    return 180.0 if w == -180.0 else w


def quad_errors_ring(t, i, ib, q, qb, t_from):
    """Quadrature errors at the ring, degrees: q - qb after i - ib, and qb - q after ib - i
    (rising and falling differential crossings), each minus 90 and wrapped to (-180, 180]."""
    a = wave.phase_deg(t, np.asarray(i) - ib, np.asarray(q) - qb, 0.0, 0.0, t_from)
    b = wave.phase_deg(t, np.asarray(ib) - i, np.asarray(qb) - q, 0.0, 0.0, t_from)
    return [_wrap(a - 90.0), _wrap(b - 90.0)]


def quad_errors_buffered(t, out_i, out_q, out_ib, out_qb, level, t_from):
    """Quadrature errors of four CMOS phases, degrees: each phase's rising edges after the one
    before it in the order i, q, ib, qb (and qb -> i), minus 90, wrapped to (-180, 180]."""
    order = [out_i, out_q, out_ib, out_qb]
    errs = []
    for k in range(4):
        ref, sig = order[k], order[(k + 1) % 4]
        errs.append(_wrap(wave.phase_deg(t, ref, sig, level, level, t_from) - 90.0))
    return errs


def duty_errors_pct(t, outs, level, t_from):
    """|duty - 50 %| of each CMOS output, in % of the period."""
    return [abs(100.0 * wave.duty(t, v, level, t_from) - 50.0) for v in outs]


def worst_abs(values):
    """The largest magnitude among values (any order); empty or non-finite input fails."""
    values = list(values)
    if not values or not np.all(np.isfinite(values)):
        raise wave.MeasureError(f"no finite values to take the worst of: {values!r}")
    return float(abs(wave.worst(values)))


def sar_code(measure, target, bits=CODE_BITS):
    """The logic's trim: successive approximation on a code whose frequency rises with it,
    then the nearer of the result and the next code up.  measure(code) -> frequency; each code
    is measured once.  Returns (code, frequency at code, {code: frequency})."""
    seen = {}

    def f(c):
        if c not in seen:
            seen[c] = float(measure(c))
            if not (seen[c] > 0 and np.isfinite(seen[c])):
                raise wave.MeasureError(f"code {c}: frequency {seen[c]!r}")
        return seen[c]

    code = 0
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        if f(trial) <= target:
            code = trial
    best = code
    if code + 1 < (1 << bits) and abs(f(code + 1) - target) < abs(f(code) - target):
        best = code + 1
    return best, f(best), seen


def trim_pick(probes, target, bits=CODE_BITS):
    """The trimmed code: the last code at or below target, or the next one up if that is
    nearer (code 0 if every code is above, the top code if every code is below), as the
    logic's SAR gives it for a frequency rising with code. The probes must show it: every code
    probed at or below the target under every code probed above it, and codes c and c + 1 on
    either side (or the end code beyond it). Under mismatch the free run can fall by a little
    at a carry (31 to 32); the bracket the search finds then stands, where an SAR could land on
    another code. Returns (code, frequency)."""
    top = (1 << bits) - 1
    seen = {}
    for c, f in probes:
        if not (0 <= c <= top) or not (f > 0 and np.isfinite(f)):
            raise wave.MeasureError(f"probe ({c!r}, {f!r}) out of range")
        if c in seen and seen[c] != f:
            raise wave.MeasureError(f"code {c} probed twice with different results")
        seen[c] = f
    below = sorted(c for c in seen if seen[c] <= target)
    above = sorted(c for c in seen if seen[c] > target)
    if below and above and below[-1] > above[0]:
        raise wave.MeasureError(f"code {above[0]} is above the target and code {below[-1]} "
                                f"below it: the probes do not split at one code")
    if not below:
        if above[0] != 0:
            raise wave.MeasureError(f"lowest probe {above[0]} is above the target: not bracketed")
        return 0, seen[0]
    lo = below[-1]
    if lo == top:
        return lo, seen[lo]
    if not above or above[0] != lo + 1:
        raise wave.MeasureError(f"codes {lo} and {lo + 1} not both probed: not bracketed")
    hi = lo + 1
    if abs(seen[hi] - target) < abs(seen[lo] - target):
        return hi, seen[hi]
    return lo, seen[lo]


def _bracketed(seen, target, top):
    """Do the probes hold the SAR's pair (c at or under target, c + 1 over it, or an end)?"""
    below = [c for c in seen if seen[c] <= target]
    above = [c for c in seen if seen[c] > target]
    if not below:
        return 0 in seen
    return max(below) == top or max(below) + 1 in above


def next_codes(seen, target, top, rnd, width=TRIM_WIDTH):
    """The next round's codes: about the code where the probes' slope meets the target, and
    a bracket's middle (both ends known) or a step doubling each round (one end known)."""
    below = sorted(c for c in seen if seen[c] <= target)
    above = sorted(c for c in seen if seen[c] > target)
    lo = below[-1] if below else None
    hi = above[0] if above else None
    if lo is not None and hi is not None:
        inside = list(range(lo + 1, hi))
        if len(inside) <= width:
            return inside
        x = lo + (target - seen[lo]) / (seen[hi] - seen[lo]) * (hi - lo)
        c = min(max(int(np.floor(x)), lo + 1), hi - 2)
        extra = (lo + hi) // 2
        if extra in (c, c + 1):
            extra = c - 1 if c - 1 > lo else c + 2
        return [c, c + 1, extra][:width]
    pts = below[-2:] if hi is None else above[:2]
    slope = 0.0
    if len(pts) == 2 and pts[1] != pts[0]:
        slope = (seen[pts[1]] - seen[pts[0]]) / (pts[1] - pts[0])
    jump = 2 << rnd
    if hi is None:                                   # every probe at or under the target
        d = int(np.ceil((target - seen[lo]) / slope)) if slope > 0 else 1
        d = max(1, d)
        cand = [lo + d - 1, lo + d, lo + max(2 * d, jump)]
        cand = [min(max(c, lo + 1), top) for c in cand]
    else:                                            # every probe over it
        d = int(np.ceil((seen[hi] - target) / slope)) if slope > 0 else 1
        d = max(1, d)
        cand = [hi - d, hi - d + 1, hi - max(2 * d, jump)]
        cand = [max(min(c, hi - 1), 0) for c in cand]
    return list(dict.fromkeys(cand))[:width]


def trim_search(measure_many, target, start, bits=CODE_BITS, width=TRIM_WIDTH,
                rounds=TRIM_ROUNDS):
    """The SAR's code (trim_pick) from probes of up to `width` codes at a time, starting
    about `start`. measure_many(codes) -> their frequencies. Returns (code, frequency,
    {code: frequency}); no bracket within `rounds` rounds fails."""
    top = (1 << bits) - 1
    start = min(max(int(start), 0), top)
    codes = [c for c in (start - 1, start, start + 1) if 0 <= c <= top][:width]
    seen = {}
    for rnd in range(rounds):
        codes = [c for c in dict.fromkeys(codes) if c not in seen]
        if not codes:
            raise wave.MeasureError(f"trim search has no code left to probe: {seen}")
        for c, f in zip(codes, measure_many(codes)):
            f = float(f)
            if not (f > 0 and np.isfinite(f)):
                raise wave.MeasureError(f"code {c}: frequency {f!r}")
            seen[c] = f
        if _bracketed(seen, target, top):
            code, f = trim_pick(seen.items(), target, bits)
            return code, f, seen
        below = [c for c in seen if seen[c] <= target]
        above = [c for c in seen if seen[c] > target]
        if below and above and max(below) > min(above):
            raise wave.MeasureError(f"code {min(above)} is above the target and code "
                                    f"{max(below)} below it: the probes do not split at one code")
        codes = next_codes(seen, target, top, rnd, width)
    raise wave.MeasureError(f"trim: no bracket after {rounds} rounds: {sorted(seen.items())}")


# ------------------------------------------------------------------ running trim
# The ring runs through the search as the chip's does through its trim: one transient, each
# probe steps the code at an ngspice stop and waits RUN_CODE_SETTLE, with no fresh operating
# point. A tt sample's ring stepped 30-31-34-33-32 read each code within 0.045 % of its fresh
# start 20 ns after the step, 0.036 % after 25 (ilfd_quad deck, scratch run, 2026-12-25).
# The search's first step takes the corner's free-run slope near its trim (REL_SLOPE, a share
# of the free run a code), later steps the slope of its last two probes, until a probe falls
# on each side of the target, then the line between the bracket's ends (its middle after an
# end has moved twice running).
REL_SLOPE = {"tt": 0.028, "slow": 0.010, "fast": 0.032}   # the 60 samples of the clean-clone
                          # CI run of commit e64050f about their trims; another corner: tt's
RUN_MAX_PROBES = 2 * CODE_BITS + 2
RUN_CODE_SETTLE = 25e-9   # each later probe, after its code's step
RUN_PERIOD_WIN = 10e-9    # a probe's first look: two rising edges down to 200 MHz
RUN_CYCLES = 10           # free-run cycles measured a probe
RUN_F_SLOWEST = 250e6     # the run's length allows every probe this slow a ring
REMEASURE_TOL = 1e-3      # deck's meas against the waveform's own reading
PROBE_LINE = re.compile(r"^trim probe (\S+) (\S+) (\S+)\s*$")
CODE_LINE = re.compile(r"^trim code (\S+)\s*$")


def trim_control(hint, vdd, target, t_first, tmax, tag, rel=REL_SLOPE["tt"], saves="v(i) v(ib)",
                 after=""):
    """A deck's control part for the running trim: free-run probes from code hint toward
    target (the code bits' sources Vc0.. are altered at a stop and the run resumed, so the
    circuit and its mismatch stay as read; the first probe from t_first, the ring started by
    the deck's own kick; rel: the first step's slope, a share of the free run a code), then
    the logic's pick set on the code bits and `after` run (control lines). Writes TAG_free.txt
    (i, ib of the trim run); echoes 'trim probe CODE F T' for each probe and 'trim code CODE'."""
    top = (1 << CODE_BITS) - 1
    set_bits = "\n".join(f"  let bit = {vdd} * (floor(code / {1 << k}) - 2 * floor(code / "
                         f"{2 << k}))\n  alter vc{k} dc = $&bit" for k in range(CODE_BITS))
    t_stop = t_first + RUN_MAX_PROBES * (RUN_CODE_SETTLE + (RUN_CYCLES + 1.5) / RUN_F_SLOWEST)
    return f""".control
set num_threads=1
save {saves}

* search state lives in the const plot: create it before the first run
let target = {target:.9g}
let top = {top}
let code = {hint}
let lo = -1
let hi = top + 1
let flo = 0
let fhi = 0
let step = 1
let probes = 0
let bit = 0
let f = 0
let pcode = -1
let pf = 0
let dir = 1
let jump = 1
let slope = 0
let moved = 0
let last = -1
let tm = {t_first:.4g}
let tw = tm + {RUN_PERIOD_WIN:.4g}
let tend = 0
let tnow = 0

* trim: injection off, the ring running; each probe looks at its first period, then runs to
* its ten cycles; from the start code toward the target by the corner's slope, then by the
* slope of the last two probes (by 1, 2, 4 ... codes where it is not rising) until the target
* is bracketed
{set_bits}
stop when time > $&tw
tran {tmax:.4g} {t_stop:.4g} 0 {tmax:.4g}
while probes lt {RUN_MAX_PROBES}
  let di = v(i) - v(ib)
  meas tran ta when di=0 rise=1 from=$&tm
  meas tran tp when di=0 rise=2 from=$&tm
  let tend = ta + {RUN_CYCLES + 0.5} * (tp - ta)
  delete all
  stop when time > $&tend
  resume
  let di = v(i) - v(ib)
  meas tran tb when di=0 rise={RUN_CYCLES + 1} from=$&tm
  let f = {RUN_CYCLES} / (tb - ta)
  echo "trim probe $&code $&f $&tm"
  let probes = probes + 1
  let last = moved
  if f le target
    let lo = code
    let flo = f
    let moved = 1
  else
    let hi = code
    let fhi = f
    let moved = 2
  end
  if hi - lo le 1
    break
  end
  if lo ge 0 & hi le top
    * inside the bracket: where the line between its ends meets the target (the code below
    * that), or its middle after an end has moved twice running
    if moved eq last
      let code = floor((lo + hi) / 2)
      let moved = 0
    else
      let code = floor(lo + (target - flo) / (fhi - flo) * (hi - lo))
    end
    if code lt lo + 1
      let code = lo + 1
    end
    if code gt hi - 1
      let code = hi - 1
    end
  else
    let dir = 1
    if lo lt 0
      let dir = -1
    end
    let jump = step
    let slope = f * {rel:.6g}
    if pcode ge 0
      let slope = (f - pf) / (code - pcode)
    end
    if slope gt 0
      let jump = floor(abs(target - f) / slope + 0.5)
      if jump lt 1
        let jump = 1
      end
    end
    let pcode = code
    let pf = f
    let code = code + dir * jump
    if code lt 0
      let code = 0
    end
    if code gt top
      let code = top
    end
    let step = 2 * step
  end
{set_bits}
  let tnow = time[length(time) - 1]
  let tm = tnow + {RUN_CODE_SETTLE:.4g}
  let tw = tm + {RUN_PERIOD_WIN:.4g}
  delete all
  stop when time > $&tw
  resume
end
delete all
wrdata {tag}_free.txt v(i) v(ib)

* the logic's pick: the last code at or below the target, or the next one up if nearer
if hi - lo le 1
  if lo lt 0
    let code = 0
  else
    if hi gt top
      let code = top
    else
      let code = lo
      if abs(fhi - target) lt abs(flo - target)
        let code = hi
      end
    end
  end
  echo "trim code $&code"
{set_bits}
{after}else
  echo "trim not bracketed after $&probes probes"
end
.endc"""


def parse_trim(log):
    """The deck's probes [(code, frequency)], its chosen code and each probe's window start
    (seconds into the trim run, rising), from its log. Every line that starts with 'trim '
    must be a probe or the code."""
    probes, picked, starts = [], [], []
    for line in log.splitlines():
        text = line.strip()
        if not text.startswith("trim "):
            continue
        m, n = PROBE_LINE.match(text), CODE_LINE.match(text)
        try:
            if m:
                code, f, tm = float(m.group(1)), float(m.group(2)), float(m.group(3))
                if code != int(code) or not (f > 0 and np.isfinite(f)):
                    raise ValueError(text)
                if not (tm > 0 and np.isfinite(tm)) or (starts and tm <= starts[-1]):
                    raise ValueError(text)
                probes.append((int(code), f))
                starts.append(tm)
            elif n:
                picked.append(int(n.group(1)))
            else:
                raise ValueError(text)
        except ValueError as exc:
            raise wave.MeasureError(f"trim line not understood: {text!r}") from exc
    if not probes:
        raise wave.MeasureError("no trim probes in the log")
    if len(picked) != 1:
        raise wave.MeasureError(f"{len(picked)} trimmed codes in the log, one expected")
    return probes, picked[0], starts


def start_free_run(probes, start):
    """The free run at the trim's start code (the corner's nominal code), the deck's first
    probe: before the trim, a sample's spread under mismatch at a fixed code. A first probe
    at another code, or none, fails."""
    if not probes:
        raise wave.MeasureError("no trim probes: no free run at the start code")
    code, f = probes[0]
    if code != start:
        raise wave.MeasureError(f"the first probe is at code {code}, not the start code {start}")
    if not (f > 0 and np.isfinite(f)):
        raise wave.MeasureError(f"free run at the start code reads {f!r}")
    return f


def falls(probes):
    """Steps between probed codes where the free run fell as the code rose."""
    pts = sorted(dict(probes).items())
    return [(a, b) for (a, fa), (b, fb) in zip(pts, pts[1:]) if fb < fa]


def free_columns(data, what="wrdata"):
    """The trim run's time and differential ring voltage i - ib, checked."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 3 or not np.all(
            data[:, 0] == data[:, 2]):
        raise spice.SimError(f"{what}: trim run of shape {data.shape}, (n >= 3, 4) on one "
                             f"time base expected")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise spice.SimError(f"{what}: time does not rise through the trim run")
    return data[:, 0], data[:, 1] - data[:, 3]


def deck_cycles(t, d, t_from, n=RUN_CYCLES):
    """The deck's reading: n cycles from the first rising zero crossing after t_from."""
    e = wave.crossings(t[t >= t_from], d[t >= t_from], 0.0, "rise")
    if e.size < n + 1:
        raise wave.MeasureError(f"{e.size} rising crossings after {t_from * 1e9:.0f} ns, "
                                f"{n + 1} needed")
    return n / (e[n] - e[0])


def check_probes(t, d, probes, starts, tol=REMEASURE_TOL, settled=None,
                 code_settle=RUN_CODE_SETTLE):
    """The trim run (time t, i - ib as d) read again at each probe's window: from its start
    for RUN_CYCLES cycles, at the frequency the deck's meas gave; a probe's code holds from
    its window's start to the next probe's step (code_settle before that probe's start) or
    the run's end. The codes in `settled` (every code when None) must also have settled over
    that span. A trial code still settling is judged by its cycles' mean, as the logic's count
    judges it, and as the ilfd bench's trim does; the code kept must settle. Returns the
    frequencies read from the waveform."""
    if len(starts) != len(probes):
        raise wave.MeasureError(f"{len(starts)} window starts for {len(probes)} probes")
    if any(b <= a + code_settle for a, b in zip(starts, starts[1:])):
        raise wave.MeasureError("probe windows overlap the next code's step")
    ends = [b - code_settle for b in starts[1:]] + [t[-1]]
    out = []
    for (code, f_deck), a, b in zip(probes, starts, ends):
        m = (t >= a) & (t <= b)
        if settled is None or code in settled:
            settled_frequency(t[m], d[m], a)
        f = deck_cycles(t[m], d[m], a)
        if abs(f / f_deck - 1.0) > tol:
            raise wave.MeasureError(f"code {code}: meas gave {f_deck / 1e6:.3f} MHz, the "
                                    f"waveform {f / 1e6:.3f} MHz")
        out.append(f)
    return out


# ------------------------------------------------------------------ injected run
def largest_step_pct(freqs, code, top=(1 << CODE_BITS) - 1):
    """The largest relative free-run step about code, %: 100 x max(f(k + 1) / f(k) - 1,
    f(k) / f(k - 1) - 1) over the neighbours in 0..top. freqs ({code: frequency}) must hold
    code and those neighbours, each a positive number, rising with the code: a step down (or
    none) between two codes is an error, not a step."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= top):
        raise wave.MeasureError(f"code {code!r} is outside 0..{top}")
    codes = [c for c in (code - 1, code, code + 1) if 0 <= c <= top]
    if len(codes) < 2:
        raise wave.MeasureError(f"code {code} has no neighbour in 0..{top}")
    missing = [c for c in codes if c not in freqs]
    if missing:
        raise wave.MeasureError(f"no free run at codes {missing}")
    for c in codes:
        f = freqs[c]
        if not (isinstance(f, (int, float)) and np.isfinite(f) and f > 0):
            raise wave.MeasureError(f"code {c}: frequency {f!r}")
    steps = []
    for lo, hi in zip(codes, codes[1:]):
        if not freqs[hi] > freqs[lo]:
            raise wave.MeasureError(f"the free run does not rise from code {lo} "
                                    f"({freqs[lo] / 1e6:.3f} MHz) to code {hi} "
                                    f"({freqs[hi] / 1e6:.3f} MHz)")
        steps.append(freqs[hi] / freqs[lo] - 1.0)
    return 100.0 * max(steps)


def units_margin_mv(t, drains, vdsat, t_from, names=tuple(UNIT_ARRAYS)):
    """The unit arrays' least margin, mV: each array's common drain less its floor device's
    saturation voltage, sample by sample, at its lowest after t_from (drains, vdsat: {array:
    waveform on t}), both by the arrays of names, neither more nor fewer. Returns (margin, the
    array that sets it)."""
    want = set(names)
    for what, d in (("drains", drains), ("vdsat", vdsat)):
        if set(d) != want:
            raise wave.MeasureError(f"{what} holds arrays {sorted(d)}, {sorted(want)} expected")
    margins = {}
    for name in names:
        tt, v = wave.checked(t, drains[name])
        _, sat = wave.checked(t, vdsat[name])
        if not np.all(sat > 0):
            raise wave.MeasureError(f"array {name}: vdsat not positive ({sat.min():g} V)")
        window = tt >= t_from
        if not np.any(window):
            raise wave.MeasureError(f"no samples after {t_from:g} s (run ends at {tt[-1]:g} s)")
        margins[name] = 1e3 * float((v[window] - sat[window]).min())
    least = min(names, key=lambda n: margins[n])
    return margins[least], least


# ------------------------------------------------------------------ processes
_POOL = None              # the bench's ngspice processes (main sets it)


def parallel(fn, items):
    """fn over items on the bench's processes, results in order (in turn without them)."""
    if _POOL is None:
        return [fn(x) for x in items]
    futures = [_POOL.submit(fn, x) for x in items]
    return [f.result() for f in futures]


def submit(fn, *args):
    """fn(*args) as a future: on the bench's processes, or run at once without them (a failed
    run's error kept in the future, as the processes keep it)."""
    if _POOL is not None:
        return _POOL.submit(fn, *args)
    fut = Future()
    try:
        fut.set_result(fn(*args))
    except (spice.SimError, wave.MeasureError) as exc:
        fut.set_exception(exc)
    return fut


class Prober:
    """Injected points at one code, each frequency run once: submit() returns its future (on
    the bench's processes, or run at once without them). A probe asked for early, ahead of
    the search that needs it, is the same run when the search asks; drop_beyond() cancels
    those not yet started beyond a point that failed. run(f, full) is point's form."""

    def __init__(self, code, vdd, run=None):
        self.run = run or (lambda f, full: point(code, vdd, f, full=full))
        self.futures = {}
        self.kept = set()                            # full points: always run
        self.lock = threading.Lock()

    def submit(self, f, full=False):
        k = round(f / 1e3)                           # to the kHz: one grid point, one run
        with self.lock:
            if full:
                self.kept.add(k)
            if k not in self.futures:
                self.futures[k] = submit(self.run, f, full)
            return self.futures[k]

    def locked(self, f):
        return bool(self.submit(f).result()["locked"])

    def drop_beyond(self, f, direction):
        with self.lock:
            for k, fut in self.futures.items():
                if (k * 1e3 - f) * direction > 0 and k not in self.kept:
                    fut.cancel()

    def results(self):
        """Every probe that ran, by frequency; one that failed raises."""
        with self.lock:
            futures = [self.futures[k] for k in sorted(self.futures)]
        return [fut.result() for fut in futures if not fut.cancelled()]


# ------------------------------------------------------------------ decks
def vdsat_vector(dev):
    """ngspice's name for the saturation voltage of a kit nfet in the divider: the kit's
    device is a subcircuit around its model instance, so the path runs through both."""
    return f"@m.xilfd.{dev.lower()}.msky130_fd_pr__nfet_01v8[vdsat]"


def deck(code, vdd, f_inj=None, tag="run", steps=STEPS_PER_CYCLE, start=False, units=False,
         control=None):
    """The bench deck: the injection off (f_inj None) or on at f_inj; with start, the
    injection off and every node from 0 V (uic, no kick) for T_START. With units (a start-up
    run), the arrays' drains and their floor devices' vdsat (UNIT_ARRAYS) are saved in the run
    and written to TAG_drains.txt. control: a control part in place of the deck's own run
    (the running trim's, trim_control), the circuit the same."""
    if units and not start:
        raise ValueError("the units probe is made on a start-up run")
    bits = "\n".join(f"Vc{k} c{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(CODE_BITS))
    codes = " ".join(f"c{k}" for k in range(CODE_BITS))
    if f_inj is None:
        src = (f"Vtp tp 0 {TANK_DC_V}\nVtn tn 0 {TANK_DC_V}\n")
        f_fast = F_CENTRE / 3.0
        tstop = T_START if start else T_SETTLE_FREE + T_FREE_MEAS
    else:
        src = (f"Vtp tp 0 SIN({TANK_DC_V} {TANK_AMP_V} {f_inj:.9g} 0 0 0)\n"
               f"Vtn tn 0 SIN({TANK_DC_V} {TANK_AMP_V} {f_inj:.9g} 0 0 180)\n")
        f_fast = f_inj
        tstop = T_SETTLE + (N_CYCLES + 3) * 3.0 / f_inj
    tmax = 1.0 / (steps * f_fast)
    # a differential kick at t = 0 (.ic), so the ring starts at once rather than from the
    # numerical noise of its balanced DC point; none in the start-up run
    kick = "" if start else f".ic v(i)={0.72 * vdd:.4g} v(ib)={0.58 * vdd:.4g}\n"
    load = "".join(f"Cxl_{n} {n} 0 {C_LOAD:.4g}\n" for n in ("i", "ib", "q", "qb")) if C_LOAD > 0 else ""
    # the units probe: the floor devices' vdsat saved through the run beside their drains (a
    # separate op at code 127 fell to source stepping at fast, singular on the bias block; the
    # start-up run needs no operating point)
    probe = drains = ""
    if units:
        sat = " ".join(vdsat_vector(dev) for _, dev in UNIT_ARRAYS.values())
        probe = f"save all {sat}\n"
        drains = (f"wrdata {tag}_drains.txt "
                  + " ".join(f"v(xilfd.{node.lower()})" for node, _ in UNIT_ARRAYS.values())
                  + f" {sat}\n")
    own = f""".control
set num_threads=1
{probe}tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}{' uic' if start else ''}
wrdata {tag}.txt {'v(i) v(ib) v(xilfd.ig)' if start else 'v(i) v(ib) v(q) v(qb) v(out_i) v(out_ib) v(out_q) v(out_qb) v(fb) i(Vring)'}
{drains}.endc"""
    return f"""* ilfd bench: code {code}, injection {'off' if f_inj is None else f'{f_inj:.6g} Hz'}
{spice.header() if LOADS is None else LOADS}
Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
* bias block, on; its other outputs into kit devices as the pump and the VCO take them
Xbias vdd 0 vdd icp iring ivco vmid bias
XMcp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvc ivco ivco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCvm vmid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* the tank behind its impedance
{src}Rtp tp outp {R_TANK}
Rtn tn outn {R_TANK}
{bits}
Xilfd vddr 0 iring {codes} outp outn i ib q qb ilfd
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
{load}{kick}.option method=trap{SOLVER}
{control or own}
.end
"""


COLS = ["i", "ib", "q", "qb", "out_i", "out_ib", "out_q", "out_qb", "fb", "iring_supply"]


def columns(data, what="wrdata", names=COLS):
    """The bench's waveforms by name from a wrdata array (time, value pairs in the order of
    names), checked: the right number of columns, every pair on the same time base."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or data.shape[0] < 3:
        raise spice.SimError(f"{what} has shape {data.shape}, (n >= 3, {2 * len(names)}) expected")
    if not np.all(np.isfinite(data)):
        raise spice.SimError(f"{what} holds NaN or inf")
    t = data[:, 0]
    if not np.all(data[:, 0::2] == t[:, None]):
        raise spice.SimError(f"{what}: the columns are not on one time base")
    w = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    w["t"] = t
    return w


def simulate(code, vdd, f_inj=None, steps=STEPS_PER_CYCLE):
    tag = f"ilfd_c{code}_" + ("free" if f_inj is None else f"{f_inj / 1e6:.3f}MHz")
    if C_LOAD > 0:
        tag += f"_load{C_LOAD * 1e15:.1f}f"
    _, (data,) = spice.run(tag, deck(code, vdd, f_inj, tag, steps), outputs=[f"{tag}.txt"])
    return columns(data, f"{tag}.txt")


def start_time(t, diff, gate, vdd, tol=START_SETTLE_TOL, window=START_WINDOW,
               edges=START_EDGES):
    """Start-up from 0 V: (time the ring runs) - (time the gate line settles), seconds.
    The gate line has settled after its last sample outside tol of its final value; the ring
    runs from the first differential edge (rising zero crossing with the difference beyond
    +-vdd/2 on both sides) after which every window of that length up to the end holds that
    many edges (the window at least edges + 1/2 of the ring's last periods). A ring that never
    runs so fails."""
    t, diff = wave.checked(t, diff)
    _, gate = wave.checked(t, gate)
    final = gate[-1]
    if not final > 0:
        raise wave.MeasureError(f"gate line ends at {final:g} V: the bias did not start")
    out = np.nonzero(np.abs(gate - final) > tol * final)[0]
    t_bias = t[out[-1]] if out.size else t[0]
    e = wave.crossings(t, diff, 0.0, "rise")
    full = []
    for x in e:
        before = (t >= x - 0.5 * window) & (t < x)
        after = (t > x) & (t <= x + 0.5 * window)
        if (np.any(before) and np.any(after) and diff[before].min() < -vdd / 2
                and diff[after].max() > vdd / 2):
            full.append(x)
    full = np.array(full)
    # a ring slower than edges / window (code 0 runs ~330 MHz at tt) gets a window of
    # edges + 1/2 of its own last periods, so a steady ring always fills it
    if full.size >= 3:
        window = max(window, (edges + 0.5) * float(np.median(np.diff(full[-10:]))))
    if t[-1] - t[0] < 2 * window:
        raise wave.MeasureError(f"run of {t[-1] - t[0]:g} s is shorter than two windows")
    for k, x in enumerate(full):
        starts = np.arange(x, t[-1] - window, window)
        if starts.size and all(np.count_nonzero((full >= a) & (full < a + window)) >= edges
                               for a in starts):
            return float(x - t_bias)
    raise wave.MeasureError(f"the ring does not run: {full.size} full differential edges in "
                            f"{(t[-1] - t[0]) * 1e9:.0f} ns")


def start_up(code, vdd):
    """The start-up run at code: start_time of its waveforms."""
    tag = f"ilfd_c{code}_start"
    _, (data,) = spice.run(tag, deck(code, vdd, None, tag, start=True), outputs=[f"{tag}.txt"])
    data = start_columns(data, f"{tag}.txt")
    return start_time(data[:, 0], data[:, 1] - data[:, 3], data[:, 5], vdd)


def start_columns(data, what):
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 6 or not np.all(data[:, 0::2] == data[:, [0]]):
        raise spice.SimError(f"{what} has shape {data.shape}, (n, 6) on one time base expected")
    return data


def top_run(code, vdd):
    """The start-up run at code with the units probed: its start time, and from its last
    T_FREE_MEAS (after T_START - T_FREE_MEAS, the ring settled as a free run must be) the
    free-running frequency and the units' least margin (mV) with the array that sets it."""
    tag = f"ilfd_c{code}_start_units"
    if C_LOAD > 0:
        tag += f"_load{C_LOAD * 1e15:.1f}f"
    outs = [f"{tag}.txt", f"{tag}_drains.txt"]
    _, (data, units) = spice.run(tag, deck(code, vdd, None, tag, start=True, units=True),
                                 outputs=outs)
    data = start_columns(data, outs[0])
    t, diff = data[:, 0], data[:, 1] - data[:, 3]
    names = list(UNIT_ARRAYS)
    w = columns(units, outs[1], names + [n + "_vdsat" for n in names])
    if not np.array_equal(w["t"], t):
        raise spice.SimError(f"{outs[1]} is not on {outs[0]}'s time base")
    t_from = T_START - T_FREE_MEAS
    f = settled_frequency(t, diff, t_from)
    margin, array = units_margin_mv(t, {n: w[n] for n in names},
                                    {n: w[n + "_vdsat"] for n in names}, t_from)
    return {"start": start_time(t, diff, data[:, 5], vdd), "f": f, "margin": margin,
            "array": array}


def settled_frequency(t, diff, t_from, freq_tol=FREE_FREQ_TOL, amp_tol=FREE_AMP_TOL,
                      min_edges=10):
    """Frequency of a free-running ring's differential output after t_from, required to be
    settled: the window's two halves agree within freq_tol in frequency and amp_tol in
    amplitude (a ring still starting up fails: its small-signal frequency is not its own)."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(diff, dtype=float)
    f_all = wave.frequency(t, diff, 0.0, t_from, min_edges)
    t_mid = 0.5 * (t_from + t[-1])
    halves = [(t >= t_from) & (t < t_mid), t >= t_mid]
    f1 = wave.frequency(t[halves[0]], diff[halves[0]], 0.0, t_from, min_edges // 2)
    f2 = wave.frequency(t[halves[1]], diff[halves[1]], 0.0, t_mid, min_edges // 2)
    a1, a2 = (0.5 * (np.ptp(diff[h])) for h in halves)
    if abs(f2 / f1 - 1.0) > freq_tol or abs(a2 / a1 - 1.0) > amp_tol:
        raise wave.MeasureError(f"ring not settled: halves {f1 / 1e6:.1f} / {f2 / 1e6:.1f} MHz, "
                                f"amplitude {a1 * 1e3:.1f} / {a2 * 1e3:.1f} mV")
    return f_all


def window_frequency(t, diff, t_from, unsettled=None, code=None):
    """settled_frequency; with a set `unsettled`, a ring still settling gives its window's
    mean frequency instead and its code is added to the set."""
    try:
        return settled_frequency(t, diff, t_from)
    except wave.MeasureError as exc:
        if unsettled is None or "not settled" not in str(exc):
            raise
        unsettled.add(code)
        return wave.frequency(t, diff, 0.0, t_from, 10)


def free_run(code, vdd, unsettled=None):
    w = simulate(code, vdd)
    return window_frequency(w["t"], w["i"] - w["ib"], T_SETTLE_FREE, unsettled, code)


def preset_code(text, bits=CODE_BITS):
    """RESTROBE_ILFD_CODE as a ring code; anything but a whole number in range fails."""
    try:
        code = int(text.strip())
    except (AttributeError, ValueError):
        raise wave.MeasureError(f"RESTROBE_ILFD_CODE={text!r} is not a whole number") from None
    if not 0 <= code < (1 << bits):
        raise wave.MeasureError(f"RESTROBE_ILFD_CODE={code} is outside 0..{(1 << bits) - 1}")
    return code


def running_trim(vdd, target, start, rel=REL_SLOPE["tt"]):
    """The trim in one running transient (trim_control on this bench's deck, the first probe
    T_SETTLE_FREE after the kick, as a fresh free run reads): the deck's pick, which must be
    trim_pick's of its probes, the kept code's frequency and {code: frequency} of the probes.
    Every probe is read again from the waveform; the kept code must have settled there, a
    trial code still settling is judged by its cycles' mean."""
    tag = "ilfd_trim"
    if C_LOAD > 0:
        tag += f"_load{C_LOAD * 1e15:.1f}f"
    tmax = 1.0 / (STEPS_PER_CYCLE * F_CENTRE / 3.0)
    text = deck(start, vdd, None, tag,
                control=trim_control(start, vdd, target, T_SETTLE_FREE, tmax, tag, rel))
    log, (data,) = spice.run(tag, text, outputs=[f"{tag}_free.txt"])
    probes, code_deck, starts = parse_trim(log)
    code, f = trim_pick(probes, target)
    check_probes(*free_columns(data, f"{tag}_free.txt"), probes, starts, settled={code})
    if code != code_deck:
        raise wave.MeasureError(f"deck trimmed to code {code_deck}, its probes give {code}")
    for a, b in falls(probes):
        print(f"trim: free run falls from code {a} to {b}", file=sys.stderr)
    return code, f, dict(probes)


def trim(vdd, target, measure=None, start=1 << (CODE_BITS - 1), rel=REL_SLOPE["tt"]):
    """The logic's trim. Without measure, in one running transient (running_trim). With
    measure(code, vdd, unsettled) (free_run's form), by trim_search from start, its probes on
    the bench's processes, each from its own operating point. A trial code whose ring is still
    settling (at the lowest codes the buffers' input coupling damps it) is judged by its
    window's mean frequency, as the logic's count would judge it; the code kept must have
    settled."""
    if measure is None:
        return running_trim(vdd, target, start, rel)
    unsettled = set()
    code, f, seen = trim_search(lambda codes: parallel(lambda c: measure(c, vdd, unsettled),
                                                       codes), target, start)
    if code in unsettled:
        raise wave.MeasureError(f"the trimmed code {code} did not settle")
    if unsettled:
        print(f"trim: codes {sorted(unsettled)} still settling; judged by their mean",
              file=sys.stderr)
    return code, f, seen


def load_for_speed(measure, ratio, f0, c_est=C_NODE_EST, tol=LOAD_TOL, steps=LOAD_STEPS):
    """The capacitance per ring node that slows the ring to ratio x f0: a secant search on
    measure(c) -> free-running frequency with c added, from a guess with f ~ 1 / (C + c).
    Returns (c, frequency at c).  No convergence in `steps` runs, or a frequency that does not
    fall with c, fails."""
    if not (0 < ratio < 1 and f0 > 0):
        raise wave.MeasureError(f"load search needs 0 < ratio < 1 and f0 > 0, got {ratio}, {f0}")
    target = ratio * f0
    pts = [(0.0, f0)]
    c = c_est * (1.0 / ratio - 1.0)
    for _ in range(steps):
        f = float(measure(c))
        if not (f > 0 and np.isfinite(f)):
            raise wave.MeasureError(f"load {c:g} F: frequency {f!r}")
        if abs(f / target - 1.0) <= tol:
            return c, f
        pts.append((c, f))
        ordered = sorted(pts)
        if any(not b[1] < a[1] for a, b in zip(ordered, ordered[1:])):
            raise wave.MeasureError(f"frequency does not fall with the load: {pts}")
        (c1, f1), (c2, f2) = pts[-2], pts[-1]
        # secant on 1/f, which is close to linear in the added capacitance
        c = c2 + (1.0 / target - 1.0 / f2) * (c2 - c1) / (1.0 / f2 - 1.0 / f1)
        if c <= 0:
            raise wave.MeasureError(f"load search left the positive range: {pts}")
    raise wave.MeasureError(f"no load within {tol:.0%} of {ratio} x f0 after {steps} runs: {pts}")


def point(code, vdd, f_inj, full=False, steps=INJ_STEPS_PER_CYCLE):
    """One injected run: lock state, and (full) quadrature, duty and the DC figures."""
    w = simulate(code, vdd, f_inj, steps)
    t = w["t"]
    locked, ratio, spread = lock_state(t, w["i"] - w["ib"], f_inj, T_SETTLE)
    out = {"f_inj_ghz": f_inj / 1e9, "locked": int(locked), "ratio": ratio,
           "phase_spread_deg": spread}
    if full and locked:
        lvl = vdd / 2
        out["quad"] = quad_errors_ring(t, w["i"], w["ib"], w["q"], w["qb"], T_SETTLE)
        out["quad_buf"] = quad_errors_buffered(t, w["out_i"], w["out_q"], w["out_ib"],
                                               w["out_qb"], lvl, T_SETTLE)
        out["duty"] = duty_errors_pct(t, [w["out_i"], w["out_ib"], w["out_q"], w["out_qb"]],
                                      lvl, T_SETTLE)
        m = t >= T_SETTLE
        nodes = [w[n][m] for n in ("i", "ib", "q", "qb")]
        out["cm"] = float(np.mean([np.mean(v) for v in nodes]))
        out["amp"] = float(min(0.5 * (v.max() - v.min()) for v in nodes))
        out["power"] = float(vdd * np.mean(-w["iring_supply"][m]))
        out["fb"] = wave.frequency(t, w["fb"], lvl, T_SETTLE, min_edges=4)
    return out


def search_anchor(states, nearest=False, centre=F_CENTRE):
    """Where the edge searches start: centre, which must have locked ({f: locked}); with
    nearest, where it did not, the locked point nearest it (the lower of two), so that the
    margin of a lock range beside the band is read. No locked point fails."""
    if states.get(centre):
        return centre
    if not nearest:
        raise wave.MeasureError(f"the divider does not lock at {centre / 1e9:.3f} GHz")
    locked = sorted((f for f in states if states[f]), key=lambda f: (abs(f - centre), f))
    if not locked:
        raise wave.MeasureError("the divider locks at none of " +
                                ", ".join(f"{f / 1e9:.2f}" for f in sorted(states)) + " GHz")
    print(f"no lock at {centre / 1e9:.3f} GHz: edges about {locked[0] / 1e9:.3f} GHz",
          file=sys.stderr)
    return locked[0]


def edge_resolution(good, limit):
    """The bracket width a search stops at: EDGE_RES where its locked end lies within
    EDGE_NEAR of the row's limit (or inside the band), EDGE_RES_FAR beyond that."""
    return EDGE_RES if abs(good - limit) < EDGE_NEAR * (1 - 1e-9) else EDGE_RES_FAR


def _advance(prober, good, freqs, direction):
    """Probe freqs (outward from good, all at once); the last locked point before the first
    that failed, and that point (None if all locked)."""
    for f in freqs:
        prober.submit(f)
    for f in freqs:
        if prober.locked(f):
            good = f
        else:
            prober.drop_beyond(f, direction)
            return good, f
    return good, None


def edge(prober, locked_f, direction, limit, unlocked_f=None, width=EDGE_WIDTH):
    """Last locked frequency from locked_f outward (direction -1 low, +1 high), to the
    resolution edge_resolution gives at the row's limit. With unlocked_f, a point beyond it
    that did not lock, the edge lies between the two: no step outward may pass over that gap
    to a locked island beyond it. Returns (edge, first failed point beyond it)."""
    good, bad = locked_f, unlocked_f
    for _ in range(0 if bad is not None else EDGE_ROUNDS):
        freqs = [good + direction * EDGE_STEP * (n + 1) for n in range(width)]
        good, bad = _advance(prober, good, [f for f in freqs if f > 0], direction)
        if bad is not None:
            break
    if bad is None:
        raise wave.MeasureError(f"still locked at {good / 1e9:.3f} GHz after {EDGE_ROUNDS} "
                                f"outward rounds: edge not found")
    while True:
        res = edge_resolution(good, limit)
        parts = int(round(abs(bad - good) / res))
        if parts <= 1:
            return good, bad
        n = min(width, parts - 1)
        # cut on the resolution's grid: equal parts of whole steps of res
        step = res * int(np.ceil(parts / (n + 1)))
        freqs = [good + direction * step * (k + 1) for k in range(n)]
        freqs = [f for f in freqs if abs(f - good) < abs(bad - good) * (1 - 1e-9)]
        good, failed = _advance(prober, good, freqs, direction)
        bad = failed if failed is not None else bad


def lock_margin_pct(low, high, band=(LIMIT_LOW, LIMIT_HIGH)):
    """100 x the lesser of (band low - low) / low and (high - band high) / high: how far the
    lock edges lie beyond the band, as a share of each edge. A missing or inverted edge
    fails."""
    for name, v in (("low", low), ("high", high)):
        if v is None or not (np.isfinite(v) and v > 0):
            raise wave.MeasureError(f"lock edge {name} has no value ({v!r})")
    if not low < high:
        raise wave.MeasureError(f"lock edges inverted: low {low:g}, high {high:g}")
    return 100.0 * min((band[0] - low) / low, (high - band[1]) / high)


def drawn_loads(netlist, root=spice.ROOT):
    """The deck's own blocks when the netlist holds the divider alone: bias, qbuf and div5 from
    their schematics, and the kit's standard cells that they use and the netlist does not
    define (from the kit's sky130_fd_sc_hd spice library). Returns the text to include."""
    text = "".join((root / "circuits" / f"{c}.sp").read_text() + "\n"
                   for c in ("bias", "qbuf", "div5"))
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text() + text,
                             re.IGNORECASE | re.MULTILINE))
    defined = {d.lower() for d in defined}
    if "ilfd" not in defined:
        raise spice.SimError(f"{netlist} does not define the ilfd cell")
    used = sorted({u.lower() for u in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)} - defined)
    if used:
        kit = os.environ.get("PDK_ROOT")
        lib = Path(kit or "") / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        if not kit or not lib.is_file():
            raise spice.SimError(f"the kit's standard-cell spice library is not at {lib}")
        cells = {m.group(1).lower(): m.group(0) for m in
                 re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", lib.read_text(),
                             re.IGNORECASE | re.MULTILINE | re.DOTALL)}
        missing = [u for u in used if u not in cells]
        if missing:
            raise spice.SimError(f"standard cells not in {lib}: {missing}")
        text += "".join(cells[u] + "\n" for u in used)
    return text


def fold_parallel(text):
    """The netlist with the kit's transistors that share all four nets, model and sizes as one
    instance with m = their count: the same circuit without mismatch, in fewer devices (an
    extracted divider lists each finger and unit). Lines joined where continued. Returns
    (text, devices before, devices after)."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    groups, order = {}, []
    for k, ln in enumerate(lines):
        tok = ln.split()
        if (len(tok) < 6 or tok[0][0] not in "xX"
                or not re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", tok[5], re.IGNORECASE)
                or not all("=" in t for t in tok[6:])
                or any(t.split("=")[0].lower() in ("m", "mult", "nf") for t in tok[6:])):
            continue
        key = (tuple(t.lower() for t in tok[1:6]), tuple(sorted(t.lower() for t in tok[6:])))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(k)
    drop, keep = set(), {}
    for key in order:
        first, *rest = groups[key]
        if rest:
            keep[first] = len(rest) + 1
            drop.update(rest)
    out = [ln + (f" m={keep[k]}" if k in keep else "") for k, ln in enumerate(lines)
           if k not in drop]
    before = sum(len(v) for v in groups.values())
    return "\n".join(out) + "\n", before, len(groups)


def main(drawn=False, codes=False):
    global C_LOAD, _POOL, LOADS, SHOWN, SOLVER, T_SETTLE
    name, vdd, _ = spice.corner()
    T_SETTLE = T_SETTLE_CORNER.get(name, T_SETTLE)
    d = spice.workdir()
    if drawn:
        net = spice.env("NETLIST")
        (d / "drawn_loads.spice").write_text(drawn_loads(net))
        if NO_MISMATCH.search(Path(spice.env("HEADER")).read_text()):
            text, before, after = fold_parallel(Path(net).read_text())
            net = d / "drawn_folded.spice"
            net.write_text(text)
            print(f"netlist: {before} transistors as {after} instances", file=sys.stderr)
        LOADS = (f".include {spice.env('HEADER')}\n.include {net}\n"
                 f".include {d / 'drawn_loads.spice'}\n")
        SHOWN = DRAWN_FIGURES
        SOLVER = " klu"
        spice.NICE = spice.NICE_DRAWN
    target = F_CENTRE / 3.0 * (1.0 + TRIM_OFFSET)
    start = (TRIM_START_DRAWN if drawn else TRIM_START).get(name, 1 << (CODE_BITS - 1))
    rel = REL_SLOPE.get(name, REL_SLOPE["tt"])

    with ThreadPoolExecutor(WORKERS) as pool:
        _POOL = pool
        try:
            if RING_SPEED is not None:
                ratio = float(RING_SPEED)
                code0, f0, _ = trim(vdd, target, start=start, rel=rel)

                def loaded(c):
                    global C_LOAD
                    C_LOAD = c
                    return free_run(code0, vdd)
                c, f1 = load_for_speed(loaded, ratio, f0)
                C_LOAD = c
                print(f"load: schematic code {code0} runs {f0 / 1e6:.1f} MHz, {c * 1e15:.1f} fF "
                      f"a node gives {f1 / 1e6:.1f} MHz ({f1 / f0:.3f})", file=sys.stderr)
                spice.figure("ring_load_ff", c * 1e15)
                spice.figure("ring_speed", f1 / f0, "{:.3f}")
                spice.figure("schematic_code", code0, "{:d}")
            if codes:
                code_bench(vdd, target, start, rel)
                return
            code, lock_low, lock_high = injected(vdd, target, start, rel)
        finally:
            _POOL = None
            pool.shutdown(wait=True, cancel_futures=True)
    if drawn:
        spice.figure("lock_margin_pct", lock_margin_pct(lock_low, lock_high))


def show(name, value, fmt="{:.4g}"):
    """Print a figure; with --drawn only those of DRAWN_FIGURES."""
    if SHOWN is None or name in SHOWN:
        spice.figure(name, value, fmt)


def injected(vdd, target, start, rel=REL_SLOPE["tt"]):
    """Trim, the five points and the edges, their figures printed. Returns (code, lock_low,
    lock_high)."""
    if PRESET_CODE is None:
        code, f_free, seen = trim(vdd, target, start=start, rel=rel)
    else:
        code = preset_code(PRESET_CODE)
        f_free = free_run(code, vdd, set())
        seen = {code: f_free}
        print(f"trim: none, code {code} kept from another condition", file=sys.stderr)
    print("trim: " + ", ".join(f"{c}: {f / 1e6:.1f} MHz" for c, f in sorted(seen.items())),
          file=sys.stderr)
    show("code", code, "{:d}")
    show("code_headroom", (1 << CODE_BITS) - 1 - code, "{:d}")
    show("free_run_mhz", f_free / 1e6)

    prober = Prober(code, vdd)
    for f in sorted(QUAD_POINTS, key=lambda f: abs(f - F_CENTRE)):
        prober.submit(f, full=True)
    # with --drawn, the band search's probe step beside the points (its own thread: it waits
    # on its runs)
    steps = ThreadPoolExecutor(1)
    step_res = steps.submit(probe_figures, code, f_free, seen, vdd) if SHOWN is not None else None
    steps.shutdown(wait=False)
    # the outward round from 1.90 and 2.10 GHz goes with them, nearest first; not for the
    # drawn divider, whose range lies inside the band (CI runs it on idle cores: no run ahead
    # of the search that needs it)
    for n in range(0 if SHOWN is not None else EDGE_WIDTH):
        for f0, direction in ((min(QUAD_POINTS), -1), (max(QUAD_POINTS), +1)):
            prober.submit(f0 + direction * EDGE_STEP * (n + 1))

    def side(direction, limit):
        """One edge: from the anchor outward over the five points, then the search."""
        start_f, unlocked = anchor, None
        for f in sorted((f for f in QUAD_POINTS if (f - anchor) * direction > 0),
                        key=lambda f: abs(f - anchor)):
            if prober.locked(f):
                start_f = f
            else:
                unlocked = f
                prober.drop_beyond(f, direction)
                break
        return edge(prober, start_f, direction, limit, unlocked)

    anchor = search_anchor({f: prober.locked(f) for f in QUAD_POINTS},
                           nearest=SHOWN is not None)
    with ThreadPoolExecutor(2) as searches:
        low = searches.submit(side, -1, LIMIT_LOW)
        high = searches.submit(side, +1, LIMIT_HIGH)
        (lock_low, low_bad), (lock_high, high_bad) = low.result(), high.result()
    quad = {f: prober.submit(f, full=True).result() for f in QUAD_POINTS}
    results = prober.results()
    for f in QUAD_POINTS:
        r = quad[f]
        print(f"{f / 1e9:.3f} GHz: locked {r['locked']} ratio {r['ratio']:.6f} "
              f"spread {r['phase_spread_deg']:.2f} deg", file=sys.stderr)
    print(f"edges: {lock_low / 1e9:.4f} GHz ({low_bad / 1e9:.4f} not locked), "
          f"{lock_high / 1e9:.4f} GHz ({high_bad / 1e9:.4f} not locked); {len(results)} "
          f"injected runs", file=sys.stderr)

    with open(spice.workdir() / "ilfd_points.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(CSV_FIELDS)
        for r in sorted(results, key=lambda r: r["f_inj_ghz"]):
            wr.writerow([f"{r['f_inj_ghz']:.5f}", r["locked"], f"{r['ratio']:.6f}",
                         f"{r['phase_spread_deg']:.3f}",
                         f"{worst_abs(r['quad']):.3f}" if "quad" in r else "",
                         f"{worst_abs(r['quad_buf']):.3f}" if "quad_buf" in r else "",
                         f"{max(r['duty']):.3f}" if "duty" in r else ""])

    show("lock_low_ghz", lock_low / 1e9, "{:.4f}")
    show("lock_high_ghz", lock_high / 1e9, "{:.4f}")
    if SHOWN is not None:
        step, rise_tol, locked = step_res.result()
        show("probe_step", step, "{:d}")
        show("probe_rise_tol", rise_tol, "{:.2f}")
        show("probe_codes_locked", locked, "{:d}")
        return code, lock_low, lock_high
    centre = 0.5 * (lock_low + lock_high)
    show("centre_ghz", centre / 1e9, "{:.4f}")
    show("centre_shift_pct", 100.0 * (centre / 3.0 / f_free - 1.0))
    c = quad[F_CENTRE]
    show("ring_cm_v", c["cm"])
    show("ring_amp_mv", 1e3 * c["amp"])
    show("power_mw", 1e3 * c["power"])
    show("fb_mhz", c["fb"] / 1e6)
    # quadrature over the points that locked; a point that did not lock has no phase to
    # read, and the lock rows above already fail for it: it is counted and named
    locked = [f for f in QUAD_POINTS if quad[f]["locked"]]
    unlocked = [f for f in QUAD_POINTS if not quad[f]["locked"]]
    if unlocked:
        print("quadrature points not locked: "
              + ", ".join(f"{f / 1e9:.2f} GHz" for f in unlocked), file=sys.stderr)
    show("quad_unlocked_points", len(unlocked), "{:d}")
    show("quad_err_deg", worst_abs(e for f in locked for e in quad[f]["quad"]))
    show("quad_err_buf_deg", worst_abs(e for f in locked for e in quad[f]["quad_buf"]))
    show("duty_err_pct", worst_abs(e for f in locked for e in quad[f]["duty"]))
    return code, lock_low, lock_high


def probe_rise_tol(f_code, f_up, f_down, tol=calibration.PROOF_TOL):
    """The free run's least change across the probe step, up or down, in 640ths of the trimmed
    code's free run, over the injection proof's tolerance (PROOF_TOL, 640ths)."""
    for f in (f_code, f_up, f_down):
        if not (f > 0 and np.isfinite(f)):
            raise wave.MeasureError(f"probe step: free run {f!r}")
    return min(640.0 * (f_up / f_code - 1.0), 640.0 * (1.0 - f_down / f_code)) / tol


def probe_figures(code, f_code, seen, vdd):
    """The band search's probe step on this divider, as the logic sizes it (model.calibration's
    probe_step on the free run's rise over SPAN codes, read here from frequencies rather than
    counts), the free runs a step above and below the trimmed code, and how many of those two
    codes lock at 2.000 GHz. Returns (step, probe_rise_tol, codes locked); a code too flat for
    any step fails."""
    top = (1 << CODE_BITS) - 1
    span = min(calibration.SPAN, top - code)

    def free(c):
        """A future for the free run at code c (the trim's probe where it has one)."""
        if c in seen:
            fut = Future()
            fut.set_result(seen[c])
            return fut
        return submit(free_run, c, vdd, set())

    rise = 640.0 * (free(code + span).result() / f_code - 1.0)
    step = calibration.probe_step(rise, span)
    if step is None:
        raise wave.MeasureError(f"code {code}: the free run rises {rise:.1f}/640 over {span} "
                                f"codes, too flat for a probe step of at most "
                                f"{calibration.STEP_MAX}")
    up, down = calibration.probe_code(code, step), calibration.probe_down_code(code, step)
    runs = {c: submit(point, c, vdd, F_CENTRE) for c in (up, down)}
    f_up, f_down = free(up), free(down)
    f_up, f_down = f_up.result(), f_down.result()
    locked = {c: bool(fut.result()["locked"]) for c, fut in runs.items()}
    print(f"probe step: rise {rise:.1f}/640 over codes {code}-{code + span}, step {step}; "
          f"{up}: {f_up / 1e6:.2f} MHz, {down}: {f_down / 1e6:.2f} MHz against "
          f"{f_code / 1e6:.2f}; 2.000 GHz locked at {up}: {locked[up]}, at {down}: "
          f"{locked[down]}", file=sys.stderr)
    return step, probe_rise_tol(f_code, f_up, f_down), sum(locked.values())


def code_bench(vdd, target, start, rel=REL_SLOPE["tt"]):
    """Bench ilfd_codes: the trim, then side by side the start-up runs at codes 0 and 127
    (the top code's with its units probed) and the trimmed code's neighbours that the trim did
    not probe; prints the code's figures and the start-up times."""
    code, f_free, seen = trim(vdd, target, start=start, rel=rel)
    print("trim: " + ", ".join(f"{c}: {f / 1e6:.1f} MHz" for c, f in sorted(seen.items())),
          file=sys.stderr)
    show("code", code, "{:d}")
    show("free_run_mhz", f_free / 1e6)
    top = (1 << CODE_BITS) - 1
    settling = set()
    low_start = submit(start_up, 0, vdd)
    top_res = submit(top_run, top, vdd)
    near = {c: submit(free_run, c, vdd, settling) for c in (code - 1, code + 1)
            if 0 <= c <= top and c not in seen}
    res = top_res.result()
    f_top, margin, array = res["f"], res["margin"], res["array"]
    if top in seen:
        print(f"code {top}: {seen[top] / 1e6:.1f} MHz in the trim (taken), "
              f"{f_top / 1e6:.1f} MHz at the end of its start-up run", file=sys.stderr)
        f_top = seen[top]
    show("code_span", f_top / f_free, "{:.3f}")
    freqs = dict(seen)
    freqs.update({c: fut.result() for c, fut in near.items()})
    if settling:
        print(f"step: codes {sorted(settling)} still settling; judged by their mean",
              file=sys.stderr)
    print("step: " + ", ".join(f"{c}: {freqs[c] / 1e6:.2f} MHz" for c in
                                range(max(code - 1, 0), min(code + 1, top) + 1)),
          file=sys.stderr)
    show("trim_step_pct", largest_step_pct(freqs, code, top), "{:.2f}")
    print(f"units at code {top}: least margin in array {array}", file=sys.stderr)
    show("units_margin_mv", margin, "{:.1f}")
    show("startup_code0_ns", low_start.result() * 1e9, "{:.1f}")
    show("startup_code127_ns", res["start"] * 1e9, "{:.1f}")


def read_points(csv_path):
    """Rows of an ilfd_points.csv as dicts of floats (empty cells as NaN), checked."""
    with open(csv_path, newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or rows[0] != CSV_FIELDS or len(rows) < 2:
        raise ValueError(f"{csv_path}: not an ilfd_points.csv (header {rows[:1]})")
    out = []
    for r in rows[1:]:
        if len(r) != len(CSV_FIELDS):
            raise ValueError(f"{csv_path}: row {r} has {len(r)} fields")
        out.append({k: (float(v) if v != "" else float("nan")) for k, v in zip(CSV_FIELDS, r)})
    return out


def plot(csv_path, png_path, title=None):
    """Lock points and quadrature error against the injected frequency."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = sorted(read_points(csv_path), key=lambda r: r["f_inj_ghz"])
    f = np.array([r["f_inj_ghz"] for r in rows])
    lk = np.array([r["locked"] for r in rows]) > 0
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=100, sharex=True)
    a1.plot(f[lk], np.ones(lk.sum()), "o", ms=3, color="tab:green", label="locked")
    a1.plot(f[~lk], np.zeros((~lk).sum()), "x", ms=4, color="tab:red", label="not locked")
    a1.set_yticks([0, 1])
    a1.set_yticklabels(["no", "yes"])
    a1.set_ylabel("lock")
    a1.legend(fontsize=7, loc="center right")
    q = np.array([r["quad_deg"] for r in rows])
    qb = np.array([r["quad_buf_deg"] for r in rows])
    m = np.isfinite(q)
    a2.plot(f[m], q[m], "-o", ms=3, label="ring nodes")
    a2.plot(f[m], qb[m], "-s", ms=3, label="after the buffers")
    a2.set_ylabel("worst |q - i - 90| (deg)")
    a2.set_xlabel("injected frequency (GHz)")
    a2.legend(fontsize=7)
    for a in (a1, a2):
        a.axvspan(1.90, 2.10, color="grey", alpha=0.12)
        a.grid(alpha=0.3)
    a1.set_title(title or "ilfd: lock and quadrature at the least swing", fontsize=8)
    fig.tight_layout()
    fig.savefig(png_path)
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) in (4, 5) and sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3], sys.argv[4] if len(sys.argv) == 5 else None)
        sys.exit(0)
    if sys.argv[1:] not in ([], ["--drawn"], ["--codes"]):
        sys.exit("usage: ilfd.py [--drawn | --codes] | --plot CSV PNG [TITLE]")
    try:
        main(drawn=sys.argv[1:] == ["--drawn"], codes=sys.argv[1:] == ["--codes"])
    except (spice.SimError, wave.MeasureError) as exc:
        print(f"ilfd bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
