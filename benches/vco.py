"""vco bench: the oscillator's 16 bands at both ends of the tuning window.

Four ngspice processes, two a window end (even and odd band codes), run the 32 cases (band
code 0..15, vctrl = 0.45 V and vdd - 0.45 V) on the VCO with its coil, the bias block
supplying ivco, and the divider (ilfd at the corner's trimmed code, its iring from the same bias block) loading outp/outn as it does in
the loop. 'vco.py --pull' (bench vco_pull) runs the pull cases (design review R34): the band
holding 2.0 GHz mid-window, vctrl = vdd / 2, the ring at its trimmed code and at codes toward
each side, up to six codes, to the last code at which it stays locked to the tank (each
side's far code first, then halving).  Codes are
static levels through 1 kOhm; vctrl, a static level at each window end, comes through 1 kOhm
from a source (the varactors draw no DC from it).

Each case starts from a 0.2 V differential kick on the tank (.ic, about the tank's DC level
of ~0.35 vdd) and runs 20 ns before it is
measured: the tank's envelope settles with a time constant of ~1.5 ns (2 R_p C with
R_p ~ 300 ohm and 5.3 pF a side), and the varactor gates' DC, shifted by the slices' rectified
charge, returns to the ladder's taps through R_b and the ladder in ~10 ns, so 20 ns is two of
the slower.  The bench checks the result: the first and second halves of the window must agree
within 5 % in differential amplitude and 0.1 % in frequency, or the case fails.
Frequency is read from the differential tank voltage's rising zero crossings over the next
13 ns (26 cycles at 2 GHz, 22 at the slow corner's lowest 1.7 GHz) at 10 ps steps (50 a cycle at 2 GHz).

Prints (f_vco is the tank's frequency; the output is f_vco / 3):
  fout_low_mhz    lowest output frequency over every band and both window ends
  fout_high_mhz   highest output frequency over every band and both window ends
  overlap_min_pct least overlap of two adjacent bands (codes k, k+1), % of the narrower band
  swing_min_mv    least single-ended amplitude (half the peak-to-peak of outp)
  swing_max_mv    largest single-ended amplitude, the same way (the divider's injection
                  at its strongest)
  kvco_mhz_v_min, kvco_mhz_v_max  slope of f_vco between the window ends, over the bands
  power_mw        largest power drawn by the VCO cell from its own supply
  stress_max_v    largest voltage across any device terminal pair of the VCO watched here
  tank_dc_v       mean DC level of outp (the divider's injection inputs), over the cases
With --pull:
  pull_locked_at_trim  1 if the ring locks to the tank at its trimmed code (else no edges)
  pull_code_low, pull_code_high   the last codes each way at which the ring stays locked
  tank_mhz_trim, tank_mhz_lock_low_code, tank_mhz_lock_high_code   the tank's frequency at
                  the trimmed code and at those two codes (the ring at its lock edges)
  tank_swing_trim_mv, tank_swing_lock_low_code_mv, tank_swing_lock_high_code_mv   its
                  single-ended swing there
Writes vco_bands.csv (code, vctrl_v, f_vco_mhz, fout_mhz, swing_mv, power_mw) in the run
folder.  'python3 benches/vco.py --plot CSV PNG [TITLE]' draws the tuning curves from such a
CSV (TITLE names the run that made it).
"""
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import ilfd, spice, wave  # noqa: E402

N_BANDS = 16
V_EDGE = 0.45               # tuning window: vctrl 0.45 V .. vdd - 0.45 V (architecture, section 1)
T_SETTLE = 20e-9            # envelope and varactor-gate settling before the window (see the module's text)
T_MEAS = 13e-9              # measuring window: 26 cycles at 2 GHz, 22 at 1.7 GHz (slow, top code)
T_STEP = 10e-12             # 50 steps a cycle at 2 GHz
MIN_CYCLES = 20
KICK_DC = 0.35              # the kick is +-0.1 V about the tank's DC (~0.35 vdd): a kick far
                            # from it pumps charge onto the varactor gates that takes ~60 ns to leave
