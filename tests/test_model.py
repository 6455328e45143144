# ==========================================================================================
# test_model.py: known answers for the phase-domain model
# ==========================================================================================
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, noise, params  # noqa: E402
from model.loop import ModelError  # noqa: E402

F = np.logspace(3, 9, 2401)


# ---- second-order loop: R + 1/sC ------------------------------------------------------------

def second_order(i_cp, k_vco, r, c, n=loop.N_DIV):
    """omega_n and zeta of L = I K (R + 1/sC) / (N s)."""
    wn = np.sqrt(i_cp * k_vco / (n * c))
    zeta = i_cp * k_vco * r / n / (2 * wn)
    return wn, zeta


def closed_form(wn, zeta):
    """-3 dB frequency (Hz) and peaking (dB) of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    a = 1 + 2 * zeta ** 2
    w3 = wn * np.sqrt(a + np.sqrt(a ** 2 + 1))
    x2 = (np.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    h2 = (1 + 4 * zeta ** 2 * x2) / ((1 - x2) ** 2 + 4 * zeta ** 2 * x2)
    return w3 / (2 * np.pi), 10 * np.log10(h2)


@pytest.mark.parametrize("r", [3e3, 8e3, 17e3])
def test_second_order_bandwidth_and_peaking(r):
    i_cp, k_vco, c = 200e-6, 50e6, 60e-12
    z = r + 1 / (2j * np.pi * F * c)
    bw, pk = loop.response(F, z, i_cp, k_vco)
    bw0, pk0 = closed_form(*second_order(i_cp, k_vco, r, c))
    assert bw == pytest.approx(bw0, rel=2e-3)
    assert pk == pytest.approx(pk0, abs=0.01)


def test_factor_of_two_in_gain_moves_bandwidth():
    i_cp, k_vco, r, c = 200e-6, 50e6, 17e3, 60e-12
    z = r + 1 / (2j * np.pi * F * c)
    bw0, _ = closed_form(*second_order(i_cp, k_vco, r, c))
    bw2, _ = loop.response(F, z, 2 * i_cp, k_vco)
    assert abs(bw2 / bw0 - 1) > 0.3


def test_filter_z_against_its_network():
    r1, c1, c2, r3, c3 = 17e3, 60e-12, 0.2e-12, 2e3, 2e-12
    f = np.array([1e4, 1e6, 3e7, 3e8])
    s = 2j * np.pi * f
    z_branch = r3 + 1 / (s * c3)
    z_vcp = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / z_branch)
    expect = z_vcp * (1 / (s * c3)) / z_branch
    assert np.allclose(loop.filter_z(f, r1, c1, c2, r3, c3), expect, rtol=1e-12)
    low = loop.filter_z(np.array([1e2, 1e3, 1e4]), r1, c1, c2, r3, c3)[0]
    assert abs(low) == pytest.approx(1 / (2 * np.pi * 1e2 * (c1 + c2 + c3)), rel=1e-3)


def test_fit_filter_garbled():
    z = loop.filter_z(F, 17e3, 60e-12, 0.2e-12, 2e3, 2e-12)
    with pytest.raises(ModelError):
        loop.fit_filter(F, z, z[:-1])
    with pytest.raises(ModelError):
        loop.fit_filter(F, z * np.where(F > 1e6, np.nan, 1), z)


def test_fit_filter_recovers_values():
    vals = dict(r1=15e3, c1=55e-12, c2=0.25e-12, r3=2.2e3, c3=1.8e-12)
    fit = loop.fit_filter(F, loop.filter_z(F, **vals), loop.filter_z_vcp(F, **vals))
    for k, v in vals.items():
        assert fit[k] == pytest.approx(v, rel=1e-3)


@pytest.mark.parametrize("bad", [np.array([1e3, 1e4]), np.array([1e4, 1e3, 1e5]),
                                 np.array([1e3, np.nan, 1e5]), np.array([-1.0, 1e3, 1e4])])
def test_grid_garbled(bad):
    with pytest.raises(ModelError):
        loop.open_loop(bad, np.ones(bad.size), 200e-6, 50e6)


def test_missing_and_garbled_gain():
    z = 17e3 + 1 / (2j * np.pi * F * 60e-12)
    for i_cp, k in ((0.0, 50e6), (200e-6, np.nan), (-1e-4, 50e6), (None, 50e6)):
        with pytest.raises((ModelError, TypeError)):
            loop.open_loop(F, z, i_cp, k)
    with pytest.raises(ModelError):
        loop.open_loop(F, z[:-1], 200e-6, 50e6)


def test_bandwidth_needs_a_fall():
    with pytest.raises(ModelError):
        loop.bandwidth(F, np.ones(F.size))


# ---- the worst over lock points, in both orders ---------------------------------------------

def _points():
    c = 60e-12
    return [{"i_cp": 200e-6, "k_vco": 40e6, "r": 17e3, "c": c},
            {"i_cp": 280e-6, "k_vco": 70e6, "r": 17e3, "c": c},
            {"i_cp": 200e-6, "k_vco": 55e6, "r": 5e3, "c": c}]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_over_any_order(order):
    pts = [_points()[k] for k in order]
    rows, lo, hi, pk = loop.worst_over(pts, F, lambda p: p["r"] + 1 / (2j * np.pi * F * p["c"]))
    expect = [closed_form(*second_order(p["i_cp"], p["k_vco"], p["r"], p["c"])) for p in _points()]
    assert lo == pytest.approx(min(e[0] for e in expect), rel=2e-3)
    assert hi == pytest.approx(max(e[0] for e in expect), rel=2e-3)
    assert pk == pytest.approx(max(e[1] for e in expect), abs=0.01)


def test_bandwidth_figure_picks_the_edge_case_both_orders():
    # 1.6 MHz is nearer its edge (log 1.6/1.5) than 3.0 MHz is to 4: the low one is reported
    assert loop.bandwidth_figure(1.6e6, 3.0e6) == 1.6e6
    assert loop.bandwidth_figure(2.0e6, 3.9e6) == 3.9e6
    # outside the window: the one further out
    assert loop.bandwidth_figure(1.2e6, 4.5e6) == 1.2e6
    assert loop.bandwidth_figure(1.45e6, 6.0e6) == 6.0e6


def test_worst_over_no_points():
    with pytest.raises(ModelError):
        loop.worst_over([], F, lambda p: None)


# ---- step response ------------------------------------------------------------------------

FILT = dict(r1=17e3, c1=60e-12, c2=0.2e-12, r3=2e3, c3=2e-12)


def test_step_response_matches_continuous_loop():
    """A small step with a linear pump: the per-cycle model follows 1 / (1 + L) sampled."""
    i_cp, k_vco, e0 = 200e-6, 50e6, 20e-12
    err = loop.step_response(FILT, lambda e: i_cp * e, k_vco, e0, 0.0, 80)
    r1, c1, c2, r3, c3 = (FILT[k] for k in ("r1", "c1", "c2", "r3", "c3"))
    # L(s) = I K Z / (N s) as a ratio of polynomials; error = 1 / (1 + L)
    num_z = np.polymul([r1 * c1, 1], [1])                       # (1 + s R1 C1)
    den_y = np.polyadd(np.polymul(np.polymul([r1 * c1, 1], [r3 * c3, 1]), [c2 + 0, 0]),
                       np.polymul([c1, 0], [r3 * c3, 1]))
    den_y = np.polyadd(den_y, np.polymul([c3, 0], [r1 * c1, 1]))
    # Z_vcp = (1 + s R1 C1)(1 + s R3 C3) / den_y; Z = Z_vcp / (1 + s R3 C3)
    gain = i_cp * k_vco / loop.N_DIV
    l_num = gain * num_z
    l_den = np.polymul(den_y, [1, 0])
    sys_e = signal.TransferFunction(l_den, np.polyadd(l_den, l_num))
    t = np.arange(80) * loop.T_REF
    _, y, _ = signal.lsim(sys_e, np.full(t.size, e0), t)
    assert np.max(np.abs(err - y)) < 0.08 * e0
    assert abs(err[-1]) < 0.1 * e0


def test_step_response_sign():
    """fb late pumps up and pulls fb in; a reversed charge runs away."""
    good = loop.step_response(FILT, lambda e: 200e-6 * e, 50e6, 1.5e-9, 0.0, 60)
    assert abs(good[-1]) < 0.1 * abs(good[0])
    with pytest.raises(ModelError):
        bad = loop.step_response(FILT, lambda e: -200e-6 * e, 50e6, 1.5e-9, 0.0, 60)
        if np.all(np.isfinite(bad)) and abs(bad[-1]) < 0.1 * 1.5e-9:
            return
        raise ModelError("diverged")


def test_step_response_vctrl_offset_moves_fb_early():
    err = loop.step_response(FILT, lambda e: 200e-6 * e, 50e6, 0.0, 0.02, 3)
    # 20 mV high: the VCO runs fast by 1 MHz at 50 MHz/V, fb early within a cycle
    assert err[1] < 0
    assert err[1] == pytest.approx(-0.02 * 50e6 / 2e9 * loop.T_REF, rel=0.3)


def _model_of(gain, e0=0.3e-9):
    """A model whose loop gain is `gain` times the nominal (200 uA, 50 MHz/V)."""
    return lambda k, dv0: loop.step_response(FILT, lambda e: k * gain * 200e-6 * e, 50e6,
                                             e0, dv0, 60)


def test_agreement_reads_a_gain_error_of_0p8_and_1p25():
    """R28: a model with loop gain x 0.8 or x 1.25 against the same trace reads over 20 %."""
    run = _model_of(1.0)(1.0, 0.0)
    for gain, k_expect in ((0.8, 1.25), (1.25, 0.8)):
        pct, k, dv0, res = loop.agreement_pct(_model_of(gain), run, 0.3e-9, 60)
        assert pct > 20.0, f"x {gain}: {pct:.1f} %"
        assert pct == pytest.approx(25.0, abs=1.0)
        assert k == pytest.approx(k_expect, rel=0.02)
        assert abs(dv0) < 1e-4 and res < 1.0


def test_agreement_of_a_matching_model_and_a_start_offset():
    run = _model_of(1.0)(1.0, 0.004)        # the run's C1 started 4 mV off
    pct, k, dv0, res = loop.agreement_pct(_model_of(1.0), run, 0.3e-9, 60)
    assert pct < 1.0 and dv0 == pytest.approx(0.004, abs=3e-4)
    pct, k, _, _ = loop.agreement_pct(_model_of(1.1), run, 0.3e-9, 60)
    assert pct == pytest.approx(10.0, abs=1.0) and k < 1.0


def test_agreement_garbled_traces_fail():
    run = _model_of(1.0)(1.0, 0.0)
    m = _model_of(1.0)
    with pytest.raises(ModelError):
        loop.agreement_pct(m, np.where(np.arange(60) == 7, np.nan, run), 0.3e-9)
    with pytest.raises(ModelError):
        loop.agreement_pct(m, run[:5], 0.3e-9)                # too short
    with pytest.raises(ModelError):
        loop.agreement_pct(m, run, 0.3e-9, n_cycles=80)       # more cycles than the run holds
    with pytest.raises(ModelError):
        loop.agreement_pct(m, run * 1e3, 0.3e-9)              # not a step response (ps as s)
    with pytest.raises(ModelError):
        loop.agreement_pct(m, np.zeros(60), 0.3e-9)
    with pytest.raises(ModelError):
        loop.agreement_pct(m, run, 0.0)
    with pytest.raises(ModelError):
        loop.agreement_pct(lambda k, dv: run[:20], run, 0.3e-9, 60)   # short model trace


def test_settle_cycle():
    ps = 1e-12
    e = np.array([300, 100, 15, -25, 10, 5, -19, 3]) * ps
    assert loop.settle_cycle(e, 20 * ps) == 4
    assert loop.settle_cycle(e[::-1], 20 * ps) == 8       # the last (300) is outside
    assert loop.settle_cycle(np.array([5, 5]) * ps, 20 * ps) == 0
    with pytest.raises(ModelError):
        loop.settle_cycle([], 20 * ps)
    with pytest.raises(ModelError):
        loop.settle_cycle([1.0, np.nan], 20 * ps)


# ---- noise -------------------------------------------------------------------------------------

def test_jitter_of_one_over_f_squared():
    a = 1e-2                                          # S = a / f^2
    s = a / F ** 2
    var = a * (1 / 1e4 - 1 / 5e7)
    assert noise.integrated_jitter(F, s) == pytest.approx(np.sqrt(var) / (2 * np.pi * noise.F_OUT), rel=1e-3)


def test_jitter_of_flat_noise_and_factor_two():
    s = np.full(F.size, 1e-14)
    expect = np.sqrt(1e-14 * (5e7 - 1e4)) / (2 * np.pi * noise.F_OUT)
    assert noise.integrated_jitter(F, s) == pytest.approx(expect, rel=1e-3)
    assert noise.integrated_jitter(F, 2 * s) / expect == pytest.approx(np.sqrt(2), rel=1e-3)


def test_jitter_garbled():
    with pytest.raises(ModelError):
        noise.integrated_jitter(F, -np.ones(F.size))
    with pytest.raises(ModelError):
        noise.integrated_jitter(F[:-1], np.ones(F.size))
    with pytest.raises(ModelError):
        noise.integrated_jitter(np.logspace(5, 9, 100), np.ones(100))


def test_transfers():
    z = 17e3 + 1 / (2j * np.pi * F * 60e-12)
    lg = loop.open_loop(F, z, 200e-6, 50e6)
    one = np.ones(F.size)
    out = noise.to_output(F, lg, 200e-6, 50e6, s_ref=one, s_vco=one, s_filter=one)
    assert out["reference"][0] == pytest.approx(25.0, rel=1e-3)    # x5 in frequency
    assert out["vco"][-1] == pytest.approx(1 / 9, rel=1e-2)        # /3 to the output
    assert out["filter"][-1] == pytest.approx((50e6 / F[-1]) ** 2 / 9, rel=1e-2)
    with pytest.raises(ModelError):
        noise.to_output(F, lg, 200e-6, 50e6, s_ring=one)


def test_resistor_noise_limits():
    filt = dict(r1=17e3, c1=60e-12, c2=0.2e-12, r3=2e3, c3=2e-12)
    f = np.logspace(2, 10, 801)
    out = noise.resistor_noise(f, filt, 27.0)
    kt4 = 4 * 1.380649e-23 * 300.15
    ctot = 62.2e-12
    # low frequency: R1's noise divided by C1 against the whole capacitance
    assert out["R1"][0] == pytest.approx(kt4 * 17e3 * (60e-12 / ctot) ** 2, rel=1e-3)
    # R3's, by the capacitive divider of C1 + C2 against C3
    assert out["R3"][0] == pytest.approx(kt4 * 2e3 * (60.2e-12 / ctot) ** 2, rel=1e-3)
    # the whole of a resistor's noise on a capacitor integrates to kT/C: R3 into C3 when
    # C1, C2 are far larger
    big = dict(r1=1.0, c1=1e-6, c2=1e-6, r3=2e3, c3=2e-12)
    f2 = np.logspace(0, 13, 4001)
    s3 = noise.resistor_noise(f2, big, 27.0)["R3"]
    assert np.trapezoid(s3, f2) == pytest.approx(1.380649e-23 * 300.15 / 2e-12, rel=1e-2)
    with pytest.raises(ModelError):
        noise.resistor_noise(f, dict(filt, r1=-1.0), 27.0)


def test_pump_noise_duty():
    f = np.logspace(3, 9, 61)
    white = np.full(f.size, 1e-22)
    assert noise.pump_noise(f, white, 0.1) == pytest.approx(0.1 * white, rel=1e-9)
    flicker = 1e-22 * (1 + 1e6 / f)
    got = noise.pump_noise(f, flicker, 0.1, f_ref=1e8)
    assert got[0] == pytest.approx(0.01 * flicker[0] + 0.09 * 1e-22 * 1.01, rel=1e-6)
    with pytest.raises(ModelError):
        noise.pump_noise(f, white, 1.5)


def test_xo_profile_points():
    f = np.array([1e3, 1e4, 1e7, 1e8])
    assert np.allclose(noise.dbc(noise.xo_phase_noise(f)), [-125, -140, -155, -155])


def test_kick_phases_recovers_shifts():
    period, q = 500e-12, 20e-15
    kicks = 10.1e-9 + np.arange(6) * 3.3e-9
    h_true = 1e11 * np.array([2, -1, 0.5, -3, 1, 0.1])
    shift = np.zeros(1)
    edges = []
    t = 0.0
    k = 0
    while t < kicks[-1] + 3e-9:
        while k < kicks.size and kicks[k] < t:
            shift = shift - h_true[k] * q / (2 * np.pi) * period    # a phase advance: earlier edge
            k += 1
        edges.append(t + shift[0])
        t += period
    x, h = noise.kick_phases(np.array(edges), kicks, period, q, 1.6e-9, 1.0e-9)
    assert np.allclose(h, h_true, rtol=1e-6, atol=1e5)
    expect = 2 * np.pi * ((kicks - 10e-9) % period) / period
    assert np.allclose(np.angle(np.exp(1j * (x - expect))), 0, atol=1e-2)


def test_fourier_fit_known_and_too_few():
    x = np.linspace(0, 2 * np.pi, 30, endpoint=False)
    h = 0.5 + 2 * np.cos(x) - np.sin(2 * x)
    coef = noise.fourier_fit(x, h, order=2)
    assert np.allclose(coef, [0.5, 2, 0, 0, -1], atol=1e-12)
    with pytest.raises(ModelError):
        noise.fourier_fit(x[:8], h[:8], order=3)


def test_oscillator_noise_constant_and_correlated():
    f = np.logspace(3, 10, 15)
    coef = noise.fourier_fit(np.linspace(0, 6, 10), np.full(10, 1e11), order=1)   # h = 1e11
    xs = np.linspace(0, 2 * np.pi, 4, endpoint=False)
    s = np.full(f.size, 1e-22)
    one = [{("a", "a"): s} for _ in xs]
    base = noise.oscillator_noise(f, coef, xs, one, {"a": 0.0}, 2e9)
    assert base == pytest.approx(1e22 * 1e-22 / (2 * np.pi * f) ** 2, rel=1e-9)
    # a second node, fully correlated: four times one node's
    two = [{("a", "a"): s, ("b", "b"): s, ("a", "b"): s} for _ in xs]
    both = noise.oscillator_noise(f, coef, xs, two, {"a": 0.0, "b": 0.0}, 2e9)
    assert both == pytest.approx(4 * base, rel=1e-9)
    with pytest.raises(ModelError):
        noise.oscillator_noise(f, coef, xs, [{("a", "c"): s} for _ in xs], {"a": 0.0}, 2e9)
    with pytest.raises(ModelError):
        noise.oscillator_noise(f, coef, xs, one, {"a": 0.0}, 1e11)


def test_oscillator_flicker_needs_the_mean_sensitivity():
    """h = cos x has no mean: flicker at the offset does not reach the phase, and the white
    part comes from the noise at the oscillator's frequency; h = 1 + cos x takes both."""
    f = np.logspace(3, 10, 15)
    xs = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    s = 1e-22 * (1 + 1e9 / f)                     # flicker corner at 1 GHz
    pts = [{("a", "a"): s} for _ in xs]
    cos_only = noise.fourier_fit(xs, 1e11 * np.cos(xs), order=1)
    k2 = np.argmin(np.abs(np.log(f / 2e9)))
    got = noise.oscillator_noise(f, cos_only, xs, pts, {"a": 0.0}, 2e9)
    assert got == pytest.approx(0.5e22 * s[k2] / (2 * np.pi * f) ** 2, rel=1e-6)
    with_mean = noise.fourier_fit(xs, 1e11 * (1 + np.cos(xs)), order=1)
    got2 = noise.oscillator_noise(f, with_mean, xs, pts, {"a": 0.0}, 2e9)
    expect = (1e22 * s + 0.5e22 * s[k2]) / (2 * np.pi * f) ** 2
    assert got2 == pytest.approx(expect, rel=1e-6)


