"""Known-answer tests of the ilfd bench's measurements (benches/ilfd.py): lock detection,
quadrature and duty, the trim's search, and the reading of its waveform files."""
import re
from pathlib import Path

import numpy as np
import pytest

from benches import ilfd, spice, wave

CASES = Path(__file__).resolve().parent / "cases"
F_INJ = 2.0e9


def ring(f, n=40, steps=200, phase_deg=0.0, wobble_deg=0.0, wobble_f=None, amp=0.15):
    """A differential ring output at f, optionally phase-modulated (degrees of its own cycle)."""
    t = np.linspace(0.0, n / f, n * steps + 1)
    wob = 0.0
    if wobble_deg:
        wob = np.radians(wobble_deg) * np.sin(2 * np.pi * (wobble_f or f / 7.3) * t)
    return t, amp * np.sin(2 * np.pi * f * t - np.radians(phase_deg) + wob)


# ---------------------------------------------------------------- lock detection
def test_lock_known_answer():
    t, v = ring(F_INJ / 3, phase_deg=37.0)
    locked, ratio, spread = ilfd.lock_state(t, v, F_INJ, t_from=2e-9)
    assert locked
    assert ratio == pytest.approx(1.0, abs=1e-6)
    assert spread < 0.1


def test_lock_rejects_small_frequency_error():
    t, v = ring(F_INJ / 3 * (1 + 3e-4))
    locked, ratio, _ = ilfd.lock_state(t, v, F_INJ, t_from=2e-9)
    assert not locked
    assert ratio == pytest.approx(1 + 3e-4, abs=2e-5)


def test_lock_ratio_catches_wrong_division():
    # a ring at f_inj / 2 (divide-by-2) reads 1.5, one at f_inj / 4 reads 0.75
    t, v = ring(F_INJ / 2, n=60)
    assert ilfd.lock_state(t, v, F_INJ, 0.0)[1] == pytest.approx(1.5, rel=1e-5)
    t, v = ring(F_INJ / 4)
    assert ilfd.lock_state(t, v, F_INJ, 0.0)[1] == pytest.approx(0.75, rel=1e-5)


def test_lock_rejects_unsteady_phase():
    # right mean frequency, but the phase swings +-10 deg of the ring (30 deg of the injection),
    # one swing over the window
    cycles = ilfd.N_CYCLES + 1
    t, v = ring(F_INJ / 3, n=2 * cycles, wobble_deg=10.0, wobble_f=F_INJ / 3 / cycles)
    locked, ratio, spread = ilfd.lock_state(t, v, F_INJ, t_from=0.0)
    assert not locked
    assert spread == pytest.approx(30.0, abs=3.0)


def test_lock_phase_is_against_the_injection():
    # a steady ring at a third of the injection has the same spread whatever its phase
    for ph in (0.0, 90.0, 200.0):
        t, v = ring(F_INJ / 3, phase_deg=ph)
        assert ilfd.lock_state(t, v, F_INJ, 0.0)[2] < 0.1


def test_lock_too_few_cycles_fails():
    t, v = ring(F_INJ / 3, n=20)
    with pytest.raises(wave.MeasureError):
        ilfd.lock_state(t, v, F_INJ, t_from=0.0)


def test_lock_garbled_input_fails():
    t, v = ring(F_INJ / 3)
    with pytest.raises(wave.MeasureError):
        ilfd.lock_state(t, v[:-5], F_INJ, 0.0)
    v2 = v.copy()
    v2[100] = np.nan
    with pytest.raises(wave.MeasureError):
        ilfd.lock_state(t, v2, F_INJ, 0.0)
    with pytest.raises(wave.MeasureError):
        ilfd.lock_state(t, v, -F_INJ, 0.0)
    with pytest.raises(wave.MeasureError):
        ilfd.lock_state(t, np.zeros_like(t) + 0.1, F_INJ, 0.0)   # a stopped ring


# ---------------------------------------------------------------- quadrature and duty
def four(f, lag_q, lag_ib=180.0, lag_qb=270.0, n=30, steps=400):
    t = np.linspace(0.0, n / f, n * steps + 1)

    def s(lag):
        return 1.2 + 0.15 * np.sin(2 * np.pi * f * t - np.radians(lag))
    return t, s(0.0), s(lag_ib), s(lag_q), s(lag_qb)


def test_quad_ring_known_answers_and_sign():
    t, i, ib, q, qb = four(667e6, 93.0, lag_qb=273.0)
    assert ilfd.quad_errors_ring(t, i, ib, q, qb, 0.0) == pytest.approx([3.0, 3.0], abs=0.05)
    t, i, ib, q, qb = four(667e6, 87.0, lag_qb=267.0)
    assert ilfd.quad_errors_ring(t, i, ib, q, qb, 0.0) == pytest.approx([-3.0, -3.0], abs=0.05)


def test_quad_ring_swapped_phase_is_large():
    # q leading i (the ring turning the other way) is 180 deg from right, not a small error
    t, i, ib, q, qb = four(667e6, -90.0, lag_qb=90.0)
    errs = ilfd.quad_errors_ring(t, i, ib, q, qb, 0.0)
    assert ilfd.worst_abs(errs) == pytest.approx(180.0, abs=0.1)


def test_quad_ring_sees_both_crossings():
    # qb off by 4 deg shows on the falling crossings only
    t, i, ib, q, qb = four(667e6, 90.0, lag_qb=274.0)
    errs = ilfd.quad_errors_ring(t, i, ib, q, qb, 0.0)
    assert errs[0] == pytest.approx(2.0, abs=0.1)   # q - qb moves by half of qb's shift
    assert errs[1] == pytest.approx(2.0, abs=0.1)


def clock(f, lag_deg, duty=0.5, n=30, steps=3600, vdd=1.8):
    t = np.linspace(0.0, n / f, n * steps + 1)
    ph = (t * f - lag_deg / 360.0) % 1.0
    return t, np.where(ph < duty, vdd, 0.0)


def test_quad_buffered_known_answers():
    f = 667e6
    t, oi = clock(f, 0.0)
    _, oq = clock(f, 92.0)
    _, oib = clock(f, 180.0)
    _, oqb = clock(f, 270.0)
    errs = ilfd.quad_errors_buffered(t, oi, oq, oib, oqb, 0.9, 0.0)
    assert errs == pytest.approx([2.0, -2.0, 0.0, 0.0], abs=0.1)


def test_duty_known_answer():
    t, v = clock(667e6, 10.0, duty=0.53)
    _, w = clock(667e6, 10.0, duty=0.49)
    assert ilfd.duty_errors_pct(t, [v, w], 0.9, 0.0) == pytest.approx([3.0, 1.0], abs=0.05)


