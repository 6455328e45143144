# ------------------------------------------------------------------------------
# test_logic_model.py   plant and calibration model of the logic bench
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import calibration  # noqa: E402
from model.calibration import (PROOF_TOL, SPAN, STEP_AIM, calibrate, lock_time_us,  # noqa: E402
                               probe_code, probe_down_code, probe_step)
from model.plant import Loop, Plant, ring_code_pins  # noqa: E402

CASES = ROOT / "tests" / "cases"

# The known-answer plants are the first ring's: its lock range sat about 11 % under 3 x its
# free run, and the logic trimmed it 113/1024 above f/3. The register's reset value now follows
# the rail-to-rail ring (0, rtl/ctrl_regs.sv); these cases keep the first ring's offset, and
# test_probe_code_tells_a_free_ring_at_the_aim runs them at 0 with the lock range centred.
FIRST_RING_OFFSET = 113


@pytest.fixture(autouse=True)
def first_ring_offset(monkeypatch):
    """calibrate()'s default trim offset, as every caller inside the model sees it, set to the
    first ring's for these plants."""
    start_phase, _, limit = calibration.calibrate.__defaults__
    monkeypatch.setattr(calibration.calibrate, "__defaults__", (start_phase, FIRST_RING_OFFSET, limit))


@pytest.fixture
def tt():
    return Plant.from_file(CASES / "plant_known_tt.toml")


def test_ring_and_bands(tt):
    assert tt.ring_free(29) == pytest.approx(740e6)
    assert tt.ring_free(30) > tt.ring_free(29)
    # one unit of 45 at exponent 0.75
    assert tt.ring_free(30) / tt.ring_free(29) == pytest.approx((46 / 45) ** 0.75)
    # a higher band is slower; K raises f with vctrl and stops at the window
    assert tt.band_centre(8) < tt.band_centre(7)
    assert tt.vco(7, 1.0) - tt.vco(7, 0.9) == pytest.approx(0.1 * tt.kvco(7))
    assert tt.vco(7, 2.0) == tt.vco(7, tt.v_high)
    assert tt.but(vco_alive=False).vco(7, 0.9) == 0.0


def test_injection_range(tt):
    centre = 3 * tt.ring_free(32)
    assert tt.injected(32, centre * (tt.lock_high - 0.001))
    assert not tt.injected(32, centre * (tt.lock_high + 0.001))
    assert tt.injected(32, centre * (tt.lock_low + 0.001))
    assert not tt.injected(32, centre * (tt.lock_low - 0.001))
    weak = tt.but(injection=0.1)
    assert not weak.injected(32, centre * (1 - 0.1 * (1 - tt.lock_low) - 0.001))
    assert tt.ring(32, 7, 0.9, True) == pytest.approx(tt.vco(7, 0.9) / 3)
    assert tt.ring(32, 7, 0.9, False) == tt.ring_free(32)


def test_pump_charge_and_sign(tt):
    late, early = Loop(tt), Loop(tt)
    late.cycle(1e-9)
    early.cycle(-2e-9)
    q = tt.icp * tt.pump_gain * 1e-9 / (tt.c1 + tt.c2)
    assert late.vctrl - tt.v_mid > 0 and early.vctrl - tt.v_mid < 0
    # all charge ends on C1 + C2; the R1 drop decays with tau
    for _ in range(200):
        late.cycle(0.0)
        early.cycle(0.0)
    assert late.vctrl - tt.v_mid == pytest.approx(q, rel=1e-6)
    assert early.vctrl - tt.v_mid == pytest.approx(-2 * q, rel=1e-6)
    # the PFD saturates at one reference period
    a, b = Loop(tt), Loop(tt)
    a.cycle(3 * tt.t_ref)
    b.cycle(tt.t_ref)
    assert a.vctrl == b.vctrl


def test_corner_file_must_be_whole(tmp_path):
    text = (CASES / "plant_known_tt.toml").read_text().replace("c2 = 2.27e-12\n", "")
    path = tmp_path / "short.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        Plant.from_file(path)
    path.write_text(text + "c2 = 2.27e-12\nc3 = 1e-12\n")
    with pytest.raises(ValueError):
        Plant.from_file(path)


def test_ring_code_through_the_top_pins(tt):
    # the top ships c6..c0: a code bit above them reaches nothing
    assert ring_code_pins() == 7 and tt.ring_pins == 7
    assert tt.ring_free(128 + 29) == tt.ring_free(29)
    assert tt.ring_free(255) == tt.ring_free(127)
    wide = tt.but(ring_pins=8)
    assert wide.ring_free(128 + 29) > wide.ring_free(127) > wide.ring_free(29)
    assert ring_code_pins(CASES / "top_ring_pins_8.sp") == 8
    # the logic's code is as wide as the top's pins
    assert calibration.RING_TOP == (1 << ring_code_pins()) - 1