# ---- parameters -------------------------------------------------------------------------------

DTS = np.array([-1500, -1000, -600, -300, -150, -75, -30, 0, 30, 75, 150, 300, 600, 1000, 1500]) * 1e-12


def test_pump_curve_gain_and_zero():
    q = 280e-6 * (DTS - 11e-12)
    c = params.PumpCurve(DTS, [0.9], q)
    assert c.gain() == pytest.approx(280e-6, rel=1e-9)
    assert c.zero() == pytest.approx(11e-12, rel=1e-6)
    assert c.charge(0.5e-9) == pytest.approx(280e-6 * (0.5e-9 - 11e-12), rel=1e-9)


def test_pump_curve_levels_interpolate_both_orders():
    q = np.vstack([200e-6 * DTS, 300e-6 * DTS])
    c = params.PumpCurve(DTS, [0.6, 1.2], q)
    assert c.gain(0.9) == pytest.approx(250e-6, rel=1e-9)
    with pytest.raises(ModelError):
        params.PumpCurve(DTS, [1.2, 0.6], q)
    with pytest.raises(ModelError):
        c.gain(1.5)


@pytest.mark.parametrize("q", [-280e-6 * DTS, 280e-6 * DTS * np.nan, (280e-6 * DTS)[:-1]])
def test_pump_curve_garbled(q):
    with pytest.raises(ModelError):
        params.PumpCurve(DTS, [0.9], q)


