"""Known-answer tests of the bufdiv bench's measurements (benches/bufdiv.py)."""
from pathlib import Path

import numpy as np
import pytest

from benches import bufdiv, spice, wave

CASES = Path(__file__).resolve().parent / "cases"
F = 666.67e6
T = 1.0 / F


def diff_and_out(delay_rise, delay_fall, n=12, steps=2000, vdd=1.8):
    """A differential sine and a square out that rises delay_rise after the input's rising
    zero crossing and falls delay_fall after its falling one."""
    t = np.linspace(0, n * T, n * steps + 1)
    vp = 1.2 + 0.25 * np.sin(2 * np.pi * F * t)
    vn = 1.2 - 0.25 * np.sin(2 * np.pi * F * t)
    ph = (t * F) % 1.0
    high = (ph >= delay_rise * F) & (ph < 0.5 + delay_fall * F)
    out = np.where(high, vdd, 0.0)
    return t, vp, vn, out


def test_delays_known_and_edges_not_swapped():
    t, vp, vn, out = diff_and_out(300e-12, 360e-12)
    rise, fall = bufdiv.diff_edge_delays(t, vp, vn, out, 0.9, t_from=2 * T)
    assert rise == pytest.approx(300e-12, abs=2e-12)
    assert fall == pytest.approx(360e-12, abs=2e-12)
    # inputs swapped: the out edges now follow the other input crossings (half a period on)
    rise2, fall2 = bufdiv.diff_edge_delays(t, vn, vp, out, 0.9, t_from=2 * T)
    assert rise2 == pytest.approx(300e-12 + T / 2, abs=2e-12)
    assert fall2 == pytest.approx(360e-12 - T / 2 + T, abs=2e-12)


def test_delay_of_a_dead_output_fails():
    t, vp, vn, _ = diff_and_out(300e-12, 300e-12)
    with pytest.raises(wave.MeasureError):
        bufdiv.diff_edge_delays(t, vp, vn, np.zeros_like(t), 0.9, t_from=2 * T)


def test_delay_with_garbled_input_fails():
    t, vp, vn, out = diff_and_out(300e-12, 300e-12)
    vp = vp.copy()
    vp[100] = np.nan
    with pytest.raises(wave.MeasureError):
        bufdiv.diff_edge_delays(t, vp, vn, out, 0.9)
    with pytest.raises(wave.MeasureError):
        bufdiv.diff_edge_delays(t[:-5], vp[:-5], vn, out, 0.9)


def test_power_known_and_sign():
    t = np.linspace(0, 10 * T, 10001)
    # 100 uA mean drawn from the supply (ngspice reports it as negative) plus a ripple at f
    i = -100e-6 - 50e-6 * np.sin(2 * np.pi * F * t)
    assert bufdiv.mean_power(t, i, 1.8, T, 2 * T) == pytest.approx(180e-6, rel=1e-3)
    assert bufdiv.mean_power(t, 2 * i, 1.8, T, 2 * T) == pytest.approx(360e-6, rel=1e-3)
    with pytest.raises(wave.MeasureError):
        bufdiv.mean_power(t, -i, 1.8, T, 2 * T)       # a source taking power: wrong sign
    with pytest.raises(wave.MeasureError):
        bufdiv.mean_power(t, i, 1.8, T, 9.5 * T)      # no whole period left


def clock_and_divided(n_div, cycles=40, steps=200, vdd=1.8, first=3):
    """A clock and an output rising on clock edge `first`, then every n_div edges."""
    t = np.linspace(0, cycles * T, cycles * steps + 1)
    clk = np.where((t * F) % 1.0 < 0.5, vdd, 0.0)           # rises at k*T
    k = np.floor(t * F + 1e-9)
    out = np.where((k >= first) & ((k - first) % n_div < 2), vdd, 0.0)
    out = np.roll(out, 30)                                     # clock-to-out of 30 samples
    out[:30] = 0.0
    return t, clk, out


def test_division_ratio_counts_5_and_catches_4_and_6():
    for n in (4, 5, 6):
        t, clk, out = clock_and_divided(n)
        r = bufdiv.division_ratios(t, clk, out, 0.9)
        assert r and all(x == n for x in r)
        assert bufdiv.divides_by(r, 5) == (n == 5)


