# ------------------------------------------------------------------------------
# test_logic.py   logic bench: reading its reports
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_known_results():
    cases = logic.parse_results(CASES / "logic_results_known.xml")
    assert [(n, ok) for n, ok, _ in cases] == [
        ("nominal_tt", True), ("nominal_slow", False), ("vco_dead", False), ("registers", False)]
    assert "not locked after 5.73 us" in cases[1][2]
    assert cases[2][2].startswith("skipped")
    assert "simulator stopped" in cases[3][2]


def test_garbled_results_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_results(CASES / "logic_results_garbled.xml")


def test_missing_results_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_results(CASES / "logic_results_missing.xml")


def test_empty_results_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_results(CASES / "logic_results_empty.xml")


def test_known_reset_log():
    unknowns, named = logic.parse_reset_log((CASES / "logic_reset_known.log").read_text())
    assert unknowns == 2
    assert named[0] == "unknown lol in reset at 0.1 ns" and len(named) == 3


def test_garbled_reset_log_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log((CASES / "logic_reset_garbled.log").read_text())
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log("")


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_run_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.run_folder("flow") == tmp_path
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "gone"))
    assert logic.run_folder("flow") is None
    assert "flow: run folder" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert logic.run_folder("logic") is None
    assert "logic: SIGNOFF_DIR is not set" in capsys.readouterr().err