def test_pump_curve_out_of_range():
    c = params.PumpCurve(DTS, [0.9], 200e-6 * DTS)
    with pytest.raises(ModelError):
        c.charge(2e-9)


def test_bands_and_lock_voltage():
    ends = {3: (1.97e9, 2.02e9), 4: (1.95e9, 1.99e9), 5: (2.01e9, 2.05e9), 6: (2.02e9, 1.98e9)}
    assert params.covering_bands(ends) == [3, 6]
    assert params.lock_voltage([0.45, 1.35], [1.97e9, 2.03e9]) == pytest.approx(0.9)
    with pytest.raises(ModelError):
        params.lock_voltage([0.45, 1.35], [2.01e9, 2.03e9])
    with pytest.raises(ModelError):
        params.covering_bands({1: (np.nan, 2e9)})
    with pytest.raises(ModelError):
        params.covering_bands({})


def test_slope_and_port():
    assert params.slope((0.85, 0.95), (1.995e9, 2.001e9)) == pytest.approx(60e6)
    assert params.slope((0.95, 0.85), (2.001e9, 1.995e9)) == pytest.approx(60e6)
    assert params.port_capacitance(40e-15, 0.02) == pytest.approx(2e-12)
    with pytest.raises(ModelError):
        params.port_capacitance(-40e-15, 0.02)
    with pytest.raises(ModelError):
        params.slope((0.9, 0.9), (1e9, 2e9))


