"""Known-answer tests of the kit-table maths (char/make_tables.py)."""
from pathlib import Path

import numpy as np
import pytest

from char import make_tables as mt

CASES = Path(__file__).resolve().parent / "cases"
UT = 0.02585                                  # kT/q at 27 C, V


# ------------------------------------------------------------ gm/ID and fT

def test_gm_id_exponential_is_exact():
    """Weak inversion: id = I0 exp(v / (n UT)) gives gm/ID = 1 / (n UT) at every point."""
    n = 1.4
    v = np.round(np.arange(0.2, 0.6 + 1e-9, 0.05), 3)
    g = mt.gm_id_from_curve(v, 1e-12 * np.exp(v / (n * UT)))
    assert g.shape == (v.size - 2,)
    assert g == pytest.approx(np.full(v.size - 2, 1 / (n * UT)), rel=1e-9)   # 27.6 /V


def test_gm_id_square_law():
    """Strong inversion: id = k (v - vt)^2 gives gm/ID = 2 / (v - vt); 50 mV steps, 1 %."""
    vt = 0.5
    v = np.round(np.arange(0.8, 1.8 + 1e-9, 0.05), 3)
    g = mt.gm_id_from_curve(v, 1e-4 * (v - vt) ** 2)
    assert g == pytest.approx(2 / (v[1:-1] - vt), rel=0.01)
    assert g[0] == pytest.approx(2 / 0.35, rel=0.01)        # 5.71 /V, not 2.86 or 11.4


def test_gm_id_bad_input():
    v = np.array([0.2, 0.25, 0.3])
    with pytest.raises(mt.CharError):
        mt.gm_id_from_curve(v, np.array([1e-9, 0.0, 1e-8]))      # zero current
    with pytest.raises(mt.CharError):
        mt.gm_id_from_curve(v, np.array([1e-9, np.nan, 1e-8]))
    with pytest.raises(mt.CharError):
        mt.gm_id_from_curve(v[::-1], np.array([1e-9, 2e-9, 3e-9]))   # vgs falling
    with pytest.raises(mt.CharError):
        mt.gm_id_from_curve(v[:2], np.array([1e-9, 2e-9]))


def test_ft():
    assert mt.ft_hz(1e-3, 1e-15) == pytest.approx(159.155e9, rel=1e-4)   # gm / (2 pi C)
    assert mt.ft_hz(2e-4, 2e-15) == pytest.approx(15.9155e9, rel=1e-4)
    with pytest.raises(mt.CharError):
        mt.ft_hz(1e-3, -1e-15)


def test_at_gm_id_square_law():
    """gm/ID = 2 / Vov: gm/ID 10 at Vov 0.2 V, where id = k * 0.04."""
    vt, k = 0.5, 100.0                                   # uA/um/V^2
    v = np.round(np.arange(0.2, 1.8 + 1e-9, 0.05), 3)
    vov = np.maximum(v - vt, 0.0)
    # weak inversion below vov ~ 0.07 V: flat gm/ID of 28 (a plateau, not a branch)
    gm_id = np.where(vov > 2 / 28, 2 / np.maximum(vov, 1e-9), 28.0)
    idw = k * vov ** 2
    assert mt.at_gm_id(v, gm_id, v, 10) == pytest.approx(0.7, abs=0.005)
    assert mt.at_gm_id(v, gm_id, idw, 10) == pytest.approx(4.0, rel=0.05)
    assert mt.at_gm_id(v, gm_id, v, 5) == pytest.approx(0.9, abs=0.005)
    with pytest.raises(mt.CharError):
        mt.at_gm_id(v, gm_id, idw, 0.5)                  # below the sweep's least gm/ID


def test_at_gm_id_hump_keeps_top_branch():
    """A humped curve (the kit's pfet): the lookup stays above the last rise."""
    v = np.array([0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])
    gm_id = np.array([16.0, 14.0, 15.0, 12.0, 9.0, 6.0, 4.0])
    assert mt.at_gm_id(v, gm_id, v, 10.5) == pytest.approx(0.55)
    with pytest.raises(mt.CharError):
        mt.at_gm_id(v, gm_id, v, 15.5)                  # only on the weak-inversion hump


# ------------------------------------------------------------ inverter delay

def ramps(t_in_r=1.0e-9, t_in_f=2.0e-9, dly_f=30e-12, dly_r=45e-12, dur_f=50e-12,
          dur_r=100e-12, vdd=1.8):
    """Input trapezoid (40 ps edges) and an inverted output with linear edges.

    Output fall centred dly_f after the input rise, lasting dur_f (20-80 % = 0.6 dur_f);
    output rise centred dly_r after the input fall, lasting dur_r.
    """
    t = np.arange(0.0, 3e-9, 1e-12)
    vin = vdd * (np.clip((t - t_in_r) / 40e-12 + 0.5, 0, 1)
                 - np.clip((t - t_in_f) / 40e-12 + 0.5, 0, 1))
    fall = np.clip((t - (t_in_r + dly_f)) / dur_f + 0.5, 0, 1)
    rise = np.clip((t - (t_in_f + dly_r)) / dur_r + 0.5, 0, 1)
    vout = vdd * (1 - fall + rise)
    return t, vin, vout


