"""Known-answer tests of the pump bench's measurements (benches/pump.py)."""
import numpy as np
import pytest

from benches import pump, wave

F = 2.0e9 / 15
T = 1.0 / F


def ripple_wave(amp, n=12, steps=700, ramp=0.0, offset=0.9, harmonic=0.0, jitter=False):
    """vctrl-like signal: offset + ramp + sine at F + a second harmonic, optionally on a
    non-uniform time grid (as ngspice writes it)."""
    t = np.linspace(0.0, n * T, n * steps + 1)
    if jitter:
        rng = np.random.default_rng(7)
        t[1:-1] += rng.uniform(-0.3, 0.3, t.size - 2) * (t[1] - t[0])
    v = (offset + ramp * t / T + amp * np.sin(2 * np.pi * F * t + 0.4)
         + harmonic * np.sin(4 * np.pi * F * t))
    return t, v


# ---------------------------------------------------------------- ripple (Fourier at f_ref)
def test_ripple_known_sine():
    t, v = ripple_wave(250e-6)
    assert pump.fourier_amplitude(t, v, F, 2 * T, 8) == pytest.approx(250e-6, rel=1e-3)


def test_ripple_ignores_ramp_and_harmonic_and_uneven_steps():
    t, v = ripple_wave(100e-6, ramp=30e-6, harmonic=400e-6, jitter=True)
    assert pump.fourier_amplitude(t, v, F, 2 * T, 8) == pytest.approx(100e-6, rel=2e-2)


def test_ripple_not_at_twice_or_half_the_frequency():
    t, v = ripple_wave(0.0, harmonic=400e-6)          # only 2 f_ref present
    assert pump.fourier_amplitude(t, v, F, 2 * T, 8) < 1e-6
    assert pump.fourier_amplitude(t, v, 2 * F, 2 * T, 8) == pytest.approx(400e-6, rel=1e-3)


def test_ripple_window_outside_run_fails():
    t, v = ripple_wave(1e-3, n=6)
    with pytest.raises(wave.MeasureError):
        pump.fourier_amplitude(t, v, F, 2 * T, 8)


def test_ripple_garbled_fails():
    t, v = ripple_wave(1e-3)
    v[100] = np.nan
    with pytest.raises(wave.MeasureError):
        pump.fourier_amplitude(t, v, F, 2 * T, 8)
    with pytest.raises(wave.MeasureError):
        pump.fourier_amplitude(t[::-1], v, F, 2 * T, 8)
    with pytest.raises(wave.MeasureError):
        pump.fourier_amplitude(t[:-1], v, F, 2 * T, 8)


# ---------------------------------------------------------------- net charge per cycle
def pulses(q_up, q_dn, n=12, steps=3000, width=0.4e-9):
    """Pump current: up pulse of charge q_up and dn pulse of q_dn at the start of each cycle."""
    t = np.linspace(0.0, n * T, n * steps + 1)
    ph = t % T
    i = np.where(ph < width, q_up / width, 0.0) - np.where((ph >= width) & (ph < 2 * width), q_dn / width, 0.0)
    return t, i


def test_charge_known_and_signed():
    t, i = pulses(30e-15, 20e-15)
    assert pump.net_charge_per_cycle(t, i, 2 * T - T / 2, 8, T) == pytest.approx(10e-15, rel=2e-3)
    t, i = pulses(20e-15, 30e-15)
    assert pump.net_charge_per_cycle(t, i, 2 * T - T / 2, 8, T) == pytest.approx(-10e-15, rel=2e-3)


def test_charge_window_outside_fails():
    t, i = pulses(30e-15, 20e-15, n=6)
    with pytest.raises(wave.MeasureError):
        pump.net_charge_per_cycle(t, i, 2 * T, 8, T)


# ---------------------------------------------------------------- pulse widths
def test_pulse_widths_known():
    t = np.linspace(0.0, 10 * T, 200001)
    v = np.where((t % T) < 0.42e-9, 1.8, 0.0)
    assert pump.pulse_widths(t, v, 0.9, T, 9 * T) == pytest.approx(0.42e-9, abs=2e-12)


def test_pulse_widths_too_few_fails():
    t = np.linspace(0.0, 10 * T, 20001)
    v = np.zeros_like(t)
    with pytest.raises(wave.MeasureError):
        pump.pulse_widths(t, v, 0.9, T, 9 * T)


# ---------------------------------------------------------------- bisection
def test_bisection_finds_zero_rising_and_falling():
    x, (a, b), ev = pump.bisect_zero(lambda d: d - 23e-12, -150e-12, 150e-12, 7)
    assert x == pytest.approx(23e-12, abs=0.1e-12)
    assert a <= 23e-12 <= b and b - a == pytest.approx(300e-12 / 2 ** 7)
    assert len(ev) == 2 + 7                         # limited by count
    x, _, _ = pump.bisect_zero(lambda d: -(d + 40e-12), -150e-12, 150e-12, 7)
    assert x == pytest.approx(-40e-12, abs=0.1e-12)  # sign of the slope does not matter


