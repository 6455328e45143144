"""bias bench: the reference currents, vmid, and the pump current against the filter's R1.

The bias cell drives the loads it has in the loop:
  icp   into a diode-connected nfet_01v8 W 2 L 1, the pump's input as its interface names it
        (the pump cell's own input is a low-voltage cascode mirror, nfet W 6 L 1 under a
        cascode, whose pin sits lower; icp holds within 1 % from 0 to 1.48 V at tt, so the
        current read here is the one the pump gets)
  iring into the divider's input, a diode-connected nfet_01v8 W 2 L 1
  ivco  from the VCO's reference diode, pfet_01v8_lvt W 6 L 0.5 to vdd (circuits/vco.sp)
  vmid  into the filter cell (lpf) with preset low, as in the loop outside preset.
Each load current passes a 0 V source that reads it.  en comes from a PULSE with 100 ps edges
through 50 ohm.

R1 is read through the filter's ports: vcp is driven (DC 0.9 V, AC 1 V) and vctrl is held by
a source (DC 0.9 V), so the R3-C3 branch carries a current that vctrl's source reads and that
is taken away from vcp's.  What remains at vcp is R1 in series with C1, in parallel with C2
and the node's stray capacitance, whose admittances are imaginary: the real part G of the
rest is R1 / (R1^2 + X1^2) with X1 = 1 / (2 pi f C1).  At f = 10 MHz, X1 = 296 ohm against
19 kOhm, so C1 is nearly a short and its nominal 53.75 pF corrects G by 2.4e-4; C2 (0.8 pF) and
the strays drop out of G altogether.

Runs (one ngspice process): op with en high (currents, vmid, power); dc of a load current
on vmid at -220, 0, +220 uA; ac at 10 MHz (R1); a 4 us transient from en low, with gear
integration: start-up in the first 3 us, then the cell's own supply ramps in 0.2 us from the
corner's vdd to the nominal 1.8 V (the loads stay at the corner's vdd) and holds there.  The
op's icp must agree with the start-up part's final icp within 0.5 % (the kit's resistor model
has far-off DC solutions that an op can land on; the transient starts from en low, where
every node is defined).

Prints:
  icp_r1_v     10 * I(icp) * R1: the pump current times R1 (nominal 2.85 V), 5 digits
  icp_r1_norm_v  the same with the cell's supply at the nominal 1.8 V (the transient's last
               0.3 us, times the R1 read at the corner): the corner's process and
               temperature alone; its difference from icp_r1_v is the supply's part
  icp_ua, iring_ua, ivco_ua   the three output currents into their loads (op)
  r1_kohm      R1 as read through the filter's ports
  vmid_v       vmid with no load current (op)
  vmid_load_mv largest move of vmid for a load of +-220 uA, against no load
  power_mw     vdd * (current of the bias cell's vdd pin + the current it sinks at ivco,
               which the VCO's diode draws from vdd on its behalf)
  startup_ns   from en's rising 50 % crossing until I(icp) stays within 1 % of its final
               value (the mean of the start-up part's last 0.3 us, which must itself be flat)
  startup_iring_ns  the same for iring (the ring's trim starts 0.5 us after en)
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402

F_AC = 10e6         # Hz: C1 nearly a short, C2 irrelevant to the real part
C1_NOM = 53.75e-12  # F: the filter's C1 (architecture, section 1), used only in a 2.4e-4 correction
ICP_GAIN = 10       # the pump mirrors icp x10 (interface of the pump)
VDD_NOM = 1.8       # V: the nominal supply (specification), for icp_r1_norm_v only
T_EN = 100e-9       # s: en rises here in the transient
T_STOP = 3e-6       # s: end of the start-up part of the transient
T_RAMP = 0.2e-6     # s: then the cell's supply ramps to VDD_NOM
T_END = 4e-6        # s: transient length
T_FINAL = 0.3e-6    # s: the last stretch of the transient that gives the final value
FLAT_TOL = 2e-3     # the final stretch must be flat within 0.2 % (else start-up is unfinished)
SETTLE_TOL = 0.01   # 99 % of icp
OP_AGREE = 0.005    # op and transient-final icp agree within 0.5 %


class BiasError(ValueError):
    """A measurement of this bench can't be made from what it was given."""