def test_inverter_delays_known():
    t, vin, vout = ramps()
    m = mt.inverter_delays(t, vin, vout, 1.8, after=0.5e-9)
    assert m["tphl"] == pytest.approx(30e-12, abs=0.2e-12)
    assert m["tplh"] == pytest.approx(45e-12, abs=0.2e-12)
    assert m["tavg"] == pytest.approx(37.5e-12, abs=0.2e-12)
    assert m["tfall"] == pytest.approx(30e-12, abs=0.2e-12)
    assert m["trise"] == pytest.approx(60e-12, abs=0.2e-12)


def test_inverter_delays_other_order():
    """The unequal values the other way round: a swapped edge shows."""
    t, vin, vout = ramps(dly_f=45e-12, dly_r=30e-12, dur_f=100e-12, dur_r=50e-12)
    m = mt.inverter_delays(t, vin, vout, 1.8, after=0.5e-9)
    assert m["tphl"] == pytest.approx(45e-12, abs=0.2e-12)
    assert m["tplh"] == pytest.approx(30e-12, abs=0.2e-12)
    assert m["tfall"] == pytest.approx(60e-12, abs=0.2e-12)
    assert m["trise"] == pytest.approx(30e-12, abs=0.2e-12)


def test_inverter_delays_fail():
    t, vin, vout = ramps()
    with pytest.raises(mt.CharError):
        mt.inverter_delays(t, vin, vin, 1.8, after=0.5e-9)          # does not invert
    with pytest.raises(mt.CharError):
        mt.inverter_delays(t, vin, np.full_like(t, 1.8), 1.8)       # output never moves
    with pytest.raises(mt.CharError):
        mt.inverter_delays(t, vin, vout, 1.8, after=2.5e-9)         # no edge after
    bad = vout.copy()
    bad[100] = np.nan
    with pytest.raises(mt.CharError):
        mt.inverter_delays(t, vin, bad, 1.8)


# ------------------------------------------------------------ ngspice output

NAME = "@m.xm1.msky130_fd_pr__nfet_01v8[id]"


def test_read_wrdata_good():
    w = mt.read_wrdata(CASES / "char_wrdata_good.txt", ["v-sweep", NAME])
    assert w["v-sweep"] == pytest.approx([0.2, 0.25, 0.3])
    assert w[NAME][1] == pytest.approx(6.19982398e-11)


@pytest.mark.parametrize("case", ["char_wrdata_garbled.txt", "char_wrdata_short.txt",
                                  "char_wrdata_nan.txt", "char_no_such_file.txt"])
def test_read_wrdata_bad(case):
    with pytest.raises(mt.CharError):
        mt.read_wrdata(CASES / case, ["v-sweep", NAME])


def test_read_wrdata_missing_column():
    with pytest.raises(mt.CharError):
        mt.read_wrdata(CASES / "char_wrdata_good.txt", ["v-sweep", "vd#branch"])


def test_tagged_rows():
    log = "junk\nacg 0.2 2.2E-08 7.0E-16\nacd 0.2 2.7E-09 6.3E-17\nacg 0.25 4.4E-08 7.2E-16\n"
    a = mt.tagged(log, "acg", 3)
    assert a.shape == (2, 3) and a[1, 1] == pytest.approx(4.4e-8)
    with pytest.raises(mt.CharError):
        mt.tagged((CASES / "char_log_short_row.txt").read_text(), "acg", 3)
    with pytest.raises(mt.CharError):
        mt.tagged("acg 0.2 2.2E-08 nan\n", "acg", 3)
    with pytest.raises(mt.CharError):
        mt.tagged(log, "acx", 3)                               # none at all


def test_header_needs_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mt.CharError):
        mt.pdk_header()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))               # a kit without its files
    with pytest.raises(mt.CharError):
        mt.pdk_header()


def test_ngspice_error_fails(tmp_path):
    """A deck naming a device the kit does not have must fail, not write a table."""
    deck = ("bad\nVd d 0 0.9\nXM1 d d 0 0 no_such_fet W=1 L=0.15\n"
            ".control\nop\nwrdata op.txt v(d)\nquit\n.endc\n.end\n")
    with pytest.raises(mt.CharError):
        mt.run(tmp_path, "bad", deck, ("op.txt",))


def test_csv_refuses_nan(tmp_path):
    with pytest.raises(mt.CharError):
        mt.write_csv(tmp_path / "t.csv", [mt.STAMP], ["a", "b"], [(1.0, np.nan)],
                     ["{:g}", "{:g}"])
    mt.write_csv(tmp_path / "t.csv", [mt.STAMP], ["a", "b"], [(1.0, 2.0)], ["{:g}", "{:g}"])
    assert (tmp_path / "t.csv").read_text().splitlines()[0] == mt.STAMP
