# ------------------------------------------------------------------------------
# test_ilfd_quad.py   known answers for the ilfd_quad bench
# ------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import ilfd, ilfd_quad as iq, spice, wave

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
TARGET = 2.0e9 / 3 * 1.065


# ---------------------------------------------------------------- schedule
def test_schedule_windows_and_continuous_phase():
    segs = iq.schedule((2.05e9, 2.00e9, 1.95e9), 30e-9, 12e-9, 10)
    assert [s["f"] for s in segs] == [2.05e9, 2.00e9, 1.95e9]
    assert segs[0]["t_start"] == 0.0 and segs[0]["t_meas"] == pytest.approx(30e-9)
    for a, b in zip(segs, segs[1:]):
        assert b["t_start"] == a["t_end"]
        assert b["t_meas"] - b["t_start"] == pytest.approx(12e-9)
        assert b["phase"] == pytest.approx(a["phase"] + a["f"] * (a["t_end"] - a["t_start"]))
    for s in segs:
        assert (s["t_end"] - s["t_meas"]) * s["f"] / 3 == pytest.approx(12.0)


def test_phase_pwl_slope_is_each_frequency():
    segs = iq.schedule((2.05e9, 2.00e9, 1.95e9), 30e-9, 12e-9, 10)
    pts = np.array(iq.phase_pwl(segs).split(), dtype=float).reshape(-1, 2)
    assert pts[0].tolist() == [0.0, 0.0]
    slopes = np.diff(pts[:, 1]) / np.diff(pts[:, 0])
    assert slopes == pytest.approx([2.05e9, 2.00e9, 1.95e9], rel=1e-9)


def test_schedule_bad_frequency_fails():
    with pytest.raises(wave.MeasureError):
        iq.schedule((2.0e9, 0.0))
    with pytest.raises(wave.MeasureError):
        iq.schedule((2.0e9, float("nan")))


# ---------------------------------------------------------------- trim record
def ring_table(bits=iq.CODE_BITS):
    return {c: 600e6 * (1 + c / 64) ** 0.75 for c in range(1 << bits)}


def test_trim_pick_matches_the_sar():
    table = ring_table()
    for target in (610e6, 650e6, TARGET, 745e6, 700e6):
        sar, f_sar, _ = ilfd.sar_code(lambda c: table[c], target)
        lo = max(c for c in table if table[c] <= target)
        probes = [(lo, table[lo]), (lo + 1, table[lo + 1])]
        assert iq.trim_pick(probes, target) == (sar, f_sar)
        assert iq.trim_pick(probes[::-1], target) == (sar, f_sar)


def test_trim_pick_nearer_side_both_orders():
    # target nearer the upper code, then nearer the lower one
    assert iq.trim_pick([(30, 700e6), (31, 710e6)], 708e6)[0] == 31
    assert iq.trim_pick([(31, 710e6), (30, 700e6)], 708e6)[0] == 31
    assert iq.trim_pick([(30, 700e6), (31, 710e6)], 702e6)[0] == 30
    assert iq.trim_pick([(31, 710e6), (30, 700e6)], 702e6)[0] == 30
    # a probe exactly on the target counts as below it, as in the SAR
    assert iq.trim_pick([(30, 700e6), (31, 710e6)], 700e6)[0] == 30


def test_trim_pick_accepts_a_fall_below_the_target():
    # mismatch: 32 runs slower than 31; the bracket 34 / 35 still stands
    probes = [(31, 702.7e6), (32, 696.8e6), (34, 709.0e6), (38, 766.9e6), (36, 754.4e6),
              (35, 740.0e6)]
    assert iq.trim_pick(probes, TARGET) == (34, 709.0e6)
    assert iq.falls(probes) == [(31, 32)]
    assert iq.falls(probes[::-1]) == [(31, 32)]
    assert iq.falls([(30, 700e6), (31, 710e6)]) == []


