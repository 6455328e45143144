# ==========================================================================================
# noise.py: restrobe phase noise by source, integrated jitter
# ==========================================================================================
"""Each source's phase noise at the output (667 MHz), one-sided S_phi in rad^2/Hz:
  reference   S_ref 5^2 |L / (1 + L)|^2
  pump        S_i (2 pi / I_cp)^2 5^2 |L / (1 + L)|^2     (S_i already scaled by the on-time)
  filter      S_v (K_vco / f)^2 / 3^2 |1 / (1 + L)|^2     (noise voltage at vctrl, pump open)
  VCO         S_vco / 3^2 |1 / (1 + L)|^2
  ring        S_ring f^2 / (f^2 + f_L^2) |1 / (1 + L)|^2  (injection-locked, f_L at the output)
The oscillators' free-running S_phi comes from the impulse sensitivity h(x) (rad per coulomb
into one node, x the phase in the cycle) and the noise currents into the nodes at points of
the cycle: dphi/dt = sum over nodes of h_n(x) i_n. Noise at the offset itself (flicker) is
upconverted by the mean of h sqrt(S) over the cycle; noise about the harmonics (white) by the
rest of <h^2 S>, the whole over (2 pi f)^2."""
import numpy as np

from model.loop import ModelError, N_DIV, N_OUT, _grid

F_OUT = 2.0e9 / 3


def integrated_jitter(f, s_phi, f_lo=1e4, f_hi=5e7, f_carrier=F_OUT):
    """rms jitter (s) of one-sided phase noise s_phi (rad^2/Hz) on f, integrated f_lo..f_hi
    (trapezoids in log frequency, log-log interpolation at the ends)."""
    f = _grid(f)
    s = np.asarray(s_phi, dtype=float)
    if s.shape != f.shape or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ModelError("phase noise must hold one finite, non-negative value a frequency")
    if not (f[0] <= f_lo < f_hi <= f[-1]):
        raise ModelError(f"grid {f[0]:g}..{f[-1]:g} Hz does not cover {f_lo:g}..{f_hi:g} Hz")
    x = np.log(f)
    ls = np.log(np.maximum(s, 1e-300))
    xs = np.concatenate([[np.log(f_lo)], x[(f > f_lo) & (f < f_hi)], [np.log(f_hi)]])
    ss = np.exp(np.interp(xs, x, ls))
    var = np.trapezoid(ss * np.exp(xs), xs)
    return float(np.sqrt(var) / (2 * np.pi * f_carrier))


