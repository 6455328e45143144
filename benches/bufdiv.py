"""bufdiv bench: the output buffer (qbuf) and the divide-by-5 (div5) on their own.

qbuf: a differential sine at 666.67 MHz, single-ended amplitude 0.75 V (the rail-to-rail
ring's nodes run 0.04-1.6 V), through 2 kOhm per side, into 100 fF on both outputs; common mode
0.80 V, then 0.70 and 0.90 V (the ring's mean level is 0.72 V at tt and slow).
Delay is from the input's differential zero crossing to out at vdd/2, the mean of the rising
and falling edges. The same run at 0.10 and 0.30 V single-ended amplitude gives the delay's
shift with input amplitude (design review R14), in degrees at 666.67 MHz: the mean edge's, and
the worse of the rising and the falling edge's. The duty gives the input-referred offset at the
pins that would cause it, Vos = A sin(pi (duty - 1/2)) for a differential amplitude A read at
the pins; its spread over mismatch samples is the buffer's offset sigma (design review R21).
An ac run gives the small-signal capacitance of one pin at 667 MHz and its parallel
resistance (the loss that the coupling's bias resistor puts on the ring node).
div5: clocked by a qbuf (as in the top) at 666.67 MHz for power, state and timing; then by a
PULSE through 50 ohm for the highest clock at which it still divides by exactly 5, found by
bisection limited to a count of steps. out drives a kit dfrtp_1 clock pin (the PFD), s[2:0]
kit dfxtp_1 data pins (the logic's synchronisers).

Prints only 'name = number' lines; any failed run or measurement exits non-zero.
"""
import re
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice, wave  # noqa: E402

F_CLK = 666.67e6          # ring output frequency, mid band
AMP = 0.75                # single-ended amplitude at the ring node (V)
AMP_LOW, AMP_HIGH = 0.60, 0.85    # amplitudes for the delay's shift (R14)
R_SRC = 2e3               # ring node source impedance (ohm)
C_LOAD = 100e-15          # each output phase's load
CM_MAIN, CM_OTHERS = 0.80, (0.70, 0.90)
CYCLES, SETTLE = 26, 16   # qbuf run: cycles simulated, cycles skipped (24 ns: ~5 of the
                          # input coupling's time constants)
FMAX_LO, FMAX_HI, FMAX_STEPS = 0.5e9, 8e9, 7   # div5 search: range and number of bisections
DIV_CYCLES, DIV_SETTLE = 45, 10   # div5 run: clock cycles after reset, cycles skipped
T_RESET = 2.6e-9          # rstb rises here: after a clock edge in reset, clear of the next

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
               "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
LOADS = ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1")


# ---------------------------------------------------------------- measurements (tested)

_pair = wave.checked      # sampled (t, v), checked by the shared rules


def diff_edge_delays(t, vp, vn, out, level, t_from=0.0, min_edges=3):
    """Mean delays (rise, fall) from the zero crossings of vp - vn to out crossing level.

    A rising differential crossing is matched to out's next rising crossing, a falling one
    to the next falling crossing; each delay must be shorter than one input period.
    """
    _, vp = _pair(t, vp)
    _, vn = _pair(t, vn)
    t, out = _pair(t, out)
    vd = vp - vn
    result = []
    for edge in ("rise", "fall"):
        zin = wave.crossings(t, vd, 0.0, edge)
        zin = zin[zin >= t_from]
        zout = wave.crossings(t, out, level, edge)
        if zin.size < min_edges + 1:
            raise wave.MeasureError(f"{zin.size} {edge} input crossings; {min_edges + 1} needed")
        period = (zin[-1] - zin[0]) / (zin.size - 1)
        delays = []
        for z in zin:
            later = zout[zout > z]
            if later.size:
                delays.append(later[0] - z)
        if len(delays) < min_edges:
            raise wave.MeasureError(f"out has {len(delays)} {edge} edges after the input's")
        d = np.asarray(delays)
        if np.any(d >= period):
            raise wave.MeasureError(f"an out {edge} edge is missing (a delay of a period or more)")
        result.append(float(np.mean(d)))
    return tuple(result)


