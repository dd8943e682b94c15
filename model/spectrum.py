"""Measurements on the model's output phase: PSD integrals, in-band rms and the largest spur.

A phase is in radians of the output. Spurs follow the small-angle convention: a phase
phi(t) = phi_p sin(2 pi f t) puts a sideband of phi_p / 2 on each side of the carrier, so

    spur = 20 log10(phi_p / 2)  dBc

`spur` finds it with a flat-top window (its scalloping loss is below 0.02 dB, so a tone between two
bins reads as one on a bin); the resolution is f_s / n, and a tone must lie at least EXCLUDE bins from
DC to count, since the reference's harmonics all fold onto DC in a record taken once a reference
cycle. `band_rms` integrates a Hann-windowed periodogram of the same record over a band.
"""

import math

import numpy as np
from scipy.signal import windows

EXCLUDE = 6


def _record(phase):
    x = np.asarray(phase, dtype=float)
    if x.ndim != 1 or len(x) < 64:
        raise ValueError("a phase record needs at least 64 samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("the phase record is not finite")
    k = np.arange(len(x))
    return x - np.polyval(np.polyfit(k, x, 1), k)


def integrate(f, psd, f_lo, f_hi):
    """Integral of a single-sided PSD over f_lo..f_hi (trapezoids in f on the grid, ends interpolated)."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.shape != psd.shape or f.ndim != 1 or len(f) < 2:
        raise ValueError("f and psd must be equal vectors")
    if not (np.all(np.isfinite(psd)) and np.all(np.diff(f) > 0)):
        raise ValueError("the PSD is not finite or f is not increasing")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise ValueError(f"the grid {f[0]:g}..{f[-1]:g} Hz does not span {f_lo:g}..{f_hi:g} Hz")
    inside = (f > f_lo) & (f < f_hi)
    ends = np.interp([f_lo, f_hi], f, psd)
    fx = np.concatenate([[f_lo], f[inside], [f_hi]])
    sx = np.concatenate([[ends[0]], psd[inside], [ends[1]]])
    return float(np.trapezoid(sx, fx))


def spur(phase, f_s, exclude=EXCLUDE):
    """Largest tone of a phase record sampled at f_s: (dBc, its frequency, the resolution)."""
    x = _record(phase)
    n = len(x)
    w = windows.flattop(n, sym=False)
    spectrum = np.abs(np.fft.rfft(x * w)) * 2 / np.sum(w)
    spectrum[:exclude + 1] = 0.0
    k = int(np.argmax(spectrum))
    peak = spectrum[k]
    if k == n // 2 and n % 2 == 0:
        peak /= 2
    dbc = 20 * math.log10(peak / 2) if peak > 0 else -math.inf
    return dbc, k * f_s / n, f_s / n


def band_rms(phase, f_s, f_lo, f_hi):
    """RMS (same unit as the record) of its content between f_lo and f_hi, from a Hann periodogram."""
    x = _record(phase)
    n = len(x)
    w = windows.hann(n, sym=False)
    power = np.abs(np.fft.rfft(x * w)) ** 2 / (n * np.sum(w ** 2))
    power[1:] *= 2
    if n % 2 == 0:
        power[-1] /= 2
    f = np.arange(len(power)) * f_s / n
    inside = (f >= f_lo) & (f <= f_hi)
    return math.sqrt(float(np.sum(power[inside])))