def test_trim_pick_rails():
    assert iq.trim_pick([(1, 650e6), (0, 640e6)], 600e6) == (0, 640e6)
    top = (1 << iq.CODE_BITS) - 1
    assert iq.trim_pick([(top - 1, 1190e6), (top, 1200e6)], 1300e6) == (top, 1200e6)


def test_trim_pick_unbracketed_or_inconsistent_fails():
    with pytest.raises(wave.MeasureError):
        iq.trim_pick([(30, 700e6), (32, 720e6)], 708e6)            # 31 not probed
    with pytest.raises(wave.MeasureError):
        iq.trim_pick([(3, 650e6)], 600e6)                          # 0 not probed
    with pytest.raises(wave.MeasureError):
        iq.trim_pick([(2, 790e6)], 900e6)                          # top not probed
    with pytest.raises(wave.MeasureError):
        iq.trim_pick([(30, 715e6), (31, 705e6)], 708e6)            # split at no code
    with pytest.raises(wave.MeasureError):
        iq.trim_pick([(29, 700e6), (30, 712e6), (31, 705e6), (32, 720e6)], 708e6)
    with pytest.raises(wave.MeasureError):
        iq.trim_pick([(30, 700e6), (30, 701e6), (31, 710e6)], 708e6)
    with pytest.raises(wave.MeasureError):
        iq.trim_pick([(1 << iq.CODE_BITS, 700e6)], 708e6)          # beyond the code
    with pytest.raises(wave.MeasureError):
        iq.trim_pick([(30, float("nan")), (31, 710e6)], 708e6)


def test_parse_trim_good_log():
    probes, code, starts = iq.parse_trim((CASES / "ilfd_quad_log_good.txt").read_text())
    assert probes == [(31, 7.00372e8), (32, 7.21998e8)]
    assert code == 31
    assert starts == [5e-8, 9.061e-8]


@pytest.mark.parametrize("case", ["ilfd_quad_log_garbled.txt", "ilfd_quad_log_no_code.txt",
                                  "ilfd_quad_log_two_codes.txt"])
def test_parse_trim_bad_logs_fail(case):
    with pytest.raises(wave.MeasureError):
        iq.parse_trim((CASES / case).read_text())


def test_parse_trim_unbracketed_or_empty_fails():
    with pytest.raises(wave.MeasureError):
        iq.parse_trim("trim probe 31 7.0E+08 5E-08\ntrim not bracketed after 14 probes\n")
    with pytest.raises(wave.MeasureError):
        iq.parse_trim("")
    with pytest.raises(wave.MeasureError):
        iq.parse_trim("trim probe 31.5 7.0E+08 5E-08\ntrim code 31\n")
    with pytest.raises(wave.MeasureError):                         # no window start
        iq.parse_trim("trim probe 31 7.0E+08\ntrim code 31\n")
    with pytest.raises(wave.MeasureError):                         # windows out of order
        iq.parse_trim("trim probe 31 7.0E+08 9E-08\ntrim probe 32 7.2E+08 5E-08\n"
                      "trim code 31\n")


# ---------------------------------------------------------------- probe waveforms
def trim_run(freqs, window=20e-9, dt=20e-12, chirp=None):
    """A running trim's (t, i - ib, window starts): the first code from 0, its window from
    T_SETTLE_FREE; each later code from the step that ends the last window, its window
    T_CODE_SETTLE after that step; every window `window` long. chirp {k: share} lets code k's
    frequency still rise over its hold."""
    chirp = chirp or {}
    steps = [0.0]
    starts = [iq.T_SETTLE_FREE]
    for _ in freqs[1:]:
        steps.append(starts[-1] + window)
        starts.append(steps[-1] + iq.T_CODE_SETTLE)
    t = np.arange(0.0, starts[-1] + window + dt / 2, dt)
    ph = np.zeros_like(t)
    acc = 0.0
    for k, f in enumerate(freqs):
        end = steps[k + 1] if k + 1 < len(freqs) else t[-1] + dt
        m = (t >= steps[k]) & (t < end)
        u = t[m] - steps[k]
        hold = end - steps[k]
        ph[m] = acc + f * u * (1 + chirp.get(k, 0.0) * u / hold)
        acc = ph[m][-1]
    return t, 0.3 * np.sin(2 * np.pi * ph), starts


