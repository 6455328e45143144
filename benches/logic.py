#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py   reset test and cocotb bench of the logic
# ------------------------------------------------------------------------------
"""Builds and runs, in $SIGNOFF_DIR: the reset test (Icarus, tests/logic/reset_tb.sv), the
cocotb bench of the whole logic (tests/logic/ctrl_bench.py, Icarus) and the quarter-count
sweep of ring_meter alone (tests/logic/meter_bench.py, design review R33). Prints failures,
cases and reset_unknowns; names each failing case on stderr. Exits non-zero when a tool is
missing, a build fails or a report can't be read.
"""
import argparse
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import spice  # noqa: E402

RTL = ["ring_meter.sv", "cal_seq.sv", "ctrl_regs.sv", "host_port.sv", "restrobe_ctrl.sv"]
TOP = "restrobe_ctrl"
# (top, its sources, the cocotb module, the build folder's and the report's names)
BENCHES = ((TOP, RTL, "ctrl_bench", "sim_build", "results.xml"),
           ("ring_meter", ["ring_meter.sv"], "meter_bench", "meter_build", "meter_results.xml"))
TESTS = ROOT / "tests" / "logic"


class BenchError(RuntimeError):
    """A tool, a build or a report failed: no figure can be given."""


# ---- reports -------------------------------------------------------------------------
def parse_results(path):
    """cocotb's results.xml: [(case, passed, message)]. A failure, an error or a skip is a
    failed case; a missing, unreadable or empty report raises BenchError."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no cocotb report at {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise BenchError(f"cocotb report {path} can't be read: {e}") from e
    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"cocotb report {path}: a test case without a name")
        bad = [c for c in case if c.tag in ("failure", "error", "skipped")]
        message = "; ".join(f"{c.tag}: {c.get('message') or (c.text or '').strip()}" for c in bad)
        cases.append((name, not bad, message))
    if not cases:
        raise BenchError(f"cocotb report {path} lists no test case")
    return cases


def parse_reset_log(text):
    """The reset test's log: (reset_unknowns, lines naming unknown outputs)."""
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", text, re.MULTILINE)
    checks = re.findall(r"^checks = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or len(checks) != 1 or int(checks[0]) == 0:
        raise BenchError("the reset test's log has no single reset_unknowns and checks line")
    named = [l for l in text.splitlines() if l.startswith("unknown ")]
    return int(found[0]), named


# ---- runs ------------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def run(cmd, cwd, log):
    with open(log, "w") as out:
        done = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    return done.returncode


def reset_test(work):
    out = work / "reset_tb.vvp"
    log = work / "reset_build.log"
    sources = [str(ROOT / "rtl" / f) for f in RTL] + [str(TESTS / "reset_tb.sv")]
    if run([tool("iverilog"), "-g2012", "-o", str(out)] + sources, work, log) != 0:
        raise BenchError(f"reset test does not build: {log}")
    log = work / "reset_run.log"
    if run([tool("vvp"), "-n", str(out)], work, log) != 0:
        raise BenchError(f"reset test did not finish: {log}")
    return parse_reset_log(log.read_text())


def cocotb_bench(work, only=None, bench=BENCHES[0]):
    top, sources, module, build_name, report = bench
    tool("iverilog")
    tool("vvp")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise BenchError(f"cocotb is not installed: {e}") from e
    build = work / build_name
    results = work / report
    log_build = work / f"{module}_build.log"
    log_run = work / f"{module}_run.log"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / f for f in sources], hdl_toplevel=top,
                     build_dir=build, timescale=("1ps", "1ps"), always=True,
                     log_file=log_build)
    except (Exception, SystemExit) as e:
        raise BenchError(f"cocotb build failed ({e}): {log_build}") from e
    # The runner hands the simulator this interpreter's path. The project's root and the
    # tests go first, whatever PYTHONPATH held, and benches/ not at all: its model.py would
    # stand for the model package.
    first = [str(ROOT), str(TESTS)]
    benches = (ROOT / "benches").resolve()
    sys.path[:] = first + [p for p in sys.path
                           if p not in first and Path(p or ".").resolve() != benches]
    try:
        runner.test(hdl_toplevel=top, test_module=module, build_dir=build, test_dir=work,
                    results_xml=results, test_filter=only, seed=1, log_file=log_run)
    except (Exception, SystemExit) as e:
        # a failed case is judged from the report; a simulator that stopped leaves none
        if not results.is_file():
            raise BenchError(f"cocotb run stopped ({e}): {log_run}") from e
    return parse_results(results)


def run_folder(bench):
    """The run folder that signoff gives a bench (spice.workdir: $SIGNOFF_DIR), or None once
    the bench has said why it cannot run: the variable unset, or no such folder."""
    try:
        return spice.workdir()
    except spice.SimError as e:
        print(f"{bench}: {e}", file=sys.stderr)
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--only", help="run only the cocotb cases matching this expression")
    args = parser.parse_args(argv)
    work = run_folder("logic")
    if work is None:
        return 2
    try:
        unknowns, named = reset_test(work)
        cases = []
        for bench in BENCHES:
            # --only: the benches that hold a matching case
            names = re.findall(r"^async def (\w+)", (TESTS / f"{bench[2]}.py").read_text(), re.M)
            if args.only and not any(re.search(args.only, n) for n in names):
                continue
            cases += cocotb_bench(work, args.only, bench)
        if not cases:
            raise BenchError(f"no case matches {args.only!r}")
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1

    failures = [(n, m) for n, ok, m in cases if not ok]
    if unknowns:
        failures.append(("reset_test", "; ".join(named)))
    for name, message in failures:
        print(f"logic: listed miss {name}: {message}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    print(f"cases = {len(cases) + 1}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