def r1_from_conductance(g, f, c1):
    """R1 from the real part G of 1 / (R1 + 1/(j w C1)), taking the root near 1/G.

    G = R1 / (R1^2 + X^2), X = 1/(2 pi f C1), so R1 = (1 + sqrt(1 - 4 G^2 X^2)) / (2 G).
    The other root, X^2 / R1, is the same G read at a frequency where C1 is no short; G alone
    can't tell the two apart, so f must be chosen with X well below R1 (the bench's 10 MHz
    gives X = 296 ohm against 19 kOhm) and a result below 10 X is refused.
    """
    g, f, c1 = float(g), float(f), float(c1)
    if not (np.isfinite(g) and g > 0 and f > 0 and c1 > 0):
        raise BiasError(f"R1 needs a positive conductance, frequency and C1 (G={g}, f={f}, C1={c1})")
    x = 1.0 / (2 * math.pi * f * c1)
    disc = 1.0 - 4.0 * g * g * x * x
    if disc < 0.25:
        # X is not small against R1 here: the frequency is too low to read R1
        raise BiasError(f"C1's reactance ({x:.3g} ohm) is not small against 1/G ({1 / g:.3g} ohm)")
    r = (1.0 + math.sqrt(disc)) / (2.0 * g)
    if r < 10 * x:
        raise BiasError(f"R1 ({r:.3g} ohm) is not large against C1's reactance ({x:.3g} ohm)")
    return r


def rest_conductance(i_vcp_src, i_vctrl_src):
    """Real part of the admittance at vcp with the R3 branch taken away.

    Arguments are ngspice's complex branch currents of the two 0 V-AC-1 sources (i(V) flows
    from + through the source, so the current into vcp is -i(Vvcp)); vctrl's source takes
    R3's current, i(Vvctrl).  The drive is 1 V.
    """
    y = -complex(i_vcp_src) - complex(i_vctrl_src)
    if not (np.isfinite(y.real) and np.isfinite(y.imag)):
        raise BiasError("admittance is not finite")
    return y.real


def settle_time(t, i, t0, final, tol):
    """Time after t0 from which i stays within tol * |final| of final.

    Raises if i is never outside the band after t0 (nothing started: the figure would be
    zero) or if it is outside the band at the last sample (not settled).
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 3:
        raise BiasError("time and current must be 1-D arrays of equal length (3 or more)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))) or np.any(np.diff(t) < 0):
        raise BiasError("waveform holds NaN or inf, or time goes backwards")
    if not (np.isfinite(final) and final != 0 and tol > 0):
        raise BiasError(f"final value {final} or tolerance {tol} unusable")
    after = t >= t0
    if not np.any(after):
        raise BiasError("no samples after the start time")
    out = np.abs(i - final) > tol * abs(final)
    idx = np.nonzero(out & after)[0]
    if idx.size == 0:
        raise BiasError("the current was already within the band at the start: no start-up seen")
    k = idx[-1]
    if k == t.size - 1:
        raise BiasError("the current is outside the band at the end: not settled")
    # interpolate the last exit from the band between samples k and k+1
    band = tol * abs(final)
    a = abs(i[k] - final) - band
    b = abs(i[k + 1] - final) - band
    frac = a / (a - b) if a != b else 0.0
    return t[k] + frac * (t[k + 1] - t[k]) - t0


def final_value(t, i, stretch, flat_tol):
    """Mean of i over the last `stretch` seconds, which must be flat within flat_tol."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.size < 3 or t.shape != i.shape:
        raise BiasError("waveform too short")
    sel = t >= t[-1] - stretch
    if np.count_nonzero(sel) < 3:
        raise BiasError("too few samples in the final stretch")
    m = float(np.mean(i[sel]))
    if m == 0 or not np.isfinite(m):
        raise BiasError("final value is zero or not finite")
    spread = float(np.max(i[sel]) - np.min(i[sel]))
    if spread > flat_tol * abs(m):
        raise BiasError(f"the final stretch moves by {spread / abs(m):.2%}: not settled")
    return m