def test_check_probes_known_answer():
    t, d, starts = trim_run([700e6, 722e6])
    got = iq.check_probes(t, d, [(31, 700e6), (32, 722e6)], starts)
    assert got == pytest.approx([700e6, 722e6], rel=1e-5)
    # a window read at the other code's frequency: a swapped pair fails
    with pytest.raises(wave.MeasureError):
        iq.check_probes(t, d, [(31, 722e6), (32, 700e6)], starts)


def test_check_probes_disagreement_or_count_fails():
    t, d, starts = trim_run([700e6, 722e6])
    with pytest.raises(wave.MeasureError):
        iq.check_probes(t, d, [(31, 700e6), (32, 729e6)], starts)  # meas 1 % off
    with pytest.raises(wave.MeasureError):
        iq.check_probes(t, d, [(31, 700e6)], starts)
    with pytest.raises(wave.MeasureError):                         # windows overlap a step
        iq.check_probes(t, d, [(31, 700e6), (32, 722e6)], [starts[0], starts[0] + 1e-9])
    t1, d1, s1 = trim_run([700e6], chirp={0: 0.05})
    with pytest.raises(wave.MeasureError):                         # still pulling in
        iq.check_probes(t1, d1, [(31, iq.deck_cycles(t1, d1, s1[0]))], s1)


def test_free_columns_checks_its_file():
    t, d, _ = trim_run([700e6])
    x = 0.5 * d
    data = np.column_stack([t, 1.2 + x, t, 1.2 - x])
    t2, d2 = iq.free_columns(data)
    assert np.array_equal(t2, t) and np.allclose(d2, d)
    with pytest.raises(spice.SimError):
        iq.free_columns(data[:, :3])
    with pytest.raises(spice.SimError):                            # two runs appended
        iq.free_columns(np.vstack([data, data]))
    bad = data.copy()
    bad[3, 2] += 1e-12
    with pytest.raises(spice.SimError):
        iq.free_columns(bad)


# ---------------------------------------------------------------- injected run
def smooth_clock(theta, delay, duty, vdd=VDD):
    """High from theta = delay for a share duty of each cycle (theta in cycles)."""
    x = np.cos(2 * np.pi * (theta - delay - duty / 2)) - np.cos(np.pi * duty)
    return 0.5 * vdd * (1 + np.tanh(40 * x))


def stepped(segs, dt=4e-12, lag_q=None, buf=None, duty=None, ring_offset=None, slip=None,
            pull=None):
    """Waveforms of a stepped run. Per segment k (dicts keyed by k): lag_q of q behind i
    (deg), buf delays of out_q, out_ib, out_qb behind out_i (deg), duty of each output,
    ring_offset (V, on i - ib), slip (relative ring frequency error), pull (a, tau: a phase
    error of a ring cycles at the segment's start, decaying with tau)."""
    t = np.arange(0.0, segs[-1]["t_end"] + dt / 2, dt)
    pts = np.array(iq.phase_pwl(segs).split(), dtype=float).reshape(-1, 2)
    ph = np.interp(t, pts[:, 0], pts[:, 1])
    w = {c: np.zeros_like(t) for c in iq.COLS}
    w["t"], w["ph"] = t, ph
    for k, s in enumerate(segs):
        m = (t >= s["t_start"]) & (t <= s["t_end"])
        th = ph[m] / 3 * (1 + (slip or {}).get(k, 0.0))
        if k in (pull or {}):
            a, tau = pull[k]
            th = th + a * np.exp(-(t[m] - s["t_start"]) / tau)
        lq = (lag_q or {}).get(k, 90.0) / 360
        off = (ring_offset or {}).get(k, 0.0)
        sn = 0.15 * np.sin(2 * np.pi * th)
        w["i"][m], w["ib"][m] = 1.2 + sn + off / 2, 1.2 - sn - off / 2
        w["q"][m] = 1.2 + 0.15 * np.sin(2 * np.pi * (th - lq))
        w["qb"][m] = 1.2 - 0.15 * np.sin(2 * np.pi * (th - lq))
        d = {"out_i": 0.0, "out_q": 90.0, "out_ib": 180.0, "out_qb": 270.0}
        d.update((buf or {}).get(k, {}))
        for name, lag in d.items():
            w[name][m] = smooth_clock(th, lag / 360, (duty or {}).get(k, {}).get(name, 0.5))
    return w