def test_bisection_sign_not_swapped():
    # drift grows with fb's lag: a pump with net up at dt = 0 locks at negative dt
    x, _, _ = pump.bisect_zero(lambda d: 2e-15 + 0.2e-3 * d, -150e-12, 150e-12, 8)
    assert x == pytest.approx(-10e-12, abs=0.2e-12)


def test_bisection_without_sign_change_fails():
    with pytest.raises(ValueError):
        pump.bisect_zero(lambda d: d + 1.0, -0.5, 0.5, 5)
    with pytest.raises(ValueError):
        pump.bisect_zero(lambda d: float("nan"), -0.5, 0.5, 5)
    with pytest.raises(ValueError):
        pump.bisect_zero(lambda d: d, 0.5, -0.5, 5)


# ---------------------------------------------------------------- spur
def test_spur_known_answer():
    # beta = 50 MHz/V * 1 mV / 133.33 MHz / 3 = 1.25e-4; beta/2 = 6.25e-5 -> -84.08 dBc
    assert pump.spur_dbc(50e6, 1e-3, F, 3) == pytest.approx(-84.082, abs=1e-3)
    # without the /3 it would be 9.54 dB higher; twice the ripple is 6.02 dB higher
    assert pump.spur_dbc(50e6, 1e-3, F, 1) - pump.spur_dbc(50e6, 1e-3, F, 3) == pytest.approx(9.542, abs=1e-3)
    assert pump.spur_dbc(50e6, 2e-3, F, 3) - pump.spur_dbc(50e6, 1e-3, F, 3) == pytest.approx(6.021, abs=1e-3)


def test_spur_bad_input_fails():
    for args in ((0.0, 1e-3, F, 3), (50e6, 0.0, F, 3), (50e6, 1e-3, 0.0, 3), (50e6, float("nan"), F, 3)):
        with pytest.raises(ValueError):
            pump.spur_dbc(*args)


# ---------------------------------------------------------------- pump mismatch
def sweep(up_slope, dn_slope):
    v = np.round(np.arange(0.3, 1.501, 0.01), 3)
    return v, 200e-6 + up_slope * (v - 0.9), 200e-6 + dn_slope * (v - 0.9)


def test_mismatch_known_both_orders():
    # up falls 10 uA/V, dn rises 10 uA/V: |diff| = 20 uA/V * 0.45 V = 9 uA at both ends: 4.5 %
    v, up, dn = sweep(-10e-6, 10e-6)
    mis, u0, d0 = pump.mismatch_pct(v, up, dn, 0.45, 1.35, 0.9)
    assert mis == pytest.approx(4.5, rel=1e-3)
    assert u0 == pytest.approx(200e-6) and d0 == pytest.approx(200e-6)
    # unequal ends of either sign: +9 uA at 0.45 V and -4.5 uA at 1.35 V, and the reverse
    v = np.round(np.arange(0.3, 1.501, 0.01), 3)
    dn = np.full_like(v, 200e-6)
    for lo, hi in ((9e-6, -4.5e-6), (4.5e-6, -9e-6), (-9e-6, 4.5e-6)):
        up = dn + np.interp(v, [0.45, 0.9, 1.35], [lo, 0.0, hi])
        assert pump.mismatch_pct(v, up, dn, 0.45, 1.35, 0.9)[0] == pytest.approx(4.5, rel=1e-3)
        assert pump.mismatch_pct(v, dn, up, 0.45, 1.35, 0.9)[0] == pytest.approx(4.5, rel=1e-3)


def test_mismatch_outside_window_ignored():
    v, up, dn = sweep(0.0, 0.0)
    up = np.where(v > 1.40, 100e-6, up)             # collapse beyond the window only
    mis, _, _ = pump.mismatch_pct(v, up, dn, 0.45, 1.35, 0.9)
    assert mis == pytest.approx(0.0, abs=1e-9)


def test_mismatch_garbled_fails():
    v, up, dn = sweep(0.0, 0.0)
    with pytest.raises(wave.MeasureError):
        pump.mismatch_pct(v[:-1], up, dn, 0.45, 1.35, 0.9)
    with pytest.raises(wave.MeasureError):
        pump.mismatch_pct(v[v < 1.2], up[v < 1.2], dn[v < 1.2], 0.45, 1.35, 0.9)   # window not covered
    bad = up.copy()
    bad[5] = np.nan
    with pytest.raises(wave.MeasureError):
        pump.mismatch_pct(v, bad, dn, 0.45, 1.35, 0.9)
    with pytest.raises(wave.MeasureError):
        pump.mismatch_pct(v, up * 0, dn * 0, 0.45, 1.35, 0.9)                      # no current


def test_high_fraction_known_and_not_swapped():
    import numpy as np
    from benches import pump
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t % 2e-9) < 0.5e-9, 1.8, 0.0)          # high a quarter of the time
    assert pump.high_fraction(t, v, 0.9, 0, 10e-9) == pytest.approx(0.25, abs=0.01)
    assert pump.high_fraction(t, 1.8 - v, 0.9, 0, 10e-9) == pytest.approx(0.75, abs=0.01)


def test_high_fraction_empty_window_fails():
    import numpy as np
    from benches import pump, wave
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(wave.MeasureError):
        pump.high_fraction(t, t * 0, 0.9, 20e-9, 30e-9)