# The divider at each corner's trimmed code (ilfd bench, rail-to-rail ring, 2026-12-22)
RING_CODE = {"tt": 30, "slow": 57, "fast": 9}
# Pull cases (design review R34): the band that holds 2.0 GHz mid-window at each corner (the
# loop bench's presets), vctrl at vdd / 2, the ring's code stepped from its trimmed code down
# and up while the ring stays locked to the tank; the tank's frequency and swing at the last
# locked code each way show what the injection devices do to the tank across the lock range.
PULL_BAND = {"tt": 7, "slow": 3, "fast": 12}
PULL_SETTLE = 80e-9         # tank and ring pull-in before the window (the 17 pull cases of the
                            # clean-clone CI run of commit e64050f, read again from 50 ns, gave
                            # every lock state and tank frequency within 2e-4 of 150 ns)
PULL_MEAS = 25e-9           # 16 ring cycles at 667 MHz
PULL_CYCLES = 14
PULL_STEPS = 6              # codes at most each way
SETTLE_TOL = 0.05           # amplitude of the window's halves must agree within 5 %
FREQ_TOL = 1e-3             # and their frequencies within 0.1 % (2 MHz, a twentieth of a band)

BAND_HALVES = (range(0, N_BANDS, 2), range(1, N_BANDS, 2))   # a window end's bands, two processes

CSV_FIELDS = ["code", "vctrl_v", "f_vco_mhz", "fout_mhz", "swing_mv", "power_mw"]


# ---------------------------------------------------------------- band maths
def bands_from_rows(rows, v_lo, v_hi):
    """{code: (f at v_lo, f at v_hi)} from rows of (code, vctrl_v, f_vco_mhz), every code
    0..15 present exactly once at each window end, frequencies positive and finite."""
    table = {}
    for row in rows:
        if len(row) < 3:
            raise ValueError(f"row {row!r} has fewer than three fields")
        code, v, f = int(row[0]), float(row[1]), float(row[2])
        if float(row[0]) != code or not 0 <= code < N_BANDS:
            raise ValueError(f"band code {row[0]!r} is not one of 0..{N_BANDS - 1}")
        if not (np.isfinite(f) and f > 0):
            raise ValueError(f"code {code}: frequency {f!r} is not a positive number")
        if abs(v - v_lo) < 1e-6:
            end = 0
        elif abs(v - v_hi) < 1e-6:
            end = 1
        else:
            raise ValueError(f"code {code}: vctrl {v} is neither window end ({v_lo}, {v_hi})")
        pair = table.setdefault(code, [None, None])
        if pair[end] is not None:
            raise ValueError(f"code {code} appears twice at vctrl {v}")
        pair[end] = f
    missing = [c for c in range(N_BANDS) if c not in table or None in table[c]]
    if missing:
        raise ValueError(f"codes without both window ends: {missing}")
    return {c: tuple(table[c]) for c in range(N_BANDS)}


def overlap_pct(a, b):
    """Overlap of two bands (each (f_a, f_b) in either order) as % of the narrower band's
    width; negative when they leave a gap (the gap as % of the narrower band)."""
    lo_a, hi_a = sorted(a)
    lo_b, hi_b = sorted(b)
    narrow = min(hi_a - lo_a, hi_b - lo_b)
    if not narrow > 0:
        raise ValueError(f"a band of zero width: {a}, {b}")
    return 100.0 * (min(hi_a, hi_b) - max(lo_a, lo_b)) / narrow


def overlap_min_pct(bands):
    """Least overlap of adjacent codes (k, k+1) over the 16 bands."""
    return min(overlap_pct(bands[k], bands[k + 1]) for k in range(N_BANDS - 1))


def coverage(bands):
    """(lowest, highest) frequency reached over every band and both window ends."""
    fs = [f for pair in bands.values() for f in pair]
    return min(fs), max(fs)


def kvco(bands, v_lo, v_hi):
    """Slope of each band between the window ends, same unit as f per volt (sign kept)."""
    if not v_hi > v_lo:
        raise ValueError("window ends out of order")
    return {c: (f_hi - f_lo) / (v_hi - v_lo) for c, (f_lo, f_hi) in bands.items()}