def test_divides_by_needs_enough_periods_and_every_one():
    assert bufdiv.divides_by([5, 5, 5, 5], 5)
    assert not bufdiv.divides_by([5, 5, 5], 5)
    assert not bufdiv.divides_by([5, 5, 6, 5], 5)
    assert not bufdiv.divides_by([6, 5, 5, 5], 5)
    assert not bufdiv.divides_by([], 5)


def test_edges_to_first_and_clock_to_out():
    t, clk, out = clock_and_divided(5, first=3)
    # release at 0.5 T: clock edges at 1T, 2T, 3T; out rises 30 samples after the 3T edge
    edges, c2o = bufdiv.edges_to_first(t, clk, out, 0.9, 0.5 * T)
    assert edges == 3
    assert c2o == pytest.approx(30 * T / 200, rel=0.05)
    with pytest.raises(wave.MeasureError):
        bufdiv.edges_to_first(t, clk, np.zeros_like(t), 0.9, 0.5 * T)


def test_search_fmax_finds_the_edge_from_either_side():
    for edge in (1.3e9, 4.1e9):
        f = bufdiv.search_fmax(lambda x: x <= edge, 0.5e9, 8e9, 12)
        assert f <= edge and f == pytest.approx(edge, rel=0.01)
    assert bufdiv.search_fmax(lambda x: True, 0.5e9, 8e9, 3) == 8e9
    with pytest.raises(wave.MeasureError):
        bufdiv.search_fmax(lambda x: False, 0.5e9, 8e9, 3)
    with pytest.raises(ValueError):
        bufdiv.search_fmax(lambda x: True, 8e9, 0.5e9, 3)


def test_search_fmax_is_limited_by_count():
    calls = []

    def passes(f):
        calls.append(f)
        return f < 2e9

    bufdiv.search_fmax(passes, 0.5e9, 8e9, 5)
    assert len(calls) == 2 + 5