def diff_amplitude(t, vp, vn, t_from=0.0):
    """Half the peak-to-peak of vp - vn after t_from: the differential amplitude."""
    t, vp = _pair(t, vp)
    _, vn = _pair(t, vn)
    vd = (vp - vn)[t >= t_from]
    if vd.size < 3:
        raise wave.MeasureError("fewer than 3 samples after t_from")
    a = 0.5 * float(vd.max() - vd.min())
    if a < 1e-6:
        raise wave.MeasureError(f"the differential input does not move ({a:g} V)")
    return a


def duty_offset(duty, amp_diff):
    """Input offset that gives this duty on a differential sine of amplitude amp_diff: out is
    high while vd > -Vos, so duty = 1/2 + asin(Vos / amp_diff) / pi. Positive: duty over 50 %."""
    if not np.isfinite(duty) or not 0.0 < duty < 1.0:
        raise wave.MeasureError(f"duty {duty} is not a share between 0 and 1")
    if not np.isfinite(amp_diff) or amp_diff <= 0:
        raise wave.MeasureError(f"differential amplitude {amp_diff} must be positive")
    return float(amp_diff * np.sin(np.pi * (duty - 0.5)))


def amplitude_shift_deg(low, high, freq):
    """Delay shift from the low to the high input amplitude, in degrees at freq.

    low, high: (rise, fall) delays at each amplitude. Returns (the mean edge's shift, the
    shift of whichever edge moves more), each low minus high, with its sign.
    """
    lo = np.asarray(low, dtype=float)
    hi = np.asarray(high, dtype=float)
    if lo.shape != (2,) or hi.shape != (2,):
        raise wave.MeasureError("each amplitude needs a (rise, fall) pair of delays")
    if not (np.all(np.isfinite(lo)) and np.all(np.isfinite(hi))) or freq <= 0:
        raise wave.MeasureError("delays must be finite and the frequency positive")
    shift = (lo - hi) * 360.0 * freq
    worst = shift[int(np.argmax(np.abs(shift)))]
    return float(np.mean(shift)), float(worst)


def pin_load(log):
    """(capacitance, parallel resistance) of one pin from the ac run's log; both must be
    positive (a negative resistance would mean the pin gives power to the ring)."""
    pin = spice.measures(log, ["cpin", "rpin"])
    if not pin["cpin"] > 0:
        raise spice.SimError(f"pin capacitance {pin['cpin']:g} F is not positive")
    if not pin["rpin"] > 0:
        raise spice.SimError(f"pin resistance {pin['rpin']:g} ohm is not positive")
    return pin["cpin"], pin["rpin"]


def qbuf_columns(d):
    """t, v(inp), v(inn), v(out), i(vdd) from a qbuf run's wrdata columns."""
    d = np.asarray(d, dtype=float)
    if d.ndim != 2 or d.shape[1] < 8:
        raise spice.SimError(f"qbuf data has {d.shape[-1] if d.ndim == 2 else 0} columns, 8 expected")
    return d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]


def mean_power(t, i_source, vdd, period, t_from):
    """Supply power over the whole periods after t_from (ngspice's source current is negative
    when the source delivers power)."""
    t, i = _pair(t, i_source)
    if period <= 0 or vdd <= 0:
        raise wave.MeasureError("period and vdd must be positive")
    n = int(np.floor((t[-1] - t_from) / period + 1e-9))
    if n < 1:
        raise wave.MeasureError("less than one whole period after t_from")
    t1 = t_from + n * period
    grid = np.linspace(t_from, t1, 200 * n + 1)
    ig = np.interp(grid, t, i)
    p = -vdd * np.trapezoid(ig, grid) / (t1 - t_from)
    if p <= 0:
        raise wave.MeasureError(f"supply delivers no power ({p:g} W): wrong sign or source")
    return float(p)


