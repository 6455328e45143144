"""loop bench: the closed loop on transistors, from preset codes with a phase error.

Runs, all at signoff's corner, in one folder:
 1. K_vco at the preset band: the VCO with its coil, bias and the divider as load, vctrl
    held at two levels; v_lock is where it runs at 15 x f_ref.
 2. A start-up run of the whole top with the reference held low: the VCO and the ring
    start, div5 leaves reset at t_rel; it gives the time of div5's first rising edge.
 3. The closed loop: the filter starts 20 mV above v_lock, the reference's first edge
    comes 1.5 ns before fb's (a phase step), and the run goes on until that has settled.
Prints held_cycles (final reference cycles with |fb - ref| <= 100 ps), cycles_per_ref
(VCO cycles per reference cycle over the last ten), correction_sign (+1 where the first
cycles after the step move vctrl the way that corrects the error, given the measured sign
of K_vco), power_mw (supply power over the last ten cycles, four phases into 100 fF).
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice, wave  # noqa: E402

F_REF = 133.333e6           # reference (architecture, section 1)
T_REF = 7.5e-9              # its period: 15 VCO cycles of 500 ps
N_DIV = 15
HOLD_PS = 100.0             # a cycle is held when |t_fb - t_ref| <= 100 ps (architecture, section 5)
STEP_NS = 1.5               # the phase step: fb starts 1.5 ns late
VCTRL_OFFSET = 0.020        # the filter starts 20 mV above its lock value
T_REL = 60e-9               # div5 leaves reset once the VCO and ring have started
N_CYCLES = int(os.environ.get("RESTROBE_LOOP_CYCLES", "160"))   # reference cycles run

# Preset codes per corner, as the calibration would leave them (higher band = lower
# frequency). tt: band 7 runs 1980.8..2030.7 MHz over the window, so 2.000 GHz falls at
# vctrl ~0.80 V (signoff sim ... vco --corner tt); ring code 28 is the ilfd bench's trim at tt
# (free-run 684 MHz; lock 1.39..2.21 GHz injected). slow and fast: not yet found by their
# benches, so the tt codes stand in and the bench says whether they lock.
PRESET = {
    "tt": {"band": 7, "ring": 28},
    "slow": {"band": 7, "ring": 28},
    "fast": {"band": 7, "ring": 28},
}
CELLS = ["bias", "pfd", "cp", "lpf", "coil", "vco", "ilfd", "qbuf", "div5"]


def netlist_with_behavioural():
    """signoff's netlist, with the cells named in RESTROBE_BEHAVIOURAL replaced by the
    behavioural models of benches/behavioural (development only; figures are renamed)."""
    names = [c for c in os.environ.get("RESTROBE_BEHAVIOURAL", "").split(",") if c]
    net = Path(spice.env("NETLIST"))
    if not names:
        return str(net), []
    unknown = [c for c in names if c not in CELLS]
    if unknown:
        raise spice.SimError(f"no behavioural model for {unknown}")
    out, skip = [], False
    for line in net.read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1] in names:
            skip = True
        if not skip:
            out.append(line)
        if skip and low.startswith(".ends"):
            skip = False
    for c in names:
        out.append(f".include {spice.ROOT / 'benches' / 'behavioural' / (c + '.sp')}")
    path = spice.workdir() / "cells_mixed.spice"
    path.write_text("\n".join(out) + "\n")
    return str(path), names


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def controls(vdd, band, ring, preset_level=0):
    """Static control levels (the logic is not in this netlist yet) and the top's ports."""
    lines = [f"Vben bias_en 0 {vdd}", f"Vven vco_en 0 {vdd}", f"Vpre preset 0 {preset_level}"]
    for k, b in enumerate(bits(band, 4)):
        lines.append(f"Vb{k} b{k} 0 {vdd * b}")
    for k, b in enumerate(bits(ring, 6)):
        lines.append(f"Vc{k} c{k} 0 {vdd * b}")
    return "\n".join(lines)


def receiver(vdd):
    """The reference's source: 100 ps edges through 50 ohm into two kit inverters on their
    own supply (so the IP's power excludes them)."""
    return f"""Vdrx vdrx 0 {vdd}
Rsrc refsrc refr 50
XMr1n refm refr 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1p refm refr vdrx vdrx sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2n refc refm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2p refc refm vdrx vdrx sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def receiver_deck(vdd):
    """The reference receiver alone, one edge: its delay moves the step's first edge."""
    return f"""loop bench: reference receiver delay
.include {spice.env('HEADER')}
{receiver(vdd)}
Vref refsrc 0 PULSE(0 {vdd} 1n 100p 100p 3.65n 7.5n)
Cin refc 0 5f
.tran 1p 6n
.control
set num_threads=1
run
wrdata rx.txt v(refsrc) v(refc)
.endc
.end
"""