@pytest.mark.parametrize("name", ["top_ring_pins_gap.sp", "top_ring_pins_none.sp",
                                  "top_ring_pins_missing.sp"])
def test_ring_code_pins_bad_top(name):
    with pytest.raises(ValueError):
        ring_code_pins(CASES / name)


def test_ring_pins_never_from_a_corner_file(tmp_path):
    path = tmp_path / "pins.toml"
    path.write_text((CASES / "plant_known_tt.toml").read_text() + "[top]\nring_pins = 8\n")
    with pytest.raises(ValueError):
        Plant.from_file(path)


def test_calibration_nominal(tt):
    lock = lock_time_us(tt, 0.0)
    assert not lock.cal_fail
    assert (lock.ring_code, lock.band) == (29, 7)
    # quarter-cycle windows (R27): the release at 4.58 us (19 windows: the trim's 7, the probe
    # step's 2 and an edge to size it, the band search's 5 trials of two; each acted on an
    # edge after the meter's position register), the flag four windows on
    assert lock.release_us == pytest.approx(4.579, abs=0.005)
    assert 5.0 < lock.us <= 6.0
    assert tt.v_low < lock.vctrl < tt.v_high


@pytest.mark.parametrize("change, cause", [
    ({"vco_alive": False}, "band_rail"),
    ({"injection": 0.2}, "injection"),
    ({"injection": 0.32}, "injection"),
    ({"ring_speed": 0.4}, "trim_rail"),
])
def test_calibration_failures(tt, change, cause):
    lock = calibrate(tt.but(**change))
    assert lock.cal_fail and lock.cause == cause and math.isinf(lock.us)


def test_probe_step():
    # the least step whose share of the rise over span codes reaches STEP_AIM (15 of 640)
    assert (SPAN, STEP_AIM) == (16, 15)
    assert probe_step(26, 16) == 10          # 9 x 26 = 234 < 240 <= 260
    assert probe_step(52, 16) == 5           # twice the rise, half the step
    assert probe_step(240, 16) == 1 and probe_step(1000, 16) == 1
    assert probe_step(20, 7) == 6            # fewer codes at the rail: 5 x 20 < 105 <= 120
    assert probe_step(16, 16) == 15 and probe_step(15, 16) == 16
    assert probe_step(14, 16) is None        # too flat for 16 codes
    assert probe_step(0, 16) is None and probe_step(-30, 16) is None and probe_step(30, 0) is None


def test_probe_code():
    # the step above the trimmed code and as far below, inside 0..127
    assert [probe_code(c, 10) for c in (0, 89, 117, 118, 127)] == [10, 99, 127, 127, 127]
    assert [probe_down_code(c, 10) for c in (0, 9, 10, 89, 127)] == [0, 0, 0, 79, 117]


def _step(plant, code):
    """The probe step that the logic sizes on this plant's free run (without the counts'
    quantisation)."""
    span = min(SPAN, 127 - code)
    return probe_step(640 * (plant.ring_free(code + span) / plant.ring_free(code) - 1), span)


def test_probe_code_tells_a_free_ring_at_the_aim():
    # trim offset 0: the free run sits on the aim, so a band that the ring does not follow
    # counts the aim at the trimmed code; at the probe code it counts a few % more, beyond
    # PROOF_TOL (6 of 640), while a locked ring counts alike
    tt = Plant.from_file(CASES / "plant_known_tt.toml")
    k = 1 + 113 / 1024              # the first ring: lock range 11 % under its free run
    centred = tt.but(lock_low=tt.lock_low * k, lock_high=tt.lock_high * k)
    lock = calibrate(centred, trim_offset=0)
    code = lock.ring_code
    assert abs(3 * centred.ring_free(code) / (15 * centred.f_ref) - 1) < 12 / 640
    rise = 640 * (centred.ring_free(probe_code(code, _step(centred, code)))
                  / centred.ring_free(code) - 1)
    assert 2 * PROOF_TOL < rise < 40
    assert not lock.cal_fail and lock.band == _nearest(centred)
    # a bank 4 % fast: the search passes bands that the ring does not follow and still
    # keeps the nearest
    far = centred.but(vco_f_top=1.04 * centred.vco_f_top)
    assert calibrate(far, trim_offset=0).band == _nearest(far)