def test_ring_code_for():
    assert params.ring_code_for([0, 21, 42, 63], [600e6, 650e6, 700e6, 750e6], 710e6) == 46
    with pytest.raises(ModelError):
        params.ring_code_for([0, 21, 42, 63], [600e6, 650e6, 640e6, 750e6], 710e6)


# ---- the bench's own measures ------------------------------------------------------------------

def _bench():
    import importlib
    return importlib.import_module("benches.model")


def test_injection_bandwidth():
    ib = _bench().injection_bandwidth
    # centred: half the range at the injection (n w_L, w_L the half range at the output)
    assert ib({1.8e9: 1, 1.9e9: 1, 2.1e9: 1, 2.2e9: 1}) == pytest.approx(0.2e9)
    # 2.0 GHz off the middle by a third of the half range
    assert ib({2.2e9: 0, 2.1e9: 1, 1.9e9: 1, 1.8e9: 1}) == pytest.approx(0.15e9 * np.sqrt(1 - (0.05 / 0.15) ** 2))
    assert ib({1.6e9: 1, 1.9e9: 1, 2.1e9: 1, 2.2e9: 1, 2.3e9: 0}) == pytest.approx(
        0.3e9 * np.sqrt(1 - (0.1 / 0.3) ** 2))
    # the division cancels: n w_L is the half range at the injection whatever n is
    assert ib({1.6e9: 1, 1.9e9: 1, 2.1e9: 1, 2.2e9: 1, 2.3e9: 0}, n=1) == pytest.approx(
        0.3e9 * np.sqrt(1 - (0.1 / 0.3) ** 2))
    # a gap next to the centre stops the range there, whatever lies beyond
    with pytest.raises(ValueError):
        ib({1.8e9: 1, 1.9e9: 0, 2.1e9: 1, 2.2e9: 1})
    with pytest.raises(ValueError):
        ib({2.1e9: 1, 2.2e9: 1})


