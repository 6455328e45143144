"""pump bench: the PFD, charge pump and filter in lock; reference spur and static phase.

Cells: pfd cp lpf bias vco coil, all as transistors.  ref and fb are two 133.33 MHz clocks
(PULSE, 80 ps edges, through 50 ohm); fb's edges come dt after ref's.  The pump drives the
real filter, whose vctrl is loaded by the running VCO (with its coil, band code 1000); the
bias block supplies icp, ivco and vmid.  The divider is not among the bench's cells: its
injection load on the tank nodes is a 50 fF estimate a side (its contract's bound), and its
bias input iring is a kit NMOS diode.  Every transient starts from the DC point with the
filter in preset (vctrl and C1 at vmid, near the window centre) and en high, so the bias
block's start-up pulse does not occur; preset falls after two reference cycles.

Sign: dt > 0 means fb's rising edge comes after ref's (fb lags).  A run's drift is the net
charge that the pump puts into the filter each reference cycle (through an ammeter between
cp and lpf), averaged over N_MEAS cycles after N_SETTLE cycles; it moves vctrl by Q / C_filter
each cycle.  Bisection on dt (N_BISECT steps from the bracket +-DT_MAX) finds the zero of the
drift: that dt is the static phase.  A last run there measures the pulse widths, the ripple
of vctrl at f_ref (Fourier over N_MEAS whole reference cycles, the net ramp removed) and the
blocks' power.  K_vco is measured in the same bench run: the VCO with its coil and bias at
vctrl = the lock point's +-50 mV, band code 1000, frequency from the tank's differential
zero crossings.

The spur is at the divided output: the VCO's phase modulation index beta_vco = K_vco V_r / f_ref
is divided by the ilfd's 3 on the way to the output, beta = K_vco V_r / f_ref / 3, and the
spur either side of the output carrier is beta / 2 (narrow-band FM).

Prints:
  static_phase_ps    |dt| at zero drift (the row bounds its magnitude)
  static_phase_signed_ps   the same, signed: > 0 = fb lags ref in lock
  up_width_ps, dn_width_ps   widths of up and dn (at vdd/2) in that state
  ripple_uv          amplitude of vctrl at f_ref in that state
  kvco_mhz_v         K_vco at the VCO around the lock point's vctrl
  spur_dbc           20 log10(beta / 2), at the output (after /3)
  cp_mismatch_pct    worst |I_up - I_dn| over vcp 0.45..1.35 V (DC sweep), % of the mean of
                     I_up and I_dn at 0.9 V
  icp_up_ua, icp_dn_ua   I_up and I_dn at vcp = 0.9 V
  lks_lock           highest lks level (V) in lock, over the measured cycles
  lks_lock_frac, lks_late_frac, lks_early_frac   share of the measured cycles with lks high
                     in lock, with fb 1 ns late and with fb 1 ns early (VCO stopped): the lock
                     sample must see both early and late feedback (second review, S2)
  cp_power_uw, pfd_power_uw   the blocks' own supply power in lock
Writes pump_lock.csv (t, vctrl) of the last run and pump_dc.csv (vcp, I_up, I_dn) in the
run folder.
"""
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice, wave  # noqa: E402

F_REF = 2.0e9 / 15            # 133.33 MHz (architecture, section 1)
T_REF = 1.0 / F_REF           # 7.5 ns
N_DIV_OUT = 3                 # VCO to output: the ilfd's /3
T_EDGE = 80e-12               # stimulus edges, through R_SRC
R_SRC = 50.0
T_FIRST = 2e-9                # first ref edge
N_PRESET = 2                  # reference cycles with the filter in preset
N_SETTLE = 4                  # cycles after preset before measuring (R1 C2 = 14 ns, R3 C3 = 6.4 ns)
N_MEAS = 6                    # measured cycles
T_STEP = 10e-12               # 50 steps a cycle of the 2 GHz VCO; the pulses' edges are breakpoints
T_STEP_OFF = 20e-12           # bisection runs, VCO stopped: 4 steps an 80 ps edge, ~20 a pulse
DT_MAX = 100e-12              # bisection bracket: dt in -100 .. +100 ps
N_BISECT = 6                  # bisection steps: bracket 200 ps / 2^6 = 3.1 ps, then interpolated
BAND = 8                      # band code 1000, mid range
V_KVCO = 0.05                 # K_vco from vctrl = lock point +- 50 mV
T_KVCO_SETTLE = 20e-9         # the VCO's envelope and varactor gates settle (vco bench)
T_KVCO_MEAS = 20e-9           # 40 cycles at 2 GHz
C_DIV = 50e-15                # divider's injection load on each tank node (estimate)
V_WIN = (0.45, 1.35)          # pump window for the mismatch (architecture, section 1)
V_NOM = 0.9
DT_LKS = 1e-9                 # lock-sample cases: fb 1 ns late and 1 ns early (second review, S2)