def kvco_deck(net, vdd, band, ring, vctrl, out):
    """VCO, coil, bias and divider (its load) with vctrl held: one frequency point."""
    return f"""loop bench: VCO at vctrl = {vctrl:.4f} V, band {band}
.include {spice.env('HEADER')}
.include {net}
Vdd vdd 0 {vdd}
{controls(vdd, band, ring)}
Vvc vctrl 0 {vctrl}
Xbias vdd 0 bias_en icp iring ivco vmid bias
Xvco vdd 0 vco_en ivco vctrl b0 b1 b2 b3 la lb ct outp outn vco
Xcoil la lb ct 0 coil
Xilfd vdd 0 iring c0 c1 c2 c3 c4 c5 outp outn i ib q qb ilfd
Cli i 0 30f
Clib ib 0 30f
Clq q 0 30f
Clqb qb 0 30f
Ricp icp 0 20k
.ic v(la)=0.73 v(lb)=0.53
.options method=trap
.tran 2p 60n 0 10p
.control
set num_threads=1
run
let vd = v(outp) - v(outn)
wrdata {out} vd
.endc
.end
"""


def top_deck(net, vdd, band, ring, v_init, t_ref0, t_stop, with_ref):
    ref = (f"Vref refsrc 0 PULSE(0 {vdd} {t_ref0:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})"
           if with_ref else "Vref refsrc 0 0")
    return f"""loop bench: restrobe closed loop
.include {spice.env('HEADER')}
.include {net}
.include {spice.ROOT / 'circuits' / 'restrobe.sp'}
Vdd vdd 0 {vdd}
{controls(vdd, band, ring)}
{receiver(vdd)}
{ref}
Vrst div_rstb 0 PWL(0 0 {T_REL:.6e} 0 {T_REL + 100e-12:.6e} {vdd})
Xtop vdd 0 refc bias_en vco_en preset div_rstb b0 b1 b2 b3 c0 c1 c2 c3 c4 c5
+ out_i out_ib out_q out_qb fb lks s0 s1 s2 restrobe
* the PHY's loads: 100 fF on each phase
Cli out_i 0 100f
Clib out_ib 0 100f
Clq out_q 0 100f
Clqb out_qb 0 100f
.ic v(xtop.vcp)={v_init:.5f} v(xtop.vctrl)={v_init:.5f} v(xtop.xlpf.nc1)={v_init:.5f}
+ v(xtop.la)=0.73 v(xtop.lb)=0.53
.options method=trap
.tran 2p {t_stop:.6e} 0 10p
.control
set num_threads=1
save v(refc) v(fb) v(xtop.outp) v(xtop.outn) v(xtop.vctrl) i(vdd)
run
let vd = v(xtop.outp) - v(xtop.outn)
let pwr = -i(vdd) * {vdd}
wrdata loop_wave.txt v(refc) v(fb) vd v(xtop.vctrl) pwr
.endc
.end
"""


# ---- measurements (product code: tests in tests/test_loop.py) -----------------------------

def edge_errors(t, ref, fb, vdd, t_from):
    """(ref edge times, fb - ref in s) for each reference rising edge after t_from,
    paired with the nearest fb rising edge."""
    er = wave.crossings(t, ref, vdd / 2, "rise")
    ef = wave.crossings(t, fb, vdd / 2, "rise")
    er = er[er >= t_from]
    if er.size < 2 or ef.size < 2:
        raise wave.MeasureError(f"{er.size} reference and {ef.size} fb edges: the loop did not run")
    err = []
    for r in er:
        k = np.argmin(np.abs(ef - r))
        err.append(ef[k] - r)
    return er, np.asarray(err)


def held_cycles(err, hold=HOLD_PS * 1e-12):
    """Reference cycles at the end of the run whose |fb - ref| <= hold, counted back from the last."""
    n = 0
    for e in err[::-1]:
        if abs(e) > hold:
            break
        n += 1
    return n


def cycles_per_ref(t, vd, ref_edges, n_last=10):
    """VCO rising zero crossings between the n_last-th last reference edge and the last, per cycle."""
    if ref_edges.size < n_last + 1:
        raise wave.MeasureError(f"only {ref_edges.size} reference edges; {n_last + 1} needed")
    t0, t1 = ref_edges[-n_last - 1], ref_edges[-1]
    ev = wave.crossings(t, vd, 0.0, "rise")
    n = np.count_nonzero((ev >= t0) & (ev < t1))
    if n == 0:
        raise wave.MeasureError("no VCO cycles in the last reference cycles")
    return n / n_last


def correction_sign(t, vctrl, t_step, e0, kvco, window=T_REF):
    """+1 when vctrl moves after the step the way that corrects e0 (fb late: e0 > 0 needs the
    VCO faster), given the sign of K_vco; -1 when it moves the wrong way."""
    if e0 == 0 or kvco == 0:
        raise wave.MeasureError("phase step or K_vco is zero: no sign to judge")
    before = vctrl[(t >= t_step - window) & (t < t_step)]
    after = vctrl[(t >= t_step + window) & (t < t_step + 2 * window)]
    if before.size == 0 or after.size == 0:
        raise wave.MeasureError("no samples around the step")
    dv = after.mean() - before.mean()
    if dv == 0:
        raise wave.MeasureError("vctrl did not move after the step")
    return int(np.sign(dv) * np.sign(e0) * np.sign(kvco))


