"""run_times: the CI's longest-run report (benches/run_times.py)."""
import os

import pytest

from benches.run_times import run_times


def _run(folder, name, start, end):
    d = folder / name
    d.mkdir(parents=True)
    (d / "command.log.cmd").write_text("cd x && y\n")
    (d / "command.log").write_text("figure = 1\n")
    os.utime(d / "command.log.cmd", (start, start))
    os.utime(d / "command.log", (end, end))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_longest_first_in_both_orders(tmp_path, order):
    spans = {"a": (1000.0, 1000.0 + 120.0), "b": (1060.0, 1060.0 + 600.0)}
    for name in order:
        _run(tmp_path, f"spec/{name}/tt", *spans[name])
    rows = run_times(tmp_path)
    assert [str(path) for _, _, path in rows] == ["spec/b/tt", "spec/a/tt"]
    assert rows[0][0] == pytest.approx(10.0) and rows[0][1] == pytest.approx(1.0)
    assert rows[1][0] == pytest.approx(2.0) and rows[1][1] == pytest.approx(0.0)


def test_run_without_log_is_left_out(tmp_path):
    _run(tmp_path, "spec/a/tt", 0.0, 60.0)
    (tmp_path / "spec/b/tt").mkdir(parents=True)
    (tmp_path / "spec/b/tt/command.log.cmd").write_text("cd x && y\n")
    assert [str(p) for _, _, p in run_times(tmp_path)] == ["spec/a/tt"]


def test_no_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_times(tmp_path / "missing")