# ---------------------------------------------------------------- measurement maths
_checked = wave.checked      # sampled (t, v), checked by the shared rules


def net_charge_per_cycle(t, i, t_from, n_cycles, period):
    """Mean charge per cycle of current i over n_cycles whole periods from t_from (C)."""
    t, i = _checked(t, i)
    t_to = t_from + n_cycles * period
    if n_cycles < 1 or t_from < t[0] or t_to > t[-1]:
        raise wave.MeasureError(f"window {t_from:g}..{t_to:g} s is not inside the run "
                                f"{t[0]:g}..{t[-1]:g} s")
    m = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[m], [t_to]))
    ii = np.concatenate(([np.interp(t_from, t, i)], i[m], [np.interp(t_to, t, i)]))
    return float(np.trapezoid(ii, tt)) / n_cycles


def fourier_amplitude(t, v, f, t_from, n_cycles, points_per_cycle=500):
    """Amplitude of v at frequency f over n_cycles whole periods from t_from, with the net
    ramp over the window (v's change from start to end) removed first, so that a drift does
    not leak into the bin.  Samples are interpolated onto a uniform grid."""
    t, v = _checked(t, v)
    if not (f > 0 and n_cycles >= 1 and points_per_cycle >= 8):
        raise wave.MeasureError("frequency, cycle count or sampling out of range")
    period = 1.0 / f
    t_to = t_from + n_cycles * period
    if t_from < t[0] or t_to > t[-1] + 1e-15:
        raise wave.MeasureError(f"window {t_from:g}..{t_to:g} s is not inside the run "
                                f"{t[0]:g}..{t[-1]:g} s")
    n = n_cycles * points_per_cycle
    tu = t_from + np.arange(n + 1) * (period / points_per_cycle)
    vu = np.interp(tu, t, v)
    vu = vu - (vu[-1] - vu[0]) * (tu - t_from) / (t_to - t_from)
    vu = vu[:-1]
    c = np.exp(-2j * np.pi * f * (tu[:-1] - t_from))
    return float(2.0 * np.abs(np.sum(vu * c)) / n)


def pulse_widths(t, v, level, t_from, t_to, min_pulses=3):
    """Mean width of v's high pulses (rise to next fall at level) that start in t_from..t_to."""
    r = wave.crossings(t, v, level, "rise")
    f = wave.crossings(t, v, level, "fall")
    widths = []
    for r0 in r[(r >= t_from) & (r < t_to)]:
        later = f[f > r0]
        if later.size == 0:
            break
        widths.append(later[0] - r0)
    if len(widths) < min_pulses:
        raise wave.MeasureError(f"{len(widths)} pulses in {t_from:g}..{t_to:g} s; {min_pulses} needed")
    return float(np.mean(widths))


def bisect_zero(func, lo, hi, steps):
    """Zero of a monotonic func between lo and hi by bisection, limited to `steps` halvings.
    Returns (x, (a, b), evaluations): x by linear interpolation inside the last bracket."""
    if steps < 1 or not lo < hi:
        raise ValueError("bisection needs lo < hi and at least one step")
    fa, fb = func(lo), func(hi)
    evals = [(lo, fa), (hi, fb)]
    if not (np.isfinite(fa) and np.isfinite(fb)) or fa * fb > 0:
        raise ValueError(f"no sign change between {lo:g} ({fa:g}) and {hi:g} ({fb:g})")
    a, b = lo, hi
    for _ in range(steps):
        if fa == 0:
            return a, (a, a), evals
        if fb == 0:
            return b, (b, b), evals
        m = 0.5 * (a + b)
        fm = func(m)
        if not np.isfinite(fm):
            raise ValueError(f"no value at {m:g}")
        evals.append((m, fm))
        if fa * fm <= 0:
            b, fb = m, fm
        else:
            a, fa = m, fm
    x = a - fa * (b - a) / (fb - fa) if fb != fa else 0.5 * (a + b)
    return x, (a, b), evals