SEGS = iq.schedule((2.05e9, 2.00e9, 1.95e9), 20e-9, 8e-9, 10)


def run_all(w, segs=SEGS):
    return [iq.segment(w, s, VDD) for s in segs]


def test_ideal_run_reads_zero():
    res = run_all(stepped(SEGS))
    assert all(r["locked"] for r in res)
    fig = iq.summary(res)
    assert fig["quad_err_deg"] < 0.05 and fig["quad_err_ring_deg"] < 0.05
    assert fig["duty_err_pct"] < 0.02 and fig["duty_err_ring_pct"] < 0.02


def test_buffered_gap_five_degrees_off():
    res = run_all(stepped(SEGS, buf={1: {"out_q": 95.0}}))
    assert res[1]["buf"] == pytest.approx([5.0, -5.0, 0.0, 0.0], abs=0.05)
    assert res[0]["buf"] == pytest.approx([0.0] * 4, abs=0.05)
    assert iq.summary(res)["quad_err_deg"] == pytest.approx(5.0, abs=0.05)


def test_worst_gap_over_frequencies_both_orders():
    a = run_all(stepped(SEGS, buf={0: {"out_q": 95.0}, 2: {"out_ib": 183.0}}))
    b = run_all(stepped(SEGS, buf={0: {"out_ib": 183.0}, 2: {"out_q": 95.0}}))
    assert iq.summary(a)["quad_err_deg"] == pytest.approx(5.0, abs=0.05)
    assert iq.summary(b)["quad_err_deg"] == pytest.approx(5.0, abs=0.05)
    c = run_all(stepped(SEGS, buf={0: {"out_qb": 264.0}, 1: {"out_q": 95.0}}))
    assert iq.summary(c)["quad_err_deg"] == pytest.approx(6.0, abs=0.05)


def test_duty_53_percent_and_worst_both_orders():
    a = run_all(stepped(SEGS, duty={1: {"out_ib": 0.53}, 2: {"out_q": 0.49}}))
    b = run_all(stepped(SEGS, duty={1: {"out_q": 0.49}, 2: {"out_ib": 0.53}}))
    assert a[1]["duty"] == pytest.approx([0.0, 3.0, 0.0, 0.0], abs=0.03)
    assert iq.summary(a)["duty_err_pct"] == pytest.approx(3.0, abs=0.03)
    assert iq.summary(b)["duty_err_pct"] == pytest.approx(3.0, abs=0.03)


def test_swapped_outputs_read_large():
    # out_q and out_qb swapped: q leads i, a half-cycle error, not a small one
    res = run_all(stepped(SEGS, buf={2: {"out_q": 270.0, "out_qb": 90.0}}))
    assert iq.summary(res)["quad_err_deg"] == pytest.approx(180.0, abs=0.1)
    # an inverted out_q (its falling edge where its rising should be)
    res = run_all(stepped(SEGS, buf={0: {"out_q": 270.0}}))
    assert iq.summary(res)["quad_err_deg"] == pytest.approx(180.0, abs=0.1)