def dbc(s_phi):
    """L(f) in dBc/Hz from one-sided S_phi (rad^2/Hz): L = S_phi / 2."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2.0)


# ---- a stated crystal-oscillator reference ---------------------------------------------

# 133.33 MHz crystal oscillator, L(f) in dBc/Hz at its own frequency
XO_PROFILE = ((1e2, -100.0), (1e3, -125.0), (1e4, -140.0), (1e5, -150.0), (1e6, -155.0),
              (1e9, -155.0))


def xo_phase_noise(f, profile=XO_PROFILE):
    """One-sided S_phi (rad^2/Hz) of the reference from a piecewise log-linear L(f)."""
    f = _grid(f)
    pf = np.log10([p[0] for p in profile])
    pl = np.array([p[1] for p in profile])
    return 2.0 * 10 ** (np.interp(np.log10(f), pf, pl) / 10)


# ---- transfers to the output --------------------------------------------------------------

def to_output(f, loop_gain, i_cp, k_vco, s_ref=None, s_pump=None, s_filter=None, s_vco=None,
              s_ring=None, f_lock_out=None):
    """{source: S_phi at the output} for the sources given (see the module's text)."""
    f = _grid(f)
    lg = np.asarray(loop_gain, dtype=complex)
    if lg.shape != f.shape:
        raise ModelError("loop gain must hold one value a frequency")
    low = np.abs(lg / (1 + lg)) ** 2
    high = np.abs(1 / (1 + lg)) ** 2
    out = {}
    if s_ref is not None:
        out["reference"] = _checked(s_ref, f) * N_OUT ** 2 * low
    if s_pump is not None:
        out["pump"] = _checked(s_pump, f) * (2 * np.pi / i_cp) ** 2 * N_OUT ** 2 * low
    if s_filter is not None:
        out["filter"] = _checked(s_filter, f) * (k_vco / f) ** 2 / (N_DIV / N_OUT) ** 2 * high
    if s_vco is not None:
        out["vco"] = _checked(s_vco, f) / (N_DIV / N_OUT) ** 2 * high
    if s_ring is not None:
        if f_lock_out is None or not f_lock_out > 0:
            raise ModelError("the ring's noise needs its injection-lock bandwidth")
        out["ring"] = _checked(s_ring, f) * f ** 2 / (f ** 2 + f_lock_out ** 2) * high
    return out


def _checked(s, f):
    s = np.asarray(s, dtype=float)
    if s.shape != f.shape or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ModelError("a noise density must hold one finite, non-negative value a frequency")
    return s


def pump_noise(f, s_on, duty, f_ref=F_OUT / N_OUT):
    """Current noise (A^2/Hz) that a pump with noise s_on while on puts into the filter when
    it is on for a share duty of each reference cycle: noise at the offset itself (flicker)
    is sampled, duty^2; the rest, about the harmonics of f_ref, folds in, duty (1 - duty),
    at the level found at f_ref."""
    f = _grid(f)
    s_on = _checked(s_on, f)
    if not 0 < duty < 1:
        raise ModelError(f"pump duty {duty!r} is not between 0 and 1")
    if not f[0] <= f_ref <= f[-1]:
        raise ModelError("the grid does not reach the reference frequency")
    white = float(np.exp(np.interp(np.log(f_ref), np.log(f), np.log(np.maximum(s_on, 1e-300)))))
    return duty ** 2 * s_on + duty * (1 - duty) * white


# ---- the filter's resistors ------------------------------------------------------------------

K_BOLTZMANN = 1.380649e-23


def resistor_noise(f, filt, temp_c):
    """Thermal noise (V^2/Hz) at vctrl of R1 and of R3 in the filter r1 c1 c2 r3 c3, pump open:
    each resistor's 4kTR as a current source across it (Norton), through the network."""
    f = _grid(f)
    s = 2j * np.pi * f
    r1, c1, c2, r3, c3 = (float(filt[k]) for k in ("r1", "c1", "c2", "r3", "c3"))
    if not all(np.isfinite(v) and v > 0 for v in (r1, c1, c2, r3, c3)):
        raise ModelError("filter values must be positive numbers")
    kt4 = 4 * K_BOLTZMANN * (temp_c + 273.15)
    z_c3 = 1 / (s * c3)
    z_rest = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2)        # at vcp, without the R3 branch
    z_vcp = 1 / (1 / z_rest + 1 / (r3 + z_c3))
    to_vctrl = z_vcp * z_c3 / (r3 + z_c3)                   # current into vcp -> vctrl
    at_vctrl = 1 / (1 / z_c3 + 1 / (r3 + z_rest))            # current into vctrl -> vctrl
    h1 = to_vctrl / (r1 + 1 / (s * c1))
    h3 = (at_vctrl - to_vctrl) / r3
    return {"R1": kt4 * r1 * np.abs(h1) ** 2, "R3": kt4 * r3 * np.abs(h3) ** 2}


# ---- oscillators: impulse sensitivity and noise over the cycle ------------------------------

