# ------------------------------------------------------------------------------
# calibration.py   the logic's calibration run on a Plant
# ------------------------------------------------------------------------------
"""The sequencer of rtl/cal_seq.sv, state for state and window for window.

Time runs in clk_half edges (two reference cycles). Counts are quarter ring cycles between
two edges' samples (rtl/ring_meter.sv: div5's state and the ring's I and Q); the loop moves
once a reference cycle (model.plant.Loop).
"""
import math
import re
from pathlib import Path
from typing import NamedTuple

from model.plant import Loop

# ---- the sequencer's parameters (rtl/cal_seq.sv), clk_half cycles ------------------
QUARTERS = 4                # counts are in quarter ring cycles
RATIO = 40                  # quarters a clk_half cycle in lock
T_BIAS = 28
GAP = 0
W_TRIM = 4
T_VCO = 4
W_COARSE = 8
W_FINE = 16
W_PROBE = 8                 # a probe window (band trials' second and third; the probe step's two)
SPAN = 16                   # codes above the trimmed one over which the free run's rise is read
STEP_AIM = 15               # of 640: the free-run rise a probe step is sized to
STEP_MAX = 16               # probe steps of 1 to 16 codes
PROOF_TOL = 6               # of 640: the two codes' counts differ by more, the ring runs free
BAND_TOL = 40
BAND_NEAR = 8               # of 640 (1.25 %): about the tuning window's reach, K_vco x 0.45 V
FREE_DROP = 16              # band 12 this much slower than band 8: the bank is tracked
T_ALIGN = 4
T_SETTLE = 30
W_LOCK = 4
N_LOCK = 4                  # good windows in a row lock it
M_ACQ = 16                  # windows an attempt runs, back to back, before it steps the band
LOCK_TOL = 1
ACQ_TRIES = 6
TRIM_OFFSET = None          # 1/1024 units: the trim-offset register's reset value, read below
                            # from rtl/ctrl_regs.sv (TRIM_OFS_RESET), its one place
RING_TOP = 127
BAND_TOP = 15