def division_ratios(t, clk, out, level, t_from=0.0):
    """Clock rising edges counted between consecutive rising edges of out, after t_from."""
    t, clk = _pair(t, clk)
    _, out = _pair(t, out)
    ck = wave.crossings(t, clk, level, "rise")
    eo = wave.crossings(t, out, level, "rise")
    eo = eo[eo >= t_from]
    return [int(np.sum((ck > a) & (ck <= b))) for a, b in zip(eo[:-1], eo[1:])]


def divides_by(ratios, n, min_periods=4):
    """True if there are min_periods or more output periods, each exactly n clock periods."""
    return len(ratios) >= min_periods and all(r == n for r in ratios)


def edges_to_first(t, clk, out, level, t_release):
    """Rising clock edges after t_release up to and including out's first rising edge, and
    the delay from that last clock edge to out's edge (clock-to-out)."""
    t, clk = _pair(t, clk)
    _, out = _pair(t, out)
    ck = wave.crossings(t, clk, level, "rise")
    eo = wave.crossings(t, out, level, "rise")
    eo = eo[eo > t_release]
    if eo.size == 0:
        raise wave.MeasureError("out never rises after reset")
    ck = ck[(ck > t_release) & (ck <= eo[0])]
    if ck.size == 0:
        raise wave.MeasureError("out rises before any clock edge after reset")
    return int(ck.size), float(eo[0] - ck[-1])


def search_fmax(passes, lo, hi, steps):
    """Highest frequency that passes, by geometric bisection between lo and hi, limited to
    `steps` trials after checking both ends. lo must pass; if hi passes, hi is returned."""
    if steps < 1 or not 0 < lo < hi:
        raise ValueError("need 0 < lo < hi and one step or more")
    if not passes(lo):
        raise wave.MeasureError(f"fails already at the low end, {lo:g}")
    if passes(hi):
        return hi
    for _ in range(steps):
        mid = np.sqrt(lo * hi)
        if passes(mid):
            lo = mid
        else:
            hi = mid
    return lo


# ---------------------------------------------------------------- decks