def before(t, y, t_end):
    """The samples of (t, y) up to t_end, which the waveform must reach."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 3 or not np.all(np.isfinite(t)):
        raise BiasError("waveform missing or garbled")
    if t[-1] < t_end:
        raise BiasError(f"the transient ends at {t[-1]:.3g} s, before {t_end:.3g} s")
    sel = t <= t_end
    if np.count_nonzero(sel) < 3:
        raise BiasError(f"fewer than 3 samples before {t_end:.3g} s")
    return t[sel], y[sel]


def load_shift(v_sink, v_none, v_source):
    """Largest move of vmid from its no-load value, sinking or sourcing (magnitude)."""
    vals = [float(v_sink), float(v_none), float(v_source)]
    if not all(np.isfinite(vals)):
        raise BiasError(f"vmid under load is not finite: {vals}")
    return max(abs(vals[0] - vals[1]), abs(vals[2] - vals[1]))


def edge_time(t, v, level):
    """First rising crossing of level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise BiasError("en's waveform is missing or garbled")
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0]
    if idx.size == 0:
        raise BiasError("en never rises through its 50 % level")
    k = idx[0]
    return t[k] + a[k] / (a[k] - b[k]) * (t[k + 1] - t[k])


def deck(vdd):
    """The bench deck: op, dc of vmid's load, ac for R1, and the start-up transient."""
    return f"""* bias bench
{spice.header()}
* gear, not trap: trap leaves a slowly decaying ringing of ~0.5 % in the currents that the
* 0 V sources read (seen against the devices' own drain currents); no clock runs here
.option method=gear
* supplies: the bias cell's own, and the loads'
Vddb vddb 0 DC {vdd} PWL(0 {vdd} {T_STOP} {vdd} {T_STOP + T_RAMP} {VDD_NOM})
Vddl vddl 0 {vdd}
* en: a PULSE with 100 ps edges through 50 ohm (DC high for op, ac and dc)
Ven enx 0 DC {vdd} PULSE(0 {vdd} {T_EN} 100p 100p 1 2)
Ren enx en 50
Xb vddb 0 en icp iring ivco vmid bias
* loads: the pump's input diode, the divider's input diode, the VCO's reference diode
Vicp icp icpl 0
Xdi icpl icpl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Viring iring iringl 0
Xdr iringl iringl 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vivco ivcol ivco 0
Xdv ivcol ivcol vddl vddl sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the filter, preset low; vcp driven and vctrl held for the reading of R1
Xlpf vddl 0 vcp vctrl pre vmid lpf
Vpre pre 0 0
Vvcp vcp 0 DC 0.9 AC 1
Vvctrl vctrl 0 DC 0.9 AC 0
* a load current on vmid, swept by dc (0 elsewhere)
Iload vmid 0 0
.control
set num_threads=1
op
print i(Vicp) i(Viring) i(Vivco) v(vmid) i(Vddb) v(icp) v(iring) v(ivco)
dc Iload -220u 220u 220u
let vm_sink = v(vmid)[0]
let vm_none = v(vmid)[1]
let vm_source = v(vmid)[2]
print vm_sink vm_none vm_source
ac lin 1 {F_AC} {F_AC}
print real(i(Vvcp)) imag(i(Vvcp)) real(i(Vvctrl)) imag(i(Vvctrl))
tran 1n {T_END}
wrdata startup.txt i(Vicp) v(en) i(Viring)
.endc
.end
"""


