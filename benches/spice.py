"""Run one ngspice deck for a bench, inside the folder that signoff gives it.

A bench script builds its deck as text around the cells that signoff supplies
($SIGNOFF_HEADER: models, corner, temperature; $SIGNOFF_NETLIST: the listed blocks),
runs it here and reads back the columns it wrote with wrdata.  Any ngspice error, a
missing output file or a failed measure raises: a check that can't run fails.
"""
import os
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


# Lines of an ngspice log that void a run: errors, aborted or failed analyses, measures
# that found nothing (ngspice keeps a failed measure's old value, so it must not pass).
BAD = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                 r"no such vector|out of interval|meas.*failed|failed!|singular matrix",
                 re.IGNORECASE)


# ngspice's priority: the block benches yield the cores to the transistor loop (it sets NICE
# to 0), which signoff starts last and which sets CI's time, and the drawn divider's runs
# (ilfd --drawn sets NICE_DRAWN: its configuration runs beside the top's, and its one row
# waits on no other) yield to both; scheduler weights 1024 / 110 / 15 for nice 0 / 10 / 19
NICE = 10
NICE_DRAWN = 19


# RESTROBE_NGSPICE=N caps the ngspice processes a bench runs at once (its threads wait for a
# slot); unset, a bench runs as many as it starts
_SLOTS = None
_SLOTS_LOCK = threading.Lock()


def _slots():
    global _SLOTS
    with _SLOTS_LOCK:
        if _SLOTS is None:
            n = os.environ.get("RESTROBE_NGSPICE", "")
            if n and not (n.isdigit() and int(n) > 0):
                raise SimError(f"RESTROBE_NGSPICE must be a positive count, not {n!r}")
            _SLOTS = threading.BoundedSemaphore(int(n)) if n else False
    return _SLOTS


# each ngspice run's name, start and end (seconds since the epoch) and wall time, one line a
# run, in the run folder: where a bench's time goes
TIMES = "ngspice_times.txt"
_TIMES_LOCK = threading.Lock()


class SimError(RuntimeError):
    """ngspice failed, or wrote less than the bench asked of it."""


def env(name):
    """A SIGNOFF_* variable; missing means the script was not started by signoff."""
    value = os.environ.get("SIGNOFF_" + name)
    if value is None or value == "":
        raise SimError(f"SIGNOFF_{name} is not set: run this bench through "
                       f"'signoff sim signoff/restrobe.toml BENCH --corner tt'")
    return value


def corner():
    """The corner's name, supply and temperature, as signoff sets them."""
    return env("CORNER"), float(env("VDD")), float(env("TEMP"))


def workdir():
    d = Path(env("DIR"))
    if not d.is_dir():
        raise SimError(f"run folder {d} does not exist")
    return d


def header(top=False):
    """The lines every deck starts with: models and corner, then the blocks (then the top)."""
    lines = (f".include {env('HEADER')}\n"
             f".include {env('NETLIST')}\n")
    if top:
        lines += f".include {ROOT / 'circuits' / 'restrobe.sp'}\n"
    return lines


def run(name, deck, outputs=(), timeout_steps=None):
    """Write DECK as NAME.sp in the run folder, run ngspice in batch mode, check it.

    outputs: files the deck writes with wrdata (relative to the run folder); each must
    exist and hold numbers.  Returns (log text, [arrays]).
    """
    d = workdir()
    path = d / f"{name}.sp"
    path.write_text(deck)
    for o in outputs:
        (d / o).unlink(missing_ok=True)
    slots = _slots()
    if slots:
        slots.acquire()
    try:
        t0 = time.time()
        proc = subprocess.run(["nice", "-n", str(NICE), "ngspice", "-b", path.name], cwd=d,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        t1 = time.time()
    finally:
        if slots:
            slots.release()
    log = proc.stdout
    (d / f"{name}.log").write_text(log)
    with _TIMES_LOCK, open(d / TIMES, "a") as fh:
        fh.write(f"{name} {t0:.1f} {t1:.1f} {t1 - t0:.1f}\n")
    bad = [ln for ln in log.splitlines() if BAD.search(ln)]
    if proc.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {path} (exit {proc.returncode}): "
                       + "; ".join(bad[:5]))
    arrays = [read_wrdata(d / o) for o in outputs]
    return log, arrays


def read_wrdata(path):
    """Columns of an ngspice wrdata file (time, value, time, value, ...), checked."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimError(f"{path} holds something other than numbers: {exc}") from exc
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise SimError(f"{path} is empty or holds NaN")
    return data


def measures(log, names):
    """Values that .meas/meas printed ('name = value'), each required to be present."""
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) >= 2:
            key = parts[0].strip().lower()
            if key in names and key not in found:
                try:
                    found[key] = float(parts[1].split()[0])
                except (ValueError, IndexError):
                    pass
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError(f"measures not found in the log: {missing}")
    return found


def figure(name, value, fmt="{:.4g}"):
    """Print one figure for signoff, 'name = number'; a NaN or inf is an error."""
    if value is None or not np.isfinite(value):
        raise SimError(f"figure {name} has no value ({value})")
    print(f"{name} = {fmt.format(value)}", flush=True)