def test_worst_abs_both_orders_and_bad_input():
    assert ilfd.worst_abs([3.0, -5.0]) == 5.0
    assert ilfd.worst_abs([-5.0, 3.0]) == 5.0
    assert ilfd.worst_abs([0.5, 4.0, -1.0]) == 4.0
    with pytest.raises(wave.MeasureError):
        ilfd.worst_abs([])
    with pytest.raises(wave.MeasureError):
        ilfd.worst_abs([1.0, float("nan")])


# ---------------------------------------------------------------- trim search
def test_sar_finds_the_nearest_code():
    calls = []

    def f(c):
        calls.append(c)
        return 300e6 + 12e6 * c       # 30 -> 660 MHz, 31 -> 672 MHz: 31 is nearer 667
    code, fc, seen = ilfd.sar_code(f, 667e6)
    assert code == 31 and fc == pytest.approx(672e6)
    assert len(calls) <= ilfd.CODE_BITS + 1 and len(set(calls)) == len(calls)

    code, _, _ = ilfd.sar_code(lambda c: 300e6 + 12e6 * c, 662e6)   # 30 (660) is nearer
    assert code == 30


def test_sar_ends_of_the_range():
    assert ilfd.sar_code(lambda c: 1e9 + c * 1e6, 667e6)[0] == 0
    assert ilfd.sar_code(lambda c: 100e6 + c * 1e6, 667e6)[0] == 127
    assert ilfd.sar_code(lambda c: 100e6 + c * 1e6, 667e6, bits=6)[0] == 63


def test_sar_uses_the_seventh_bit():
    # a ring that needs code 100 (c6 set): a six-bit search would stop at 63
    code, fc, _ = ilfd.sar_code(lambda c: 167e6 + 5e6 * c, 667e6)
    assert ilfd.CODE_BITS == 7
    assert code == 100 and fc == pytest.approx(667e6)


def test_sar_bad_measure_fails():
    with pytest.raises(wave.MeasureError):
        ilfd.sar_code(lambda c: float("nan"), 667e6)
    with pytest.raises(wave.MeasureError):
        ilfd.sar_code(lambda c: -1.0, 667e6)


# ---------------------------------------------------------------- waveform files
def test_columns_reads_a_good_file():
    w = ilfd.columns(spice.read_wrdata(CASES / "ilfd_wrdata_good.txt"))
    assert set(ilfd.COLS) <= set(w)
    assert w["t"].size == 5
    assert w["q"][2] == pytest.approx(1.25)


def test_columns_short_or_garbled_file_fails():
    with pytest.raises(spice.SimError):
        ilfd.columns(spice.read_wrdata(CASES / "ilfd_wrdata_short.txt"))
    with pytest.raises(spice.SimError):
        ilfd.columns(spice.read_wrdata(CASES / "ilfd_wrdata_garbled.txt"))
    with pytest.raises(spice.SimError):
        ilfd.columns(spice.read_wrdata(CASES / "ilfd_wrdata_timebase.txt"))


# ---------------------------------------------------------------- free-run settling
def test_settled_frequency_known_answer():
    t, v = ring(700e6, n=40)
    assert ilfd.settled_frequency(t, v, 5e-9) == pytest.approx(700e6, rel=1e-4)


def test_settled_frequency_rejects_a_ring_still_starting():
    # amplitude growing 3x over the window: the start-up's small-signal oscillation
    t, v = ring(700e6, n=40)
    grow = np.exp(np.log(3.0) * t / t[-1])
    with pytest.raises(wave.MeasureError):
        ilfd.settled_frequency(t, v * grow, 5e-9)


def test_settled_frequency_rejects_a_drifting_ring():
    f0 = 700e6
    t = np.linspace(0.0, 60e-9, 60000)
    phase = 2 * np.pi * f0 * (t + 0.5 * 0.02 * t * t / t[-1])   # +2 % over the window
    with pytest.raises(wave.MeasureError):
        ilfd.settled_frequency(t, 0.15 * np.sin(phase), 5e-9)


def test_settled_frequency_too_few_edges_fails():
    t, v = ring(700e6, n=6)
    with pytest.raises(wave.MeasureError):
        ilfd.settled_frequency(t, v, 0.0)


# ---------------------------------------------------------------- points file
def test_read_points_known_and_garbled(tmp_path):
    good = tmp_path / "p.csv"
    good.write_text(",".join(ilfd.CSV_FIELDS) + "\n2.00000,1,1.000001,0.050,0.4,1.5,0.3\n"
                    "2.30000,0,0.861,110.0,,,\n")
    rows = ilfd.read_points(good)
    assert rows[0]["locked"] == 1 and rows[0]["quad_deg"] == pytest.approx(0.4)
    assert np.isnan(rows[1]["quad_deg"])
    with pytest.raises(ValueError):
        ilfd.read_points(CASES / "ilfd_points_garbled.csv")


def test_lock_slow_ring_reads_unlocked_not_failed():
    # the window holds 35 cycles at f_inj / 3, the ring runs at 0.8 of that: 28 edges
    f = F_INJ / 3
    t = np.linspace(0.0, 40 / f, 40 * 200 + 1)
    v = 0.15 * np.sin(2 * np.pi * 0.8 * f * t)
    locked, ratio, _ = ilfd.lock_state(t, v, F_INJ, t_from=5 / f)
    assert not locked
    assert ratio == pytest.approx(0.8, rel=1e-3)


# ---------------------------------------------------------------- ring-load search
def test_load_for_speed_known_answer():
    # f = f0 * C / (C + c) with C = 120 fF: 0.8 needs 30 fF, 0.45 needs 146.7 fF
    f0, cn = 700e6, 120e-15
    runs = []

    def f(c):
        runs.append(c)
        return f0 * cn / (cn + c)
    c, fc = ilfd.load_for_speed(f, 0.8, f0)
    assert c == pytest.approx(30e-15, rel=0.02) and fc == pytest.approx(560e6, rel=0.01)
    c, _ = ilfd.load_for_speed(f, 0.45, f0)
    assert c == pytest.approx(146.7e-15, rel=0.03)
    assert len(runs) <= 2 * ilfd.LOAD_STEPS


def test_load_for_speed_rejects_a_ring_that_does_not_slow():
    with pytest.raises(wave.MeasureError):
        ilfd.load_for_speed(lambda c: 700e6 * (1 + c / 1e-12), 0.8, 700e6)
    with pytest.raises(wave.MeasureError):
        ilfd.load_for_speed(lambda c: float("nan"), 0.8, 700e6)
    with pytest.raises(wave.MeasureError):
        ilfd.load_for_speed(lambda c: 700e6, 1.2, 700e6)