def test_proof_passes_narrow_lower_edge():
    fast = Plant.from_file(CASES / "plant_known_fast.toml")
    code = calibrate(fast).ring_code
    step = _step(fast, code)
    up = probe_code(code, step)
    narrow = fast.but(lock_low=0.95 * fast.ring_aim / fast.ring_free(up))
    lock = calibrate(narrow)
    assert not lock.cal_fail and lock.ring_code == code
    # a lock range about the aim 0.8 of the probe step wide, the smaller step of the two: no
    # oscillator frequency lies in the ranges of the trimmed code and a probe code at once, so
    # every band reads free, and the calibration fails
    down = probe_down_code(code, step)
    f = fast.ring_free(code)
    p = min(fast.ring_free(up) / f - 1, 1 - fast.ring_free(down) / f)
    tight = fast.but(lock_low=fast.ring_aim / f * (1 - 0.4 * p),
                     lock_high=fast.ring_aim / f * (1 + 0.4 * p))
    lock = calibrate(tight)
    assert lock.cal_fail and lock.cause in ("injection", "band_rail")


# ---- bands below the lower lock edge read the ring's free run -----------------------------
def _below(plant, edge_hz, top=1.0):
    code = calibrate(plant).ring_code
    return plant.but(lock_low=edge_hz / (3 * plant.ring_free(code)), vco_f_top=top * plant.vco_f_top)


def _nearest(plant):
    aim = 15 * plant.f_ref
    return min(range(16), key=lambda b: abs(plant.band_centre(b) - aim))


@pytest.mark.parametrize("corner, edge, top, extra", [
    ("slow", 1.90e9, 1.0, 56),     # bands 8 and 12 free: the second pass and two second probes
    ("fast", 1.94e9, 0.97, 14),    # band 12 free after band 8 locked fast: its second probe
    ("fast", 1.90e9, 1.02, 0),     # the lower edge below band 12: a single pass
])
def test_free_run_below_the_lock_range(corner, edge, top, extra):
    base = Plant.from_file(CASES / f"plant_known_{corner}.toml").but()
    base = base.but(vco_f_top=top * base.vco_f_top)
    plant = _below(base, edge)
    lock = calibrate(plant)
    assert not lock.cal_fail and lock.band == _nearest(plant)
    # a second pass costs one coarse trial: 28 clk_half edges (8 + 8 counted, 12 of latency);
    # a band read free, its second probe: 14 more
    assert lock.us == pytest.approx(calibrate(base).us + extra * 2 * plant.t_ref * 1e6, abs=0.02)
    assert lock.us <= 10.0


def test_free_run_both_bounds_fail():
    # a range narrower than a band about the aim: no locked band, calibration fails
    tt = Plant.from_file(CASES / "plant_known_tt.toml")
    code = calibrate(tt).ring_code
    aim = 15 * tt.f_ref / (3 * tt.ring_free(code))
    lock = calibrate(tt.but(lock_low=aim * 0.999, lock_high=aim * 1.001))
    assert lock.cal_fail and lock.cause in ("band_rail", "tolerance", "injection")


# ---- the pump's measured curve, ACQUIRE's windows, the settled lock (design review R27) ---
def test_pump_curve_beyond_its_points_and_bad_curves(tt):
    a = tt.icp                                   # the known plant's curve is a straight line
    assert tt.charge(0.5e-9) == pytest.approx(a * 0.5e-9)
    assert tt.charge(3e-9) == pytest.approx(a * 3e-9)            # the full current beyond it
    assert tt.charge(20e-9) == tt.charge(tt.t_ref)                # the PFD saturates
    assert tt.charge(-20e-9) == pytest.approx(-tt.charge(20e-9))
    assert tt.but(pump_gain=0.7).charge(1e-9) == pytest.approx(0.7 * tt.charge(1e-9))
    with pytest.raises(ValueError):
        tt.but(pump_dt=(0.0, 1e-9, 0.5e-9, 2e-9, 3e-9))          # not increasing
    with pytest.raises(ValueError):
        tt.but(pump_q=tuple(-q for q in tt.pump_q))               # early fb pumping up
    with pytest.raises(ValueError):
        tt.but(pump_dt=tt.pump_dt[:3], pump_q=tt.pump_q[:3])      # too few points


def test_settled_lock_after_the_flag(tt):
    from model.calibration import band_targets
    lock = calibrate(tt)
    assert lock.release_us < lock.us <= lock.settled_us < math.inf
    # half a band off: vctrl starts at vmid far from its lock value and the tail outlasts the
    # flag; a weaker pump converges later still
    mid = band_targets(tt, 2)[1]
    a, b = calibrate(mid), calibrate(mid.but(pump_gain=0.5))
    assert a.us < a.settled_us < b.settled_us and not b.cal_fail


