# ==========================================================================================
# params.py: restrobe model parameters from block runs
# ==========================================================================================
import numpy as np

from model.loop import ModelError, F_REF, N_DIV

F_TARGET = N_DIV * F_REF        # 2.000 GHz at the VCO
GAIN_SPAN = 100e-12             # pump gain: straight line through the curve within +-100 ps of its zero


# ---- pump: charge per reference cycle against phase --------------------------------------

class PumpCurve:
    """Charge a reference cycle (C; > 0 raises vctrl) against fb - ref (s; > 0 fb late), at
    one or more vcp levels."""

    def __init__(self, dts, vcps, charge):
        self.dts = np.asarray(dts, dtype=float)
        self.vcps = np.atleast_1d(np.asarray(vcps, dtype=float))
        self.q = np.atleast_2d(np.asarray(charge, dtype=float))
        if self.dts.ndim != 1 or self.dts.size < 5 or np.any(np.diff(self.dts) <= 0):
            raise ModelError("pump curve: five or more phase points, increasing")
        if self.q.shape != (self.vcps.size, self.dts.size):
            raise ModelError(f"pump curve: charge has shape {self.q.shape}, "
                             f"{(self.vcps.size, self.dts.size)} expected")
        if not (np.all(np.isfinite(self.q)) and np.all(np.isfinite(self.vcps))):
            raise ModelError("pump curve holds NaN or inf")
        if self.vcps.size > 1 and np.any(np.diff(self.vcps) <= 0):
            raise ModelError("pump curve: vcp levels must increase")
        if np.any(self.q[:, 0] >= 0) or np.any(self.q[:, -1] <= 0):
            raise ModelError("pump curve: early fb must pump down and late fb up at every level")

    def _row(self, vcp):
        if self.vcps.size == 1 or vcp is None:
            if vcp is not None and abs(vcp - self.vcps[0]) > 1e-6:
                raise ModelError(f"pump curve measured at {self.vcps[0]} V only, not {vcp}")
            return self.q[0]
        if not self.vcps[0] <= vcp <= self.vcps[-1]:
            raise ModelError(f"vcp {vcp:.3f} V outside the measured {self.vcps[0]}..{self.vcps[-1]} V")
        return np.array([np.interp(vcp, self.vcps, self.q[:, k]) for k in range(self.dts.size)])

    def charge(self, dt, vcp=None):
        """Charge a cycle at phase dt (linear between the measured points)."""
        if not self.dts[0] - 1e-15 <= dt <= self.dts[-1] + 1e-15:
            raise ModelError(f"phase {dt * 1e12:.1f} ps outside the measured "
                             f"{self.dts[0] * 1e12:.0f}..{self.dts[-1] * 1e12:.0f} ps")
        return float(np.interp(dt, self.dts, self._row(vcp)))

    def zero(self, vcp=None):
        """Phase at which the net charge is zero (the static phase; > 0 fb lags)."""
        q = self._row(vcp)
        k = np.nonzero((q[:-1] < 0) & (q[1:] >= 0))[0]
        if k.size != 1:
            raise ModelError(f"pump curve crosses zero {k.size} times, not once")
        k = k[0]
        return float(self.dts[k] - q[k] * (self.dts[k + 1] - self.dts[k]) / (q[k + 1] - q[k]))

    def gain(self, vcp=None, span=GAIN_SPAN):
        """Slope (C/s, i.e. A) of a straight line through the points within +-span of the
        zero: the small-signal pump current."""
        q = self._row(vcp)
        z = self.zero(vcp)
        m = np.abs(self.dts - z) <= span
        if np.count_nonzero(m) < 2:
            raise ModelError(f"fewer than two pump points within {span * 1e12:.0f} ps of the zero")
        slope = np.polyfit(self.dts[m], q[m], 1)[0]
        if not slope > 0:
            raise ModelError("pump gain is not positive")
        return float(slope)


# ---- oscillator bands -------------------------------------------------------------------------

def covering_bands(ends, target=F_TARGET):
    """Bands whose tuning window covers target: ends = {band: (f at the window's low end,
    f at its high end)}."""
    if not ends:
        raise ModelError("no bands measured")
    out = []
    for band, pair in sorted(ends.items()):
        lo, hi = sorted(float(x) for x in pair)
        if not (np.isfinite(lo) and lo > 0):
            raise ModelError(f"band {band}: frequencies {pair} are not positive numbers")
        if lo <= target <= hi:
            out.append(band)
    return out


def lock_voltage(v, f, target=F_TARGET):
    """vctrl at which f(v) reaches target, linear between the bracketing points."""
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    if v.shape != f.shape or v.size < 2 or np.any(np.diff(v) <= 0) or not np.all(np.isfinite(f)):
        raise ModelError("tuning points: two or more, vctrl increasing, finite")
    d = f - target
    k = np.nonzero(d[:-1] * d[1:] <= 0)[0]
    if k.size == 0:
        raise ModelError(f"target {target / 1e9:.4f} GHz outside {f.min() / 1e9:.4f}.."
                         f"{f.max() / 1e9:.4f} GHz")
    k = k[0]
    return float(v[k] + (target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k]))


def slope(v_pair, f_pair):
    """K_vco (Hz/V) between two measured points."""
    (v0, v1), (f0, f1) = v_pair, f_pair
    if not (np.isfinite(v1 - v0) and abs(v1 - v0) > 1e-4 and np.isfinite(f1 - f0)):
        raise ModelError("K_vco needs two distinct, finite points")
    return float((f1 - f0) / (v1 - v0))


def port_capacitance(charge, dv):
    """Control port's capacitance (F) from the charge of a small step dv into it."""
    if not (np.isfinite(charge) and np.isfinite(dv) and abs(dv) > 1e-4):
        raise ModelError("port capacitance needs a finite charge and a step over 0.1 mV")
    c = charge / dv
    if not 0 < c < 100e-12:
        raise ModelError(f"port capacitance {c * 1e12:.3f} pF is not physical")
    return float(c)


def ring_code_for(codes, freqs, target):
    """Ring code whose free run (linear between the measured codes) is nearest target."""
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if codes.size < 2 or codes.shape != freqs.shape or np.any(np.diff(codes) <= 0):
        raise ModelError("ring free run: two or more codes, increasing")
    if not np.all(np.diff(freqs) > 0):
        raise ModelError("ring free run must rise with the code")
    grid = np.arange(int(codes[0]), int(codes[-1]) + 1)
    return int(grid[np.argmin(np.abs(np.interp(grid, codes, freqs) - target))])