def test_lock_range_gap_and_missing_side():
    lr = _bench().lock_range
    assert lr({1.6e9: 1, 1.8e9: 1, 1.9e9: 1, 2.1e9: 1, 2.2e9: 0, 2.3e9: 1}) == (1.6e9, 2.1e9)
    assert lr({2.3e9: 1, 2.2e9: 0, 2.1e9: 1, 1.9e9: 1, 1.8e9: 0}) == (1.9e9, 2.1e9)
    with pytest.raises(ValueError):
        lr({1.9e9: 0, 1.95e9: 0, 2.1e9: 1})
    with pytest.raises(ValueError):
        lr({})


def test_counts_locked_either_side_and_garbled():
    cl = _bench().counts_locked
    assert cl({"locked": 1, "ratio": 1.0})
    assert cl({"locked": 0, "ratio": 1.0002}) and cl({"locked": 0, "ratio": 0.9995})
    assert not cl({"locked": 0, "ratio": 1.002}) and not cl({"locked": 0, "ratio": 0.998})
    assert not cl({"locked": 0, "ratio": 1.073})
    with pytest.raises(KeyError):
        cl({"locked": 0})


def _edge(low, high):
    calls = []

    def probe(f):
        calls.append(f)
        return low <= f <= high
    return probe, calls


