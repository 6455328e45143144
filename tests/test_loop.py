"""Known-answer tests of the loop bench's measurements (benches/loop.py)."""
import numpy as np
import pytest

from benches import loop, wave

T = loop.T_REF


def clocks(errors, vdd=1.8, steps=200):
    """ref and fb square waves: fb's k-th rising edge is errors[k] after ref's."""
    n = len(errors)
    t = np.linspace(0, (n + 1) * T, (n + 1) * steps + 1)
    ref = np.where(((t / T) % 1.0) < 0.5, vdd, 0.0)
    fb = np.zeros_like(t)
    for k, e in enumerate(errors):
        t0 = (k + 1) * T + e
        fb[(t >= t0) & (t < t0 + T / 2)] = vdd
    ref[t < T * 0.99] = 0.0      # first reference edge at T
    return t, ref, fb


def test_edge_errors_sign_and_value():
    t, ref, fb = clocks([300e-12, -200e-12, 50e-12])
    er, err = loop.edge_errors(t, ref, fb, 1.8, 0.5 * T)
    assert err[:3] == pytest.approx([300e-12, -200e-12, 50e-12], abs=T / 200 * 1.01)


def test_held_counts_from_the_end():
    ps = 1e-12
    assert loop.held_cycles(np.array([900, 150, 15, -18, 20]) * ps) == 3
    assert loop.held_cycles(np.array([20, -18, 15, 150, 900]) * ps) == 0
    assert loop.held_cycles(np.array([-21, 19, -19]) * ps) == 2
    # a drifting error inside 100 ps but outside 20 ps is not held (design review R25)
    assert loop.held_cycles(np.array([-64, -60, -55, -50]) * ps) == 0


def _vco_and_fb(counts, t_period=T / 15):
    """A VCO sine and fb edges with counts[k] VCO cycles in the k-th fb cycle."""
    n = sum(counts) + 30
    t = np.linspace(0, n * t_period, n * 60 + 1)
    vd = np.sin(2 * np.pi * t / t_period + 0.1)
    edges = 5 * t_period + np.concatenate([[0.0], np.cumsum(counts)]) * t_period + 0.3 * t_period
    return t, vd, edges


def test_cycles_per_fb_known():
    t, vd, edges = _vco_and_fb([15] * 10)
    assert loop.cycles_per_fb(t, vd, edges) == [15] * 10
    assert loop.count_figure([15] * 10) == 15
    # a divider that slips one cycle once is caught, either way, and the worst is kept
    t, vd, edges = _vco_and_fb([15] * 4 + [16] + [15] * 5)
    assert loop.count_figure(loop.cycles_per_fb(t, vd, edges)) == 16
    t, vd, edges = _vco_and_fb([15] * 4 + [14] + [15] * 5)
    assert loop.count_figure(loop.cycles_per_fb(t, vd, edges)) == 14
    assert loop.count_figure([14, 15, 17]) == 17 and loop.count_figure([17, 15, 14]) == 17
    # a VCO at twice the frequency reads 30
    t, vd, edges = _vco_and_fb([15] * 10)
    vd2 = np.sin(2 * np.pi * 2 * t / (T / 15) + 0.1)
    assert loop.cycles_per_fb(t, vd2, edges) == [30] * 10


def test_cycles_per_fb_edges_on_a_crossing():
    # fb's edges drift by 0.03 of a VCO period across a VCO crossing over ten cycles of 15:
    # still 15 each (the windows' ends sit half a period from the crossings)
    tp = T / 15
    t, vd, _ = _vco_and_fb([15] * 10)
    cross = -0.1 / (2 * np.pi) * tp                  # the sine's rising crossings, k tp + this
    drift = np.linspace(-0.015, 0.015, 11) * tp
    edges = 5 * tp + np.arange(11) * 15 * tp + cross + drift
    assert loop.cycles_per_fb(t, vd, edges) == [15] * 10
    # and a slip of one VCO cycle there is still caught
    edges[6:] += tp
    assert loop.count_figure(loop.cycles_per_fb(t, vd, edges)) == 16


def test_cycles_per_fb_too_few_edges_fails():
    t, vd, edges = _vco_and_fb([15] * 10)
    with pytest.raises(wave.MeasureError):
        loop.cycles_per_fb(t, vd, edges[:5])
    with pytest.raises(wave.MeasureError):
        loop.cycles_per_fb(t[t < edges[5]], vd[t < edges[5]], edges)   # VCO trace too short


def test_correction_sign_both_ways():
    t = np.linspace(0, 4 * T, 4001)
    rising = np.where(t < T, 0.9, 0.95)
    falling = np.where(t < T, 0.9, 0.85)
    assert loop.correction_sign(t, rising, T, +1.5e-9, 50e6) == 1     # fb late, vctrl up, K > 0
    assert loop.correction_sign(t, falling, T, +1.5e-9, 50e6) == -1
    assert loop.correction_sign(t, falling, T, -1.5e-9, 50e6) == 1    # fb early, vctrl down
    assert loop.correction_sign(t, rising, T, +1.5e-9, -50e6) == -1   # K_vco negative


def test_correction_sign_needs_movement():
    t = np.linspace(0, 4 * T, 4001)
    with pytest.raises(wave.MeasureError):
        loop.correction_sign(t, np.full_like(t, 0.9), T, 1.5e-9, 50e6)
    with pytest.raises(wave.MeasureError):
        loop.correction_sign(t, np.full_like(t, 0.9), T, 0.0, 50e6)


def test_power_mean_known():
    t = np.linspace(0, 1e-6, 1001)
    p = np.where(np.arange(t.size) % 2 == 0, 0.01, 0.03)
    assert loop.time_average(t, p, 0, 1e-6) == pytest.approx(0.02, rel=1e-3)


def test_no_fb_edges_fails():
    t, ref, fb = clocks([0.0, 0.0])
    with pytest.raises(wave.MeasureError):
        loop.edge_errors(t, ref, np.zeros_like(fb), 1.8, 0.0)


def test_running_mean_removes_a_fast_ripple_and_keeps_a_step():
    t = np.linspace(0, 100e-9, 200001)
    v = 0.8 + 0.03 * np.sin(2 * np.pi * 4e9 * t) + np.where(t > 50e-9, 0.1, 0.0)
    tg, vg = loop.running_mean(t, v, 2e-9, 0.5e-9)
    assert vg[tg < 45e-9] == pytest.approx(0.8, abs=1e-3)
    assert vg[tg > 55e-9] == pytest.approx(0.9, abs=1e-3)


def test_running_mean_too_short_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(wave.MeasureError):
        loop.running_mean(t, t * 0, 2e-9, 0.5e-9)


def settling_trace(settle, n):
    """A phase-error trace (s) outside +-20 ps up to cycle settle - 1, within it from settle."""
    return np.where(np.arange(n) < settle, 100e-12, 5e-12)


@pytest.mark.parametrize("settle,length", [(46, 46 + 32 + 30), (91, 91 + 32 + 46),
                                           (20, 20 + 32 + 30)])
def test_predicted_length_margin(settle, length):
    # the model's settling plus the 32 held cycles plus the larger of 30 and half the settling
    assert loop.predicted_length(lambda k, dv0, n: settling_trace(settle, n)) == (settle, length)


def test_predicted_length_capped_or_refused():
    assert loop.predicted_length(lambda k, dv0, n: settling_trace(130, n)) == (130, 200)
    with pytest.raises(Exception, match="settles only at cycle"):
        loop.predicted_length(lambda k, dv0, n: settling_trace(190, n))