def amplitude(v):
    """Half the peak-to-peak of a waveform."""
    v = np.asarray(v, dtype=float)
    if v.size < 3 or not np.all(np.isfinite(v)):
        raise wave.MeasureError("empty waveform, or one holding NaN")
    return 0.5 * (v.max() - v.min())


def settled(t, v, tol=SETTLE_TOL):
    """True when the amplitudes of the window's first and second halves agree within tol."""
    t = np.asarray(t, dtype=float)
    half = 0.5 * (t[0] + t[-1])
    a1, a2 = amplitude(v[t < half]), amplitude(v[t >= half])
    return abs(a1 - a2) <= tol * max(a1, a2), a1, a2


def half_frequencies(edges):
    """Mean frequency over the first and the second half of a list of rising-edge times."""
    e = np.asarray(edges, dtype=float)
    if e.size < 5:
        raise wave.MeasureError(f"{e.size} edges; 5 or more needed to compare halves")
    m = e.size // 2
    return (m) / (e[m] - e[0]), (e.size - 1 - m) / (e[-1] - e[m])


def read_csv(path):
    """Rows of a bands CSV as written by this bench; anything else raises ValueError."""
    path = Path(path)
    with path.open(newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames is None or any(k not in reader.fieldnames for k in CSV_FIELDS[:3]):
            raise ValueError(f"{path}: header is not {CSV_FIELDS}")
        rows = [(r["code"], r["vctrl_v"], r["f_vco_mhz"]) for r in reader]
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def plot(csv_path, png_path, title=None):
    """Tuning curves: f_vco against vctrl for each band (two window ends a band)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = read_csv(csv_path)
    vs = sorted({float(r[1]) for r in rows})
    if len(vs) != 2:
        raise ValueError(f"{csv_path}: expected two window ends, found {vs}")
    bands = bands_from_rows(rows, vs[0], vs[1])
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    cmap = plt.get_cmap("viridis")
    for c, (f_lo, f_hi) in bands.items():
        ax.plot(vs, [f_lo, f_hi], "-o", ms=2.5, lw=1.0, color=cmap(c / (N_BANDS - 1)))
        ax.annotate(str(c), (vs[1], f_hi), xytext=(3, 0), textcoords="offset points",
                    fontsize=6, va="center")
    for f in (1950.0, 2050.0):
        ax.axhline(f, color="grey", lw=0.7, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f_vco (MHz)")
    ax.set_title(title or "VCO bands 0..15 at the window's ends (output = f_vco / 3)", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png_path)
    plt.close(fig)


# ---------------------------------------------------------------- deck
def deck(vdd, vc, ring_code, codes=range(N_BANDS)):
    ring = [(ring_code >> k) & 1 for k in range(7)]
    lines = [f"* vco bench: 16 bands at vctrl {vc} V, bias and divider as load",
             spice.header(),
             "Vddv vddv 0 {vdd}       $ the VCO's own supply (power_mw)",
             "Vdda vdda 0 {vdd}       $ bias and divider",
             "Xbias vdda 0 en icp iring ivco vmid bias",
             "Xvco vddv 0 en ivco vctrl b0 b1 b2 b3 la lb ct outp outn vco",
             "Xcoil la lb ct 0 coil",
             "Xdiv vdda 0 iring c0 c1 c2 c3 c4 c5 c6 outp outn i ib q qb ilfd",
             "* loads as in the loop: each ring node drives two slicer inputs and 20 um of wire",
             "Cli i 0 30f", "Clib ib 0 30f", "Clq q 0 30f", "Clqb qb 0 30f",
             "* the pump's diode-connected input takes icp; the filter's preset gates load vmid",
             "XMcp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "Cvmid vmid 0 1p",
             "Ven en_s 0 {vdd}", "Ren en_s en 1k"]
    for k in range(4):
        lines += [f"Vb{k} b{k}_s 0 0", f"Rb{k} b{k}_s b{k} 1k"]
    for k in range(7):
        lines += [f"Vc{k} c{k}_s 0 {vdd if ring[k] else 0}", f"Rc{k} c{k}_s c{k} 1k"]
    lines += ["Vctl vctl_s 0 0.9", "Rctl vctl_s vctrl 1k",
              f".ic v(la)={KICK_DC * vdd + 0.1:.3f} v(lb)={KICK_DC * vdd - 0.1:.3f}",
              ".option method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale"]
    for code in codes:
        # reset: every case starts from its own operating point; without it the next
        # op starts from the last run's end and can leave the bias block off its point
        lines += ["reset", f"alter vctl dc={vc:.4f}"]
        lines += [f"alter vb{k} dc={vdd if (code >> k) & 1 else 0}" for k in range(4)]
        lines += [f"tran {T_STEP:g} {T_SETTLE + T_MEAS:g} {T_SETTLE:g} {T_STEP:g}",
                  f"wrdata {case_name(code, vc)} v(outp) v(outn) i(vddv) v(vctrl) v(la) v(lb)"
                  " v(ct) v(xvco.ga4) v(xvco.gb4) v(xvco.ga1) v(xvco.gb1)",
                  "destroy all"]
    lines += [
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def case_name(code, vc):
    return f"case_{code}_{vc:.4f}.dat"


def pull_deck(vdd, band, ring_code, out):
    """One pull case: the oscillator at band and vctrl = vdd / 2, the ring at ring_code."""
    text = deck(vdd, round(vdd / 2, 4), ring_code)
    head = text[:text.index(".control")]
    for k in range(4):
        head = head.replace(f"Vb{k} b{k}_s 0 0\n", f"Vb{k} b{k}_s 0 {vdd if (band >> k) & 1 else 0}\n")
    head = head.replace("Vctl vctl_s 0 0.9", f"Vctl vctl_s 0 {vdd / 2:.4f}")
    return head + f""".control
set num_threads=1
tran {T_STEP:g} {PULL_SETTLE + PULL_MEAS:g} 0 {T_STEP:g}
wrdata {out} v(outp) v(outn) v(i) v(ib)
.endc
.end
"""


def pull_point(vdd, band, code, tag="pull"):
    """(locked, f_tank, swing) of one pull case."""
    out = f"{tag}_c{code}.dat"
    _, (data,) = spice.run(f"{tag}_c{code}", pull_deck(vdd, band, code, out), outputs=[out])
    if data.ndim != 2 or data.shape[1] != 8 or not np.all(data[:, 0::2] == data[:, [0]]):
        raise spice.SimError(f"{out}: shape {data.shape}, (n, 8) on one time base expected")
    t, outp, outn, i, ib = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    m = t >= PULL_SETTLE
    e = wave.crossings(t[m], (outp - outn)[m], 0.0, "rise")
    if e.size < MIN_CYCLES + 1:
        raise wave.MeasureError(f"{out}: {e.size} tank cycles in the window")
    f = (e.size - 1) / (e[-1] - e[0])
    locked, _, _ = ilfd.lock_state(t, i - ib, f, PULL_SETTLE, n_cycles=PULL_CYCLES)
    return locked, f, amplitude(outp[m])


def pull_edges(point, code0, top=127, steps=PULL_STEPS):
    """The last locked code each way from code0, and every case's result: point(code) ->
    (locked, f, swing). The search takes the codes at which the ring holds the tank's third
    to be one unbroken run about code0, as they are where its free run rises with the code
    (the ilfd bench checks that rise only at the trim's neighbours; codes between a locked far
    code and code0 are not run, so a gap there would not be seen): each side probes its far
    end first (code0 + or - steps,
    or the code's end if nearer), which ends the side where it locks, and otherwise halves
    the bracket between its last locked and first unlocked code down to adjacent codes.
    code0 and both far ends run side by side, then the two sides. Returns ((low code,
    result), (high code, result), {code: result}); where code0 itself does not lock,
    (None, None) twice and every result: measured results."""
    ends = {d: min(max(code0 + d * steps, 0), top) for d in (-1, +1)}
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {c: pool.submit(point, c) for c in {code0, *ends.values()}}
        seen = {c: j.result() for c, j in jobs.items()}
    if not seen[code0][0]:
        return (None, None), (None, None), seen

    def side(direction):
        good, bad = code0, ends[direction]
        if seen[bad][0]:
            return bad, {}
        got = {}
        while abs(bad - good) > 1:
            c = (good + bad) // 2
            got[c] = point(c)
            if got[c][0]:
                good = c
            else:
                bad = c
        return good, got

    with ThreadPoolExecutor(max_workers=2) as pool:
        sides = list(pool.map(side, (-1, +1)))
    out = []
    for last, got in sides:
        seen.update(got)
        out.append((last, seen[last]))
    return out[0], out[1], seen


def measure_case(data, vdd):
    """One case's (f_vco, swing, power, stress, dc) from its wrdata columns."""
    t = data[:, 0]
    cols = data[:, 1:]
    outp, outn, i_vdd, vctrl, la, lb, ct, g4a, g4b, g1a, g1b = cols.T
    diff = outp - outn
    e = wave.crossings(t, diff, 0.0, "rise")
    if e.size < MIN_CYCLES + 1:
        raise wave.MeasureError(f"{e.size} rising crossings in the window; {MIN_CYCLES + 1} needed")
    f = (e.size - 1) / (e[-1] - e[0])
    ok, a1, a2 = settled(t, 0.5 * diff)     # the differential mode: the tank's common mode
    # rings slowly (~100 MHz, +-10 mV) on the second harmonic and is no sign of settling
    if not ok:
        raise wave.MeasureError(f"amplitude still moving: {a1:.4f} V then {a2:.4f} V")
    f1, f2 = half_frequencies(e)
    if abs(f1 - f2) > FREQ_TOL * f:
        raise wave.MeasureError(f"frequency still moving: {f1 / 1e6:.2f} then {f2 / 1e6:.2f} MHz")
    # average power over whole cycles of the window
    m = (t >= e[0]) & (t <= e[-1])
    p = -vdd * np.trapezoid(i_vdd[m], t[m]) / (t[m][-1] - t[m][0])
    # cross pair (drain-gate, drain-source), tail (source-drain), varactor slices (gate to
    # their S/D and p-well on vctrl, top and bottom taps), bank switches' gate to the tank side
    pairs = [la - lb, la, lb, vdd - ct, g4a - vctrl, g4b - vctrl, g1a - vctrl, g1b - vctrl]
    stress = max(float(np.max(np.abs(x))) for x in pairs)
    return f, amplitude(outp), p, stress, float(np.mean(outp[m]))


def main():
    t0 = time.time()
    name, vdd, temp = spice.corner()
    v_lo, v_hi = V_EDGE, round(vdd - V_EDGE, 4)
    # the window ends' bands on four processes (the cases are independent: each starts from
    # its own operating point); the band-weight fault reruns this bench at every corner
    if name not in RING_CODE:
        raise spice.SimError(f"no ring code for corner {name!r}")
    code0 = RING_CODE[name]
    with ThreadPoolExecutor(max_workers=4) as pool:   # a window end's bands in two halves
        bands_run = [pool.submit(spice.run, f"vco_bands_{vc:.2f}_{half}",
                                 deck(vdd, vc, code0, BAND_HALVES[half]))
                     for vc in (v_lo, v_hi) for half in range(len(BAND_HALVES))]
        for b in bands_run:
            b.result()
    d = spice.workdir()
    rows, swings, powers, stresses, dcs = [], [], [], [], []
    for vc in (v_lo, v_hi):
        for code in range(N_BANDS):
            data = spice.read_wrdata(d / case_name(code, vc))
            if data.shape[1] != 12:
                raise spice.SimError(f"{case_name(code, vc)}: {data.shape[1]} columns, 12 expected")
            if abs(np.mean(data[:, 4]) - vc) > 0.01:
                raise spice.SimError(f"{case_name(code, vc)}: vctrl {np.mean(data[:, 4]):.3f} V, not {vc}")
            f, sw, p, st, dc = measure_case(data, vdd)
            rows.append((code, vc, f / 1e6))
            swings.append(sw)
            powers.append(p)
            stresses.append(st)
            dcs.append(dc)
            print(f"code {code:2d} vctrl {vc:.3f}: f_vco {f / 1e6:8.2f} MHz, swing {sw * 1e3:5.0f} mV,"
                  f" {p * 1e3:.2f} mW, DC {dc:.3f} V, stress {st:.3f} V", file=sys.stderr)
    with (d / "vco_bands.csv").open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(CSV_FIELDS)
        for (code, vc, f), sw, p in zip(rows, swings, powers):
            w.writerow([code, f"{vc:.4f}", f"{f:.3f}", f"{f / 3:.3f}", f"{sw * 1e3:.1f}", f"{p * 1e3:.3f}"])
    bands = bands_from_rows(rows, v_lo, v_hi)
    f_min, f_max = coverage(bands)
    k = kvco(bands, v_lo, v_hi)
    spice.figure("fout_low_mhz", f_min / 3)
    spice.figure("fout_high_mhz", f_max / 3)
    spice.figure("overlap_min_pct", overlap_min_pct(bands))
    spice.figure("swing_min_mv", 1e3 * min(swings))
    spice.figure("swing_max_mv", 1e3 * max(swings))
    spice.figure("kvco_mhz_v_min", min(k.values()))
    spice.figure("kvco_mhz_v_max", max(k.values()))
    spice.figure("power_mw", 1e3 * max(powers))
    spice.figure("stress_max_v", max(stresses))
    spice.figure("tank_dc_v", float(np.mean(dcs)))
    print(f"vco bench at {name} ({vdd} V, {temp} C): {time.time() - t0:.0f} s", file=sys.stderr)


def main_pull():
    """The pull cases (bench vco_pull): three processes at once (the trimmed code and both far
    codes), then one a side."""
    t0 = time.time()
    name, vdd, temp = spice.corner()
    if name not in RING_CODE:
        raise spice.SimError(f"no ring code for corner {name!r}")
    code0 = RING_CODE[name]
    (c_lo, r_lo), (c_hi, r_hi), seen = pull_edges(
        lambda c: pull_point(vdd, PULL_BAND[name], c), code0)
    for c, r in sorted(seen.items()):
        print(f"pull: code {c:3d}: locked {int(r[0])}, tank {r[1] / 1e6:8.2f} MHz, swing "
              f"{r[2] * 1e3:5.0f} mV", file=sys.stderr)
    f0, sw0 = seen[code0][1], seen[code0][2]
    spice.figure("pull_locked_at_trim", int(seen[code0][0]), "{:d}")
    spice.figure("tank_mhz_trim", f0 / 1e6)
    spice.figure("tank_swing_trim_mv", sw0 * 1e3)
    if c_lo is None:
        print(f"pull: the ring is not locked to the tank at its trimmed code {code0} after "
              f"{PULL_SETTLE * 1e9:.0f} ns: no lock-edge figures", file=sys.stderr)
        return
    spice.figure("pull_code_low", c_lo, "{:d}")
    spice.figure("pull_code_high", c_hi, "{:d}")
    spice.figure("tank_mhz_lock_low_code", r_lo[1] / 1e6)
    spice.figure("tank_mhz_lock_high_code", r_hi[1] / 1e6)
    spice.figure("tank_swing_lock_low_code_mv", r_lo[2] * 1e3)
    spice.figure("tank_swing_lock_high_code_mv", r_hi[2] * 1e3)
    print(f"vco_pull bench at {name} ({vdd} V, {temp} C): {time.time() - t0:.0f} s",
          file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) in (4, 5) and sys.argv[1] == "--plot":
        plot(*sys.argv[2:])      # CSV PNG [title naming the run]
        sys.exit(0)
    if len(sys.argv) > 2 or (len(sys.argv) == 2 and sys.argv[1] != "--pull"):
        print("usage: vco.py [--pull] | vco.py --plot CSV PNG [TITLE]", file=sys.stderr)
        sys.exit(2)
    pull = len(sys.argv) == 2
    try:
        main_pull() if pull else main()
    except (spice.SimError, wave.MeasureError, ValueError, OSError) as exc:
        print(f"{'vco_pull' if pull else 'vco'} bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