def kick_phases(edges, kicks, period, q, before, settle):
    """Impulse sensitivity from charge kicks in one transient: (x_k, h_k) with x_k the phase
    (rad, 0 at a rising crossing) at which kick k lands and h_k = dphi / q (rad/C).

    edges: rising crossing times of the oscillator; kicks: their times. Crossings within
    `before` ahead of a kick, and from `settle` after it to the next kick, fit two lines of
    common slope; the jump between them is the kick's time shift (an earlier edge is a
    phase advance)."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.size < 8 or kicks.size < 1 or not (period > 0 and q != 0 and before > period
                                                 and settle > 0):
        raise ModelError("too few edges or kicks, or period, charge or windows out of range")
    xs, hs = [], []
    for k, tk in enumerate(kicks):
        t_next = kicks[k + 1] if k + 1 < kicks.size else edges[-1] + 1e-15
        ahead = edges[(edges > tk - before) & (edges < tk)]
        after = edges[(edges > tk + settle) & (edges < t_next)]
        if ahead.size < 2 or after.size < 2:
            raise ModelError(f"kick {k}: too few edges on a side ({ahead.size}, {after.size})")
        n_b = np.round((ahead - ahead[0]) / period)
        n_a = np.round((after - ahead[0]) / period)
        # crossings = t0 + T n, plus the jump after the kick
        m = np.column_stack([np.ones(ahead.size + after.size),
                             np.concatenate([n_b, n_a]),
                             np.concatenate([np.zeros(ahead.size), np.ones(after.size)])])
        _, t_per, jump = np.linalg.lstsq(m, np.concatenate([ahead, after]), rcond=None)[0]
        xs.append((2 * np.pi * (tk - ahead[-1]) / t_per) % (2 * np.pi))
        hs.append(-2 * np.pi * jump / t_per / q)
    return np.asarray(xs), np.asarray(hs)


def fourier_fit(x, h, order=4):
    """Coefficients (c0, a1, b1, ...) of h(x) = c0 + sum a_n cos nx + b_n sin nx by least
    squares; at least two samples a coefficient."""
    x = np.asarray(x, dtype=float)
    h = np.asarray(h, dtype=float)
    if x.shape != h.shape or x.ndim != 1 or not np.all(np.isfinite(h)):
        raise ModelError("phases and sensitivities must be finite and of one length")
    if x.size < 2 * (2 * order + 1):
        raise ModelError(f"{x.size} kicks for {2 * order + 1} coefficients")
    return np.linalg.lstsq(_basis(x, order), h, rcond=None)[0]


def fourier_eval(coef, x):
    order = (len(coef) - 1) // 2
    return _basis(np.asarray(x, dtype=float), order) @ np.asarray(coef)


def _basis(x, order):
    cols = [np.ones_like(x)]
    for n in range(1, order + 1):
        cols += [np.cos(n * x), np.sin(n * x)]
    return np.column_stack(cols)


def oscillator_noise(f, coef, x_points, s_nodes, shifts, f_osc):
    """Free-running S_phi (rad^2/Hz) from the impulse sensitivity of one node (coef) and the
    noise currents at points x_points of the cycle.

    s_nodes[j][(m, n)]: cross-spectrum (A^2/Hz, on f) of the currents into nodes m and n at
    point j; nodes are named by their keys in shifts, each node's sensitivity being the
    measured node's shifted by shifts[node] rad (h_m(x) = h(x + shift_m)). A pair not given
    is taken as uncorrelated. The noise at offset f reaches the phase through the mean of
    h sqrt(S) over the cycle (noise at f modulated by the cycle), and the noise about the
    harmonics through the rest of <h^2 S>, taken at f_osc."""
    f = _grid(f)
    if len(x_points) != len(s_nodes) or len(x_points) < 4:
        raise ModelError("four or more points of the cycle, each with its noise")
    if not f[0] <= f_osc <= f[-1]:
        raise ModelError(f"the grid does not reach the oscillator's {f_osc:g} Hz")
    k_osc = int(np.argmin(np.abs(np.log(f / f_osc))))
    nodes = list(shifts)
    full = np.zeros_like(f)
    mean_a = {n: np.zeros_like(f) for n in nodes}
    rho = {}
    for x, s in zip(x_points, s_nodes):
        h = {n: float(fourier_eval(coef, np.array([x + d]))[0]) for n, d in shifts.items()}
        for (m, n), smn in s.items():
            if m not in h or n not in h:
                raise ModelError(f"noise of node pair {(m, n)} has no sensitivity")
            smn = np.asarray(smn, dtype=float)
            if smn.shape != f.shape or not np.all(np.isfinite(smn)):
                raise ModelError("a node noise density must hold one value a frequency")
            full = full + (1 if m == n else 2) * h[m] * h[n] * smn
        for n in nodes:
            snn = np.asarray(s.get((n, n), np.zeros_like(f)), dtype=float)
            if np.any(snn < 0):
                raise ModelError("negative noise density")
            mean_a[n] = mean_a[n] + h[n] * np.sqrt(snn)
        for (m, n), smn in s.items():
            if m != n:
                den = np.sqrt(np.asarray(s[(m, m)]) * np.asarray(s[(n, n)]))
                r = np.clip(np.where(den > 0, smn / np.where(den > 0, den, 1), 0), -1, 1)
                rho[(m, n)] = rho.get((m, n), 0) + r
    count = len(x_points)
    full = full / count
    dc = sum((mean_a[n] / count) ** 2 for n in nodes)
    for (m, n), r in rho.items():
        dc = dc + 2 * (r / count) * (mean_a[m] / count) * (mean_a[n] / count)
    total = dc + max(full[k_osc] - dc[k_osc], 0.0)
    if np.any(total < 0):
        raise ModelError("negative phase noise: the node cross-spectra are inconsistent")
    return total / (2 * np.pi * f) ** 2
