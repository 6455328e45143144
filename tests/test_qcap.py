# ------------------------------------------------------------------------------
# test_qcap.py   the qcap bench's measurements on known waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import qcap, wave

T = 1.25e-9
VDD = 1.8
SEQ = (0b110, 0b100, 0b001, 0b011, 0b010)
STEPS = 500                 # samples a ring cycle
CYCLES = 16


def square(t, t_rise, t_fall):
    """High from t_rise to t_fall of each ring cycle (times as fractions of T may wrap)."""
    x = (t / T) % 1.0
    a, b = t_rise % 1.0, t_fall % 1.0
    high = (x >= a) & (x < b) if a < b else (x >= a) | (x < b)
    return np.where(high, VDD, 0.0)


def ring(ds=120e-12, df=60e-12, copy_edge=0.75, copy_shift=0, ds_per_cycle=None):
    """ph0 rising at k T, Q's slice a quarter later, s stepping ds after each rise (or
    ds_per_cycle[k]), sf taking s at copy_edge of each cycle and moving df after it;
    copy_shift=1 makes the copy take the next cycle's state."""
    t = np.linspace(0, CYCLES * T, CYCLES * STEPS + 1)
    ph0 = square(t, 0.0, 0.5)
    q = square(t, 0.25, 0.75)
    k = np.floor(t / T + 1e-12).astype(int)
    d = np.array([ds if ds_per_cycle is None else ds_per_cycle[j % len(ds_per_cycle)]
                  for j in range(CYCLES + 1)])
    phase = t - k * T
    state_idx = np.where(phase >= d[k], k, k - 1)
    state = np.array([SEQ[j % 5] for j in state_idx])
    # the copy: taken at copy_edge of cycle j, seen from copy_edge T + df
    ck = np.floor((t - copy_edge * T - df) / T + 1e-12).astype(int)
    copy = np.array([SEQ[(j + copy_shift) % 5] for j in ck])
    s = [np.where((state >> b) & 1, VDD, 0.0) for b in range(3)]
    sf = [np.where((copy >> b) & 1, VDD, 0.0) for b in range(3)]
    return t, ph0, q, s, sf


def figures(**kw):
    t, ph0, q, s, sf = ring(**kw)
    return qcap.copy_figures(t, ph0, q, s, sf, VDD / 2, T, 2 * T)


def test_known_answer():
    f = figures(ds=120e-12, df=60e-12)
    assert f["errors"] == 0
    assert f["s_min_ps"] == pytest.approx(120, abs=6)
    assert f["s_max_ps"] == pytest.approx(120, abs=6)
    assert f["s_lead_ps"] == pytest.approx(625 - 120, abs=6)
    assert f["sf_min_ps"] == pytest.approx(937.5 + 60, abs=6)
    assert f["sf_max_ps"] == pytest.approx(937.5 + 60, abs=6)
    assert f["sf_lead_ps"] == pytest.approx(1250 - 997.5, abs=6)
    assert f["sf_after_fall_ps"] == pytest.approx(312.5 + 60, abs=6)
    assert f["copy_lead_ps"] == pytest.approx(937.5 - 120, abs=6)


def test_twice_the_delays_read_twice():
    f = figures(ds=240e-12, df=120e-12)
    assert f["s_min_ps"] == pytest.approx(240, abs=6)
    assert f["sf_min_ps"] == pytest.approx(937.5 + 120, abs=6)


def test_copy_on_q_rise_reads_a_negative_lead():
    # the copy taken as Q rises (the wrong edge) steps a quarter into the next cycle's I high
    f = figures(copy_edge=0.25, df=60e-12)
    assert f["sf_lead_ps"] < 0


def test_copy_of_the_wrong_state_is_counted():
    assert figures(copy_shift=1)["errors"] > 0


def test_worst_picked_in_either_order():
    up = figures(ds_per_cycle=(100e-12, 200e-12))
    down = figures(ds_per_cycle=(200e-12, 100e-12))
    for f in (up, down):
        assert f["s_min_ps"] == pytest.approx(100, abs=6)
        assert f["s_max_ps"] == pytest.approx(200, abs=6)
        assert f["s_lead_ps"] == pytest.approx(425, abs=6)


def test_too_few_cycles_and_still_state_fail():
    t, ph0, q, s, sf = ring()
    with pytest.raises(wave.MeasureError):
        qcap.copy_figures(t, ph0, q, s, sf, VDD / 2, T, 14 * T)
    still = [np.zeros_like(t)] * 3
    with pytest.raises(wave.MeasureError):
        qcap.copy_figures(t, ph0, q, still, sf, VDD / 2, T, 2 * T)
    with pytest.raises(wave.MeasureError):
        qcap.copy_figures(t, ph0, q, s, still, VDD / 2, T, 2 * T)


def test_q_in_phase_with_i_fails():
    t, ph0, q, s, sf = ring()
    with pytest.raises(wave.MeasureError):
        qcap.copy_figures(t, ph0, ph0, s, sf, VDD / 2, T, 2 * T)


def test_garbled_waveform_fails():
    t, ph0, q, s, sf = ring()
    bad = ph0.copy()
    bad[100] = np.nan
    with pytest.raises(wave.MeasureError):
        qcap.copy_figures(t, bad, q, s, sf, VDD / 2, T, 2 * T)