def test_kit_loads_adds_only_what_is_missing():
    have_both = (".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"
                 ".SUBCKT sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    assert bufdiv.kit_loads(have_both) == ""
    if bufdiv.KIT_LIB.exists():
        extra = bufdiv.kit_loads("* nothing\n")
        assert extra.lower().count(".subckt") == 2 and extra.lower().count(".ends") == 2


def test_wrdata_garbled_file_fails():
    with pytest.raises(spice.SimError):
        spice.read_wrdata(CASES / "bufdiv_wrdata_garbled.txt")


# ---------------------------------------------------------------- amplitude, offset, shift

def test_diff_amplitude_known_and_not_single_ended():
    t, vp, vn, _ = diff_and_out(300e-12, 300e-12)
    # 0.25 V a side in antiphase: 0.5 V differential, not 0.25 and not 1.0
    assert bufdiv.diff_amplitude(t, vp, vn, 2 * T) == pytest.approx(0.5, rel=1e-3)
    assert bufdiv.diff_amplitude(t, vp, 2.4 - vp, 2 * T) == pytest.approx(0.5, rel=1e-3)
    assert bufdiv.diff_amplitude(t, vp, np.full_like(vp, 1.2), 2 * T) == pytest.approx(0.25, rel=1e-3)


def test_diff_amplitude_of_a_still_or_garbled_input_fails():
    t, vp, vn, _ = diff_and_out(300e-12, 300e-12)
    with pytest.raises(wave.MeasureError):
        bufdiv.diff_amplitude(t, vp, vp - 0.1, 2 * T)        # no differential swing
    bad = vp.copy()
    bad[50] = np.nan
    with pytest.raises(wave.MeasureError):
        bufdiv.diff_amplitude(t, bad, vn, 2 * T)
    with pytest.raises(wave.MeasureError):
        bufdiv.diff_amplitude(t, vp, vn, 20 * T)             # nothing after t_from


def test_duty_offset_known_answer_and_sign():
    a = 0.5
    for vos in (0.010, -0.004):
        duty = 0.5 + np.arcsin(vos / a) / np.pi
        assert bufdiv.duty_offset(duty, a) == pytest.approx(vos, rel=1e-9)
    assert bufdiv.duty_offset(0.5, a) == 0.0
    # the amplitude scales the answer: half the swing, half the offset for one duty
    d = 0.51
    assert bufdiv.duty_offset(d, 0.25) == pytest.approx(0.5 * bufdiv.duty_offset(d, 0.5))


def test_duty_offset_from_a_shifted_slicer():
    """A sine sliced at -10 mV (out high while vd > -10 mV) reads +10 mV."""
    t = np.linspace(0, 12 * T, 12 * 4000 + 1)
    vd = 0.5 * np.sin(2 * np.pi * F * t)
    out = np.where(vd > -0.010, 1.8, 0.0)
    duty = wave.duty(t, out, 0.9, t_from=2 * T)
    assert bufdiv.duty_offset(duty, 0.5) == pytest.approx(0.010, abs=2e-4)


def test_duty_offset_rejects_bad_inputs():
    for duty, a in ((0.0, 0.5), (1.0, 0.5), (float("nan"), 0.5), (0.5, 0.0), (0.5, -0.2)):
        with pytest.raises(wave.MeasureError):
            bufdiv.duty_offset(duty, a)


def test_amplitude_shift_known_answer():
    # 10 ps slower at the low amplitude on both edges: 2.4 deg at 666.67 MHz
    mean, worst = bufdiv.amplitude_shift_deg((310e-12, 320e-12), (300e-12, 310e-12), F)
    assert mean == pytest.approx(10e-12 * 360 * F, rel=1e-9)
    assert mean == pytest.approx(2.4, abs=0.01)
    assert worst == pytest.approx(mean)


def test_amplitude_shift_worst_edge_in_both_orders_and_sign():
    rise_moves = bufdiv.amplitude_shift_deg((320e-12, 300e-12), (300e-12, 302e-12), F)
    fall_moves = bufdiv.amplitude_shift_deg((300e-12, 320e-12), (302e-12, 300e-12), F)
    assert rise_moves[1] == pytest.approx(20e-12 * 360 * F)
    assert fall_moves[1] == pytest.approx(20e-12 * 360 * F)
    # faster at the low amplitude: negative, and the larger magnitude wins over a positive one
    neg = bufdiv.amplitude_shift_deg((300e-12, 285e-12), (298e-12, 300e-12), F)
    assert neg[1] == pytest.approx(-15e-12 * 360 * F)
    assert neg[0] == pytest.approx(-6.5e-12 * 360 * F)


def test_amplitude_shift_rejects_garbled_delays():
    with pytest.raises(wave.MeasureError):
        bufdiv.amplitude_shift_deg((300e-12,), (300e-12, 310e-12), F)
    with pytest.raises(wave.MeasureError):
        bufdiv.amplitude_shift_deg((300e-12, float("nan")), (300e-12, 310e-12), F)
    with pytest.raises(wave.MeasureError):
        bufdiv.amplitude_shift_deg((300e-12, 310e-12), (300e-12, 310e-12), 0.0)


def test_qbuf_columns_need_all_four_signals():
    good = np.zeros((5, 8))
    good[:, 7] = 3.0
    t, vp, vn, out, i = bufdiv.qbuf_columns(good)
    assert np.all(i == 3.0)
    short = spice.read_wrdata(CASES / "bufdiv_wrdata_no_supply.txt")
    with pytest.raises(spice.SimError):
        bufdiv.qbuf_columns(short)
    with pytest.raises(spice.SimError):
        bufdiv.qbuf_columns(np.zeros(8))


def test_pin_load_known_answer():
    cin, rin = bufdiv.pin_load((CASES / "bufdiv_cin_log_good.txt").read_text())
    assert cin == pytest.approx(18.7158e-15, rel=1e-4)
    assert rin == pytest.approx(78.244e3, rel=1e-4)


def test_pin_load_missing_or_negative_fails():
    with pytest.raises(spice.SimError):
        bufdiv.pin_load((CASES / "bufdiv_cin_log_no_rpin.txt").read_text())
    with pytest.raises(spice.SimError):
        bufdiv.pin_load((CASES / "bufdiv_cin_log_negative.txt").read_text())
    with pytest.raises(spice.SimError):
        bufdiv.pin_load("")
