"""Known-answer tests of the bias bench's measurement maths (benches/bias.py)."""
import math

import numpy as np
import pytest

from benches import bias

F = 10e6
C1 = 60e-12


def series_rc_admittance(r, c, f):
    return 1.0 / (r + 1.0 / (2j * math.pi * f * c))


def test_r1_known_and_scaled():
    g = series_rc_admittance(17e3, C1, F).real
    assert bias.r1_from_conductance(g, F, C1) == pytest.approx(17e3, rel=1e-9)
    g = series_rc_admittance(8.5e3, C1, F).real          # a factor of 2 is seen
    assert bias.r1_from_conductance(g, F, C1) == pytest.approx(8.5e3, rel=1e-9)


def test_r1_correction_for_c1_is_applied():
    # 1/G alone is R1 + X^2/R1; the result must be R1 itself, not 1/G
    g = series_rc_admittance(17e3, C1, F).real
    assert abs(1 / g - 17e3) > 3.0                      # the correction is not nothing
    assert abs(bias.r1_from_conductance(g, F, C1) - 17e3) < 1e-3


def test_r1_refuses_bad_input():
    for g, f, c in [(0.0, F, C1), (-5e-5, F, C1), (float("nan"), F, C1), (5e-5, 0.0, C1)]:
        with pytest.raises(bias.BiasError):
            bias.r1_from_conductance(g, f, c)
    f_eq = 1 / (2 * math.pi * 17e3 * C1)                # C1's reactance equal to R1
    with pytest.raises(bias.BiasError):
        bias.r1_from_conductance(series_rc_admittance(17e3, C1, f_eq).real, f_eq, C1)
    f_lo = 2 * f_eq                                       # reactance half of R1: no short
    with pytest.raises(bias.BiasError):
        bias.r1_from_conductance(series_rc_admittance(17e3, C1, f_lo).real, f_lo, C1)


def test_rest_conductance_takes_r3_away_and_ignores_c2():
    w = 2 * math.pi * F
    y_rest = series_rc_admittance(17e3, C1, F) + 1j * w * 0.8e-12   # R1-C1 and C2
    i_r3 = 1 / 6.37e3                                                # vctrl held
    i_vcp = -(y_rest + i_r3)       # ngspice: current through the source from + to -
    i_vctrl = complex(i_r3)
    g = bias.rest_conductance(i_vcp, i_vctrl)
    assert bias.r1_from_conductance(g, F, C1) == pytest.approx(17e3, rel=1e-9)
    # the sign of each source matters: swapped, the result is no R1
    assert bias.rest_conductance(-i_vcp, i_vctrl) < 0
    assert bias.rest_conductance(i_vcp, -i_vctrl) != pytest.approx(g, rel=0.1)


def start_up(tau, t0=100e-9, final=20e-6, overshoot=0.0, n=4001, t_end=2e-6):
    t = np.linspace(0, t_end, n)
    x = np.clip(t - t0, 0, None)
    i = final * (1 - np.exp(-x / tau)) + final * overshoot * (x / tau) * np.exp(1 - x / tau)
    return t, i


def test_settle_time_known_answers():
    t, i = start_up(30e-9)
    assert bias.settle_time(t, i, 100e-9, 20e-6, 0.01) == pytest.approx(30e-9 * math.log(100), abs=0.5e-9)
    t, i = start_up(60e-9)                                # twice as slow reads twice as long
    assert bias.settle_time(t, i, 100e-9, 20e-6, 0.01) == pytest.approx(60e-9 * math.log(100), abs=1e-9)


def test_settle_time_counts_the_last_exit_of_an_overshoot():
    t, i = start_up(30e-9, overshoot=0.2)
    ts = bias.settle_time(t, i, 100e-9, 20e-6, 0.01)
    # found by brute force on a fine grid: the last sample outside the 1 % band
    x = t[np.abs(i - 20e-6) > 0.01 * 20e-6][-1] - 100e-9
    assert ts == pytest.approx(x, abs=1e-9)
    assert ts > 30e-9 * math.log(100)                     # later than without the overshoot