def test_edge_search_known_edges_and_count():
    es = _bench().edge_search
    probe, calls = _edge(1.83e9, 2.26e9)
    seen = es(probe, 1.90e9, -1, 1)
    assert seen == {1.90e9: 1, 1.80e9: 0, 1.85e9: 1} and len(calls) == 3
    probe, calls = _edge(1.83e9, 2.26e9)
    seen = es(probe, 2.10e9, +1, 2)
    # 2.20 locks, 2.40 (step doubled) does not, one halving at 2.30 fails
    assert seen == {2.10e9: 1, 2.20e9: 1, 2.40e9: 0, 2.30e9: 0} and len(calls) == 4
    # still locked after the outward probes: the last one is a lower bound, no halving
    probe, calls = _edge(1.5e9, 2.5e9)
    assert es(probe, 1.90e9, -1, 1) == {1.90e9: 1, 1.80e9: 1} and len(calls) == 2


def test_edge_search_unlocked_start_halves_inward():
    es = _bench().edge_search
    probe, _ = _edge(1.93e9, 2.05e9)
    seen = es(probe, 2.10e9, +1, 1)
    assert seen == {2.10e9: 0, 2.05e9: 1}
    assert _bench().lock_range({**seen, 1.9e9: 0, 1.95e9: 1}) == (1.95e9, 2.05e9)


# ---- plant from the bench's block runs ------------------------------------------------

def _bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _runs(f_top=2.2e9, step=0.025, k_ring=0.8, k0=60e6, k15=40e6, locked=(1.7e9, 2.2e9)):
    codes = [16, 32, 48, 63]
    u = _bench().RING_FLOOR_UNITS
    f_free = [700e6 * ((u + c) / (u + 31)) ** k_ring for c in codes]
    ends = {}
    for b in (6, 7, 8, 9):
        mid = f_top / np.sqrt(1 + step * b)
        half = 0.5 * 0.9 * (k0 + (k15 - k0) * b / 15)
        ends[b] = (mid - half, mid + half)
    probes = {1.5e9: 0, locked[0]: 1, 2.0e9: 1, locked[1]: 1, 2.4e9: 0}
    return {"ring_codes": codes, "ring_free_run_hz": f_free, "ring_code": 31,
            "ring_lock_probes_hz": probes, "band_ends_hz": ends,
            "lock_points": [{"band": 7, "v_lock": 0.8, "k_vco": 50e6, "c_port": 1.5e-12,
                             "i_cp": 240e-6}],
            "pump_gain_a": 240e-6, "r1_ohm": 17e3, "c1_f": 60e-12, "c2_f": 0.2e-12,
            "pump_dt_s": list(PUMP_DT), "pump_q_c": [240e-6 * x for x in PUMP_DT],
            "fb_delay_s": 0.5e-9, "window_v": (0.45, 1.35), "lks_edges_s": (0.51e-9, 0.43e-9)}


PUMP_DT = np.array([-1500, -800, -300, -100, -40, 0, 40, 100, 300, 800, 1500]) * 1e-12


def test_plant_from_runs_recovers_known_laws():
    p = _bench().plant_from_runs(_runs(), 1.8)
    assert p.ring_f_at == pytest.approx(700e6, rel=1e-6)
    assert p.ring_exponent == pytest.approx(0.8, rel=1e-6)
    assert p.vco_f_top == pytest.approx(2.2e9, rel=1e-6)
    assert p.band_step == pytest.approx(0.025, rel=1e-6)
    assert p.kvco_top == pytest.approx(60e6, rel=1e-6)
    assert p.kvco_bottom == pytest.approx(40e6, rel=1e-6)
    assert p.lock_low == pytest.approx(1.7e9 / 2.1e9, rel=1e-6)
    assert p.lock_high == pytest.approx(2.2e9 / 2.1e9, rel=1e-6)
    assert p.c2 == pytest.approx(1.7e-12, rel=1e-9)
    # the measured windows: the tuning window as used, lks's nearer edge
    assert (p.v_low, p.v_high) == (0.45, 1.35) and p.lks_window == 0.43e-9