def mean_power(t, p, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 10:
        raise wave.MeasureError("too few samples for the power window")
    return np.trapezoid(p[sel], t[sel]) / (t[sel][-1] - t[sel][0])


def main():
    t_start = time.time()
    name, vdd, _temp = spice.corner()
    if name not in PRESET:
        raise spice.SimError(f"no preset codes for corner {name!r}")
    band, ring = PRESET[name]["band"], PRESET[name]["ring"]
    net, behavioural = netlist_with_behavioural()
    prefix = "behavioural_" if behavioural else ""
    log = open(spice.workdir() / "loop_report.txt", "w")

    # 1. K_vco and v_lock at the preset band
    f = []
    vpts = (0.8, 1.0)
    for v in vpts:
        tag = f"kvco_{int(round(v * 1000))}"
        _, (d,) = spice.run(tag, kvco_deck(net, vdd, band, ring, v, tag + ".txt"),
                            outputs=[tag + ".txt"])
        f.append(wave.frequency(d[:, 0], d[:, 1], level=0.0, t_from=30e-9, min_edges=20))
    kvco = (f[1] - f[0]) / (vpts[1] - vpts[0])
    v_lock = vpts[0] + (N_DIV * F_REF - f[0]) / kvco
    print(f"band {band} ring {ring}: f({vpts[0]}) = {f[0]/1e9:.5f} GHz, f({vpts[1]}) = {f[1]/1e9:.5f} GHz, "
          f"K_vco = {kvco/1e6:.2f} MHz/V, v_lock = {v_lock:.4f} V", file=log, flush=True)
    if not (0.45 <= v_lock <= vdd - 0.45):
        raise spice.SimError(f"v_lock {v_lock:.3f} V lies outside the tuning window at band {band}")
    v_init = v_lock + VCTRL_OFFSET

    # the receiver's delay, so that the step is 1.5 ns at the PFD's input
    _, (d,) = spice.run("receiver", receiver_deck(vdd), outputs=["rx.txt"])
    t_src = wave.crossings(d[:, 0], d[:, 1], vdd / 2, "rise")
    t_rx = wave.crossings(d[:, 0], d[:, 3], vdd / 2, "rise")
    if t_src.size != 1 or t_rx.size != 1:
        raise spice.SimError("the reference receiver did not pass one edge")
    d_rx = t_rx[0] - t_src[0]

    # 2. start-up without the reference: time of div5's first rising edge
    t_probe = T_REL + 30e-9
    _, (d,) = spice.run("startup", top_deck(net, vdd, band, ring, v_init, 0.0, t_probe, False),
                        outputs=["loop_wave.txt"])
    t = d[:, 0]
    efb = wave.crossings(t, d[:, 3], vdd / 2, "rise")
    efb = efb[efb > T_REL]
    if efb.size == 0:
        raise spice.SimError("div5 gave no edge after leaving reset: the VCO or the ring did not start")
    t_fb1 = efb[0]
    t_ref0 = t_fb1 - STEP_NS * 1e-9 - d_rx
    print(f"first fb edge {t_fb1*1e9:.3f} ns; receiver delay {d_rx*1e12:.1f} ps; "
          f"reference source's first edge {t_ref0*1e9:.3f} ns", file=log, flush=True)

    # 3. the closed loop
    t_stop = t_ref0 + N_CYCLES * T_REF
    _, (d,) = spice.run("loop", top_deck(net, vdd, band, ring, v_init, t_ref0, t_stop, True),
                        outputs=["loop_wave.txt"])
    # wrdata repeats the time column before each vector
    t, ref, fb, vd, vctrl, pwr = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9]
    er, err = edge_errors(t, ref, fb, vdd, t_ref0 - 0.1e-9)
    np.savetxt(spice.workdir() / "phase_error.csv", np.column_stack([er, err]),
               delimiter=",", header="t_ref_s,fb_minus_ref_s", comments="")
    held = held_cycles(err)
    cpr = cycles_per_ref(t, vd, er)
    sign = correction_sign(t, vctrl, er[0], err[0], kvco)
    p = mean_power(t, pwr, er[-11], er[-1])
    print(f"initial error {err[0]*1e12:.1f} ps, final {err[-1]*1e12:.1f} ps, "
          f"vctrl final {vctrl[-1]:.4f} V; run {time.time()-t_start:.0f} s", file=log, flush=True)
    spice.figure(prefix + "held_cycles", held, "{:d}")
    spice.figure(prefix + "cycles_per_ref", cpr, "{:.3f}")
    spice.figure(prefix + "correction_sign", sign, "{:d}")
    spice.figure(prefix + "power_mw", p * 1e3, "{:.3f}")
    spice.figure(prefix + "initial_error_ps", err[0] * 1e12, "{:.1f}")
    spice.figure(prefix + "final_error_ps", err[-1] * 1e12, "{:.1f}")
    spice.figure(prefix + "kvco_mhz_v", kvco / 1e6, "{:.2f}")
    spice.figure(prefix + "run_minutes", (time.time() - t_start) / 60, "{:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.MeasureError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
