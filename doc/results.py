# ------------------------------------------------------------------------------
# results.py   README and datasheet figures from one run's values
# ------------------------------------------------------------------------------
"""Write the README's results table and the datasheet's generated tables from a signoff run.

Usage: python3 doc/results.py VALUES_CSV "RUN NAME" [VALUES_CSV "RUN NAME" ...]

VALUES_CSV is a run's spec/values.csv (columns row, where, value, unit, netlist); the benches'
own figures ('name = value' lines) are read from the command.log of each bench and corner in
the same spec folder (spec/BENCH/CORNER/command.log). The first run fills every table; a later
run's figures replace the first's where it has them, each such cell marked with the run's
letter and the run named under the table (use one run, a CI run named by its commit, for the
documents). Replaces the lines between '<!-- results -->' and '<!-- /results -->' in README.md
with one row per [[spec]] row of signoff/restrobe.toml (and the locked file it includes), and
in doc/datasheet.md the lines between '<!-- figures:NAME -->' and '<!-- /figures:NAME -->' with
the table NAME of TABLES. A row with no figure at a corner shows why (its pending reason, or
'none'). A values.csv that is missing, empty or garbled, or a document without its markers,
fails.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
BEGIN, END = "<!-- results -->", "<!-- /results -->"
COLUMNS = ("row", "where", "value", "unit", "netlist")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?|inf|nan)\s*$")

# the datasheet's generated tables: (label, BENCH.FIGURE, format)
TABLES = {
    "loop_dynamics": [
        ("closed-loop bandwidth, lowest and highest lock point, MHz", ("model.bw_low_mhz", "model.bw_high_mhz"), "{:.2f}"),
        ("peaking, worst lock point, dB", ("model.peaking_db",), "{:.2f}"),
        ("bandwidth at I_cp × (1 − 3σ) and × (1 + 3σ), MHz (σ 3.3 %, design review R36)", ("model.bw_icp_low_mhz", "model.bw_icp_high_mhz"), "{:.2f}"),
        ("peaking at I_cp × (1 ± 3σ), worst, dB", ("model.peaking_icp_db",), "{:.2f}"),
        ("K_vco at the lock points, lowest and highest, MHz/V", ("model.kvco_min_mhz_v", "model.kvco_max_mhz_v"), "{:.1f}"),
        ("pump gain near lock, mean of the lock points, µA", ("model.pump_gain_ua",), "{:.0f}"),
        ("integrated jitter 10 kHz to 50 MHz, ideal reference, ps (estimate)", ("model.jitter_ps",), "{:.2f}"),
        ("integrated jitter with the crystal oscillator's profile, ps (estimate)", ("model.jitter_xo_ps",), "{:.2f}"),
    ],
    "lock_time": [
        ("reset to a settled phase, worst over targets, phases and gains, µs", ("model.lock_us",), "{:.2f}"),
        ("the same at loop gain × 0.7, × 1 and × 1.3, µs", ("model.lock_us_gain07", "model.lock_us_gain10", "model.lock_us_gain13"), "{:.2f}"),
        ("schedule, reset to the loop's last release, worst, µs (× 0.7, × 1, × 1.3)", ("model.schedule_us_gain07", "model.schedule_us_gain10", "model.schedule_us_gain13"), "{:.2f}"),
        ("tail, release to a settled phase, worst, µs (× 0.7, × 1, × 1.3)", ("model.tail_us_gain07", "model.tail_us_gain10", "model.tail_us_gain13"), "{:.2f}"),
        ("cases that fail or do not settle, of 120", ("model.lock_fail_cases",), "{:.0f}"),
        ("the worst settled lock on the plant with the drawn divider's ring (slow), µs", ("model.lock_us_drawn",), "{:.2f}"),
        ("its cases that fail or do not settle, of 120", ("model.lock_fail_cases_drawn",), "{:.0f}"),
    ],
    "loop_run": [
        ("settling run on transistors (1) or behavioural oscillator and dividers (0)", ("loop.settling_on_transistors",), "{:.0f}"),
        ("first phase error, ps", ("loop.initial_error_ps",), "{:.1f}"),
        ("cycle from which fb − ref stays within ±20 ps, run and model", ("loop.settle_cycle", "loop.settle_model_cycle"), "{:.0f}"),
        ("held cycles after it, of the run's cycles", ("loop.held_cycles", "loop.run_cycles"), "{:.0f}"),
        ("last phase error, ps", ("loop.final_error_ps",), "{:.1f}"),
        ("C1 − v_lock over the last ten cycles, mV", ("loop.vc1_minus_lock_mv",), "{:.2f}"),
        ("VCO cycles per fb cycle through the dividers, furthest from 15 of ten", ("loop.cycles_per_ref",), "{:.0f}"),
        ("largest fb − ref in magnitude over those ten cycles, ps", ("loop.fb_ref_max_ps",), "{:.1f}"),
        ("model agreement: loop-gain error, %, and the fitted gain", ("loop.agree_pct", "loop.agree_gain"), "{:.3g}"),
        ("model fit's residual, % of the run's rms", ("loop.agree_residual_pct",), "{:.1f}"),
        ("power, four phases into 100 fF, mW", ("loop.power_mw",), "{:.2f}"),
    ],
}


class ResultsError(SystemExit):
    """A run's values or a document can't be read."""


def rows(root=ROOT):
    out = []
    for f in ("signoff/restrobe.limits.toml", "signoff/restrobe.toml"):
        data = tomllib.loads((root / f).read_text())
        out += data.get("spec", [])
    if not out:
        raise ResultsError("results: no [[spec]] rows found")
    return out


def pending(root=ROOT):
    reasons = {}
    for line in (root / "signoff/pending").read_text().splitlines():
        if line.startswith("restrobe:spec:"):
            key, _, why = line.partition(" ")
            reasons[key.split(":")[2]] = why.strip()
    return reasons


def limit(r):
    lo, hi, u = r.get("min"), r.get("max"), r.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo} to {hi} {u}"
    return (f"≥ {lo} {u}" if lo is not None else f"≤ {hi} {u}").strip()


def read_values(values_csv):
    """{(row, corner): (value, netlist)} from a values.csv; a missing, empty or garbled file
    fails."""
    path = Path(values_csv)
    if not path.is_file():
        raise ResultsError(f"results: no values.csv at {path}")
    values = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames is None or any(c not in reader.fieldnames for c in COLUMNS[:3] + COLUMNS[4:]):
            raise ResultsError(f"results: {path} lacks the columns {COLUMNS}")
        for n, v in enumerate(reader, start=2):
            if not v["row"] or not v["where"]:
                raise ResultsError(f"results: {path} line {n} has no row or corner")
            try:
                float(v["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"results: {path} line {n}: {v['value']!r} is not a number")
            values[(v["row"], v["where"])] = (v["value"], v["netlist"])
    if not values:
        raise ResultsError(f"results: {path} holds no figures")
    return values


def read_figures(values_csv):
    """{(BENCH.FIGURE, corner): value} from the command.log files beside a values.csv."""
    spec = Path(values_csv).parent
    figures = {}
    for log in sorted(spec.glob("*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        for line in log.read_text(errors="replace").splitlines():
            m = FIGURE.match(line.strip())
            if m:
                figures[(f"{bench}.{m.group(1)}", corner)] = float(m.group(2))
    return figures


def sample_worst(values, name, corner, r):
    """The worst of a row's mismatch samples at a corner ((value, netlist, count), or None):
    the largest for a row with only an upper limit, the smallest for one with only a lower."""
    got = [(float(v), v, net) for (n, w), (v, net) in values.items()
           if n == name and re.fullmatch(rf"{corner} sample \d+", w)]
    if not got:
        return None
    if (r.get("max") is None) == (r.get("min") is None):
        raise ResultsError(f"results: row {name} has samples but not one bound to take a worst by")
    pick = max if r.get("max") is not None else min
    _, v, net = pick(got)
    return v, net, len(got)


def readme_table(values, notes, run_name, root):
    why = pending(root)
    lines = [f"Figures from `{run_name}`; generated by `doc/results.py` from its values.csv.",
             "'schematic' is the transistor netlists of `circuits/` with estimated wire loads; "
             "'model' is the phase-domain model with its parameters from block runs on them.",
             "",
             "| row | figure | limit | tt | slow | fast | from | status |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows(root):
        name = r["name"]
        corners = r.get("corners", list(CORNERS))
        cells, source = [], set()
        for c in CORNERS:
            if c not in corners:
                cells.append("—")
            elif (name, c) in values:
                val, net = values[(name, c)]
                cells.append(val)
                source.add(net)
            elif sample_worst(values, name, c, r):
                val, net, n = sample_worst(values, name, c, r)
                cells.append(f"{val} (worst of {n})")
                source.add(net)
            else:
                cells.append("none")
        if name in why:
            status = "pending: " + why[name]
        elif "none" in cells:
            status = "no figure at every corner in these runs"
        else:
            status = "met"
        if r.get("stretch"):
            status = "stretch (gates nothing)" + ("; " + status if name in why else "")
        src = (", ".join(sorted(source)) if source
               else "not built" if "not built" in why.get(name, "") else "—")
        if source and r["figure"].startswith("model."):
            src = "model (block runs on the " + src + ")"
        elif source and r["figure"].startswith("logic."):
            src = "RTL (Icarus)"
        lines.append(f"| {name} | `{r['figure']}` | {limit(r)} | " + " | ".join(cells)
                     + f" | {src} | {status} |")
    if notes:
        lines += [""] + notes
    return lines


def figure_table(name, figures, run_name):
    lines = [f"Generated by `doc/results.py` from `{run_name}`; 'none': no figure in that run.",
             "", "| figure | tt | slow | fast |", "|---|---|---|---|"]
    for label, keys, fmt in TABLES[name]:
        cells = []
        for c in CORNERS:
            got = [figures.get((k, c)) for k in keys]
            cells.append("none" if all(g is None for g in got) else
                         ", ".join("none" if g is None else fmt.format(g) for g in got))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def replace_between(text, begin, end, lines, what):
    if begin not in text or end not in text:
        raise ResultsError(f"results: {what} lacks the markers {begin} {end}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main(values_csv, run_name, *later, root=ROOT, readme=None, datasheet=None):
    if len(later) % 2:
        raise ResultsError("results: each later VALUES_CSV needs its RUN NAME")
    values = read_values(values_csv)
    figures = read_figures(values_csv)
    notes = []
    for k in range(0, len(later), 2):
        mark = "abcdefgh"[k // 2]
        for key, (val, net) in read_values(later[k]).items():
            values[key] = (f"{val} ({mark})", net)
        figures.update(read_figures(later[k]))
        notes.append(f"({mark}) from `{later[k + 1]}`.")
    names = run_name + "".join(f"; ({'abcdefgh'[k // 2]}) {later[k + 1]}"
                               for k in range(0, len(later), 2))
    readme = Path(readme or root / "README.md")
    datasheet = Path(datasheet or root / "doc" / "datasheet.md")
    readme.write_text(replace_between(readme.read_text(), BEGIN, END,
                                      readme_table(values, notes, run_name, root), readme))
    text = datasheet.read_text()
    for name in TABLES:
        text = replace_between(text, f"<!-- figures:{name} -->", f"<!-- /figures:{name} -->",
                               figure_table(name, figures, names), datasheet)
    datasheet.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: results.py VALUES_CSV RUN_NAME [VALUES_CSV RUN_NAME ...]")
    main(*sys.argv[1:])