def test_window_frequency_tolerates_a_settling_ring_only_when_asked():
    t = np.arange(0, 60e-9, 5e-12)
    f0 = 700e6
    diff = np.exp(-t / 40e-9) * np.sin(2 * np.pi * f0 * t)      # amplitude still falling
    with pytest.raises(wave.MeasureError, match="not settled"):
        ilfd.window_frequency(t, diff, 15e-9)
    seen = set()
    f = ilfd.window_frequency(t, diff, 15e-9, seen, 8)
    assert f == pytest.approx(f0, rel=1e-3) and seen == {8}


def test_trim_judges_unsettled_trials_but_refuses_an_unsettled_final_code():
    law = {c: 600e6 + 5e6 * c for c in range(128)}

    def measure_with(slow_codes):
        def m(c, vdd, unsettled):
            if c in slow_codes:
                unsettled.add(c)
            return law[c]
        return m
    code, f, _ = ilfd.trim(1.8, 700e6, measure_with({64, 32}))
    assert code == 20 and f == pytest.approx(700e6)
    with pytest.raises(wave.MeasureError, match="did not settle"):
        ilfd.trim(1.8, 700e6, measure_with({20}))


def test_preset_code_reads_a_code_and_refuses_others():
    assert ilfd.preset_code("37") == 37
    assert ilfd.preset_code(" 0\n") == 0
    assert ilfd.preset_code("127") == 127
    for bad in ("128", "-1", "3.5", "", "x7", None):
        with pytest.raises(wave.MeasureError):
            ilfd.preset_code(bad)


def fake_run(locked_if, calls=None):
    """A Prober's run: locked where locked_if(f) holds; calls collects the frequencies."""
    def run(f, full=False):
        if calls is not None:
            calls.append(f)
        return {"f_inj_ghz": f / 1e9, "locked": int(locked_if(f)), "ratio": 1.0,
                "phase_spread_deg": 0.0}
    return run


def test_edge_does_not_step_over_an_unlocked_point():
    # locked from 1.93 GHz up and again at 1.5-1.88 GHz: the range about 2.000 GHz ends in the gap
    prober = ilfd.Prober(0, 1.8, fake_run(lambda f: f >= 1.93e9 or 1.5e9 <= f <= 1.88e9))
    low, bad = ilfd.edge(prober, 1.95e9, -1, ilfd.LIMIT_LOW, 1.90e9)
    assert 1.93e9 <= low < 1.93e9 + ilfd.EDGE_RES and bad == low - ilfd.EDGE_RES
    # stepping out alone from 1.95 lands past the gap: the unlocked point must be given
    assert ilfd.edge(prober, 1.95e9, -1, ilfd.LIMIT_LOW)[0] < 1.90e9
    # high side, the other order: locked up to 2.07 GHz, an island from 2.2 GHz
    prober = ilfd.Prober(0, 1.8, fake_run(lambda f: f <= 2.07e9 or f >= 2.2e9))
    high, bad = ilfd.edge(prober, 2.05e9, +1, ilfd.LIMIT_HIGH, 2.10e9)
    assert 2.0575e9 < high <= 2.07e9 and bad - high == pytest.approx(ilfd.EDGE_RES)


@pytest.mark.parametrize("low_true,high_true,low,high", [
    (1.6125e9, 2.30e9, 1.625e9, 2.30e9),      # far from the limits: 25 MHz
    (1.8375e9, 2.275e9, 1.8375e9, 2.275e9),   # low within 0.1 GHz of 1.90: 12.5 MHz
    (1.531e9, 2.1049e9, 1.550e9, 2.100e9),    # fast: the high edge at the limit itself
    (1.531e9, 2.113e9, 1.550e9, 2.1125e9),
])
def test_edge_known_answers(low_true, high_true, low, high):
    calls = []
    prober = ilfd.Prober(0, 1.8, fake_run(lambda f: low_true <= f <= high_true, calls))
    lo, lo_bad = ilfd.edge(prober, 1.90e9, -1, ilfd.LIMIT_LOW)
    hi, hi_bad = ilfd.edge(prober, 2.10e9, +1, ilfd.LIMIT_HIGH)
    assert lo == pytest.approx(low) and hi == pytest.approx(high)
    assert lo_bad < low_true <= lo and hi_bad > high_true >= hi     # each side of the true edge
    for edge_f, bad_f, limit in ((lo, lo_bad, ilfd.LIMIT_LOW), (hi, hi_bad, ilfd.LIMIT_HIGH)):
        assert abs(bad_f - edge_f) <= ilfd.edge_resolution(edge_f, limit) * (1 + 1e-9)
    assert len(set(calls)) == len(calls) <= 16


def test_edge_resolution_near_and_far():
    assert ilfd.edge_resolution(1.85e9, ilfd.LIMIT_LOW) == ilfd.EDGE_RES
    assert ilfd.edge_resolution(1.80e9, ilfd.LIMIT_LOW) == ilfd.EDGE_RES_FAR
    assert ilfd.edge_resolution(2.15e9, ilfd.LIMIT_HIGH) == ilfd.EDGE_RES
    assert ilfd.edge_resolution(2.20e9, ilfd.LIMIT_HIGH) == ilfd.EDGE_RES_FAR
    assert ilfd.edge_resolution(1.95e9, ilfd.LIMIT_LOW) == ilfd.EDGE_RES   # inside the band


def test_edge_not_found_fails():
    prober = ilfd.Prober(0, 1.8, fake_run(lambda f: True))
    with pytest.raises(wave.MeasureError, match="edge not found"):
        ilfd.edge(prober, 2.10e9, +1, ilfd.LIMIT_HIGH)


def test_prober_runs_a_point_once_and_keeps_failures():
    calls = []
    prober = ilfd.Prober(0, 1.8, fake_run(lambda f: f < 2.2e9, calls))
    prober.submit(2.0e9)
    prober.submit(2.0e9 + 1.0)                    # the same grid point
    assert calls == [2.0e9]

    def broken(f, full=False):
        raise wave.MeasureError("no edges")
    prober = ilfd.Prober(0, 1.8, broken)
    prober.submit(2.0e9)
    with pytest.raises(wave.MeasureError):
        prober.results()


# ---------------------------------------------------------------- trim search from a start
LAWS = [{c: 600e6 * (1 + c / 64) ** 0.75 for c in range(128)},
        {c: 300e6 + 12e6 * c for c in range(128)},
        {c: 400e6 * (1 + c / 20) ** 0.6 for c in range(128)}]


@pytest.mark.parametrize("start", [0, 15, 29, 46, 64, 127])
def test_trim_search_reaches_the_sar_code(start):
    for law in LAWS:
        for target in (250e6, 640e6, 740e6, 1.1e9, 5e9):
            rounds = []

            def many(codes):
                rounds.append(list(codes))
                return [law[c] for c in codes]
            sar, f_sar, _ = ilfd.sar_code(lambda c: law[c], target)
            code, f, seen = ilfd.trim_search(many, target, start)
            assert (code, f) == (sar, f_sar)
            assert len(rounds) <= ilfd.TRIM_ROUNDS
            assert all(1 <= len(r) <= ilfd.TRIM_WIDTH for r in rounds)


