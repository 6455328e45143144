# ==========================================================================================
# loop.py: restrobe phase-domain loop, gain and step response
# ==========================================================================================
"""Open loop L(s) = I_cp Z(s) K_vco / (N s), with K_vco in Hz/V and Z(s) the transimpedance
from the pump's output current to vctrl. Reference phase reaches the output (f_ref x 5)
through 5 L / (1 + L); the VCO's and the divider's own phase through 1 / (1 + L)."""
import numpy as np
from scipy.linalg import expm

F_REF = 2.0e9 / 15          # 133.33 MHz
T_REF = 1.0 / F_REF
N_DIV = 15                  # VCO cycles per reference cycle
N_OUT = 5                   # output (667 MHz) cycles per reference cycle


class ModelError(ValueError):
    """The model's inputs are missing, garbled or out of their physical range."""


def _positive(name, value):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return value


def _grid(f):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 3 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("frequency grid must be a 1-D array of 3 or more positive numbers")
    if np.any(np.diff(f) <= 0):
        raise ModelError("frequency grid must increase")
    return f


# ---- loop filter --------------------------------------------------------------------------

def filter_z(f, r1, c1, c2, r3, c3):
    """Z(s) = vctrl / I_cp of the third-order filter: R1 + 1/sC1 beside C2 at vcp, then R3
    into C3 (C3 holds the varactors' control port)."""
    f = _grid(f)
    r1, c1, c2, r3, c3 = (_positive(n, v) for n, v in
                          (("R1", r1), ("C1", c1), ("C2", c2), ("R3", r3), ("C3", c3)))
    s = 2j * np.pi * f
    y_vcp = 1.0 / (r1 + 1.0 / (s * c1)) + s * c2 + 1.0 / (r3 + 1.0 / (s * c3))
    return (1.0 / y_vcp) * (1.0 / (1.0 + s * r3 * c3))


def measured_z(f, z):
    """Z from an AC run, checked: complex, finite, one value a frequency."""
    f = _grid(f)
    z = np.asarray(z, dtype=complex)
    if z.shape != f.shape or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise ModelError("filter impedance must be finite, non-zero and one value a frequency")
    return f, z


def filter_z_vcp(f, r1, c1, c2, r3, c3):
    """The same filter's impedance at vcp."""
    s = 2j * np.pi * _grid(f)
    return 1.0 / (1.0 / (r1 + 1.0 / (s * c1)) + s * c2 + 1.0 / (r3 + 1.0 / (s * c3)))


def fit_filter(f, z, z_vcp, f_max=1e9):
    """R1, C1, C2, R3, C3 whose filter best matches the measured Z (to vctrl) and Z at vcp
    (log magnitude and phase) up to f_max: the state-space form that the step response
    needs. Z alone fixes only four of the five."""
    from scipy.optimize import least_squares
    f, z = measured_z(f, z)
    _, z_vcp = measured_z(f, z_vcp)
    keep = f <= f_max
    if np.count_nonzero(keep) < 10:
        raise ModelError("fewer than ten points of Z below f_max")
    f, z, z_vcp = f[keep], z[keep], z_vcp[keep]
    x0 = np.log([17e3, 60e-12, 0.3e-12, 2e3, 2e-12])

    def resid(x):
        d = np.concatenate([np.log(filter_z(f, *np.exp(x)) / z),
                            np.log(filter_z_vcp(f, *np.exp(x)) / z_vcp)])
        return np.concatenate([d.real, d.imag])

    sol = least_squares(resid, x0, bounds=(x0 - np.log(30), x0 + np.log(30)), xtol=1e-12,
                        ftol=1e-12, max_nfev=4000)
    if not sol.success or np.max(np.abs(resid(sol.x))) > 0.05:
        raise ModelError(f"no third-order filter fits the measured Z within 5 % "
                         f"(worst {np.max(np.abs(resid(sol.x))):.3f})")
    return dict(zip(("r1", "c1", "c2", "r3", "c3"), np.exp(sol.x)))


# ---- open and closed loop -----------------------------------------------------------------

def open_loop(f, z, i_cp, k_vco, n=N_DIV):
    """L(j 2 pi f) = I_cp Z K_vco / (N s); I_cp in A (charge a second per second of phase
    error), K_vco in Hz/V."""
    f = _grid(f)
    z = np.asarray(z, dtype=complex)
    if z.shape != f.shape:
        raise ModelError("Z must hold one value a frequency")
    i_cp, k_vco = _positive("I_cp", i_cp), _positive("K_vco", k_vco)
    s = 2j * np.pi * f
    return i_cp * z * k_vco / (n * s)