def test_ring_gaps_known_answer_and_sign():
    res = run_all(stepped(SEGS, lag_q={1: 95.0}))
    assert res[1]["ring"] == pytest.approx([5.0, -5.0, 5.0, -5.0], abs=0.05)
    res = run_all(stepped(SEGS, lag_q={1: 87.0}))
    assert res[1]["ring"] == pytest.approx([-3.0, 3.0, -3.0, 3.0], abs=0.05)
    res = run_all(stepped(SEGS, lag_q={0: -90.0}))                 # ring turning backwards
    assert iq.summary(res)["quad_err_ring_deg"] == pytest.approx(180.0, abs=0.1)


def test_ring_duty_from_an_offset():
    # i - ib offset by a sin(pi 0.03) on a 0.3 V differential amplitude: 53 % above zero
    res = run_all(stepped(SEGS, ring_offset={2: 0.3 * np.sin(np.pi * 0.03)}))
    assert res[2]["ring_duty"][0] == pytest.approx(3.0, abs=0.03)
    assert iq.summary(res)["duty_err_ring_pct"] == pytest.approx(3.0, abs=0.03)


def test_unlocked_frequency_voids_the_sample():
    res = run_all(stepped(SEGS, slip={2: 0.01}))
    assert [r["locked"] for r in res] == [True, True, False]
    assert "ring" not in res[2]
    with pytest.raises(wave.MeasureError, match="1.950 GHz"):
        iq.summary(res)
    with pytest.raises(wave.MeasureError):
        iq.summary([])


def test_windows_of_eight_cycles_read_by_their_own_count():
    segs = iq.schedule((2.05e9, 2.00e9, 1.95e9), 20e-9, 8e-9, 8)
    assert all(s["n"] == 8 for s in segs)
    res = run_all(stepped(segs, buf={1: {"out_q": 95.0}}), segs)
    assert all(r["locked"] for r in res)
    assert iq.summary(res)["quad_err_deg"] == pytest.approx(5.0, abs=0.05)
    # a window of ten cycles judged as if it held twelve cannot be read
    with pytest.raises(wave.MeasureError):
        iq.segment(stepped(segs), dict(segs[0], n=10), VDD)


def test_point_still_pulling_in_reads_unlocked():
    # the ring's phase 0.3 cycles off at each start, decaying with 5 ns: 0.5e-3 of frequency
    # over a window from 20 ns, 1e-5 from 40 ns (the lock's 1e-4 lies between)
    pull = {k: (0.3, 5e-9) for k in range(3)}
    early = iq.schedule((2.05e9, 2.00e9, 1.95e9), 20e-9, 20e-9, 8)
    late = iq.schedule((2.05e9, 2.00e9, 1.95e9), 40e-9, 40e-9, 8)
    assert not any(r["locked"] for r in run_all(stepped(early, pull=pull), early))
    res = run_all(stepped(late, pull=pull), late)
    assert all(r["locked"] for r in res)
    assert iq.summary(res)["quad_err_deg"] < 0.05
    # and one frequency still pulling in voids the sample
    res = run_all(stepped(early, pull={2: (0.3, 5e-9)}), early)
    assert [r["locked"] for r in res] == [True, True, False]
    with pytest.raises(wave.MeasureError, match="1.950 GHz"):
        iq.summary(res)


def test_corner_schedules_hold_their_windows():
    for name, (t_first, t_step, n) in iq.SCHEDULE.items():
        segs = iq.schedule(iq.INJ_STEPS, t_first, t_step, n)
        for s in segs:
            assert (s["t_end"] - s["t_meas"]) * s["f"] / 3 == pytest.approx(n + 2), name
    assert (iq.T_SETTLE, iq.T_SETTLE_STEP, iq.N_MEAS) == max(iq.SCHEDULE.values())