def test_trim_search_from_its_code_takes_one_round():
    law = LAWS[0]
    sar, _, _ = ilfd.sar_code(lambda c: law[c], 740e6)
    rounds = []
    ilfd.trim_search(lambda cs: rounds.append(cs) or [law[c] for c in cs], 740e6, sar)
    assert len(rounds) == 1


def test_trim_search_fails_on_a_ring_that_does_not_rise():
    # falling 1 MHz a code through the target: codes above it under codes below it
    law = {c: 740e6 - 1e6 * (c - 29) for c in range(128)}
    with pytest.raises(wave.MeasureError, match="do not split"):
        ilfd.trim_search(lambda cs: [law[c] for c in cs], 740e6, 29)
    with pytest.raises(wave.MeasureError):
        ilfd.trim_search(lambda cs: [float("nan")] * len(cs), 650e6, 29)


# ---------------------------------------------------------------- drawn divider's margin
def test_lock_margin_known_answer():
    # low side: (1.90 - 1.80) / 1.80 = 5.556 % (not 5.263 % of 1.90), high (2.31 - 2.10) / 2.31
    assert ilfd.lock_margin_pct(1.80e9, 2.31e9) == pytest.approx(5.5556, abs=1e-3)
    assert ilfd.lock_margin_pct(1.95e9, 2.30e9) == pytest.approx(-2.5641, abs=1e-3)
    assert ilfd.lock_margin_pct(1.90e9, 2.10e9) == 0.0


def test_lock_margin_takes_the_lesser_side_both_orders():
    assert ilfd.lock_margin_pct(1.85e9, 2.30e9) == pytest.approx(2.7027, abs=1e-3)    # low less
    assert ilfd.lock_margin_pct(1.60e9, 2.15e9) == pytest.approx(2.3256, abs=1e-3)    # high less


def test_lock_margin_missing_or_swapped_edge_fails():
    for low, high in ((None, 2.3e9), (1.8e9, None), (float("nan"), 2.3e9), (0.0, 2.3e9),
                      (2.31e9, 1.80e9)):
        with pytest.raises(wave.MeasureError):
            ilfd.lock_margin_pct(low, high)


def test_drawn_loads_bring_the_blocks_and_only_missing_cells(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
                   ".subckt ilfd vdd vss iring c0 c1 c2 c3 c4 c5 c6 injp injn i ib q qb\n.ends\n")
    text = ilfd.drawn_loads(net)
    names = [n.lower() for n in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)]
    for cell in ("bias", "qbuf", "div5", "sky130_fd_sc_hd__buf_1"):
        assert names.count(cell) == 1
    assert "sky130_fd_sc_hd__inv_1" not in names and "ilfd" not in names