def test_acquire_keeps_the_loop_closed_on_a_bad_window(tt):
    # a pump this weak still sees lks in ACQUIRE's first windows; the attempt goes on (no
    # re-preset, one release) and locks within its M_ACQ windows
    from model.calibration import M_ACQ, N_LOCK, W_LOCK, T_SETTLE, DONE_LAG, OPEN_LAG
    from model.calibration import band_targets
    weak = band_targets(tt, 2)[1].but(pump_gain=0.3)
    lock = calibrate(weak)
    assert not lock.cal_fail
    window_us = (W_LOCK + OPEN_LAG + DONE_LAG) * 2 * tt.t_ref * 1e6
    assert lock.us - lock.release_us > T_SETTLE * 2 * tt.t_ref * 1e6 + N_LOCK * window_us * 0.9
    assert lock.us - lock.release_us < T_SETTLE * 2 * tt.t_ref * 1e6 + (M_ACQ + 1) * window_us


def test_band_targets_span_one_band_step(tt):
    from model.calibration import band_targets
    plants = band_targets(tt, 10)
    base = calibrate(tt).band
    r = tt.band_centre(base) / tt.band_centre(base + 1)
    tops = [p.vco_f_top for p in plants]
    assert len(plants) == 10 and tops[0] == tt.vco_f_top
    assert tops[-1] / tops[0] == pytest.approx(r ** 0.9) and all(b > a for a, b in zip(tops, tops[1:]))
    # a plant that fails calibration stands alone
    assert band_targets(tt.but(ring_speed=0.4), 10) == [tt.but(ring_speed=0.4)]


def test_worst_lock_is_the_worst_row(tt):
    from model.calibration import worst_lock
    worst, rows = worst_lock(tt, gains=(1.0, 0.7), phases=(0.0, 180.0), n_targets=3)
    assert len(rows) == 2 * 3 * 2
    settled = [r[3].settled_us for r in rows]
    assert worst == max(settled) and min(settled) < worst
    # the gain x 0.7 rows are the slower in the tail
    assert max(r[3].settled_us - r[3].release_us for r in rows if r[0] == 0.7) > \
        max(r[3].settled_us - r[3].release_us for r in rows if r[0] == 1.0)
    assert math.isinf(worst_lock(tt.but(ring_speed=0.4), gains=(1.0,), phases=(0.0,))[0])


# ---- the probe step and the probes' order (the drawn divider's ring at slow) --------------
def _trace(monkeypatch):
    """Every window the calibration counts: (code, band, vco on, length, count)."""
    seen = []
    measure = calibration._Run.measure

    def traced(run, length):
        out = measure(run, length)
        seen.append((run.code, run.band, run.vco, length, out[0]))
        return out
    monkeypatch.setattr(calibration._Run, "measure", traced)
    return seen


def test_probe_step_sized_on_the_free_run_and_probes_toward_the_count(monkeypatch):
    from model.plant import DRAWN_RING_SLOW
    plant = Plant.from_file(CASES / "plant_slow.toml", **DRAWN_RING_SLOW)
    seen = _trace(monkeypatch)
    lock = calibrate(plant, trim_offset=0)
    assert not lock.cal_fail and lock.ring_code == 89 and lock.us <= 10.0
    # after the trim's seven windows: the trimmed code and 16 above it, VCO off, in W_PROBE
    (c0, _, on0, w0, ref), (c1, _, on1, w1, top) = seen[7:9]
    assert (c0, c1, on0, on1, w0, w1) == (89, 105, False, False, 8, 8)
    step = probe_step(2 * (top - ref), 16)
    assert step == 10 and 2 * (top - ref) == 26        # 0.25 % a code: 10 codes, 2.6 %
    # each band trial's first probe lies toward its count from the free run's
    trials = [k for k in range(9, len(seen)) if seen[k][0] == 89 and seen[k][2]
              and seen[k][3] in (8, 16) and k + 1 < len(seen) and seen[k + 1][0] != 89]
    assert trials
    for k in trials:
        _, _, _, window, count = seen[k]
        low = count * (16 // window) < 2 * ref
        assert seen[k + 1][0] == (89 - step if low else 89 + step)
    assert any(seen[k][4] * (16 // seen[k][3]) < 2 * ref for k in trials)       # both ways
    assert any(seen[k][4] * (16 // seen[k][3]) >= 2 * ref for k in trials)

