# ------------------------------------------------------------------------------
# test_flow.py   flow bench: reading the flow's reports
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
REPORT = CASES / "flow_report_known.json"


# ---- metrics -------------------------------------------------------------------------
def test_known_metrics():
    assert flow.read_metric(REPORT, "finish__timing__setup__ws") == -0.25
    assert flow.read_metric(REPORT, "finish__timing__hold__ws") == 0.125
    assert flow.read_metric(REPORT, "finish__design__instance__count__stdcell") == 4321
    assert flow.read_metric(REPORT, "finish__power__total") == pytest.approx(0.0125)


def test_every_finish_figure_is_in_the_known_report():
    for _, _, key in flow.FINISH:
        flow.read_metric(REPORT, key)


@pytest.mark.parametrize("path, key", [
    (CASES / "flow_report_missing.json", "finish__timing__setup__ws"),
    (REPORT, "finish__timing__removal__ws"),
    (CASES / "flow_report_garbled.json", "finish__timing__setup__ws"),
    (CASES / "flow_report_nan.json", "finish__timing__setup__ws"),
])
def test_missing_garbled_or_nan_metric_fails(path, key):
    with pytest.raises(flow.FlowError):
        flow.read_metric(path, key)


def test_non_number_metric_fails(tmp_path):
    path = tmp_path / "m.json"
    for value in ('"-0.2"', "true", "null", "[0.1]"):
        path.write_text('{"finish__timing__hold__ws": %s}' % value)
        with pytest.raises(flow.FlowError):
            flow.read_metric(path, "finish__timing__hold__ws")


# ---- routing -------------------------------------------------------------------------
@pytest.mark.parametrize("log, last", [("flow_route_known.log", 0), ("flow_route_rising.log", 7)])
def test_route_violations_are_the_last_count(log, last):
    # counts falling and rising: the last iteration's count, whichever way they move
    text = (CASES / log).read_text()
    assert flow.route_violations(text, last) == last


def test_route_count_must_match_the_metric():
    text = (CASES / "flow_route_known.log").read_text()
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, 12)


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations((CASES / "flow_route_none.log").read_text(), 0)


# ---- netlist ---------------------------------------------------------------------------
def test_known_flop_count():
    # two reset flops, one enable flop; a clock buffer, an inverter and a buffer named alike
    assert flow.flops((CASES / "flow_netlist_known.v").read_text()) == 3


def test_known_reset_log():
    assert flow.parse_reset_log((CASES / "logic_reset_known.log").read_text()) == 2


def test_garbled_reset_log_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_reset_log((CASES / "logic_reset_garbled.log").read_text())


def test_flow_message_keeps_the_errors():
    log = "step 1\n[ERROR STA-0563] set_max_delay -x is not a known keyword or flag.\nmore\n"
    assert flow.flow_message(log) == "[ERROR STA-0563] set_max_delay -x is not a known keyword or flag."
    assert flow.flow_message("a\nb\nc\n", lines=2) == "b\nc"


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 2
