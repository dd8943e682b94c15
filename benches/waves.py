"""Measurements on sampled waveforms, shared by the benches.

Every function takes time (or sweep) samples in rising order. ngspice prints a breakpoint's time
more than once (its tiny steps there round alike under wrdata's ten digits): of samples at one
instant the last is kept. Time that runs back, a sample that is not finite, unequal lengths or too
few samples raise WaveError, which is both a SpiceError (a bench exits non-zero) and a ValueError.

Crossings are linear between samples, and a sample exactly at the level counts as above it: a
rising crossing goes from below the level to at or above it, a falling one from at or above to
below. So rises and falls alternate, and a wave that only touches the level from below gives a
rise and a fall at the same instant.
"""

import math

import numpy as np

from spicerun import SpiceError


class WaveError(SpiceError, ValueError):
    pass


def _check(ok, message):
    if not ok:
        raise WaveError(message)


def samples(t, v, least=2, name="wave"):
    """(t, v) as float arrays with repeated instants reduced to their last sample."""
    try:
        t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise WaveError(f"{name}: samples that are not numbers") from None
    _check(t.ndim == 1 and t.shape == v.shape, f"{name}: time and value must be 1-d arrays of one length")
    _check(t.size >= least, f"{name}: {t.size} samples, at least {least} needed")
    _check(bool(np.all(np.isfinite(t)) and np.all(np.isfinite(v))), f"{name}: a sample is not finite")
    _check(bool(np.all(np.diff(t) >= 0)), f"{name}: time runs back")
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    _check(t.size >= least, f"{name}: {t.size} distinct instants, at least {least} needed")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, upwards (rising) or downwards, linear between samples."""
    _check(isinstance(level, (int, float, np.floating)) and math.isfinite(level), f"crossings: bad level {level!r}")
    t, v = samples(t, v, name="crossings")
    high = v >= level
    k = np.nonzero(~high[:-1] & high[1:] if rising else high[:-1] & ~high[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def crossing_slopes(t, v, level, rising=True):
    """(times, slopes in v per unit t) of the crossings that `crossings` finds, each slope that of the
    sample pair holding its crossing."""
    _check(isinstance(level, (int, float, np.floating)) and math.isfinite(level), f"crossings: bad level {level!r}")
    t, v = samples(t, v, name="crossings")
    high = v >= level
    k = np.nonzero(~high[:-1] & high[1:] if rising else high[:-1] & ~high[1:])[0]
    slopes = (v[k + 1] - v[k]) / (t[k + 1] - t[k])
    return t[k] + (level - v[k]) / slopes, slopes


def rises(t, v, level):
    return crossings(t, v, level, True)


def falls(t, v, level):
    return crossings(t, v, level, False)


def edges(times, least=2, name="edges"):
    """Edge times as a float array, strictly rising, finite and at least `least` of them."""
    try:
        e = np.asarray(times, dtype=float)
    except (TypeError, ValueError):
        raise WaveError(f"{name}: edge times that are not numbers") from None
    _check(e.ndim == 1, f"{name}: edge times must be a 1-d list")
    _check(e.size >= least, f"{name}: {e.size} edges, at least {least} needed")
    _check(bool(np.all(np.isfinite(e))), f"{name}: an edge time is not finite")
    _check(bool(np.all(np.diff(e) > 0)), f"{name}: edge times not strictly rising")
    return e


def periods(times):
    """Periods between successive edges."""
    return np.diff(edges(times, 2, "periods"))


def frequency(times):
    """Mean frequency over the whole periods from the first edge to the last."""
    e = edges(times, 2, "frequency")
    return (e.size - 1) / (e[-1] - e[0])


# wrdata prints ten digits: a window may end a few parts in 1e10 beyond the last sample
END_TOL = 1e-9


def charge(t, i, start, stop):
    """Integral of i over [start, stop], trapezoids, i interpolated at the window's ends; the window
    must lie inside the samples (to END_TOL of their ends)."""
    t, i = samples(t, i, name="charge")
    _check(all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in (start, stop)),
           f"charge: bad window {start!r}-{stop!r}")
    _check(start < stop, f"charge: window {start:.6g}-{stop:.6g} s is empty or reversed")
    tol = END_TOL * max(abs(t[0]), abs(t[-1]))
    _check(t[0] - tol <= start and stop <= t[-1] + tol,
           f"charge: window {start:.6g}-{stop:.6g} s outside the samples {t[0]:.6g}-{t[-1]:.6g} s")
    start, stop = max(start, t[0]), min(stop, t[-1])
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    y = np.interp(grid, t, i)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(grid)))


def mean_power(t, i_supply, vdd, start, stop):
    """Mean power that a supply source delivers over [start, stop], from ngspice's branch current
    (negative while the source delivers). A supply that delivers none raises: a wrong sign or no
    load."""
    _check(isinstance(vdd, (int, float, np.floating)) and math.isfinite(vdd) and vdd > 0, f"mean_power: bad vdd {vdd!r}")
    power = -vdd * charge(t, i_supply, start, stop) / (stop - start)
    _check(power > 0, f"mean_power: the supply delivers {power * 1e3:.4g} mW: wrong sign or no load")
    return power


def values(items, name="values"):
    """A list of finite numbers as a float array; empty or not finite raises."""
    try:
        x = np.asarray(items, dtype=float).ravel()
    except (TypeError, ValueError):
        raise WaveError(f"{name}: not numbers") from None
    _check(x.size > 0, f"{name}: no values")
    _check(bool(np.all(np.isfinite(x))), f"{name}: a value is not finite")
    return x


def worst(items):
    """The value of largest magnitude, with its sign; of two of equal magnitude, the positive."""
    x = values(items, "worst")
    top = np.max(np.abs(x))
    return float(top if np.any(x == top) else -top)


def extremes(items):
    """(least, greatest) of the values."""
    x = values(items, "extremes")
    return float(x.min()), float(x.max())


def greatest(mapping):
    """(key, value) of the largest value of a dict; of equal values, the first key in sorted order."""
    _check(isinstance(mapping, dict) and len(mapping) > 0, "greatest: no values")
    values(list(mapping.values()), "greatest")
    top = max(mapping.values())
    key = min((k for k, v in mapping.items() if v == top), key=repr)
    return key, mapping[key]
