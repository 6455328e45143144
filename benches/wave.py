"""Waveform measurements shared by the benches: edges, frequency, duty, phase.

Every function takes sampled (t, v) arrays as ngspice writes them (non-uniform time
steps) and interpolates linearly between samples.  Too few edges, or a signal that
never crosses its level, raises MeasureError: no figure is made up.
"""
import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement needs."""


def checked(t, v):
    """t and v as float arrays: 1-D, of one length (3 or more), finite, time not decreasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("time and value must be 1-D arrays of equal length (3 or more)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level going up (edge='rise') or down ('fall')."""
    t, v = checked(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if edge == "rise" else np.nonzero((a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def mid(v):
    """Half way between the waveform's extremes: the level that a clock's edges are read at."""
    v = np.asarray(v, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("empty waveform, or one holding NaN")
    return 0.5 * (v.max() + v.min())


def period(t, v, level=None, t_from=0.0, min_edges=4):
    """Mean period from rising edges after t_from (first to last edge over their count)."""
    level = mid(v) if level is None else level
    e = crossings(t, v, level, "rise")
    e = e[e >= t_from]
    if e.size < min_edges:
        raise MeasureError(f"{e.size} rising edges after {t_from:g} s; {min_edges} needed")
    return (e[-1] - e[0]) / (e.size - 1)


def frequency(t, v, level=None, t_from=0.0, min_edges=4):
    return 1.0 / period(t, v, level, t_from, min_edges)


def duty(t, v, level=None, t_from=0.0, min_edges=4):
    """Mean share of each period that v spends above level (0..1)."""
    level = mid(v) if level is None else level
    r = crossings(t, v, level, "rise")
    f = crossings(t, v, level, "fall")
    r = r[r >= t_from]
    if r.size < min_edges:
        raise MeasureError(f"{r.size} rising edges after {t_from:g} s; {min_edges} needed")
    highs = []
    for r0, r1 in zip(r[:-1], r[1:]):
        fall = f[(f > r0) & (f < r1)]
        if fall.size != 1:
            raise MeasureError("not one falling edge between two rising edges")
        highs.append((fall[0] - r0) / (r1 - r0))
    return float(np.mean(highs))


def phase_deg(t, ref, sig, level_ref=None, level_sig=None, t_from=0.0, min_edges=4):
    """Mean delay of sig's rising edges after ref's, in degrees of ref's period (0..360).

    A sig that lags ref by a quarter period reads 90; one that leads by a quarter, 270.
    """
    level_ref = mid(ref) if level_ref is None else level_ref
    level_sig = mid(sig) if level_sig is None else level_sig
    er = crossings(t, ref, level_ref, "rise")
    es = crossings(t, sig, level_sig, "rise")
    er = er[er >= t_from]
    if er.size < min_edges:
        raise MeasureError(f"{er.size} reference edges after {t_from:g} s; {min_edges} needed")
    T = (er[-1] - er[0]) / (er.size - 1)
    phases = []
    for r0 in er[:-1]:
        later = es[es >= r0]
        if later.size == 0:
            break
        phases.append((later[0] - r0) / T)
    if len(phases) < min_edges - 1:
        raise MeasureError("too few signal edges after the reference's")
    ph = np.asarray(phases)
    # average on the circle, so that edges either side of 0/360 don't average to 180
    ang = np.angle(np.mean(np.exp(2j * np.pi * ph)))
    return float(np.degrees(ang) % 360.0)


def worst(values, key=abs):
    """The value whose key is largest (the worst of several), whatever their order."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=key)