def test_drawn_loads_fail_without_the_divider_or_the_kit(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt qbuf vdd vss inp inn out\n.ends\n")
    with pytest.raises(spice.SimError, match="ilfd"):
        ilfd.drawn_loads(net)
    net.write_text(".subckt ilfd vdd vss iring c0 c1 c2 c3 c4 c5 c6 injp injn i ib q qb\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimError, match="standard-cell"):
        ilfd.drawn_loads(net)
    with pytest.raises(FileNotFoundError):
        ilfd.drawn_loads(tmp_path / "missing.spice")


def test_fold_parallel_groups_only_equal_devices():
    net = ("* extracted\n.subckt ilfd vdd vss a b\n"
           "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1\n"
           "X1 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
           "X2 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n+ ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
           "X3 vss g a vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
           "X4 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
           "X5 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2\n"
           "X6 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n"
           "X7 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n"
           "C0 a vss 1.5f\nC1 a vss 1.5f\n.ends\n")
    text, before, after = ilfd.fold_parallel(net)
    lines = text.splitlines()
    assert (before, after) == (7, 4)                  # X5 (m= already) is left as it is
    assert [ln.split()[0] for ln in lines if ln.startswith("X")] == \
        ["X0", "X3", "X4", "X5", "X6"]
    assert lines[2].endswith(" m=3") and lines[6].endswith(" m=2") and "m=" not in lines[3]
    assert text.count("C0 a vss 1.5f") == 1 and text.count("C1 a vss 1.5f") == 1


def test_search_anchor_centre_nearest_and_none():
    pts = (1.90e9, 1.95e9, 2.00e9, 2.05e9, 2.10e9)
    assert ilfd.search_anchor({f: True for f in pts}) == 2.00e9
    side = {1.90e9: False, 1.95e9: False, 2.00e9: False, 2.05e9: True, 2.10e9: True}
    with pytest.raises(wave.MeasureError, match="2.000 GHz"):
        ilfd.search_anchor(side)
    assert ilfd.search_anchor(side, nearest=True) == 2.05e9
    # both sides equally near: the lower, in either order of the points
    both = {2.10e9: False, 2.05e9: True, 2.00e9: False, 1.95e9: True, 1.90e9: False}
    assert ilfd.search_anchor(both, nearest=True) == 1.95e9
    assert ilfd.search_anchor(dict(reversed(list(both.items()))), nearest=True) == 1.95e9
    with pytest.raises(wave.MeasureError, match="none"):
        ilfd.search_anchor({f: False for f in pts}, nearest=True)


def test_drawn_run_reads_the_range_beside_the_band(monkeypatch, tmp_path, capsys):
    # locked 2.05-2.25 GHz only: edges 2.05 / 2.25, margin (1.90 - 2.05) / 2.05 = -7.317 %
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ilfd, "SHOWN", ilfd.DRAWN_FIGURES)
    monkeypatch.setattr(ilfd, "free_run", lambda c, vdd, unsettled=None: 600e6 + 3e6 * c)
    probes_as_free_runs(monkeypatch, ilfd.free_run)
    monkeypatch.setattr(ilfd, "point", lambda code, vdd, f, full=False, steps=0: fake_run(
        lambda x: 2.05e9 - 1 <= x <= 2.25e9 + 1)(f))
    code, low, high = ilfd.injected(1.8, 740e6, 45)
    assert code == 47 and (low, high) == (pytest.approx(2.05e9), pytest.approx(2.25e9))
    assert ilfd.lock_margin_pct(low, high) == pytest.approx(-7.317, abs=1e-3)
    out = capsys.readouterr().out
    assert "lock_low_ghz = 2.0500" in out and "lock_high_ghz = 2.2500" in out
    assert "quad_err_deg" not in out and "code = 47" in out
    monkeypatch.setattr(ilfd, "SHOWN", None)               # the ilfd bench itself refuses it
    capsys.readouterr()
    with pytest.raises(wave.MeasureError, match="2.000 GHz"):
        ilfd.injected(1.8, 740e6, 45)
    # the code's figures are bench ilfd_codes' (code_bench), not printed here
    out = capsys.readouterr().out
    assert "code_span" not in out and "units_margin_mv" not in out and "lock_low_ghz" not in out


def start_case(t_bias_ns, t_run_ns, stop_ns=None, vdd=1.8, f=667e6):
    """A gate line settling by t_bias and a ring running from t_run (and stopping at stop)."""
    t = np.arange(0, 300e-9, 20e-12)
    tau = t_bias_ns * 1e-9 / np.log(1 / 0.01)
    gate = 0.9 * (1 - np.exp(-t / tau))
    diff = 1.6 * np.sin(2 * np.pi * f * (t - t_run_ns * 1e-9))
    diff[t < t_run_ns * 1e-9] = 0.0
    if stop_ns is not None:
        diff[t > stop_ns * 1e-9] = 0.0
    return t, diff, gate, vdd


def test_start_time_known_answer_and_sign():
    got = ilfd.start_time(*start_case(100.0, 130.0))
    # the gate line leaves 2 % at 85 ns; the first full edge is one period after 130 ns
    assert 45e-9 < got < 48e-9
    early = ilfd.start_time(*start_case(200.0, 60.0))
    assert early < 0


def test_start_time_slow_ring_runs_from_its_first_edge():
    # 330 MHz (code 0 at tt): a 5 ns window holds one edge in three; the ring's own periods set it
    got = ilfd.start_time(*start_case(100.0, 130.0, f=330e6))
    assert 130e-9 - 85e-9 < got < 130e-9 + 2 / 330e6 - 85e-9


def test_start_time_ring_that_stops_or_never_runs_fails():
    with pytest.raises(wave.MeasureError):
        ilfd.start_time(*start_case(100.0, 130.0, stop_ns=200.0))
    t, diff, gate, vdd = start_case(100.0, 130.0)
    with pytest.raises(wave.MeasureError):
        ilfd.start_time(t, np.zeros_like(diff), gate, vdd)
    with pytest.raises(wave.MeasureError):
        ilfd.start_time(t, diff, np.zeros_like(gate), vdd)
    bad = diff.copy()
    bad[10] = np.nan
    with pytest.raises(wave.MeasureError):
        ilfd.start_time(t, bad, gate, vdd)


def test_drawn_bench_needs_the_extracted_netlist(monkeypatch, tmp_path):
    # started by signoff but with no netlist: a clear error, not the schematic read instead
    for k, v in (("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "27"), ("DIR", str(tmp_path))):
        monkeypatch.setenv("SIGNOFF_" + k, v)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimError, match="SIGNOFF_NETLIST"):
        ilfd.main(drawn=True)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(OSError):
        ilfd.main(drawn=True)


def test_load_for_speed_may_step_back_below_its_last_guess():
    # a ring that slows steeply with load: the first guess overshoots and the secant steps back
    def f(c):
        return 700e6 / (1 + (c / 10e-15) ** 1.5)
    c, got = ilfd.load_for_speed(f, 0.8, 700e6, c_est=150e-15)
    assert abs(got / 560e6 - 1) <= ilfd.LOAD_TOL


# ---------------------------------------------------------------- the code's step and span
def test_largest_step_known_answer_both_orders():
    # 2 % below the code and 3 % above it, then the other way: 3.00 either way (not 1.5 or 6),
    # each step taken against the lower code's frequency
    assert ilfd.largest_step_pct({29: 650e6, 30: 663e6, 31: 663e6 * 1.03}, 30) == \
        pytest.approx(3.0, abs=1e-9)
    assert ilfd.largest_step_pct({29: 650e6, 30: 669.5e6, 31: 669.5e6 * 1.02}, 30) == \
        pytest.approx(3.0, abs=1e-9)
    assert ilfd.largest_step_pct({9: 100e6, 10: 110e6, 11: 111e6}, 10) == \
        pytest.approx(10.0, abs=1e-9)          # 110 / 100, not 1 - 100 / 110


def test_largest_step_at_the_end_codes():
    assert ilfd.largest_step_pct({0: 330e6, 1: 343.2e6, 5: 1.0}, 0) == pytest.approx(4.0)
    assert ilfd.largest_step_pct({126: 1.0e9, 127: 1.025e9}, 127) == pytest.approx(2.5)
    assert ilfd.largest_step_pct({6: 1.0e9, 7: 1.025e9}, 7, top=7) == pytest.approx(2.5)


def test_largest_step_missing_garbled_or_falling_fails():
    good = {29: 650e6, 30: 663e6, 31: 680e6}
    for freqs, code in (({29: 650e6, 31: 680e6}, 30),              # the trimmed code
                        ({29: 650e6, 30: 663e6}, 30),              # a neighbour
                        ({0: 330e6}, 0), (good, 32), (good, 128), (good, -1)):
        with pytest.raises(wave.MeasureError):
            ilfd.largest_step_pct(freqs, code)
    for c in (29, 30, 31):
        for bad in (float("nan"), float("inf"), 0.0, -663e6, None):
            with pytest.raises(wave.MeasureError):
                ilfd.largest_step_pct({**good, c: bad}, 30)
    # a step down, or none, is an error naming both codes
    with pytest.raises(wave.MeasureError, match="code 30 .* code 31"):
        ilfd.largest_step_pct({29: 650e6, 30: 663e6, 31: 660e6}, 30)
    with pytest.raises(wave.MeasureError, match="code 29 .* code 30"):
        ilfd.largest_step_pct({29: 670e6, 30: 663e6, 31: 680e6}, 30)
    with pytest.raises(wave.MeasureError, match="code 126 .* code 127"):
        ilfd.largest_step_pct({126: 1.0e9, 127: 1.0e9}, 127)
    with pytest.raises(wave.MeasureError):
        ilfd.largest_step_pct({0: 330e6}, 0, top=0)                # no neighbour at all


# ---------------------------------------------------------------- the units at the top code
def drains_case(lows, t_from=90e-9, dip=None):
    """Drain waveforms by array: a 667 MHz ripple of 20 mV above each array's low after t_from;
    with dip, every drain at that level before t_from (ignored by the window)."""
    t = np.linspace(0.0, 135e-9, 2701)
    out = {}
    for name, low in lows.items():
        v = low + 0.01 * (1 + np.cos(2 * np.pi * 667e6 * t))
        if dip is not None:
            v = np.where(t < t_from - 5e-9, dip, v)
        out[name] = v
    return t, out


ARRAYS = list(ilfd.UNIT_ARRAYS)
VDSAT = {"replica": 0.319, "Qa": 0.320, "Qb": 0.320, "Ia": 0.320, "Ib": 0.320}


def sat(t, values):
    """vdsat waveforms by array, each constant on t."""
    return {n: np.full_like(t, v) for n, v in values.items()}


def test_units_margin_known_answer_and_sign():
    # drains at 0.52 V, vdsat 0.32 V: +200 mV (drain and vdsat swapped would read -200)
    t, d = drains_case({n: 0.52 for n in ARRAYS}, dip=0.05)
    margin, name = ilfd.units_margin_mv(t, d, sat(t, dict.fromkeys(ARRAYS, 0.32)), 90e-9)
    assert margin == pytest.approx(200.0, abs=0.05) and name == "replica"
    # the ring's units as they run today: drains at 10 mV under a 320 mV vdsat
    t, d = drains_case({n: 0.010 for n in ARRAYS})
    assert ilfd.units_margin_mv(t, d, sat(t, VDSAT), 90e-9)[0] == pytest.approx(-310.0, abs=0.05)


def test_units_margin_is_taken_sample_by_sample():
    # a drain riding 0.50-0.52 V over a vdsat riding 0.32-0.35 V in phase: the difference is
    # least at the peaks, 170 mV (the drain's low less vdsat's mean would read 165, less its
    # high 150)
    t, d = drains_case(dict.fromkeys(ARRAYS, 0.50))
    v = sat(t, VDSAT)
    ripple = 0.015 * (1 + np.cos(2 * np.pi * 667e6 * t))
    v["Qa"] = 0.32 + ripple
    margin, name = ilfd.units_margin_mv(t, d, v, 90e-9)
    assert name == "Qa" and margin == pytest.approx(170.0, abs=0.1)


@pytest.mark.parametrize("worst", ["replica", "Ib", "Qb"])
def test_units_margin_names_the_least_in_either_order(worst):
    lows = {n: (0.40 if n == worst else 0.45) for n in ARRAYS}
    t, d = drains_case(lows)
    for order in (ARRAYS, ARRAYS[::-1]):
        dd = {n: d[n] for n in order}
        vv = sat(t, {n: VDSAT[n] for n in order})
        margin, name = ilfd.units_margin_mv(t, dd, vv, 90e-9)
        assert name == worst
        assert margin == pytest.approx(1e3 * (0.40 - VDSAT[worst]), abs=0.05)
    # equal drains: the larger vdsat sets it
    t, d = drains_case(dict.fromkeys(ARRAYS, 0.45))
    vv = sat(t, {n: (0.35 if n == worst else 0.30) for n in ARRAYS})
    assert ilfd.units_margin_mv(t, d, vv, 90e-9) == (pytest.approx(100.0, abs=0.05), worst)


def test_units_margin_missing_or_garbled_fails():
    t, d = drains_case(dict.fromkeys(ARRAYS, 0.45))
    v = sat(t, VDSAT)
    short = {n: d[n] for n in ARRAYS[1:]}
    for drains, vdsat in ((short, v), (d, {n: v[n] for n in ARRAYS[:-1]}),
                          (dict(d, extra=d["Qa"]), v), ({}, {})):
        with pytest.raises(wave.MeasureError):
            ilfd.units_margin_mv(t, drains, vdsat, 90e-9)
    renamed = {("Q" + n[1:] if n == "Ia" else n): x for n, x in d.items()}
    with pytest.raises(wave.MeasureError):
        ilfd.units_margin_mv(t, renamed, v, 90e-9)
    bad = d["Ia"].copy()
    bad[2000] = np.nan
    with pytest.raises(wave.MeasureError):
        ilfd.units_margin_mv(t, dict(d, Ia=bad), v, 90e-9)
    with pytest.raises(wave.MeasureError):
        ilfd.units_margin_mv(t, dict(d, Ia=d["Ia"][:-3]), v, 90e-9)
    with pytest.raises(wave.MeasureError):
        ilfd.units_margin_mv(t, d, dict(v, Ib=v["Ib"][:-3]), 90e-9)
    for x in (float("nan"), 0.0, -0.32, float("inf")):
        with pytest.raises(wave.MeasureError):
            ilfd.units_margin_mv(t, d, dict(v, Qb=np.full_like(t, x)), 90e-9)
    with pytest.raises(wave.MeasureError, match="no samples"):
        ilfd.units_margin_mv(t, d, v, 200e-9)                       # an empty window


def units_deck(monkeypatch, **kw):
    monkeypatch.setattr(ilfd, "LOADS", "* the cells\n")
    return ilfd.deck(127, 1.8, None, "top", start=True, **kw)


def test_deck_units_probe_and_its_absence(monkeypatch):
    text = units_deck(monkeypatch, units=True)
    control = text[text.index(".control"):].splitlines()
    vecs = [ilfd.vdsat_vector(dev) for _, dev in ilfd.UNIT_ARRAYS.values()]
    assert vecs[0] == "@m.xilfd.xmruf.msky130_fd_pr__nfet_01v8[vdsat]"
    saves = [ln for ln in control if ln.startswith("save ")]
    assert saves == ["save all " + " ".join(vecs)]
    first = [ln.split()[0] for ln in control]
    assert "op" not in first and first.index("save") < first.index("tran")
    drains = [ln for ln in control if ln.startswith("wrdata top_drains.txt")]
    assert drains == ["wrdata top_drains.txt v(xilfd.ar) v(xilfd.aqa) v(xilfd.aqb) "
                      "v(xilfd.aia) v(xilfd.aib) " + " ".join(vecs)]
    assert "uic" in text
    # without units, the same deck less those lines
    probe = {saves[0], drains[0]}
    assert units_deck(monkeypatch).splitlines() == [ln for ln in text.splitlines()
                                                    if ln not in probe]
    for kw in ({}, {"f_inj": 2e9}):
        with pytest.raises(ValueError):
            ilfd.deck(127, 1.8, kw.get("f_inj"), "top", units=True)


def top_case(tmp_path, monkeypatch, f=1.1e9, lows=0.45, sat_v=0.32, shift=False):
    """A top_run on stand-in waveforms: a ring running from 100 ns at f, the gate line
    settled by 80 ns, drains at lows over a constant vdsat."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ilfd, "LOADS", "* the cells\n")
    t = np.arange(0.0, ilfd.T_START, 20e-12)
    diff = np.where(t > 100e-9, 1.6 * np.sin(2 * np.pi * f * t), 0.0)
    gate = 0.9 * (1 - np.exp(-t / 15e-9))
    main = np.column_stack([t, 0.5 * diff, t, -0.5 * diff, t, gate])
    t2 = t + (1e-12 if shift else 0.0)
    cols = [c for n in ARRAYS for c in (t2, np.full_like(t, lows))]
    cols += [c for n in ARRAYS for c in (t2, np.full_like(t, sat_v))]
    monkeypatch.setattr(ilfd.spice, "run", lambda tag, deck, outputs: ("", [main, np.column_stack(cols)]))
    return ilfd.top_run(127, 1.8)


def test_top_run_reads_its_last_window(tmp_path, monkeypatch):
    r = top_case(tmp_path, monkeypatch)
    assert r["f"] == pytest.approx(1.1e9, rel=1e-4)
    assert r["margin"] == pytest.approx(130.0, abs=0.01) and r["array"] == "replica"
    assert 0 < r["start"] < 100e-9
    with pytest.raises(ilfd.spice.SimError, match="time base"):
        top_case(tmp_path, monkeypatch, shift=True)


def test_columns_reads_the_drains_by_array():
    t = np.linspace(0.0, 1e-9, 4)
    data = np.column_stack([c for k in range(5) for c in (t, 0.1 * (k + 1) + 0 * t)])
    w = ilfd.columns(data, "drains", ARRAYS)
    assert w["Ib"][0] == pytest.approx(0.5) and w["replica"][3] == pytest.approx(0.1)
    with pytest.raises(spice.SimError):
        ilfd.columns(data[:, :8], "drains", ARRAYS)


def full_point(low, high):
    """A Prober's run with every figure a full point carries: locked from low to high."""
    def run(code, vdd, f, full=False, steps=0):
        out = fake_run(lambda x: low - 1 <= x <= high + 1)(f)
        if full and out["locked"]:
            out.update(quad=[0.5, -0.4], quad_buf=[0.3, -0.2, 0.1, 0.0], duty=[0.2, 0.1, 0.3, 0.2],
                       cm=0.72, amp=0.66, power=2.0e-3, fb=f / 15)
        return out
    return run


def stand_in_runs(monkeypatch, tmp_path, shown):
    """Stand-ins for the bench's runs, each logged as (code, units probe): free runs at
    600 + 3 MHz a code, the top code's start-up run 1 % faster with a margin of -316.34 mV in
    Ia, and points locked at 1.675-2.375 GHz."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ilfd, "SHOWN", shown)
    runs = []

    def free(c, vdd, unsettled=None):
        runs.append((c, False))
        return 600e6 + 3e6 * c

    def top(c, vdd):
        runs.append((c, True))
        return {"start": -1e-7, "f": 1.01 * (600e6 + 3e6 * c), "margin": -316.34, "array": "Ia"}
    monkeypatch.setattr(ilfd, "free_run", free)
    monkeypatch.setattr(ilfd, "top_run", top)
    monkeypatch.setattr(ilfd, "point", full_point(1.675e9, 2.375e9))
    probes_as_free_runs(monkeypatch, free)
    return runs


def probes_as_free_runs(monkeypatch, free):
    """The running trim's stand-in: the same search's probes as free runs (trim with measure)."""
    monkeypatch.setattr(ilfd, "running_trim", lambda vdd, target, start, rel=None: ilfd.trim(
        vdd, target, measure=free, start=start))


def test_schematic_run_prints_no_codes_figures(monkeypatch, tmp_path, capsys):
    runs = stand_in_runs(monkeypatch, tmp_path, None)
    code, low, high = ilfd.injected(1.8, 740e6, 45)
    assert code == 47 and (low, high) == (pytest.approx(1.675e9), pytest.approx(2.375e9))
    out = capsys.readouterr().out
    assert not any(units for _, units in runs)
    assert "lock_low_ghz = 1.6750" in out and "duty_err_pct = 0.3" in out
    for name in ("code_span", "trim_step_pct", "units_margin_mv", "startup_code0_ns"):
        assert name not in out


@pytest.mark.parametrize("start", [45, 127])
def test_code_bench_prints_the_codes_figures(monkeypatch, tmp_path, capsys, start):
    # free run 600 + 3 MHz a code: trimmed to 47 (741 MHz); 127 runs 981 MHz in the trim's
    # probe, 1 % faster in the units run (so the figure shows which it took). From 45 the trim
    # probes 44-48, from 127 it probes 127 and not 48
    runs = stand_in_runs(monkeypatch, tmp_path, None)
    monkeypatch.setattr(ilfd, "start_up", lambda c, vdd: -2.5e-8 if c == 0 else 1.0)
    ilfd.code_bench(1.8, 740e6, start)
    out, err = capsys.readouterr()
    trimmed = [c for c, units in runs if not units]
    assert runs.count((127, True)) == 1 and len(set(trimmed)) == len(trimmed)
    assert {46, 47, 48} <= set(trimmed)
    span = 981.0 / 741.0 if 127 in trimmed else 1.01 * 981.0 / 741.0
    assert "code = 47" in out and f"code_span = {span:.3f}" in out
    assert "trim_step_pct = 0.41" in out                 # 3 / 738, the larger of the two
    assert "units_margin_mv = -316.3" in out and "array Ia" in err
    # code 0's start-up from its own run, code 127's from the units run
    assert "startup_code0_ns = -25.0" in out and "startup_code127_ns = -100.0" in out
    assert "lock_low_ghz" not in out


def test_code_bench_fails_with_its_top_run(monkeypatch, tmp_path, capsys):
    stand_in_runs(monkeypatch, tmp_path, None)
    monkeypatch.setattr(ilfd, "start_up", lambda c, vdd: -2.5e-8)

    def broken(c, vdd):
        raise wave.MeasureError("ring not settled at the top code")
    monkeypatch.setattr(ilfd, "top_run", broken)
    with pytest.raises(wave.MeasureError, match="top code"):
        ilfd.code_bench(1.8, 740e6, 45)
    assert "code_span" not in capsys.readouterr().out


def test_drawn_run_runs_no_units_probe(monkeypatch, tmp_path, capsys):
    runs = stand_in_runs(monkeypatch, tmp_path, ilfd.DRAWN_FIGURES)
    ilfd.injected(1.8, 740e6, 46)                  # the trim probes 45-47: 48 is not run
    out = capsys.readouterr().out
    # the probe step reads code 63 (16 above the trimmed 47), then its codes 41 and 53
    assert not any(units for _, units in runs)
    assert sorted(c for c, _ in runs) == [41, 45, 46, 47, 53, 63]
    for name in ("code_span", "trim_step_pct", "units_margin_mv"):
        assert name not in out


def test_drawn_run_prints_the_probe_step(monkeypatch, tmp_path, capsys):
    # free runs 600 + 3 MHz a code, trimmed to 47 (741 MHz): 789 MHz at 63 rises 41.5/640
    # over 16 codes, so the step is 6 (6 x 41.5 >= 16 x 15 > 5 x 41.5); 759 and 723 MHz at 53
    # and 41 are 15.5/640 either way, 2.59 x the tolerance of 6; both lock at 2.000 GHz
    stand_in_runs(monkeypatch, tmp_path, ilfd.DRAWN_FIGURES)
    ilfd.injected(1.8, 740e6, 46)
    out = capsys.readouterr().out
    assert "probe_step = 6" in out and "probe_rise_tol = 2.59" in out
    assert "probe_codes_locked = 2" in out
    # locked at 2.05-2.25 GHz only: neither probe code locks at 2.000 GHz
    monkeypatch.setattr(ilfd, "point", full_point(2.05e9, 2.25e9))
    ilfd.injected(1.8, 740e6, 46)
    assert "probe_codes_locked = 0" in capsys.readouterr().out


def test_drawn_run_fails_on_a_code_too_flat_for_a_step(monkeypatch, tmp_path, capsys):
    # 0.05 MHz a code above 47: 16 codes rise 0.7/640, no step of 16 codes reaches 15/640
    stand_in_runs(monkeypatch, tmp_path, ilfd.DRAWN_FIGURES)
    flat = lambda c, vdd, unsettled=None: 600e6 + 3e6 * min(c, 47) + 0.05e6 * max(c - 47, 0)
    monkeypatch.setattr(ilfd, "free_run", flat)
    probes_as_free_runs(monkeypatch, flat)
    with pytest.raises(wave.MeasureError, match="too flat"):
        ilfd.injected(1.8, 740e6, 46)


def test_probe_rise_tol_known_answer_both_orders_and_bad_input():
    f = 667e6
    # 12/640 up, 18/640 down: the lesser over the tolerance of 6 is 2.00
    up, down = f * (1 + 12 / 640), f * (1 - 18 / 640)
    assert ilfd.probe_rise_tol(f, up, down) == pytest.approx(2.0)
    # the lesser the other way round
    up, down = f * (1 + 18 / 640), f * (1 - 12 / 640)
    assert ilfd.probe_rise_tol(f, up, down) == pytest.approx(2.0)
    # a probe code on the wrong side reads negative; a tolerance twice as large halves it
    assert ilfd.probe_rise_tol(f, f * (1 - 3 / 640), down) == pytest.approx(-0.5)
    assert ilfd.probe_rise_tol(f, up, down, tol=12) == pytest.approx(1.0)
    for bad in (0.0, float("nan"), -f):
        with pytest.raises(wave.MeasureError):
            ilfd.probe_rise_tol(f, bad, down)
        with pytest.raises(wave.MeasureError):
            ilfd.probe_rise_tol(bad, up, down)


# ---------------------------------------------------------------- the running trim
def running_stand_in(monkeypatch, tmp_path, freqs, picked, logged=None, window=20e-9,
                     dt=20e-12):
    """spice.run's stand-in for the running trim: a log of the probes (codes and frequencies
    in `freqs`, in order, or as `logged` where given) and the deck's pick, and the trim run's
    waveform at `freqs` (each code from its step, its window RUN_CODE_SETTLE after it; the
    first from T_SETTLE_FREE). Returns the decks the bench wrote."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    steps, starts = [0.0], [ilfd.T_SETTLE_FREE]
    for _ in freqs[1:]:
        steps.append(starts[-1] + window)
        starts.append(steps[-1] + ilfd.RUN_CODE_SETTLE)
    t = np.arange(0.0, starts[-1] + window + dt / 2, dt)
    ph, acc = np.zeros_like(t), 0.0
    for k, (_, f) in enumerate(freqs):
        end = steps[k + 1] if k + 1 < len(freqs) else t[-1] + dt
        m = (t >= steps[k]) & (t < end)
        ph[m] = acc + f * (t[m] - steps[k])
        acc = ph[m][-1]
    d = 0.3 * np.sin(2 * np.pi * ph)
    data = np.column_stack([t, 0.9 + d / 2, t, 0.9 - d / 2])
    log = "".join(f"trim probe {c} {f:.6E} {s:.6E}\n"
                  for (c, f), s in zip(logged or freqs, starts))
    log += f"trim code {picked}\n"
    decks = []

    def run(tag, deck, outputs=()):
        decks.append(deck)
        return log, [data]
    monkeypatch.setattr(ilfd.spice, "run", run)
    return decks


def test_running_trim_known_answer(monkeypatch, tmp_path):
    # 30 under the target, 34 and 32 over it, 31 under: the pick is 31 (nearer than 32)
    freqs = [(30, 650e6), (34, 720e6), (32, 690e6), (31, 672e6)]
    decks = running_stand_in(monkeypatch, tmp_path, freqs, 31)
    code, f, seen = ilfd.trim(1.8, 677e6, start=30, rel=0.028)
    assert (code, f) == (31, pytest.approx(672e6)) and seen == pytest.approx(dict(freqs))
    deck = decks[0]
    # the bench's own circuit at the start code, its first probe where a fresh free run reads
    assert "Xilfd vddr 0 iring" in deck and "let code = 30" in deck
    assert f"let tm = {ilfd.T_SETTLE_FREE:.4g}" in deck and "let slope = f * 0.028" in deck
    assert deck.count(".control") == 1 and "wrdata ilfd_trim_free.txt" in deck
    # the same probes, the pick nearer the other side: 32 (4 MHz over against 5 under)
    running_stand_in(monkeypatch, tmp_path, [(30, 650e6), (34, 720e6), (32, 681e6),
                                             (31, 672e6)], 32)
    assert ilfd.trim(1.8, 677e6, start=30)[0] == 32


def test_running_trim_deck_and_probes_must_agree(monkeypatch, tmp_path):
    freqs = [(30, 650e6), (34, 720e6), (32, 690e6), (31, 672e6)]
    running_stand_in(monkeypatch, tmp_path, freqs, 32)            # the deck picked another
    with pytest.raises(wave.MeasureError, match="deck trimmed to code 32"):
        ilfd.trim(1.8, 677e6, start=30)
    # the log's reading at code 34 2 % off what the waveform shows
    running_stand_in(monkeypatch, tmp_path, freqs, 31,
                     logged=[(30, 650e6), (34, 734.4e6), (32, 690e6), (31, 672e6)])
    with pytest.raises(wave.MeasureError, match="code 34"):
        ilfd.trim(1.8, 677e6, start=30)
    # no pick in the log: not bracketed
    running_stand_in(monkeypatch, tmp_path, freqs[:2], 30)
    monkeypatch.setattr(ilfd.spice, "run", lambda tag, deck, outputs=(): (
        "trim probe 30 6.5E+08 9E-08\ntrim not bracketed after 1 probes\n", [np.zeros((5, 4))]))
    with pytest.raises(wave.MeasureError):
        ilfd.trim(1.8, 677e6, start=30)