def high_fraction(t, v, level, t_from, t_to):
    """Share of the time in [t_from, t_to] that v spends above level (0..1)."""
    t, v = _checked(t, v)
    m = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(m) < 3:
        raise wave.MeasureError("too few samples in the window")
    tm, hi = t[m], (v[m] > level).astype(float)
    return float(np.trapezoid(hi, tm) / (tm[-1] - tm[0]))


def spur_dbc(kvco_hz_v, v_ripple, f_ref, n_div):
    """Reference spur at the divided output: 20 log10(beta / 2), beta = K_vco V_r / f_ref / n_div."""
    if not (kvco_hz_v > 0 and v_ripple > 0 and f_ref > 0 and n_div >= 1):
        raise ValueError(f"spur needs K_vco, ripple, f_ref > 0 (got {kvco_hz_v}, {v_ripple}, {f_ref})")
    beta = kvco_hz_v * v_ripple / f_ref / n_div
    return 20.0 * np.log10(beta / 2.0)


def mismatch_pct(v, i_up, i_dn, v_lo, v_hi, v_nom):
    """Worst |I_up - I_dn| over v_lo..v_hi, in % of the mean of I_up and I_dn at v_nom.
    Returns (worst %, I_up at v_nom, I_dn at v_nom)."""
    v = np.asarray(v, float)
    i_up = np.asarray(i_up, float)
    i_dn = np.asarray(i_dn, float)
    if not (v.shape == i_up.shape == i_dn.shape) or v.size < 3:
        raise wave.MeasureError("sweep columns differ in length or are too short")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i_up)) and np.all(np.isfinite(i_dn))):
        raise wave.MeasureError("sweep holds NaN or inf")
    if np.any(np.diff(v) <= 0):
        raise wave.MeasureError("sweep voltage is not increasing")
    if v[0] > v_lo + 1e-9 or v[-1] < v_hi - 1e-9:
        raise wave.MeasureError(f"sweep {v[0]:g}..{v[-1]:g} V does not cover {v_lo}..{v_hi} V")
    up0, dn0 = float(np.interp(v_nom, v, i_up)), float(np.interp(v_nom, v, i_dn))
    nom = 0.5 * (up0 + dn0)
    if not nom > 0:
        raise wave.MeasureError(f"no pump current at {v_nom} V (up {up0:g}, dn {dn0:g})")
    m = (v >= v_lo - 1e-9) & (v <= v_hi + 1e-9)
    d = wave.worst(i_up[m] - i_dn[m])
    return 100.0 * abs(d) / nom, up0, dn0


# ---------------------------------------------------------------- decks
def common(vdd, vco_on=True, band=BAND):
    """Bias, VCO with coil and the divider's load estimate; band code static through 1 kOhm.
    With vco_on False the VCO's en is low: its varactors still load vctrl, its tail is off."""
    lines = ["Vdda vdda 0 {vdd}       $ bias and filter",
             "Vddv vddv 0 {vdd}       $ the VCO",
             "Xbias vdda 0 en icp iring ivco vmid bias",
             "Xvco vddv 0 en_v ivco vctrl b0 b1 b2 b3 la lb ct outp outn vco",
             "Xcoil la lb ct 0 coil",
             f"Cdp outp 0 {C_DIV:g}          $ divider injection input (estimate, contract bound)",
             f"Cdn outn 0 {C_DIV:g}",
             "XMir iring iring 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"
             "   $ the divider's bias diode",
             "Ven en_s 0 {vdd}", "Ren en_s en 1k",
             f"Venv env_s 0 {'{vdd}' if vco_on else 0}", "Renv env_s en_v 1k",
             f".ic v(la)={0.5 * vdd + 0.1:.3f} v(lb)={0.5 * vdd - 0.1:.3f}"]
    for k in range(4):
        lines += [f"Vb{k} b{k}_s 0 {vdd if (band >> k) & 1 else 0}", f"Rb{k} b{k}_s b{k} 1k"]
    return lines


