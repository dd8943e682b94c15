"""The output's phase noise by source, and its jitter from 10 kHz to 25 MHz.

Random jitter here is an estimate from `.noise` and sensitivities: the ring's impulse sensitivity
function from charge kicks, the noise currents of its devices at the bias points of the cycle, and
the measured noise and jitter of the other blocks, each carried to the output through the linear loop.
Every PSD is single-sided, in rad^2/Hz of the output's phase. With L(s) the open-loop gain
(model.loop), the VCO-side sources reach the output through 1/(1 + L) and the input-side sources
through N L / (1 + L).

VCO side (free-running ring phase S_vco, then |1/(1 + L)|^2):

    ring, white     S = f_out^2 / f_isf^2 * sum_nodes mean_x(Gamma^2 W(x)) / qmax^2 / (2 pi f)^2
    ring, flicker   S = f_out^2 / f_isf^2 * sum_nodes mean_x(Gamma sqrt(F(x)))^2 / qmax^2 / f / (2 pi f)^2
                    (node noise fitted as W(x) + F(x)/f at each phase x of the cycle)
    bias paths      S = (current_gain f_out / f)^2 * S_rel(f)  for bias, mirror, vi, icomp
    monitor, delta  S_y = ring_per_line^2 * 2 delta_rms^2 f_ref * |g / (z - (1 - g))|^2 * sinc^2(f / f_ref),
                    z = exp(j 2 pi f / f_ref); S = (f_out / f)^2 S_y   (an error held one cycle, DR9)
    monitor, node   S = (current_gain f_out / f)^2 * S_rel(f)
    R1              S = 4 k T R1 |C1 / (C1 + C2 + s R1 C1 C2)|^2 * (Kvco / f)^2

Input side (reference phase S_in, then N^2 |L / (1 + L)|^2):

    reference       S_in = 2 * 10^(reference_dbc_hz / 10)
    PFD, divider, DTC  S_in = 8 pi^2 f_ref sigma^2          (white jitter, once a reference cycle)
    pump            S_in = (S_up + S_dn) * t_on f_ref * (2 pi / Icp)^2   (each source on for t_on a cycle)

The ring's ISF and node noise are taken at f_isf; at f_out the ring keeps its relative frequency
noise. Gated pump noise is taken as its duty times the PSD at the same frequency (flicker folding
across the reference's harmonics is left out), and the loop is continuous-time.
"""

import math

import numpy as np
from scipy.optimize import nnls

from model import loop, spectrum

K_BOLTZMANN = 1.380649e-23
F_LO = 1e4
F_HI = 25e6
VCO_SIDE = ["ring_white", "ring_flicker", "bias", "mirror", "vi", "icomp", "monitor_delta",
            "monitor_node", "r1"]
INPUT_SIDE = ["reference", "pfd", "divider", "dtc", "pump"]
SOURCES = VCO_SIDE + INPUT_SIDE


def grid(f_lo=F_LO, f_hi=F_HI, n=481):
    return np.geomspace(f_lo, f_hi, n)


def loglog(f_table, s_table, f):
    """A table of PSD values interpolated linearly in log f and log S; it must span f."""
    ft = np.asarray(f_table, dtype=float)
    st = np.asarray(s_table, dtype=float)
    if f[0] < ft[0] * (1 - 1e-9) or f[-1] > ft[-1] * (1 + 1e-9):
        raise ValueError(f"a noise table spans {ft[0]:g}..{ft[-1]:g} Hz, not {f[0]:g}..{f[-1]:g}")
    return np.exp(np.interp(np.log(f), np.log(ft), np.log(np.maximum(st, 1e-300))))


def white_flicker(f, s):
    """(W, F) of s = W + F / f, least squares on the relative error, both non-negative."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    keep = s > 0
    if keep.sum() < 2:
        return 0.0, 0.0
    a = np.column_stack([1 / s[keep], 1 / (f[keep] * s[keep])])
    (w, fl), _ = nnls(a, np.ones(keep.sum()))
    return float(w), float(fl)


def ring_phase_rates(params):
    """The ring's phase-rate densities from its devices: (white rad^2/s^2/Hz, flicker coefficient)."""
    ring = params["ring"]
    f_table = ring["node_noise"]["f"]
    white = flicker = 0.0
    for name, node in ring["isf"]["nodes"].items():
        gamma = np.asarray(node["gamma"], dtype=float)
        fits = np.array([white_flicker(f_table, row) for row in ring["node_noise"]["nodes"][name]])
        q2 = node["qmax"] ** 2
        white += np.mean(gamma ** 2 * fits[:, 0]) / q2
        flicker += np.mean(gamma * np.sqrt(fits[:, 1])) ** 2 / q2
    return white, flicker