def test_source_off_plan_or_short_run_fails():
    w = stepped(SEGS)
    wrong = dict(SEGS[1], f=2.01e9)
    with pytest.raises(wave.MeasureError):
        iq.segment(w, wrong, VDD)
    short = {k: v[: v.size // 2] for k, v in w.items()}
    with pytest.raises(wave.MeasureError):
        iq.segment(short, SEGS[2], VDD)


def test_columns_checks_its_file():
    w = stepped(SEGS)
    data = np.column_stack([x for c in iq.COLS for x in (w["t"], w[c])])
    got = iq.columns(data)
    assert np.array_equal(got["out_qb"], w["out_qb"])
    with pytest.raises(spice.SimError):
        iq.columns(data[:, :-2])
    bad = data.copy()
    bad[5, 4] += 1e-12
    with pytest.raises(spice.SimError):
        iq.columns(bad)
    with pytest.raises(spice.SimError):
        spice.read_wrdata(CASES / "ilfd_quad_inj_garbled.txt")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(CASES / "ilfd_quad_no_such_file.txt")


# ---------------------------------------------------------------- the deck's own search
LAW_REL = 0.75 / (64 + 16)    # ring_table()'s slope at TARGET's code 16, a share of f a code


def run_control(tmp_path, hint, target, table=None, rel=LAW_REL):
    """The bench's control part on a behavioural ring (tests/cases/ilfd_quad_ring_model.sp)
    whose free run is table[code] (ring_table() by default)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the deck's search cannot be checked")
    table = table or ring_table()
    segs = iq.schedule((2.05e9, 2.00e9, 1.95e9), 5e-9, 3e-9, 10)
    bits = range(iq.CODE_BITS)
    law = ", ".join(f"{c}, {f:.9g}" for c, f in sorted(table.items()))
    deck = ("* ilfd_quad search on a behavioural ring\n"
            + "".join(f"Vc{k} c{k} 0 0\n" for k in bits)
            + "Bcode code 0 V = (" + " + ".join(f"{1 << k} * v(c{k})" for k in bits) + ") / 1.8\n"
            + f"Bfree fr 0 V = pwl(v(code), {law})\n"
            + f".include {CASES / 'ilfd_quad_ring_model.sp'}\n"
            + f"Vph ph 0 PWL({iq.phase_pwl(segs)})\n"
            + iq.control(hint, VDD, target, segs, "t", rel) + "\n.end\n")
    (tmp_path / "t.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    bad = [ln for ln in proc.stdout.splitlines() if spice.BAD.search(ln)]
    assert proc.returncode == 0 and not bad, bad
    return proc.stdout, segs


@pytest.mark.parametrize("hint,target", [(31, TARGET), (0, TARGET),
                                         ((1 << iq.CODE_BITS) - 1, TARGET),
                                         (40, 605e6), (20, 755e6)])
def test_deck_search_reaches_the_sar_code(tmp_path, hint, target):
    table = ring_table()
    sar, _, _ = ilfd.sar_code(lambda c: table[c], target)
    log, segs = run_control(tmp_path, hint, target)
    probes, code, starts = iq.parse_trim(log)
    assert code == sar
    assert iq.trim_pick(probes, target)[0] == sar
    for c, f in probes:
        assert f == pytest.approx(table[c], rel=1e-4)
    assert len(probes) <= iq.MAX_PROBES
    t, d = iq.free_columns(spice.read_wrdata(tmp_path / "t_free.txt"))
    iq.check_probes(t, d, probes, starts)
    w = iq.columns(spice.read_wrdata(tmp_path / "t_inj.txt"))
    res = [iq.segment(w, s, VDD) for s in segs]
    assert iq.summary(res)["quad_err_deg"] < 0.2


def test_deck_search_with_a_wrong_slope_still_reaches_the_sar_code(tmp_path):
    table = ring_table()
    sar, _, _ = ilfd.sar_code(lambda c: table[c], TARGET)
    for rel in (4 * LAW_REL, LAW_REL / 4):
        probes, code, _ = iq.parse_trim(run_control(tmp_path, sar - 12, TARGET, rel=rel)[0])
        assert code == sar and len(probes) <= iq.MAX_PROBES


def test_deck_search_first_step_takes_the_corner_slope(tmp_path):
    # six codes off: the first step lands within a code of the target, so three probes or two
    table = ring_table()
    sar, _, _ = ilfd.sar_code(lambda c: table[c], TARGET)
    for hint in (sar - 6, sar + 6):
        probes, code, _ = iq.parse_trim(run_control(tmp_path, hint, TARGET)[0])
        assert code == sar and len(probes) <= 3, (hint, probes)
        assert abs(probes[1][0] - sar) <= 1, (hint, probes)


def test_deck_search_from_its_start_takes_two_probes(tmp_path):
    table = ring_table()
    sar, _, _ = ilfd.sar_code(lambda c: table[c], TARGET)
    lo = max(c for c in table if table[c] <= TARGET)
    probes, _, _ = iq.parse_trim(run_control(tmp_path, lo, TARGET)[0])
    assert [c for c, _ in probes] == [lo, lo + 1]


def test_deck_search_past_a_fall_at_a_carry(tmp_path):
    table = ring_table()
    table.update({31: 702.7e6, 32: 696.8e6, 33: 700.0e6, 34: 709.0e6, 35: 740.0e6})
    log, _ = run_control(tmp_path, 31, TARGET, table)
    probes, code, _ = iq.parse_trim(log)
    assert code == 34 and iq.trim_pick(probes, TARGET)[0] == 34
    assert iq.falls(probes) == [(31, 32)]


def test_deck_search_probe_counts(tmp_path):
    # the start code's neighbour two probes; three codes off four; a uniform law from the
    # far end within the bound
    table = ring_table()
    lo = max(c for c in table if table[c] <= TARGET)
    for hint, most in ((lo + 1, 2), (lo - 3, 4), (lo + 3, 4), (0, iq.MAX_PROBES)):
        probes, _, _ = iq.parse_trim(run_control(tmp_path, hint, TARGET)[0])
        assert len(probes) <= most, (hint, probes)


def test_deck_cycles_reads_the_decks_ten_cycles():
    t = np.arange(0.0, iq.T_SETTLE_FREE + 40e-9, 5e-12)
    f1, f2 = 700e6, 770e6
    t_knee = iq.T_SETTLE_FREE + 11 / f1                  # 10 % faster after 11 cycles
    ph = np.where(t < t_knee, f1 * t, f1 * t_knee + f2 * (t - t_knee))
    d = np.sin(2 * np.pi * ph)
    assert iq.deck_cycles(t, d) == pytest.approx(f1, rel=1e-4)
    assert iq.deck_cycles(t, d, n=20) > 1.04 * f1
    with pytest.raises(wave.MeasureError):                # too few cycles after t_from
        iq.deck_cycles(t[t < iq.T_SETTLE_FREE + 5e-9], d[t < iq.T_SETTLE_FREE + 5e-9])


def test_check_probes_needs_only_the_kept_code_settled():
    t, d, starts = trim_run([700e6, 722e6], chirp={0: 0.05})
    probes = [(31, iq.deck_cycles(t, d, starts[0])), (32, 722e6)]
    got = iq.check_probes(t, d, probes, starts, settled={32})     # trial code 31 still moving
    assert got[1] == pytest.approx(722e6, rel=1e-5) and got[0] == pytest.approx(probes[0][1])
    with pytest.raises(wave.MeasureError):                          # the kept code must settle
        iq.check_probes(t, d, probes, starts, settled={31})
    with pytest.raises(wave.MeasureError):                          # every code, by default
        iq.check_probes(t, d, probes, starts)


def test_start_free_run_is_the_first_probe_at_the_start_code():
    probes = [(30, 676.5e6), (31, 697.0e6), (29, 652.1e6)]
    assert iq.start_free_run(probes, 30) == 676.5e6
    # the start code probed again later does not stand in for the first probe
    with pytest.raises(wave.MeasureError):
        iq.start_free_run([(31, 697.0e6), (30, 676.5e6)], 30)
    with pytest.raises(wave.MeasureError):
        iq.start_free_run([], 30)
    with pytest.raises(wave.MeasureError):
        iq.start_free_run([(30, float("nan"))], 30)