def kit_loads(netlist_text):
    """The load cells' subcircuits that the bench's netlist lacks, copied from the kit file."""
    have = {m.lower() for m in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    missing = [c for c in LOADS if c not in have]
    if not missing:
        return ""
    if not KIT_LIB.exists():
        raise spice.SimError(f"kit cell netlist {KIT_LIB} not found")
    text = KIT_LIB.read_text()
    parts = []
    for cell in missing:
        m = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
        if not m:
            raise spice.SimError(f"{cell} not in {KIT_LIB}")
        parts.append(m.group(0))
    return "\n".join(parts) + "\n"


def loads_include():
    extra = kit_loads(Path(spice.env("NETLIST")).read_text())
    if not extra:
        return ""
    path = spice.workdir() / "kit_loads.spice"
    path.write_text("* kit cells used as loads by the bufdiv bench\n" + extra)
    return f".include {path}\n"


def qbuf_deck(cm, vdd, out, amp=AMP):
    T = 1.0 / F_CLK
    return f"""* qbuf at common mode {cm} V, amplitude {amp} V
{spice.header()}{loads_include()}
Vdd vdd 0 {vdd}
Vp sp 0 sin({cm} {amp} {F_CLK} 0 0 0)
Vn sn 0 sin({cm} {amp} {F_CLK} 0 0 180)
Rp sp inp {R_SRC}
Rn sn inn {R_SRC}
Xq vdd 0 inp inn out outb qbuf
Clb outb 0 100f
Cl out 0 {C_LOAD}
.option method=trap
.control
set num_threads=1
tran {T / 100} {CYCLES * T} 0
wrdata {out} v(inp) v(inn) v(out) i(vdd)
.endc
.end
"""


def cin_deck(vdd):
    return f"""* qbuf pin capacitance, small signal at the balance point
{spice.header()}
Vdd vdd 0 {vdd}
Vp inp 0 dc {CM_MAIN} ac 0.5
Vn inn 0 dc {CM_MAIN} ac -0.5
Xq vdd 0 inp inn out outb qbuf
Clb outb 0 100f
Cl out 0 {C_LOAD}
.control
set num_threads=1
op
ac lin 1 {F_CLK} {F_CLK}
let cpin = imag(-i(vp)) / (2 * pi * {F_CLK} * 0.5)
let rpin = 0.5 / real(-i(vp))
print cpin
print rpin
.endc
.end
"""


def div_loads():
    return ("Xfb fb vdd vdd 0 0 vdd vdd fbq sky130_fd_sc_hd__dfrtp_1\n"
            "Cw_fb fb 0 2f\n"
            "Xl0 0 s0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1\n"
            "Xl1 0 s1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1\n"
            "Xl2 0 s2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1\n")


def div_qbuf_deck(vdd, out):
    """div5 clocked by a qbuf from the ring-like source, its own supply for its power."""
    T = 1.0 / F_CLK
    return f"""* div5 clocked by qbuf at {F_CLK:g} Hz
{spice.header()}{loads_include()}
Vdd vdd 0 {vdd}
Vd5 vd5 0 {vdd}
Vp sp 0 sin({CM_MAIN} {AMP} {F_CLK} 0 0 0)
Vn sn 0 sin({CM_MAIN} {AMP} {F_CLK} 0 0 180)
Rp sp inp {R_SRC}
Rn sn inn {R_SRC}
Xq vdd 0 inp inn clk clkb qbuf
Cwb clkb 0 4f
Cw_clk clk 0 5f
Vr rs 0 pwl(0 0 {T_RESET} 0 {T_RESET + 100e-12} {vdd})
Rr rs rstb 50
X5 vd5 0 clk rstb fb s0 s1 s2 div5
{div_loads()}.option method=trap
.control
set num_threads=1
tran {T / 50} {T_RESET + DIV_CYCLES * T} 0
wrdata {out} v(clk) v(fb) v(s0) v(s1) v(s2) i(vd5)
.endc
.end
"""


def div_pulse_deck(f, vdd, out):
    T = 1.0 / f
    tr = min(50e-12, T / 8)
    return f"""* div5 clocked by a PULSE at {f:g} Hz through 50 ohm
{spice.header()}{loads_include()}
Vdd vdd 0 {vdd}
Vc cs 0 pulse(0 {vdd} {T / 2} {tr} {tr} {T / 2 - tr} {T})
Rc cs clk 50
Vr rs 0 pwl(0 0 {T_RESET} 0 {T_RESET + 100e-12} {vdd})
Rr rs rstb 50
X5 vdd 0 clk rstb fb s0 s1 s2 div5
{div_loads()}.option method=trap
.control
set num_threads=1
tran {T / 50} {T_RESET + DIV_CYCLES * T} 0
wrdata {out} v(clk) v(fb)
.endc
.end
"""


# ---------------------------------------------------------------- runs

def qbuf_at(cm, vdd, amp=AMP):
    """(rise, fall) delays, duty, supply power and the pins' differential amplitude."""
    tag = f"qbuf_cm{int(round(cm * 100)):03d}_a{int(round(amp * 100)):03d}"
    _, (d,) = spice.run(tag, qbuf_deck(cm, vdd, tag + ".dat", amp), outputs=[tag + ".dat"])
    t, vp, vn, out, i = qbuf_columns(d)
    T = 1.0 / F_CLK
    t0 = SETTLE * T
    edges = diff_edge_delays(t, vp, vn, out, vdd / 2, t_from=t0)
    duty = wave.duty(t, out, vdd / 2, t_from=t0)
    power = mean_power(t, i, vdd, T, t0)
    return edges, duty, power, diff_amplitude(t, vp, vn, t0)


def div_divides(f, vdd):
    tag = f"div5_{f / 1e6:.0f}mhz"
    _, (d,) = spice.run(tag, div_pulse_deck(f, vdd, tag + ".dat"), outputs=[tag + ".dat"])
    t, clk, fb = d[:, 0], d[:, 1], d[:, 3]
    r = division_ratios(t, clk, fb, vdd / 2, t_from=T_RESET + DIV_SETTLE / f)
    ok = divides_by(r, 5)
    print(f"div5 at {f / 1e9:.3f} GHz: periods {r} -> {'divides by 5' if ok else 'fails'}",
          file=sys.stderr)
    return ok


def main():
    _, vdd, _ = spice.corner()
    edges, duty, power, amp_pins = qbuf_at(CM_MAIN, vdd)
    spice.figure("qbuf_delay_ps", np.mean(edges) * 1e12)
    spice.figure("qbuf_rise_ps", edges[0] * 1e12)
    spice.figure("qbuf_fall_ps", edges[1] * 1e12)
    spice.figure("qbuf_duty_pct", duty * 100)
    spice.figure("qbuf_offset_mv", duty_offset(duty, amp_pins) * 1e3)
    spice.figure("qbuf_power_uw", power * 1e6)
    for cm in CM_OTHERS:
        e, u, _, _ = qbuf_at(cm, vdd)
        name = f"cm{int(round(cm * 10)):02d}"
        spice.figure(f"qbuf_delay_{name}_ps", np.mean(e) * 1e12)
        spice.figure(f"qbuf_duty_{name}_pct", u * 100)
    by_amp = {}
    for amp in (AMP_LOW, AMP_HIGH):
        e, u, _, _ = qbuf_at(CM_MAIN, vdd, amp)
        by_amp[amp] = e
        name = f"a{int(round(amp * 100)):03d}"
        spice.figure(f"qbuf_delay_{name}_ps", np.mean(e) * 1e12)
        spice.figure(f"qbuf_duty_{name}_pct", u * 100)
    mean_shift, edge_shift = amplitude_shift_deg(by_amp[AMP_LOW], by_amp[AMP_HIGH], F_CLK)
    spice.figure("qbuf_delay_amp_deg", mean_shift)
    spice.figure("qbuf_edge_amp_deg", edge_shift)
    log, _ = spice.run("qbuf_cin", cin_deck(vdd))
    cin, rin = pin_load(log)
    spice.figure("qbuf_cin_ff", cin * 1e15)
    spice.figure("qbuf_rin_kohm", rin / 1e3)

    _, (d,) = spice.run("div5_qbuf", div_qbuf_deck(vdd, "div5_qbuf.dat"), outputs=["div5_qbuf.dat"])
    t, clk, fb, i5 = d[:, 0], d[:, 1], d[:, 3], d[:, 11]
    T = 1.0 / F_CLK
    r = division_ratios(t, clk, fb, vdd / 2, t_from=T_RESET + DIV_SETTLE * T)
    if not divides_by(r, 5):
        raise wave.MeasureError(f"div5 does not divide by 5 at {F_CLK:g} Hz: {r}")
    edges, c2o = edges_to_first(t, clk, fb, vdd / 2, T_RESET + 100e-12)
    t0 = T_RESET + DIV_SETTLE * T
    p5 = mean_power(t, i5, vdd, 5 * T, t0)
    spice.figure("div5_power_uw", p5 * 1e6)
    spice.figure("div5_clk_to_out_ps", c2o * 1e12)
    spice.figure("div5_first_out_edge", edges, "{:d}")
    fmax = search_fmax(lambda f: div_divides(f, vdd), FMAX_LO, FMAX_HI, FMAX_STEPS)
    spice.figure("div5_fmax_ghz", fmax / 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.MeasureError, ValueError, OSError) as exc:
        print(f"bufdiv: {exc}", file=sys.stderr)
        sys.exit(1)