def vco_sources(params, f_out, kvco, f):
    """Free-running output phase PSD of each VCO-side source at offsets f."""
    ring, monitor = params["ring"], params["monitor"]
    w = 2 * math.pi * f
    white, flicker = ring_phase_rates(params)
    scale = (f_out / ring["f_isf"]) ** 2
    out = {"ring_white": scale * white / w ** 2,
           "ring_flicker": scale * flicker / f / w ** 2}
    cg = ring["current_gain"]
    for name in ["bias", "mirror", "vi", "icomp"]:
        rel = loglog(ring["bias_noise"]["f"], ring["bias_noise"]["sources"][name], f)
        out[name] = (cg * f_out / f) ** 2 * rel
    f_ref, g = params["f_ref"], monitor["gain"]
    z = np.exp(2j * np.pi * f / f_ref)
    servo = np.abs(g / (z - (1 - g))) ** 2 * np.sinc(f / f_ref) ** 2
    s_y = monitor["ring_per_line"] ** 2 * 2 * monitor["delta_rms"] ** 2 * f_ref * servo
    out["monitor_delta"] = (f_out / f) ** 2 * s_y
    rel = loglog(monitor["noise"]["f"], monitor["noise"]["rel"], f)
    out["monitor_node"] = (cg * f_out / f) ** 2 * rel
    filt = params["filter"]
    r1, c1, c2 = filt["r1"], filt["c1"], filt["c2"]
    t_kelvin = params["temp"] + 273.15
    to_vctrl = np.abs(c1 / (c1 + c2 + 1j * w * r1 * c1 * c2)) ** 2
    out["r1"] = 4 * K_BOLTZMANN * t_kelvin * r1 * to_vctrl * (kvco / f) ** 2
    return out


def input_sources(params, icp, f):
    """Input-referred phase PSD (rad^2/Hz at the reference) of each input-side source."""
    f_ref = params["f_ref"]
    flat = np.ones_like(f)
    pump = params["pump"]
    s_i = loglog(pump["noise"]["f"], pump["noise"]["up"], f) + loglog(pump["noise"]["f"], pump["noise"]["dn"], f)
    return {
        "reference": 2 * 10 ** (params["reference_dbc_hz"] / 10) * flat,
        "pfd": 8 * math.pi ** 2 * f_ref * params["pfd"]["jitter_rms"] ** 2 * flat,
        "divider": 8 * math.pi ** 2 * f_ref * params["divider"]["jitter_rms"] ** 2 * flat,
        "dtc": 8 * math.pi ** 2 * f_ref * params["dtc"]["jitter_rms"] ** 2 * flat,
        "pump": s_i * pump["t_on"] * f_ref * (2 * math.pi / icp) ** 2,
    }


def output(params, f_out, icp, kvco, f=None):
    """Output phase PSD of every source at offsets f (default 10 kHz-25 MHz): (f, {source: PSD})."""
    if f is None:
        f = grid()
    filt = params["filter"]
    n = f_out / params["f_ref"]
    g = loop.open_loop(f, icp, kvco, n, filt["r1"], filt["c1"], filt["c2"])
    vco_gain = np.abs(1 / (1 + g)) ** 2
    in_gain = n ** 2 * np.abs(g / (1 + g)) ** 2
    out = {name: s * vco_gain for name, s in vco_sources(params, f_out, kvco, f).items()}
    out.update({name: s * in_gain for name, s in input_sources(params, icp, f).items()})
    return f, out


def jitter(params, f_out, icp, kvco, f_lo=F_LO, f_hi=F_HI):
    """Jitter (s rms) of each source over f_lo..f_hi, and their rss under "total"."""
    f, psd = output(params, f_out, icp, kvco, grid(f_lo, f_hi))
    table = {name: math.sqrt(spectrum.integrate(f, s, f_lo, f_hi)) / (2 * math.pi * f_out)
             for name, s in psd.items()}
    table["total"] = math.sqrt(sum(v ** 2 for v in table.values()))
    return table