def test_settle_time_refuses():
    t, i = start_up(30e-9)
    with pytest.raises(bias.BiasError):                   # never settles inside the window
        bias.settle_time(t, i * 1.05, 100e-9, 20e-6, 0.01)
    with pytest.raises(bias.BiasError):                   # nothing happened: already settled
        bias.settle_time(t, np.full_like(t, 20e-6), 100e-9, 20e-6, 0.01)
    bad = i.copy()
    bad[10] = np.nan
    with pytest.raises(bias.BiasError):
        bias.settle_time(t, bad, 100e-9, 20e-6, 0.01)
    with pytest.raises(bias.BiasError):
        bias.settle_time(t[:-1], i, 100e-9, 20e-6, 0.01)
    with pytest.raises(bias.BiasError):
        bias.settle_time(t, i, 100e-9, 0.0, 0.01)


def test_final_value_flat_and_not():
    t = np.linspace(0, 3e-6, 3001)
    assert bias.final_value(t, np.full_like(t, 20e-6), 0.3e-6, 2e-3) == pytest.approx(20e-6)
    ramp = 20e-6 * (1 + 0.01 * t / 3e-6)                 # still moving 0.1 % in the stretch
    assert bias.final_value(t, ramp, 0.3e-6, 2e-3) == pytest.approx(20e-6 * 1.0095, rel=1e-4)
    with pytest.raises(bias.BiasError):
        bias.final_value(t, 20e-6 * (1 + 0.1 * t / 3e-6), 0.3e-6, 2e-3)
    with pytest.raises(bias.BiasError):
        bias.final_value(t, np.zeros_like(t), 0.3e-6, 2e-3)


def test_load_shift_picks_the_larger_either_way():
    assert bias.load_shift(0.903, 0.900, 0.898) == pytest.approx(0.003)
    assert bias.load_shift(0.902, 0.900, 0.896) == pytest.approx(0.004)
    with pytest.raises(bias.BiasError):
        bias.load_shift(float("nan"), 0.9, 0.9)


def test_edge_time():
    t = np.linspace(0, 1e-6, 1001)
    v = np.interp(t, [0, 100e-9, 110e-9, 1e-6], [0, 0, 1.8, 1.8])     # 10 ns ramp
    assert bias.edge_time(t, v, 0.9) == pytest.approx(105e-9, abs=1e-12)
    assert bias.edge_time(t, v, 0.45) == pytest.approx(102.5e-9, abs=1e-12)
    with pytest.raises(bias.BiasError):
        bias.edge_time(t, np.zeros_like(t), 0.9)
    with pytest.raises(bias.BiasError):
        bias.edge_time(t, v[:-1], 0.9)


def test_printed_values_and_refusals():
    log = "Doing analysis\ni(vicp) = 1.99e-05\nv(vmid) = 9.0e-01\n"
    got = bias.printed(log, ["i(vicp)", "v(vmid)"])
    assert got == {"i(vicp)": pytest.approx(1.99e-05), "v(vmid)": pytest.approx(0.9)}
    with pytest.raises(bias.BiasError):
        bias.printed(log, ["i(viring)"])
    with pytest.raises(bias.BiasError):
        bias.printed("i(vicp) = nan-ish\n", ["i(vicp)"])


def test_before_cuts_at_the_time_and_refuses():
    t = np.linspace(0, 4e-6, 4001)
    y = np.where(t <= 3e-6, 20e-6, 21e-6)                 # a step after the cut
    tc, yc = bias.before(t, y, 3e-6)
    assert tc[-1] == pytest.approx(3e-6)
    assert np.all(yc == 20e-6)                             # nothing after the cut leaks in
    assert bias.final_value(tc, yc, 0.3e-6, 2e-3) == pytest.approx(20e-6)
    assert bias.final_value(t, y, 0.3e-6, 2e-3) == pytest.approx(21e-6)
    with pytest.raises(bias.BiasError):                    # the waveform stops short
        bias.before(t[t < 2e-6], y[t < 2e-6], 3e-6)
    with pytest.raises(bias.BiasError):
        bias.before(t, y[:-1], 3e-6)
    with pytest.raises(bias.BiasError):
        bias.before(t, y, 1e-9)                            # fewer than 3 samples
