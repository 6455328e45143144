"""Known-answer tests of the vco bench's band maths (benches/vco.py): overlap, coverage,
K_vco, settling and the bands CSV, with garbled and missing input that must fail."""
from pathlib import Path

import numpy as np
import pytest

from benches import vco, wave

CASES = Path(__file__).parent / "cases"
V_LO, V_HI = 0.45, 1.35


def ladder(step=20.0, width=40.0, f0=2000.0):
    """Band k from f0 - step k (vctrl low) to that + width (vctrl high)."""
    rows = [(k, V_LO, f0 - step * k) for k in range(16)]
    rows += [(k, V_HI, f0 - step * k + width) for k in range(16)]
    return rows


def test_overlap_known_answer():
    # bands 40 MHz wide, 20 MHz apart: they share 20 MHz, 50 % of a band
    bands = vco.bands_from_rows(ladder(), V_LO, V_HI)
    assert vco.overlap_min_pct(bands) == pytest.approx(50.0)


def test_overlap_gap_is_negative():
    # 40 MHz bands 50 MHz apart leave a 10 MHz gap: -25 %
    assert vco.overlap_pct((2000, 2040), (1950, 1990)) == pytest.approx(-25.0)


def test_overlap_uses_narrower_band_in_both_orders():
    # (2000..2040) and (1980..2010): overlap 10 MHz; narrower band is 30 MHz -> 33.3 %
    a, b = (2000.0, 2040.0), (1980.0, 2010.0)
    assert vco.overlap_pct(a, b) == pytest.approx(100 / 3)
    assert vco.overlap_pct(b, a) == pytest.approx(100 / 3)
    # either end first (a negative K_vco band reads the same)
    assert vco.overlap_pct((2040.0, 2000.0), (2010.0, 1980.0)) == pytest.approx(100 / 3)


def test_overlap_min_picks_worst_pair_wherever_it_is():
    rows = ladder()
    # widen the step between codes 3 and 4 to 30 MHz (overlap 10/40 = 25 %) ...
    worse = [(k, v, f - (10.0 if k >= 4 else 0.0)) for k, v, f in rows]
    assert vco.overlap_min_pct(vco.bands_from_rows(worse, V_LO, V_HI)) == pytest.approx(25.0)
    # ... and between 12 and 13 instead: same answer from the other end of the list
    worse = [(k, v, f - (10.0 if k >= 13 else 0.0)) for k, v, f in rows]
    assert vco.overlap_min_pct(vco.bands_from_rows(worse[::-1], V_LO, V_HI)) == pytest.approx(25.0)


def test_coverage_and_kvco():
    bands = vco.bands_from_rows(ladder(), V_LO, V_HI)
    assert vco.coverage(bands) == (1700.0, 2040.0)
    k = vco.kvco(bands, V_LO, V_HI)
    assert k[0] == pytest.approx(40.0 / 0.9)
    # sign kept: a band that falls with vctrl has a negative slope
    rows = [(c, v, f if c else (2040.0 if v == V_LO else 2000.0)) for c, v, f in ladder()]
    k = vco.kvco(vco.bands_from_rows(rows, V_LO, V_HI), V_LO, V_HI)
    assert k[0] == pytest.approx(-40.0 / 0.9)
    assert min(k.values()) < 0 < max(k.values())


def test_bands_need_every_code_at_both_ends():
    rows = ladder()
    with pytest.raises(ValueError):
        vco.bands_from_rows(rows[:-1], V_LO, V_HI)            # code 15 at vctrl high missing
    with pytest.raises(ValueError):
        vco.bands_from_rows(rows + [rows[0]], V_LO, V_HI)     # a case twice
    with pytest.raises(ValueError):
        vco.bands_from_rows(rows[:-1] + [(15, 0.9, 1800.0)], V_LO, V_HI)   # not a window end
    with pytest.raises(ValueError):
        vco.bands_from_rows(rows[:-1] + [(16, V_HI, 1800.0)], V_LO, V_HI)  # no such code
    with pytest.raises(ValueError):
        vco.bands_from_rows(rows[:-1] + [(15, V_HI, float("nan"))], V_LO, V_HI)


def test_csv_known_answer():
    rows = vco.read_csv(CASES / "vco_bands_known.csv")
    bands = vco.bands_from_rows(rows, V_LO, V_HI)
    assert vco.overlap_min_pct(bands) == pytest.approx(50.0)
    assert vco.coverage(bands) == (1700.0, 2040.0)


@pytest.mark.parametrize("name", ["vco_bands_garbled.csv", "vco_bands_short.csv", "no_such_file.csv"])
def test_csv_garbled_or_missing_fails(name):
    with pytest.raises((ValueError, OSError)):
        rows = vco.read_csv(CASES / name)
        vco.bands_from_rows(rows, V_LO, V_HI)


