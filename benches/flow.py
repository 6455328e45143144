#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py   the logic's OpenROAD flow: slack, violations, netlist reset
# ------------------------------------------------------------------------------
"""Runs flow/run.sh in $SIGNOFF_DIR/flow, then reads the flow's own metrics: the worst setup
and hold slack of the finished layout over the slow and fast corners, the violations left by
detailed routing, and the layout's size and power. Runs the reset test (tests/logic/
reset_tb.sv, Icarus) on the synthesised netlist with the kit's cell models. Exits non-zero,
with the flow's own message, when the flow stops, a report is missing or a line can't be read.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import logic  # noqa: E402

TOP = "restrobe_ctrl"
PLACE = f"sky130hd/{TOP}/base"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
# the kit's flops carry UNIT_DELAY: 10 ps, so that the reset test's first look (0.1 ns into
# reset) sees them cleared and a flop chain does not race in zero delay
UNIT_DELAY = "#0.01"

# (figure, metrics file, key) from the finished layout
FINISH = (
    ("setup_slack_ns",   "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns",    "6_report.json", "finish__timing__hold__ws"),
    ("area_um2",         "6_report.json", "finish__design__instance__area"),
    ("cells",            "6_report.json", "finish__design__instance__count__stdcell"),
    ("utilisation_pct",  "6_report.json", "finish__design__instance__utilization"),
    ("power_mw",         "6_report.json", "finish__power__total"),
)
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
FLOP = re.compile(r"^\s*sky130_fd_sc_hd__(df\w+|edf\w+|sdf\w+)\s", re.MULTILINE)


class FlowError(RuntimeError):
    """The flow stopped, or a report is missing or can't be read: no figure can be given."""


# ---- reports -------------------------------------------------------------------------
def read_metric(path, key):
    """One number from a metrics file of the flow; a missing file or key, or a value that is
    not a finite number, raises FlowError."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise FlowError(f"metrics file {path} can't be read: {e}") from e
    if key not in metrics:
        raise FlowError(f"metrics file {path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is not a finite number: {value!r}")
    return float(value)


def route_violations(log_text, metric):
    """Violations after detailed routing: the router's last count in its log, which must
    equal the metric the flow recorded."""
    counts = DRT_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    last = int(counts[-1])
    if last != metric:
        raise FlowError(f"the router's log ends on {last} violations, its metric says {metric:g}")
    return last


def flops(netlist_text):
    """Flip-flop instances in a netlist of kit cells."""
    return len(FLOP.findall(netlist_text))


def flow_message(log_text, lines=12):
    """The flow's own error lines, or its last lines where it printed none."""
    errors = [l for l in log_text.splitlines() if re.search(r"\bERROR\b|^Error|\*\*\* ", l)]
    return "\n".join(errors[-lines:] or log_text.splitlines()[-lines:])


def parse_reset_log(text):
    """The reset test's log, as the logic bench reads it: reset_unknowns."""
    try:
        return logic.parse_reset_log(text)[0]
    except logic.BenchError as e:
        raise FlowError(f"the netlist's {e}") from e


# ---- runs ------------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not installed")
    return path


def run_flow(work):
    log = work / "flow.log"
    with open(log, "w") as out:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work / "run")],
                              cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped (exit {done.returncode}, {log}):\n"
                        + flow_message(log.read_text(errors="replace")))
    return work / "run"


def netlist_reset_test(work, netlist):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowError("PDK_ROOT is not set")
    models = [Path(kit) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog" / m for m in CELL_MODELS]
    for m in models + [netlist]:
        if not m.is_file():
            raise FlowError(f"no file {m}")
    out = work / "netlist_reset.vvp"
    log = work / "netlist_reset_build.log"
    cmd = [tool("iverilog"), "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={UNIT_DELAY}", "-o",
           str(out)] + [str(m) for m in models] + [str(netlist),
                                                    str(ROOT / "tests/logic/reset_tb.sv")]
    with open(log, "w") as fh:
        if subprocess.run(cmd, cwd=work, stdout=fh, stderr=subprocess.STDOUT).returncode != 0:
            raise FlowError(f"the netlist's reset test does not build: {log}")
    log = work / "netlist_reset_run.log"
    with open(log, "w") as fh:
        if subprocess.run([tool("vvp"), "-n", str(out)], cwd=work, stdout=fh,
                          stderr=subprocess.STDOUT).returncode != 0:
            raise FlowError(f"the netlist's reset test did not finish: {log}")
    return parse_reset_log(log.read_text())


def main():
    work = logic.run_folder("flow")
    if work is None:
        return 2
    try:
        run = run_flow(work)
        logs, results = run / "logs" / PLACE, run / "results" / PLACE
        figures = {name: read_metric(logs / f, key) for name, f, key in FINISH}

        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"no router log {route_log}")
        figures["route_violations"] = route_violations(
            route_log.read_text(errors="replace"),
            read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"))

        final = results / "6_final.v"
        if not final.is_file():
            raise FlowError(f"no final netlist {final}")
        figures["flops"] = flops(final.read_text())
        figures["netlist_reset_unknowns"] = netlist_reset_test(work, results / "1_2_yosys.v")
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1

    figures["power_mw"] *= 1e3
    figures["utilisation_pct"] *= 1e2
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
