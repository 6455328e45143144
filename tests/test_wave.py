"""Known-answer tests of the shared waveform measurements (benches/wave.py)."""
import numpy as np
import pytest

from benches import wave


def clock(f, d=0.5, phase_deg=0.0, n=20, steps=400, amp=1.0, offset=0.0):
    """A trapezoid-free square wave sampled finely, with a given duty and delay."""
    t = np.linspace(0, n / f, n * steps + 1)
    ph = (t * f - phase_deg / 360.0) % 1.0
    v = np.where(ph < d, amp, 0.0) + offset
    # soften the edges to one sample so crossings interpolate
    return t, v


def sine(f, phase_deg=0.0, n=20, steps=400, amp=0.4, offset=0.9):
    t = np.linspace(0, n / f, n * steps + 1)
    return t, offset + amp * np.sin(2 * np.pi * (f * t - phase_deg / 360.0))


def test_frequency_known():
    t, v = sine(667e6)
    assert wave.frequency(t, v) == pytest.approx(667e6, rel=1e-4)
    t, v = sine(2e9)
    assert wave.frequency(t, v) == pytest.approx(2e9, rel=1e-4)  # a factor of 2 or 3 is caught


def test_duty_known_and_not_swapped():
    t, v = clock(667e6, d=0.40)
    assert wave.duty(t, v) == pytest.approx(0.40, abs=0.005)
    t, v = clock(667e6, d=0.60)
    assert wave.duty(t, v) == pytest.approx(0.60, abs=0.005)


def test_phase_lag_and_lead_have_their_sign():
    t, ref = sine(667e6)
    _, lag = sine(667e6, phase_deg=90)
    _, lead = sine(667e6, phase_deg=-90)
    assert wave.phase_deg(t, ref, lag) == pytest.approx(90, abs=0.5)
    assert wave.phase_deg(t, ref, lead) == pytest.approx(270, abs=0.5)


def test_phase_near_zero_wraps_on_the_circle():
    t, ref = sine(667e6)
    _, s = sine(667e6, phase_deg=0.3)
    p = wave.phase_deg(t, ref, s)
    assert min(p, 360 - p) < 1.0


def test_crossing_edges_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert wave.crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert wave.crossings(t, v, 0.5, "fall") == pytest.approx([2.5])


def test_worst_in_both_orders():
    assert wave.worst([1.0, -3.0, 2.0]) == -3.0
    assert wave.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert wave.worst([0.5, 4.0]) == 4.0 and wave.worst([4.0, 0.5]) == 4.0


@pytest.mark.parametrize("bad", [
    (np.array([]), np.array([])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
])
def test_garbled_input_fails(bad):
    with pytest.raises(wave.MeasureError):
        wave.frequency(*bad)


def test_flat_signal_fails():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(wave.MeasureError):
        wave.frequency(t, np.full_like(t, 0.9))


def test_bad_edge_name_fails():
    t, v = sine(1e9)
    with pytest.raises(wave.MeasureError):
        wave.crossings(t, v, 0.9, "up")