def printed(log, names, which=0):
    """Values printed as 'name = value' (the which-th occurrence block), each required."""
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            key = parts[0].strip().lower()
            if key in names:
                found.setdefault(key, []).append(parts[1].strip())
    out = {}
    for n in names:
        vals = found.get(n, [])
        if len(vals) <= which:
            raise BiasError(f"{n} was not printed by ngspice")
        try:
            out[n] = float(vals[which].split()[0])
        except ValueError as exc:
            raise BiasError(f"{n} = {vals[which]!r} is not a number") from exc
    return out


def main():
    name, vdd, temp = spice.corner()
    log, (st,) = spice.run("bias", deck(vdd), outputs=["startup.txt"])

    op = printed(log, ["i(vicp)", "i(viring)", "i(vivco)", "v(vmid)", "i(vddb)"])
    icp = op["i(vicp)"]
    iring = op["i(viring)"]
    ivco = op["i(vivco)"]
    for label, val in (("icp", icp), ("iring", iring), ("ivco", ivco)):
        if not val > 0:
            raise BiasError(f"{label} flows the wrong way or not at all: {val}")
    vmid = op["v(vmid)"]
    power = vdd * (-op["i(vddb)"] + ivco)

    sw = printed(log, ["vm_sink", "vm_none", "vm_source"])
    vmid_load = load_shift(sw["vm_sink"], sw["vm_none"], sw["vm_source"])

    ac = printed(log, ["real(i(vvcp))", "imag(i(vvcp))", "real(i(vvctrl))", "imag(i(vvctrl))"])
    g = rest_conductance(complex(ac["real(i(vvcp))"], ac["imag(i(vvcp))"]),
                         complex(ac["real(i(vvctrl))"], ac["imag(i(vvctrl))"]))
    r1 = r1_from_conductance(g, F_AC, C1_NOM)

    t, i_icp, v_en, i_ring = st[:, 0], st[:, 1], st[:, 3], st[:, 5]
    t_en = edge_time(t, v_en, 0.5 * vdd)

    def start_up(i):
        t_st, i_st = before(t, i, T_STOP)
        final = final_value(t_st, i_st, T_FINAL, FLAT_TOL)
        return final, settle_time(t_st, i_st, t_en, final, SETTLE_TOL)
    final, t_up = start_up(i_icp)
    _, t_up_ring = start_up(i_ring)        # the ring's trim counts from 0.5 us after en
    if t[-1] < T_END * 0.999:
        raise BiasError(f"the transient ends at {t[-1]:.3g} s, before {T_END:.3g} s")
    icp_nom = final_value(t, i_icp, T_FINAL, FLAT_TOL)
    # the operating point must be the one the circuit reaches from en low: the kit's resistor
    # model has far-off DC solutions that an op can land on
    if abs(final - icp) > OP_AGREE * abs(final):
        raise BiasError(f"op icp {icp * 1e6:.4f} uA disagrees with the transient's final "
                        f"{final * 1e6:.4f} uA: the operating point is not the circuit's own")

    print(f"bias bench at {name}: vdd {vdd} V, {temp} C; G = {g:.6g} S, "
          f"transient final icp {final * 1e6:.4f} uA", file=sys.stderr)
    spice.figure("icp_r1_v", ICP_GAIN * icp * r1, fmt="{:.5g}")   # 5 digits: the row is judged near its limits
    spice.figure("icp_r1_norm_v", ICP_GAIN * icp_nom * r1, fmt="{:.5g}")
    spice.figure("icp_ua", icp * 1e6)
    spice.figure("iring_ua", iring * 1e6)
    spice.figure("ivco_ua", ivco * 1e6)
    spice.figure("r1_kohm", r1 / 1e3)
    spice.figure("vmid_v", vmid)
    spice.figure("vmid_load_mv", vmid_load * 1e3)
    spice.figure("power_mw", power * 1e3)
    spice.figure("startup_ns", t_up * 1e9)
    spice.figure("startup_iring_ns", t_up_ring * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, BiasError) as exc:
        print(f"bias bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