def closed_loop(loop_gain):
    """Reference to output phase, normalised to 1 at DC: L / (1 + L)."""
    return loop_gain / (1.0 + loop_gain)


def error_transfer(loop_gain):
    """VCO, filter-voltage and divider phase to output: 1 / (1 + L)."""
    return 1.0 / (1.0 + loop_gain)


def bandwidth(f, h):
    """-3 dB frequency of |h| (the first fall below 1/sqrt(2) of its low-frequency value),
    interpolated in log frequency."""
    f = _grid(f)
    mag = np.abs(np.asarray(h, dtype=complex))
    if mag.shape != f.shape or not np.all(np.isfinite(mag)):
        raise ModelError("transfer must hold one finite value a frequency")
    target = mag[0] / np.sqrt(2.0)
    below = np.nonzero(mag < target)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the transfer does not fall through -3 dB inside the grid")
    k = below[0]
    a, b = 20 * np.log10(mag[k - 1] / target), 20 * np.log10(mag[k] / target)
    x0, x1 = np.log10(f[k - 1]), np.log10(f[k])
    return float(10 ** (x0 + a / (a - b) * (x1 - x0)))


def peaking_db(h):
    """Peak of |h| above its low-frequency value, dB (0 when it never rises)."""
    mag = np.abs(np.asarray(h, dtype=complex))
    if mag.size < 3 or not np.all(np.isfinite(mag)) or mag[0] <= 0:
        raise ModelError("transfer must hold finite values, the first non-zero")
    return float(max(0.0, 20 * np.log10(mag.max() / mag[0])))


def response(f, z, i_cp, k_vco):
    """(bandwidth Hz, peaking dB) of reference phase to output phase."""
    h = closed_loop(open_loop(f, z, i_cp, k_vco))
    return bandwidth(f, h), peaking_db(h)


def worst_over(points, f, z_of):
    """Bandwidth and peaking at each lock point, and the worst of each: the lowest and the
    highest bandwidth, the highest peaking. points: dicts with 'i_cp' and 'k_vco';
    z_of(point) gives its Z on f."""
    rows = []
    for p in points:
        bw, pk = response(f, z_of(p), p["i_cp"], p["k_vco"])
        rows.append({**p, "bw": bw, "peaking": pk})
    if not rows:
        raise ModelError("no lock points")
    return (rows, min(r["bw"] for r in rows), max(r["bw"] for r in rows),
            max(r["peaking"] for r in rows))


def bandwidth_figure(bw_low, bw_high, lo=1.5e6, hi=4e6):
    """The one bandwidth figure for a row bounded on both sides: the extreme that lies
    further outside (or nearer the edge of) the window lo..hi, in log measure."""
    m_low = np.log(bw_low / lo)
    m_high = np.log(hi / bw_high)
    return bw_low if m_low <= m_high else bw_high


# ---- step response (per reference cycle, with the pump's measured charge curve) -----------

def step_response(filt, charge, k_vco, e0, dv0, n_cycles, f_ref=F_REF, n=N_DIV):
    """Phase error fb - ref (s) at each reference edge after a phase step e0 (fb late > 0),
    with the filter's capacitors starting dv0 above the lock value.

    filt: r1 c1 c2 r3 c3 (C3 with the control port); charge(e) -> C a cycle from the pump's
    measured curve (positive raises vctrl). The charge flows as a constant current over the
    |e| between the edges. K_vco in Hz/V; the VCO's frequency is n f_ref at the lock value."""
    k_vco = float(k_vco)
    if not np.isfinite(k_vco) or k_vco == 0:
        raise ModelError("K_vco must be a non-zero number")
    if n_cycles < 2:
        raise ModelError("at least two cycles")
    r1, c1, c2, r3, c3 = (_positive(k, filt[k]) for k in ("r1", "c1", "c2", "r3", "c3"))
    t_ref = 1.0 / f_ref
    # states: v_C1, v_vcp, v_vctrl (about the lock value), advance d (s of fb time)
    a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0, 0],
                  [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2), 0],
                  [0, 1 / (r3 * c3), -1 / (r3 * c3), 0],
                  [0, 0, k_vco / (n * f_ref), 0]])
    b = np.array([0, 1 / c2, 0, 0])

    def advance(x, u, dt):
        if dt <= 0:
            return x
        m = np.zeros((5, 5))
        m[:4, :4] = a
        m[:4, 4] = b * u
        e = expm(m * dt)
        return e[:4, :4] @ x + e[:4, 4]

    x = np.array([dv0, dv0, dv0, 0.0])
    t = 0.0
    errors = []
    for k in range(n_cycles):
        t_r = k * t_ref
        # fb edge: nominal place, less the advance accumulated by then (two passes)
        t_f = t_r + e0 - x[3]
        x_try = advance(x, 0.0, min(t_r, t_f) - t)
        t_f = t_r + e0 - x_try[3]
        e = t_f - t_r
        errors.append(e)
        q = float(charge(e))
        start, stop = min(t_r, t_f), max(t_r, t_f)
        x = advance(x, 0.0, start - t)
        if stop - start > 1e-15:
            x = advance(x, q / (stop - start), stop - start)
        else:
            x = x + b * q
        t = stop
    return np.asarray(errors)