def test_plant_from_runs_reads_the_ring_near_its_code():
    # a ring off its law eight codes out (fast: +54 % at code + 8) keeps f_at at the
    # measured free run and the exponent of the codes beside the trim
    r = _runs()
    u = _bench().RING_FLOOR_UNITS
    r["ring_codes"] = [1, 8, 9, 10, 17]
    r["ring_code"] = 9
    r["ring_free_run_hz"] = [665e6 * ((u + c) / (u + 9)) ** 1.1 for c in (1, 8, 9, 10)] + [1026e6]
    p = _bench().plant_from_runs(r, 1.8)
    assert p.ring_f_at == pytest.approx(665e6, rel=1e-6)
    assert p.ring_exponent == pytest.approx(1.1, rel=1e-6)
    r["ring_code"] = 12          # between two measured codes: log-linear between them
    p = _bench().plant_from_runs(r, 1.8)
    f10 = r["ring_free_run_hz"][3]
    w = np.log((u + 12) / (u + 10)) / np.log((u + 17) / (u + 10))
    assert p.ring_f_at == pytest.approx(f10 * (1026e6 / f10) ** w, rel=1e-6)
    for outside in (0, 18):      # beyond the measured codes: an error, not the end value
        r["ring_code"] = outside
        with pytest.raises(_bench().spice.SimError):
            _bench().plant_from_runs(r, 1.8)


def test_plant_from_runs_takes_the_measured_windows():
    r = _runs()
    r["window_v"], r["lks_edges_s"] = (0.5, 1.2), (0.35e-9, 0.6e-9)
    p = _bench().plant_from_runs(r, 1.8)
    assert (p.v_low, p.v_high, p.lks_window) == (0.5, 1.2, 0.35e-9)
    # band laws from ends measured at that window: K over 0.7 V, not 0.9 V
    assert p.kvco_top == pytest.approx(60e6 * 0.9 / 0.7, rel=1e-6)
    for bad in ({"window_v": (1.0, 1.35)}, {"window_v": (0.45, 1.9)},
                {"lks_edges_s": (0.5e-9, -1e-12)}, {"lks_edges_s": (0.5e-9, 4e-9)}):
        with pytest.raises(Exception):
            _bench().plant_from_runs({**_runs(), **bad}, 1.8)


def test_lks_edges_known_and_garbled():
    b = _bench()
    dt = np.concatenate([-b.LKS_DT[::-1], b.LKS_DT])
    # lks high beyond 510 ps late and 430 ps early
    high = (dt > 510e-12) | (dt < -430e-12)
    late, early = b.lks_edges(dt, high)
    assert late == pytest.approx(512.5e-12) and early == pytest.approx(437.5e-12)
    # swapped sides read swapped
    assert b.lks_edges(-dt, high) == (early, late)
    for bad in (np.zeros_like(high), np.ones_like(high),                 # never / always high
                high & (dt > 0),                                            # one side only
                high ^ (np.abs(dt - 700e-12) < 1e-13)):                     # falls again
        with pytest.raises(Exception):
            b.lks_edges(dt, bad)
    with pytest.raises(Exception):
        b.lks_edges(dt[:-1], high)                                          # a reading short


def test_lks_fine_points_inside_the_coarse_bracket():
    b = _bench()
    d = b.LKS_DT[::b.LKS_COARSE]
    assert np.allclose(b.lks_fine(d, d > 510e-12), np.array([525, 550, 575]) * 1e-12)
    assert np.allclose(b.lks_fine(d[::-1], d[::-1] > 410e-12), np.array([425, 450, 475]) * 1e-12)
    assert b.lks_fine(d, d > 0).size == 0 and b.lks_fine(d, d > 1e-9).size == 0
    with pytest.raises(Exception):
        b.lks_fine(d, (d > 510e-12)[:-1])                                   # a reading short


def test_lks_window_reads_the_full_grid_edges(monkeypatch):
    b = _bench()
    asked = []

    def probes(vdd, dts, tag):
        asked.extend(dts)
        return [bool(dt > 510e-12 or dt < -430e-12) for dt in dts]
    monkeypatch.setattr(b, "lks_probes", probes)
    late, early = b.lks_window(1.8)
    dt = np.concatenate([-b.LKS_DT[::-1], b.LKS_DT])
    assert (late, early) == b.lks_edges(dt, (dt > 510e-12) | (dt < -430e-12))
    assert late == pytest.approx(512.5e-12) and early == pytest.approx(437.5e-12)
    assert len(asked) == 22 < dt.size                          # 8 + 3 each sign, not 58


def _pump_sweep(lo=0.3, hi=1.5, vdd=1.8):
    v = np.arange(0, vdd + 1e-9, 0.01)
    # sinking current fades below lo, sourcing above hi (soft knees)
    dn = -150e-6 * np.clip((v - lo + 0.05) / 0.1, 0, 1)
    up = 150e-6 * np.clip((hi + 0.05 - v) / 0.1, 0, 1)
    return v, {"up": up, "dn": dn}


def test_compliance_edges_known_and_garbled():
    b = _bench()
    v, i = _pump_sweep()
    lo, hi = b.compliance_edges(v, i, 1.8)
    assert lo == pytest.approx(0.34, abs=0.011) and hi == pytest.approx(1.46, abs=0.011)
    v, i = _pump_sweep(0.6, 1.1)
    assert b.compliance_edges(v, i, 1.8) == pytest.approx((0.64, 1.06), abs=0.011)
    with pytest.raises(Exception):
        b.compliance_edges(v, {"up": i["up"], "dn": np.zeros_like(v)}, 1.8)       # no current
    with pytest.raises(Exception):
        b.compliance_edges(v, {"up": np.full_like(v, 1e-4), "dn": i["dn"]}, 1.8)  # no edge
    with pytest.raises(Exception):
        b.compliance_edges(v[::-1], i, 1.8)                                       # not rising
    with pytest.raises(Exception):
        b.compliance_edges(v, {"up": i["up"][:-1], "dn": i["dn"]}, 1.8)           # short


