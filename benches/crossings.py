"""crossings: block benches at the corner crossings.

Runs `signoff sim benches/crossings/crossings.toml BENCH --corner C` for each bench and
crossing corner of that configuration, one at a time, reads the figures the bench printed
('name = number' in its run folder's command.log), and keeps them in
build/crossings/values.csv (a rerun replaces only its own bench and corner).  Then writes
the table between '<!-- crossings -->' and '<!-- /crossings -->' in doc/crossings.md.

The drift case of design review R11 (--drift): the ilfd bench trims at one end of the
temperature and supply range, and the ring keeps that code at the other end
(RESTROBE_ILFD_CODE), both ways round; its own table between '<!-- drift -->' and
'<!-- /drift -->'.

Usage: python3 benches/crossings.py [--bench bias,pump] [--corner ss_cold] [--table-only]
                                   [--drift] [--config FILE: a copy with other bench commands]
"""
import argparse
import csv
import os
import re
import subprocess
import sys
import time
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings/crossings.toml"
VALUES = ROOT / "build" / "crossings" / "values.csv"
DOC = ROOT / "doc" / "crossings.md"
BEGIN, END = "<!-- crossings -->", "<!-- /crossings -->"
DRIFT_BEGIN, DRIFT_END = "<!-- drift -->", "<!-- /drift -->"
DRIFT = (("tt_cold_high", "tt_hot_low"), ("tt_hot_low", "tt_cold_high"))   # (trim, run)
FIELDS = ["bench", "corner", "status", "minutes", "date", "figures", "note"]
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class CrossingError(ValueError):
    """A bench's output can't be read."""


def figures(log):
    """The 'name = number' lines of a bench's output, in order; a garbled value raises."""
    out = {}
    for line in log.splitlines():
        name, eq, val = line.partition(" = ")
        name = name.strip()
        if not eq or not NAME.match(name):
            continue
        try:
            x = float(val.strip())
        except ValueError as exc:
            raise CrossingError(f"{name} = {val.strip()!r} is not a number") from exc
        if x != x or x in (float("inf"), float("-inf")):
            raise CrossingError(f"{name} is not finite")
        if name in out:
            raise CrossingError(f"{name} printed twice")
        out[name] = x
    return out


def config(path=CONFIG):
    data = tomllib.loads((ROOT / path).read_text())
    corners = [c["name"] for c in data.get("corner", [])]
    benches = [b["name"] for b in data.get("bench", [])]
    if not corners or not benches:
        raise SystemExit(f"crossings: {path} lists no corner or no bench")
    return data, corners, benches


def run_one(bench, corner, path=CONFIG, name="crossings", env=None):
    """One signoff sim; returns a record for values.csv (status ok or failed)."""
    t0 = time.monotonic()
    proc = subprocess.run(["signoff", "sim", path, bench, "--corner", corner], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=None if env is None else os.environ | env)
    minutes = (time.monotonic() - t0) / 60
    rec = {"bench": bench, "corner": corner, "minutes": f"{minutes:.1f}",
           "date": date.today().isoformat(), "figures": "", "note": ""}
    log_path = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / corner / "command.log"
    log = log_path.read_text() if log_path.exists() else ""
    try:
        figs = figures(log)
    except CrossingError as exc:
        figs, rec["note"] = {}, str(exc)
    if proc.returncode != 0 or not figs:
        rec["status"] = "failed"
        why = [ln for ln in (log + proc.stdout).splitlines() if "fail" in ln.lower() or "error" in ln.lower()]
        rec["note"] = rec["note"] or (why[-1].strip() if why else f"exit {proc.returncode}, no figures")
    else:
        rec["status"] = "ok"
    rec["figures"] = "; ".join(f"{k} = {v:.5g}" for k, v in figs.items())
    return rec


def load():
    if not VALUES.exists():
        return []
    with open(VALUES, newline="") as fh:
        return list(csv.DictReader(fh))


def save(records):
    VALUES.parent.mkdir(parents=True, exist_ok=True)
    with open(VALUES, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=FIELDS)
        w.writeheader()
        w.writerows(records)


def table(records, corners, benches):
    """Markdown table: a row a bench and corner, in the configuration's order."""
    by = {(r["bench"], r["corner"]): r for r in records}
    lines = ["| bench | corner | status | minutes | figures (schematic) |", "|---|---|---|---|---|"]
    for b in benches:
        for c in corners:
            lines.append(table_line(b, c, by.get((b, c))))
    return lines


def table_line(first, second, r):
    """A table line for a record, or for none ('not run')."""
    if r is None:
        return f"| {first} | {second} | not run | | |"
    text = r["figures"] if r["status"] == "ok" else (r["note"] or "no figures")
    return f"| {first} | {second} | {r['status']} ({r['date']}) | {r['minutes']} | {text} |"