def lock_deck(vdd, dt, out, vco_on):
    t_rel = T_FIRST + N_PRESET * T_REF - 0.5 * T_REF
    t_stop = T_FIRST + (N_PRESET + N_SETTLE + N_MEAS + 0.5) * T_REF
    high = 0.5 * T_REF - T_EDGE
    lines = [f"* pump bench: PFD, pump, filter with the VCO on vctrl, fb lags ref by {dt * 1e12:.3f} ps",
             spice.header()]
    lines += common(vdd, vco_on)
    step = T_STEP if vco_on else T_STEP_OFF
    lines += ["Vddp vddp 0 {vdd}       $ the PFD",
              "Vddc vddc 0 {vdd}       $ the pump",
              "Xpfd vddp 0 ref fb up upb dn dnb lks pfd",
              "Xcp vddc 0 up upb dn dnb icp vcpo cp",
              "Vim vcpo vcp 0           $ ammeter: the pump's charge into the filter",
              "Xlpf vdda 0 vcp vctrl preset vmid lpf",
              "Clks lks 0 5f            $ the logic's sampling input (estimate)",
              f"Vref r_s 0 PULSE(0 {{vdd}} {T_FIRST:.6g} {T_EDGE:g} {T_EDGE:g} {high:.6g} {T_REF:.10g})",
              f"Rref r_s ref {R_SRC:g}",
              f"Vfb f_s 0 PULSE(0 {{vdd}} {T_FIRST + dt:.6g} {T_EDGE:g} {T_EDGE:g} {high:.6g} {T_REF:.10g})",
              f"Rfb f_s fb {R_SRC:g}",
              f"Vpre p_s 0 PULSE({{vdd}} 0 {t_rel:.6g} {T_EDGE:g} {T_EDGE:g} 1 2)",
              "Rpre p_s preset 1k",
              ".option method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              f"tran {step:g} {t_stop:.6g} 0 {step:g}",
              f"wrdata {out} v(ref) v(fb) v(up) v(dn) v(vctrl) i(vim) i(vddp) i(vddc) v(lks)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def kvco_deck(vdd, v_ctl, outs):
    lines = [f"* pump bench: K_vco around vctrl {v_ctl:.4f} V, band code {BAND}", spice.header()]
    lines += common(vdd)
    lines += ["Vctl vctl_s 0 0.9", "Rctl vctl_s vctrl 1k",
              "Cvmid vmid 0 1p", "XMcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.6 ps=12.6",
              ".option method=trap", ".control", "set num_threads=1", "set wr_singlescale"]
    for v, out in zip((v_ctl - V_KVCO, v_ctl + V_KVCO), outs):
        lines += [f"alter vctl dc={v:.5f}",
                  f"tran {T_STEP / 2:g} {T_KVCO_SETTLE + T_KVCO_MEAS:g} {T_KVCO_SETTLE:g} {T_STEP / 2:g}",
                  f"wrdata {out} v(outp) v(outn) v(vctrl)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_deck(vdd, outs):
    lines = ["* pump bench: DC sweep of I_up and I_dn against vcp", spice.header(),
             "Vdda vdda 0 {vdd}", "Vddc vddc 0 {vdd}",
             "Xbias vdda 0 en icp iring ivco vmid bias",
             "Ven en_s 0 {vdd}", "Ren en_s en 1k",
             "XMir iring iring 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             "XMiv ivco ivco vdda vdda sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58",
             "Cvmid vmid 0 1p",
             "Xcp vddc 0 up upb dn dnb icp vcp cp",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             f"Vcp vcp 0 {V_NOM}",
             ".control", "set num_threads=1", "set wr_singlescale",
             "alter vup dc={}".format(vdd), "alter vupb dc=0",
             "dc vcp 0.3 1.5 0.01", f"wrdata {outs[0]} i(vcp)", "destroy all",
             "alter vup dc=0", "alter vupb dc={}".format(vdd),
             "alter vdn dc={}".format(vdd), "alter vdnb dc=0",
             "dc vcp 0.3 1.5 0.01", f"wrdata {outs[1]} i(vcp)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs
class Lock:
    """One lock-point transient at offset dt and what it measures."""

    def __init__(self, vdd, dt, tag, vco_on=False):
        out = f"lock_{tag}.dat"
        _, (data,) = spice.run(f"lock_{tag}", lock_deck(vdd, dt, out, vco_on), [out])
        if data.shape[1] != 10:
            raise spice.SimError(f"{out}: {data.shape[1]} columns, 10 expected")
        self.vdd, self.dt = vdd, dt
        self.t = data[:, 0]
        (self.ref, self.fb, self.up, self.dn, self.vctrl, self.i_cp, self.i_pfd, self.i_vcp,
         self.lks) = data[:, 1:].T
        # measuring window: from a quiet instant (half a cycle before a ref edge)
        self.t_from = T_FIRST + (N_PRESET + N_SETTLE) * T_REF - 0.5 * T_REF
        self.q = net_charge_per_cycle(self.t, self.i_cp, self.t_from, N_MEAS, T_REF)

    def window(self):
        return self.t_from, self.t_from + N_MEAS * T_REF

    def power(self, i_supply):
        a, b = self.window()
        return -self.vdd * net_charge_per_cycle(self.t, i_supply, a, N_MEAS, T_REF) / T_REF


def kvco_at(vdd, v_ctl):
    outs = ("kvco_lo.dat", "kvco_hi.dat")
    _, arrays = spice.run("kvco", kvco_deck(vdd, v_ctl, outs), outs)
    f, v_meas = [], []
    for v_set, data in zip((v_ctl - V_KVCO, v_ctl + V_KVCO), arrays):
        if data.shape[1] != 4:
            raise spice.SimError(f"K_vco run: {data.shape[1]} columns, 4 expected")
        t, outp, outn, vc = data.T
        # vctrl is held through 1 kOhm: the varactors' 2 GHz feedthrough and rectified current
        # move its mean by a few mV, so the slope uses the time-averaged vctrl measured
        v_mean = float(np.trapezoid(vc, t) / (t[-1] - t[0]))
        if abs(v_mean - v_set) > 10e-3:
            raise spice.SimError(f"vctrl {v_mean:.4f} V in the K_vco run, not {v_set:.4f}")
        v_meas.append(v_mean)
        a = 0.5 * (np.max(outp - outn) - np.min(outp - outn))
        if a < 0.1:
            raise spice.SimError(f"the VCO is not oscillating at vctrl {v_set:.4f} V (band {BAND}): "
                                 f"differential amplitude {a * 1e3:.1f} mV")
        f.append(wave.frequency(t, outp - outn, level=0.0, min_edges=30))
    return (f[1] - f[0]) / (v_meas[1] - v_meas[0]), f


def main():
    t0 = time.time()
    name, vdd, temp = spice.corner()
    d = spice.workdir()
    runs = {}

    def drift(dt, tag=None):
        tag = tag or f"{len(runs):02d}"
        r = Lock(vdd, dt, tag)
        runs[tag] = r
        print(f"dt {dt * 1e12:+8.3f} ps: {r.q * 1e15:+9.4f} fC a cycle", file=sys.stderr)
        return r.q

    with ThreadPoolExecutor(max_workers=2) as pool:
        dc_job = pool.submit(spice.run, "pump_dc", dc_deck(vdd, ("dc_up.dat", "dc_dn.dat")),
                             ("dc_up.dat", "dc_dn.dat"))
        ends = list(pool.map(drift, (-DT_MAX, DT_MAX), ("00", "01")))
        _, (up, dn) = dc_job.result()
    cached = {-DT_MAX: ends[0], DT_MAX: ends[1]}
    dt_lock, bracket, evals = bisect_zero(lambda x: cached[x] if x in cached else drift(x),
                                         -DT_MAX, DT_MAX, N_BISECT)
    print(f"static phase {dt_lock * 1e12:+.3f} ps in {bracket[0] * 1e12:+.3f}..{bracket[1] * 1e12:+.3f} ps",
          file=sys.stderr)
    lks_runs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for tag, r_lks in zip(("late", "early"),
                              pool.map(lambda a: Lock(vdd, a[0], a[1]),
                                       ((DT_LKS, "lks_late"), (-DT_LKS, "lks_early")))):
            lks_runs[tag] = high_fraction(r_lks.t, r_lks.lks, 0.5 * vdd, *r_lks.window())
    last = runs[max(runs)]
    a, b = last.window()
    v_lock = float(np.mean(last.vctrl[(last.t >= a) & (last.t <= b)]))
    with ThreadPoolExecutor(max_workers=2) as pool:
        kv_job = pool.submit(kvco_at, vdd, v_lock)
        r = Lock(vdd, dt_lock, "final", vco_on=True)
        try:
            kvco, f_pair = kv_job.result()
            kv_error = None
        except (spice.SimError, wave.MeasureError) as exc:
            kvco, f_pair, kv_error = None, (np.nan, np.nan), exc
    a, b = r.window()
    w_up = pulse_widths(r.t, r.up, 0.5 * vdd, a, b, N_MEAS - 1)
    w_dn = pulse_widths(r.t, r.dn, 0.5 * vdd, a, b, N_MEAS - 1)
    ripple = fourier_amplitude(r.t, r.vctrl, F_REF, a, N_MEAS)
    m = (r.t >= a) & (r.t <= b)
    print(f"final run: {r.q * 1e15:+.4f} fC a cycle, vctrl {np.mean(r.vctrl[m]):.4f} V; K_vco runs "
          f"{f_pair[0] / 1e6:.3f} / {f_pair[1] / 1e6:.3f} MHz at {v_lock:.4f} -+ {V_KVCO} V", file=sys.stderr)

    v = up[:, 0]
    if not np.allclose(v, dn[:, 0]):
        raise spice.SimError("the two DC sweeps have different vcp points")
    # i(vcp) is the current into the source's + terminal, i.e. out of the pump into vcp
    i_up, i_dn = up[:, 1], -dn[:, 1]
    mis, up0, dn0 = mismatch_pct(v, i_up, i_dn, V_WIN[0], V_WIN[1], V_NOM)
    with (d / "pump_dc.csv").open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["vcp_v", "i_up_ua", "i_dn_ua"])
        for row in zip(v, i_up, i_dn):
            w.writerow([f"{row[0]:.3f}", f"{row[1] * 1e6:.3f}", f"{row[2] * 1e6:.3f}"])
    with (d / "pump_lock.csv").open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["t_ns", "vctrl_v"])
        for tt, vv in zip(r.t[m], r.vctrl[m]):
            w.writerow([f"{tt * 1e9:.4f}", f"{vv:.7f}"])

    spice.figure("static_phase_ps", abs(dt_lock) * 1e12)
    spice.figure("static_phase_signed_ps", dt_lock * 1e12)
    spice.figure("up_width_ps", w_up * 1e12)
    spice.figure("dn_width_ps", w_dn * 1e12)
    spice.figure("ripple_uv", ripple * 1e6)
    spice.figure("cp_mismatch_pct", mis)
    spice.figure("icp_up_ua", up0 * 1e6)
    spice.figure("icp_dn_ua", dn0 * 1e6)
    spice.figure("lks_lock", float(np.max(r.lks[m])))
    spice.figure("lks_lock_frac", high_fraction(r.t, r.lks, 0.5 * vdd, a, b), "{:.3f}")
    spice.figure("lks_late_frac", lks_runs["late"], "{:.3f}")
    spice.figure("lks_early_frac", lks_runs["early"], "{:.3f}")
    spice.figure("cp_power_uw", r.power(r.i_vcp) * 1e6)
    spice.figure("pfd_power_uw", r.power(r.i_pfd) * 1e6)
    if kv_error is not None:
        # the figures above stand; the spur can't be made without a measured K_vco
        raise spice.SimError(f"K_vco not measured: {kv_error}")
    spice.figure("kvco_mhz_v", kvco / 1e6)
    spice.figure("spur_dbc", spur_dbc(abs(kvco), ripple, F_REF, N_DIV_OUT))
    print(f"pump bench at {name} ({vdd} V, {temp} C): {len(runs) + 1} lock runs, "
          f"{time.time() - t0:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.MeasureError, ValueError, OSError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
