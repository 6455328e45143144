# ------------------------------------------------------------------------------
# run_times.py   the longest signoff runs of the last make check (CI's time, R15)
# ------------------------------------------------------------------------------
"""python3 benches/run_times.py FOLDER [N]: the N longest runs under FOLDER (signoff's build
folder), each as minutes from its command line's file (command.log.cmd, written when the run
starts) to its log's last write, with its start in minutes after the first run's. A report
only: CI prints it and gates nothing on it."""
import sys
from pathlib import Path


def run_times(folder):
    """[(minutes, start_minutes, run folder)] longest first; an empty folder is an error."""
    runs = []
    for cmd in Path(folder).rglob("command.log.cmd"):
        log = cmd.with_name("command.log")
        if log.exists():
            runs.append((cmd.stat().st_mtime, log.stat().st_mtime, cmd.parent))
    if not runs:
        raise SystemExit(f"run_times: no signoff run under {folder}")
    t0 = min(start for start, _, _ in runs)
    rows = [((end - start) / 60, (start - t0) / 60, path.relative_to(folder))
            for start, end, path in runs]
    return sorted(rows, key=lambda row: -row[0])


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: run_times.py FOLDER [N]")
    n = int(argv[2]) if len(argv) == 3 else 15
    for minutes, begun, path in run_times(argv[1])[:n]:
        print(f"{minutes:6.1f} min  from {begun:6.1f}  {path}")


if __name__ == "__main__":
    main(sys.argv)
