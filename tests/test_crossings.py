"""Known-answer tests of the crossings runner's reading of bench output (benches/crossings.py)."""
from pathlib import Path

import pytest

from benches import crossings

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_of_a_bench_log():
    got = crossings.figures((CASES / "crossings_bias.log").read_text())
    assert got == {"icp_r1_v": pytest.approx(3.3763), "icp_r1_norm_v": pytest.approx(3.394),
                   "icp_ua": pytest.approx(17.28), "power_mw": pytest.approx(0.2396)}
    assert list(got)[0] == "icp_r1_v"                 # the diagnostic line is not a figure


def test_figures_refuse_garbled_and_repeated():
    with pytest.raises(crossings.CrossingError):
        crossings.figures("icp_ua = 17.3 uA\n")
    with pytest.raises(crossings.CrossingError):
        crossings.figures("icp_ua = nan\n")
    with pytest.raises(crossings.CrossingError):
        crossings.figures("icp_ua = 17\nicp_ua = 18\n")


def test_figures_of_nothing_is_empty():
    assert crossings.figures("") == {}                # the runner marks this run failed


def test_table_orders_and_marks_missing_and_failed():
    recs = [{"bench": "pump", "corner": "ss_cold", "status": "failed", "minutes": "2.0",
             "date": "2026-12-20", "figures": "", "note": "ngspice failed"},
            {"bench": "bias", "corner": "ff_hot", "status": "ok", "minutes": "0.1",
             "date": "2026-12-20", "figures": "icp_r1_v = 3.4", "note": ""}]
    lines = crossings.table(recs, ["ss_cold", "ff_hot"], ["bias", "pump"])
    body = lines[2:]
    assert body[0].startswith("| bias | ss_cold | not run")
    assert body[1].startswith("| bias | ff_hot | ok") and "icp_r1_v = 3.4" in body[1]
    assert body[2].startswith("| pump | ss_cold | failed") and "ngspice failed" in body[2]
    assert body[3].startswith("| pump | ff_hot | not run")


def test_trimmed_code_and_drift_table():
    trim = {"bench": "ilfd", "corner": "tt_cold_high", "status": "ok", "minutes": "12.0",
            "date": "2026-12-21", "figures": "code = 31; lock_low_ghz = 1.7", "note": ""}
    assert crossings.trimmed_code(trim) == 31
    with pytest.raises(crossings.CrossingError):
        crossings.trimmed_code(dict(trim, figures="", note="the divider does not lock"))
    run = dict(trim, bench="ilfd_drift", corner=crossings.drift_key("tt_cold_high", "tt_hot_low"),
               figures="code = 31; lock_low_ghz = 1.95")
    lines = crossings.drift_table([trim, run])
    assert lines[2].startswith("| tt_cold_high | tt_cold_high | ok")
    assert lines[3].startswith("| tt_cold_high | tt_hot_low | ok") and "1.95" in lines[3]
    assert lines[4].startswith("| tt_hot_low | tt_hot_low | not run")
    assert len(lines) == 6