def drift_key(trim_corner, run_corner):
    return f"{trim_corner} > {run_corner}"


def drift_table(records):
    """Markdown table of the drift case: the code trimmed at one condition, run at the other."""
    by = {(r["bench"], r["corner"]): r for r in records}
    lines = ["| trimmed at | run at | status | minutes | figures (schematic) |",
             "|---|---|---|---|---|"]
    for trim_c, run_c in DRIFT:
        lines.append(table_line(trim_c, trim_c, by.get(("ilfd", trim_c))))
        lines.append(table_line(trim_c, run_c, by.get(("ilfd_drift", drift_key(trim_c, run_c)))))
    return lines


def trimmed_code(rec):
    """The code a trim record printed (the ilfd bench prints it after its trim, so a run that
    fails later still has it); a record without one is no trim."""
    for part in rec["figures"].split("; "):
        name, _, value = part.partition(" = ")
        if name == "code":
            return int(float(value))
    raise CrossingError(f"the ilfd run at {rec['corner']} printed no code: {rec['note'] or 'no figures'}")


def write_doc(lines, begin=BEGIN, end=END):
    doc = DOC.read_text()
    if begin not in doc or end not in doc:
        raise SystemExit(f"crossings: markers {begin} {end} not found in {DOC}")
    head, rest = doc.split(begin, 1)
    _, tail = rest.split(end, 1)
    DOC.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--bench", default="")
    ap.add_argument("--corner", default="")
    ap.add_argument("--table-only", action="store_true")
    ap.add_argument("--drift", action="store_true")
    ap.add_argument("--config", default=CONFIG)
    args = ap.parse_args()
    data, corners, benches = config(args.config)
    name = data.get("name", Path(args.config).stem)
    pick_b = [b for b in args.bench.split(",") if b] or benches
    drift_corners = {c for pair in DRIFT for c in pair}
    if missing := drift_corners - set(corners):
        raise SystemExit(f"crossings: {args.config} lacks the drift corners {sorted(missing)}")
    crossing_corners = [c for c in corners if c not in drift_corners]
    pick_c = [c for c in args.corner.split(",") if c] or crossing_corners
    if args.drift and (odd := [c for c in pick_c if c not in drift_corners and args.corner]):
        raise SystemExit(f"crossings: --drift trims at {sorted(drift_corners)}, not {odd}")
    for x in pick_b:
        if x not in benches:
            raise SystemExit(f"crossings: no bench {x} in {CONFIG}")
    for x in pick_c:
        if x not in corners:
            raise SystemExit(f"crossings: no corner {x} in {CONFIG}")
    records = load()
    failed = 0
    if args.drift and not args.table_only:
        for trim_c, run_c in DRIFT:
            if args.corner and trim_c not in args.corner.split(","):
                continue
            rec = run_one("ilfd", trim_c, args.config, name)
            records = [r for r in records if (r["bench"], r["corner"]) != ("ilfd", trim_c)] + [rec]
            save(records)
            print(f"ilfd {trim_c}: {rec['status']}: {rec['figures'] or rec['note']}", flush=True)
            key = drift_key(trim_c, run_c)
            try:
                code = trimmed_code(rec)
            except CrossingError as exc:
                run = {"bench": "ilfd_drift", "corner": key, "status": "failed", "minutes": "",
                       "date": date.today().isoformat(), "figures": "", "note": str(exc)}
            else:
                run = run_one("ilfd", run_c, args.config, name, {"RESTROBE_ILFD_CODE": str(code)})
                run.update(bench="ilfd_drift", corner=key)
            records = [r for r in records if (r["bench"], r["corner"]) != ("ilfd_drift", key)] + [run]
            save(records)
            print(f"ilfd {key}: {run['status']}: {run['figures'] or run['note']}", flush=True)
            failed += (rec["status"] != "ok") + (run["status"] != "ok")
        write_doc(drift_table(records), DRIFT_BEGIN, DRIFT_END)
        return 1 if failed else 0
    if not args.table_only:
        for b in pick_b:
            for c in pick_c:
                rec = run_one(b, c, args.config, name)
                records = [r for r in records if (r["bench"], r["corner"]) != (b, c)] + [rec]
                save(records)
                print(f"{b} {c}: {rec['status']}, {rec['minutes']} min: {rec['figures'] or rec['note']}",
                      flush=True)
                failed += rec["status"] != "ok"
    write_doc(table(records, crossing_corners, benches))
    write_doc(drift_table(records), DRIFT_BEGIN, DRIFT_END)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