def test_case_measurement_known_sine(tmp_path):
    # 2.000 GHz tank, 0.4 V a side about 0.7 V, 4.5 mA from 1.8 V: f, swing, power, DC back
    f, amp, vdd = 2.0e9, 0.4, 1.8
    t = np.arange(0, 12e-9, 10e-12) + 20e-9
    p = 0.7 + amp * np.sin(2 * np.pi * f * t)
    n = 0.7 - amp * np.sin(2 * np.pi * f * t)
    ones = np.ones_like(t)
    data = np.column_stack([t, p, n, -4.5e-3 * ones, 0.45 * ones, p, n, 0.7 * ones,
                            1.7 * ones, 1.7 * ones, 1.0 * ones, 1.0 * ones])
    fm, sw, pw, st, dc = vco.measure_case(data, vdd)
    assert fm == pytest.approx(f, rel=1e-4)
    assert sw == pytest.approx(amp, rel=5e-3)         # 50 samples a cycle clip the peak by < 0.5 %
    assert pw == pytest.approx(8.1e-3, rel=1e-3)
    assert dc == pytest.approx(0.7, abs=2e-3)
    assert st == pytest.approx(1.25, abs=1e-3)        # varactor gate 1.7 V over vctrl 0.45 V


def test_case_measurement_rejects_growing_or_dead_tank():
    f, vdd = 2.0e9, 1.8
    t = np.arange(0, 12e-9, 10e-12) + 20e-9
    ones = np.ones_like(t)

    def data(a):
        p = 0.7 + a * np.sin(2 * np.pi * f * t)
        n = 0.7 - a * np.sin(2 * np.pi * f * t)
        return np.column_stack([t, p, n, -4.5e-3 * ones, 0.45 * ones, p, n, 0.7 * ones,
                                1.7 * ones, 1.7 * ones, 1.0 * ones, 1.0 * ones])
    with pytest.raises(wave.MeasureError):
        vco.measure_case(data(0.2 + 0.3 * (t - t[0]) / 12e-9), vdd)   # still growing
    with pytest.raises(wave.MeasureError):
        vco.measure_case(data(0.0 * ones), vdd)                       # no oscillation


def test_half_frequencies_sees_a_drift():
    e = np.cumsum(np.r_[0.0, np.full(12, 0.5e-9), np.full(12, 0.49e-9)])
    f1, f2 = vco.half_frequencies(e)
    assert f1 == pytest.approx(2.0e9, rel=1e-9)
    assert f2 == pytest.approx(1 / 0.49e-9, rel=1e-9)


def fake_pull(lo, hi):
    """A ring locked from code lo to hi; the tank pulled 1 MHz a code from code 30."""
    return lambda c: (lo <= c <= hi, 2.0e9 + 1e6 * (c - 30), 0.30 - 0.001 * abs(c - 30))


def counted(point):
    """point, and the codes it was asked for."""
    asked = []

    def f(c):
        asked.append(c)
        return point(c)
    return f, asked


def test_pull_edges_known_answer_both_sides():
    (c_lo, r_lo), (c_hi, r_hi), seen = vco.pull_edges(fake_pull(26, 33), 30)
    assert (c_lo, c_hi) == (26, 33)
    assert r_lo[1] == 2.0e9 - 4e6 and r_hi[1] == 2.0e9 + 3e6
    assert 25 in seen and 34 in seen and not seen[25][0] and not seen[34][0]


def test_pull_edges_edges_next_to_the_trim_and_at_the_far_codes():
    # an edge one code from the trim each way, and on the far code itself, in both orders
    for lo, hi in ((29, 36), (24, 31), (30, 30)):
        (c_lo, _), (c_hi, _), _ = vco.pull_edges(fake_pull(lo, hi), 30)
        assert (c_lo, c_hi) == (lo, hi)


def test_pull_edges_far_codes_first_and_locked_sides_end_there():
    point, asked = counted(fake_pull(0, 127))
    (c_lo, _), (c_hi, _), seen = vco.pull_edges(point, 30)
    assert (c_lo, c_hi) == (24, 36) and sorted(asked) == [24, 30, 36] and len(seen) == 3


def test_pull_edges_halving_costs_fewer_runs_than_stepping():
    point, asked = counted(fake_pull(25, 127))
    (c_lo, _), (c_hi, _), _ = vco.pull_edges(point, 30)
    assert (c_lo, c_hi) == (25, 36)
    assert len(asked) == len(set(asked)) <= 6          # 30, 24, 36, then 27, 25 (26 untried)


def test_pull_edges_stop_at_the_code_ends_and_step_limit():
    (c_lo, _), (c_hi, _), _ = vco.pull_edges(fake_pull(0, 127), 3, steps=10)
    assert c_lo == 0 and c_hi == 13
    (c_lo, _), (c_hi, _), _ = vco.pull_edges(fake_pull(0, 127), 125, steps=6)
    assert c_lo == 119 and c_hi == 127


def test_pull_edges_unlocked_start_reports_no_edges():
    lo, hi, seen = vco.pull_edges(fake_pull(40, 50), 30)
    assert lo == (None, None) and hi == (None, None) and sorted(seen) == [24, 30, 36]
    assert not any(r[0] for r in seen.values())


def test_unknown_argument_is_refused():
    # the bench takes --pull or nothing (and --plot): anything else is a usage error, not
    # the band bench run under another name
    import subprocess
    import sys
    root = Path(__file__).resolve().parent.parent
    for args in (["--pul"], ["--pull", "x"], ["bands"]):
        proc = subprocess.run([sys.executable, str(root / "benches" / "vco.py"), *args],
                              capture_output=True, text=True)
        assert proc.returncode == 2 and "usage" in proc.stderr, args