def _rtl_trim_offset():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "ctrl_regs.sv").read_text()
    found = re.findall(r"TRIM_OFS_RESET\s*=\s*8'd(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError("rtl/ctrl_regs.sv: no single TRIM_OFS_RESET = 8'dN; line")
    return int(found[0])


TRIM_OFFSET = _rtl_trim_offset()

# ---- latencies ------------------------------------------------------------------------
# A window opens GAP + 2 edges after its codes are set and its count is acted on 4 edges
# after it closes (the meter's samplers and its position register). Reset's release reaches the sequencer through two synchronisers and the
# gate that makes clk_half (4 reference cycles, as the RTL runs in the logic bench), and an output follows
# half a reference cycle after its edge.
OPEN_LAG = GAP + 2
DONE_LAG = 4
LKS_SYNC = 2                # lks's synchroniser, clk_half edges
# The quarters step on the buffered I and Q (ph), div5's state on the same I slice through
# div5: the state moves STATE_AFTER_PH after ph0 rises (40-168 ps over tt, slow and fast, 49-104
# ps at tt: a transistor deck of the slices, the phase pair and div5 driven by the ring's
# phases, 2026-12-22), so a quarter boundary lies STATE_AFTER_PH x f before the state's step,
# as the logic bench drives them (tests/logic/plant_bench.py).
STATE_AFTER_PH = 75e-12
# The quadrants with I high read sf, div5's state copied beside it as Q falls (qcap): it moves
# SF_AFTER_Q after Q's fall, 32-133 ps over slow and fast at 800 MHz (qcap bench, schematic,
# 2026-12-23); the logic bench drives it so.
SF_AFTER_Q = 80e-12
START_REF_CYCLES = 4

FAIL_CAUSES = ("trim_rail", "band_rail", "injection", "tolerance", "no_lock")


SETTLED_PS = 20.0           # a settled phase: |theta| <= 20 ps from then on (design review R25)
TAIL_US = 8.0               # after the flag the loop runs on this long to find the last excursion


class Lock(NamedTuple):
    us: float                  # reset to the locked flag; inf when calibration fails
    ring_code: int
    band: int
    cal_fail: bool
    cause: str                 # '' or one of FAIL_CAUSES
    vctrl: float               # at the flag
    release_us: float = math.inf   # the last release of div5 and the preset (the schedule's end)
    settled_us: float = math.inf   # reset to |theta| <= SETTLED_PS from then on (R25, R27)


class _Run:
    """The plant under the sequencer's controls, stepped a clk_half edge at a time."""

    def __init__(self, plant, start_phase_deg):
        self.p = plant
        self.loop = Loop(plant)
        self.edges = 0
        self.position = start_phase_deg / 360.0       # ring cycles
        self.code = 0
        self.band = 0
        self.bias = self.vco = self.cp = self.div_run = False
        self.preset = True
        self.theta = None
        self.lks_history = []
        self.thetas = []            # (reference cycle, fb - ref) while the pump runs
        self.lead = STATE_AFTER_PH * plant.ring_aim    # ring cycles
        self.applied = (0, 0)       # the codes the plant runs on: a reference cycle late

    def ring(self):
        if not self.bias:
            return 0.0
        return self.p.ring(*self.applied, self.loop.vctrl, self.vco)

    def ref_cycle(self):
        p = self.p
        if self.preset:
            self.loop.preset()
        f = self.ring()
        if self.cp and self.theta is not None:
            self.thetas.append((len(self.lks_history), self.theta))
            self.loop.cycle(self.theta)
            f = self.ring()
            self.lks_history.append(self.loop.lks(self.theta))
            self.theta += (p.n_div5 / f if f > 0 else 2 * p.t_ref) - p.t_ref
        else:
            self.lks_history.append(True)
        self.position += f * p.t_ref

    def advance(self, edges):
        """Codes set at a clk_half edge leave the logic on clk_ref's next falling edge and
        reach the ring and the bank from the reference edge after it."""
        for _ in range(edges):
            self.ref_cycle()
            self.applied = (self.code, self.band)
            self.ref_cycle()
            self.edges += 1

    def measure(self, length):
        """A window set now: (count, lks seen high). lks reaches the sequencer through two
        clk_half flops: the window sees the lks of the edges from the one after now (its
        flag is cleared as the window starts) to LKS_SYNC edges before it is acted on."""
        start = len(self.lks_history)
        self.advance(OPEN_LAG)
        first = math.floor(QUARTERS * (self.position + self.lead))
        self.advance(length)
        count = math.floor(QUARTERS * (self.position + self.lead)) - first
        self.advance(DONE_LAG)
        end = len(self.lks_history)
        return count, any(self.lks_history[start + 2:end - 2 * LKS_SYNC])

    def release(self):
        """div5 and preset released half a reference cycle before a ref edge: fb's first
        edge comes two ring edges and the divider's delay after."""
        p = self.p
        f = self.ring()
        ahead = f * p.t_ref / 2
        fraction = (self.position + ahead) % 1.0
        self.theta = (2.0 - fraction) / f + p.fb_delay - p.t_ref / 2
        self.preset, self.cp, self.div_run = False, True, True


def probe_step(rise, span):
    """The probe step: the least step (1 to STEP_MAX codes) whose share of the rise (of 640)
    over span codes reaches STEP_AIM, i.e. step x rise >= span x STEP_AIM; None beyond STEP_MAX
    or for a rise that is not positive."""
    if span < 1 or rise <= 0:
        return None
    for step in range(1, STEP_MAX + 1):
        if step * rise >= span * STEP_AIM:
            return step
    return None


def probe_code(code, step):
    """A band trial's probe code above: the probe step above the trimmed one, not above 127."""
    return min(RING_TOP, code + step)


def probe_down_code(code, step):
    """The band trial's probe code below: as many codes below the trimmed one, not below 0."""
    return max(0, code - step)


def _sar(bits, measure, keep_if):
    """Successive approximation: returns the code and the errors of the last kept and the
    last rejected trial (None where there was none) with their windows."""
    code = 0
    keep = reject = None
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        error, window = measure(trial, bit)
        if keep_if(error):
            code, keep = trial, (error, window)
        else:
            reject = (error, window)
    return code, keep, reject


def calibrate(plant, start_phase_deg=0.0, trim_offset=TRIM_OFFSET, limit_us=40.0):
    """Reset to LOCKED or FAIL, as the logic does it. Returns a Lock."""
    run = _Run(plant, start_phase_deg)
    limit_edges = int(limit_us * 1e-6 / (2 * plant.t_ref))

    def at_us(ref_cycles):
        return (START_REF_CYCLES + ref_cycles + 0.5) * plant.t_ref * 1e6

    release = [math.inf]

    def result(cause=""):
        if cause:
            return Lock(math.inf, run.code, run.band, True, cause, run.loop.vctrl)
        us, vctrl = at_us(2 * run.edges), run.loop.vctrl
        # the loop runs on, closed, to find its last excursion beyond SETTLED_PS
        run.advance(int(TAIL_US * 1e-6 / (2 * plant.t_ref)))
        out = [c for c, th in run.thetas if abs(th) > SETTLED_PS * 1e-12]
        settled = math.inf
        if not out or out[-1] < len(run.lks_history) - 200:
            settled = max(us, at_us(out[-1] + 1) if out else us)
        return Lock(us, run.code, run.band, False, "", vctrl, release[0], settled)

    # ---- bias
    run.advance(1)
    run.bias = True
    run.advance(T_BIAS)

    # ---- ring trim, VCO off
    run.div_run = True
    aim = RATIO * W_TRIM * (1024 + trim_offset)

    def trim_trial(code, bit):
        run.code = code
        count, _ = run.measure(W_TRIM)
        return 1024 * count - aim, count

    code, keep, reject = _sar(7, trim_trial, lambda e: e <= 0)
    run.code = code
    run.advance(1)
    if keep is None or reject is None:
        return result("trim_rail")
    if abs(reject[0]) < abs(keep[0]):
        code, (error, _) = code + 1, reject
    else:
        error, _ = keep
    run.code = code
    if code in (0, RING_TOP):
        return result("trim_rail")
    if abs(error) > RATIO * W_TRIM * 64:
        return result("tolerance")
    base = code

    # ---- the probe step, VCO off: the free run's rise over SPAN codes above the trimmed one
    # (fewer at the rail), in the probe's own window, sets the least step that rises STEP_AIM of
    # 640 on that chord; a step over STEP_MAX codes fails as a rail (the code can't move the
    # ring far enough to prove the injection)
    run.code = base
    ref, _ = run.measure(W_PROBE)
    span = min(SPAN, RING_TOP - base)
    run.code = base + span
    top, _ = run.measure(W_PROBE)
    run.code = base
    gain = W_FINE // W_PROBE
    run.advance(1)                  # STEP_END: the rise registered, then the step found
    step = probe_step(gain * (top - ref), span)
    if step is None:
        return result("trim_rail")

    # ---- band search, VCO on, preset held
    run.vco = True
    run.advance(T_VCO)

    def band_count(band, window):
        """(error against 15 f_ref in W_FINE counts, free): counted at the trimmed code, then
        W_PROBE at the probe code toward the count from the free run's (above where it is not
        below) and, where it differs there, at the code the other way; a ring that follows the
        oscillator counts alike at one of them, a free ring at neither."""
        run.band = band
        count, _ = run.measure(window)
        fine = count * (W_FINE // window)
        codes = (probe_code(base, step), probe_down_code(base, step))
        if fine < gain * ref:       # below the free run: the lock range reaches down there
            codes = codes[::-1]
        for code in codes:
            run.code = code
            probe, _ = run.measure(W_PROBE)
            free = abs(probe * (W_FINE // W_PROBE) - fine) > PROOF_TOL
            if not free:
                break
        run.code = base
        return fine - RATIO * W_FINE, free

    # SAR on the bank; a count at the free run takes the side opposite the last locked
    # count's; with none yet, fast in the first pass and slow in the second. Bands 8 and 12 both
    # at the free run, 12 not FREE_DROP slower, start the second pass on bands 0-7, band 8
    # (a free run) the bound above.
    band, keep, reject = 0, None, None
    last_locked, second = None, False
    bit = 3
    while bit >= 0:
        trial = band | (1 << bit)
        window = W_COARSE if bit >= 2 else W_FINE
        error, free = band_count(trial, window)
        if (free and last_locked is None and not second and bit == 2
                and error > keep[0] - FREE_DROP):
            band, keep, reject, second = 0, None, (0, W_FINE, True), True
            continue
        if free:
            up = (not last_locked) if last_locked is not None else not second
        else:
            up = last_locked = error >= 0
        if up:
            band, keep = trial, (error, window, free)
        else:
            reject = (error, window, free)
        bit -= 1
    run.band = band
    run.advance(1)
    if keep is None or reject is None:
        return result("band_rail")
    if keep[1] != W_FINE:
        error, free = band_count(band, W_FINE)
        keep = (error, W_FINE, free)
    elif reject[1] != W_FINE:
        error, free = band_count(band + 1, W_FINE)
        reject = (error, W_FINE, free)
        run.band = band
    run.advance(1)
    # a bound at the free run is never the nearest
    if reject[2] or (not keep[2] and abs(reject[0]) >= abs(keep[0])):
        error, other, other_free = keep[0], band + 1, reject[2]
    else:
        band, error, other, other_free = band + 1, reject[0], band, keep[2]
    run.band = band
    if band in (0, BAND_TOP):
        return result("band_rail")
    # neither band about the target follows the oscillator, or the one that does lies
    # beyond the tuning window's reach and the other runs free: injection not proven
    if (keep[2] and reject[2]) or (other_free and abs(error) > BAND_NEAR):
        return result("injection")
    if abs(error) > BAND_TOL:
        return result("tolerance")

    # the band kept counted alike at both codes: that is the injection's proof (R9)

    # ---- acquire: align, settle, then N_LOCK windows
    attempts = 0
    previous = band
    while run.edges < limit_edges:
        run.cp, run.theta = False, None
        run.preset, run.div_run = True, False
        run.advance(T_ALIGN)
        run.release()
        release[0] = at_us(2 * run.edges)
        run.advance(T_SETTLE)
        # windows back to back with the loop closed; N_LOCK good in a row lock it, a bad
        # one only restarts the run (no re-preset)
        run_good = 0
        error_sum = 0
        for _ in range(M_ACQ):
            count, lks_seen = run.measure(W_LOCK)
            error = count - RATIO * W_LOCK
            error_sum += error
            run_good = run_good + 1 if abs(error) <= LOCK_TOL and not lks_seen else 0
            if run_good == N_LOCK:
                return result()
        if attempts == ACQ_TRIES - 1:
            return result("no_lock")
        # toward the count's sign; with none, or back to the band just left, to the
        # searched band or from there to the other band that straddles the target
        step = run.band + (1 if error_sum > 0 else -1)
        if not error_sum or step == previous:
            step = band if run.band != band else other
        if step in (0, BAND_TOP):
            return result("band_rail")
        previous, run.band = run.band, step
        attempts += 1
    return result("no_lock")


def lock_time_us(plant, start_phase_deg):
    """Reset to locked, in us, with the final codes: a Lock (us is inf on a failure)."""
    return calibrate(plant, start_phase_deg)


START_PHASES = (0.0, 90.0, 180.0, 270.0)
N_TARGETS = 10              # band targets across one band step
GAINS = (1.0, 0.7, 1.3)     # loop gain factors on the measured charge (R31)


def band_targets(plant, n=N_TARGETS):
    """The plant with its bank moved so that 15 f_ref falls at n points across one band step
    about the band the calibration picks (the bank scaled by the ratio of two bands); the
    plant alone when its calibration fails."""
    nominal = calibrate(plant)
    if nominal.cal_fail:
        return [plant]              # no band to step about: the nominal case stands for all
    base = nominal.band
    r = plant.band_centre(base) / plant.band_centre(base + 1)
    return [plant.but(vco_f_top=plant.vco_f_top * r ** (j / n)) for j in range(n)]


def worst_lock(plant, gains=GAINS, phases=START_PHASES, n_targets=N_TARGETS, limit_us=40.0):
    """lock_us as design review R27 defines it: the worst settled lock (reset to |theta| <=
    SETTLED_PS from then on) over band targets across one band step, starting phases and
    loop gains. Returns (worst us, rows): a row is (gain, target index, phase, Lock); a
    failed or unsettled case is inf."""
    rows = []
    for g in gains:
        for j, p in enumerate(band_targets(plant.but(pump_gain=plant.pump_gain * g), n_targets)):
            for ph in phases:
                rows.append((g, j, ph, calibrate(p, ph, limit_us=limit_us)))
    return max(r[3].settled_us for r in rows), rows