def test_plant_from_runs_kvco_sign_and_order():
    a = _bench().plant_from_runs(_runs(k0=40e6, k15=60e6), 1.8)
    assert a.kvco_top == pytest.approx(40e6, rel=1e-6) and a.kvco_bottom == pytest.approx(60e6, rel=1e-6)


def test_plant_from_runs_fails_without_lock_or_bands():
    bench = _bench()
    r = _runs()
    r["ring_lock_probes_hz"] = {1.9e9: 0, 2.1e9: 0}
    with pytest.raises(Exception, match="lock range"):
        bench.plant_from_runs(r, 1.8)
    r = _runs()
    r["band_ends_hz"] = {7: r["band_ends_hz"][7]}
    with pytest.raises(Exception, match="two bands"):
        bench.plant_from_runs(r, 1.8)


def _ring_and_fb(delay, f=700e6, vdd=1.8, n=40):
    t = np.linspace(0, n / f, n * 400 + 1)
    ring = np.sin(2 * np.pi * f * t)
    # fb rises `delay` after every fifth rising ring crossing
    phase = ((t - delay) * f) % 5.0
    fb = np.where((t >= delay) & (phase < 2.5), vdd, 0.0)
    return t, ring, fb


def test_fb_delay_known_and_bad():
    b = _bench()
    for d in (0.3e-9, 0.9e-9):
        t, ring, fb = _ring_and_fb(d)
        assert b.fb_delay(t, ring, fb, 1.8, 2e-9) == pytest.approx(d, abs=5e-12)
    t, ring, fb = _ring_and_fb(0.5e-9)
    with pytest.raises(Exception):
        b.fb_delay(t, ring, np.zeros_like(fb), 1.8, 2e-9)      # no fb edge
    with pytest.raises(Exception):
        b.fb_delay(t, ring, fb, 1.8, t[-1])                    # nothing after the start


def test_plant_file_round_trip(tmp_path):
    from model.plant import Plant
    p = _bench().plant_from_runs(_runs(), 1.8)
    path = tmp_path / "plant.toml"
    path.write_text(p.to_toml(["plant.toml   a test"]))
    q = Plant.from_file(path)
    assert q == p and q.fb_delay == 0.5e-9 and q.charge(0.1e-9) == pytest.approx(240e-6 * 0.1e-9)


def test_lock_us_known_plant_and_failing_plant(monkeypatch):
    import io
    from model import calibration
    bench = _bench()
    # this plant's lock range lies under 3 x its free run, as the first ring's did: the first
    # ring's trim offset (113/1024), not the register's reset value for the rail-to-rail ring
    start_phase, _, limit = calibration.calibrate.__defaults__
    monkeypatch.setattr(calibration.calibrate, "__defaults__", (start_phase, 113, limit))
    us, failed, by_gain = bench.lock_us(_runs(f_top=2.1e9), 1.8, io.StringIO())
    assert failed == 0 and 5.0 < us < 20.0
    assert sorted(by_gain) == [0.7, 1.0, 1.3]
    # the worst is the worst of the gains; the schedule and the tail are each below it
    assert us == max(v[0] for v in by_gain.values())
    assert all(b < a and c < a for a, b, c in by_gain.values())
    r = _runs()
    r["ring_free_run_hz"] = [f * 0.3 for f in r["ring_free_run_hz"]]   # the ring cannot reach its aim
    us, failed, _ = bench.lock_us(r, 1.8, io.StringIO())
    assert failed == 3 * 4          # the nominal plant alone, at three gains and four phases
    assert us == bench.CAL_LIMIT_US

def test_ring_codes_about_the_known_trim():
    bench = _bench()
    assert bench.ring_codes("tt") == (22, 29, 30, 31, 38)
    assert bench.ring_codes("fast") == (1, 8, 9, 10, 17)
    low = bench.ring_codes("fast", top=127)
    assert all(0 <= c <= 127 for c in low) and len(low) == len(set(low))
    with pytest.raises(Exception, match="no known ring trim"):
        bench.ring_codes("nokit")


@pytest.mark.parametrize("vdd,parts", [(1.8, ((0.0, 0.9), (0.91, 1.8))),
                                       (1.71, ((0.0, 0.85), (0.86, 1.71))),
                                       (1.89, ((0.0, 0.94), (0.95, 1.89)))])
def test_compliance_sweep_parts_cover_the_grid_once(vdd, parts):
    bench = _bench()
    got = bench.sweep_parts(vdd)
    assert [list(p) for p in got] == [pytest.approx(list(p)) for p in parts]
    grid = np.round(np.arange(0.0, vdd + 1e-9, bench.V_DC_STEP), 6)
    halves = [np.round(np.arange(a, b + 1e-9, bench.V_DC_STEP), 6) for a, b in got]
    assert np.array_equal(np.concatenate(halves), grid)