def settle_cycle(err, hold):
    """First cycle from which |err| <= hold to the trace's end (design review R25); the
    trace's length when its last cycle lies outside."""
    e = np.asarray(err, dtype=float)
    if e.ndim != 1 or e.size < 1 or not np.all(np.isfinite(e)):
        raise ModelError("phase-error trace must be 1-D, finite and not empty")
    hold = _positive("hold", hold)
    out = np.nonzero(np.abs(e) > hold)[0]
    return int(out[-1] + 1) if out.size else 0


AGREE_GAIN = (0.25, 4.0)     # the loop-gain factor k searched
AGREE_DV = 0.05              # and C1's start offset, V either way


def _trace(m, k):
    m = np.asarray(m, dtype=float)
    if m.ndim != 1 or m.size < k or not np.all(np.isfinite(m)):
        raise ModelError(f"the model's trace must be finite with {k} or more cycles")
    return m[:k]


def agreement_pct(model_of, run_err, step, n_cycles=None):
    """The model's loop-gain error against a run (design review R28), in %.

    model_of(k, dv0) -> the model's phase-error trace (s, one value a reference cycle) with
    its loop gain (I_cp K_vco) scaled by k and C1 starting dv0 (V) above the lock value.
    k and dv0 are fitted by least squares to the run's trace over its first n_cycles (all it
    holds when None); the figure is 100 (max(k, 1/k) - 1): a model whose loop gain is x 0.8
    or x 1.25 the run's reads 25 %. Returns (figure, k, dv0, rms of the fit's residual as %
    of the run's own rms)."""
    from scipy.optimize import least_squares
    r = np.asarray(run_err, dtype=float)
    if r.ndim != 1 or r.size < 10:
        raise ModelError("the run's phase-error trace must be 1-D with ten or more cycles")
    if not np.all(np.isfinite(r)):
        raise ModelError("the run's phase-error trace holds NaN or inf")
    step = float(step)
    if not np.isfinite(step) or step == 0:
        raise ModelError("step must be a non-zero number")
    k = r.size if n_cycles is None else int(n_cycles)
    if k < 10 or k > r.size:
        raise ModelError(f"{k} cycles asked; the run holds {r.size} (ten or more needed)")
    r = r[:k]
    rms_run = float(np.sqrt(np.mean(r ** 2)))
    if not rms_run > 0:
        raise ModelError("the run's trace is all zero: nothing to compare")
    if np.max(np.abs(r)) > 20 * abs(step):
        raise ModelError(f"the run's error reaches {np.max(np.abs(r)):.3g} s against a "
                         f"{step:.3g} s step: not a step response")

    def resid(x):
        return (_trace(model_of(float(np.exp(x[0])), float(x[1]) * 1e-3), k) - r) / abs(step)

    lo = [np.log(AGREE_GAIN[0]), -AGREE_DV * 1e3]
    hi = [np.log(AGREE_GAIN[1]), AGREE_DV * 1e3]
    best = None
    for x0 in ((0.0, 0.0), (np.log(0.7), 0.0), (np.log(1.4), 0.0)):
        sol = least_squares(resid, x0, bounds=(lo, hi), xtol=1e-10, ftol=1e-12,
                            diff_step=1e-4, max_nfev=400)
        if best is None or sol.cost < best.cost:
            best = sol
    gain = float(np.exp(best.x[0]))
    if not (AGREE_GAIN[0] * 1.01 < gain < AGREE_GAIN[1] / 1.01):
        raise ModelError(f"no loop gain within x {AGREE_GAIN[0]}..{AGREE_GAIN[1]} fits the run "
                         f"(best x {gain:.3f})")
    res = float(np.sqrt(np.mean((resid(best.x) * abs(step)) ** 2)) / rms_run * 100.0)
    return 100.0 * (max(gain, 1.0 / gain) - 1.0), gain, float(best.x[1]) * 1e-3, res
