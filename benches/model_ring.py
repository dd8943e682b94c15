#!/usr/bin/env python3
"""The ring and monitor parts of the model's parameters, measured at one corner."""

import argparse
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import waves  # noqa: E402
import blocks as shared  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
REF_DELAY = 1e-9
REF_EDGE = 50e-12
# REF's fall 0.3 ps off the round 10 ns: there ngspice met two breakpoints 1e-23 s apart (ss_hot, 20 ps
# ceiling) and stopped with its time step too small
REF_SKEW = 0.3e-12
DUTIES = (0.45, 0.55)
TARGETS = (0.80e9, 0.90e9, 1.00e9)
COARSE = (0, 31, 63)
WORKERS = max(1, int(os.environ.get("KANTO_JOBS", "2") or 2))   # ngspice runs at once
START = 6e-9                   # the ring's start from its kick
WAIT_BAND = 7e-9               # after a band step
WINDOW = 2 * T_REF             # two REF cycles: a servo that alternates drops out
COARSE_WINDOW = T_REF
BIT_EDGE = 0.3e-9
TMAX = "20p"                   # 50 steps a cycle at 1 GHz
TMAX_RETRY = "13p"
STOP_AFTER = 3.0004e-9          # off a round ns: ngspice stopped at a round 90 ns with its time step too small
RIPPLE_BINS = 16
RIPPLE_FROM = 80e-9            # the off bank plates settle over the first tens of ns

# charge kicks
KICKS = 20
SPACING = 6                    # ring periods between kicks
LEAD = 2                       # edges before the next kick that read the settled shift
KICK_Q = 3e-15
KICK_WIDTH = 10e-12
ISF_TMAX = "6p"
ISF_RELTOL = "1e-4"

# noise and servo
FMIN, FMAX, PPD = 1e3, 100e6, 5
SERVO_RUN = 0.4e-6
RUN_ON = 3                     # unsettled servo runs go on from their state at most this often
READ_AT = 4e-9                 # VH is read this long after each REF rise, the sample switch open
GAIN_FLOOR = 0.05              # steps under this share of the largest are left out of the gain fit
K_BOLTZMANN = 1.380649e-23

NODES = ("n1", "n2", "n3")
NODE_SHIFT = {"n1": 0.0, "n2": 2 / 3, "n3": 1 / 3}   # each node lags n1 by a stage and an inversion

# the ring's devices by path (instance names in cells/ring.spice); the monitor's devices are its ICOMP sink's
RING_PATHS = {
    "mirror": ("xmib", "xrf", "xcf", "xmibc", "xmp1", "xmp1c", "xmpd", "xmps", "xmns", "xmns2", "xmpt"),
    "vi": ("xmt1", "xmt2", "xm1", "xm2", "xrd", "xdpa", "xdpb", "xryp", "xmxn", "xmxp", "xmxt", "xn1a", "xn1b",
           "xmfa", "xmfb", "xdna", "xdnb", "xry", "xmt", "xma", "xmbb", "xmq", "xmqc"),
    "icomp": ("xmc", "xmb"),
}
NEGLIGIBLE = 1e-4              # an unlisted device may carry this share of the total power at most


class Fault(spicerun.SpiceError):
    pass


def check(ok, message):
    if not ok:
        raise Fault(message)


def finite(values, name, least=1):
    try:
        x = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise Fault(f"{name}: not numbers") from None
    check(x.size >= least, f"{name}: {x.size} values, {least} needed")
    check(bool(np.all(np.isfinite(x))), f"{name}: a value is not finite")
    return x


# measurement functions (no simulation)

def phase_at(edges, times):
    """The ring's phase in cycles at `times`, linear in time between its rising edges."""
    e = waves.edges(edges, 2, "phase_at")
    t = finite(times, "phase_at times")
    check(bool(np.all(t >= e[0]) and np.all(t <= e[-1])), "phase_at: a time lies outside the edges")
    return np.interp(t, e, np.arange(e.size, dtype=float))


def window_frequency(edges, start, span):
    """Mean frequency over [start, start + span], from the phase at its ends."""
    check(span > 0, f"window_frequency: bad span {span!r}")
    a, b = phase_at(edges, [start, start + span])
    return float((b - a) / span)


def cycle_frequencies(edges, ref_rises):
    """The ring's mean frequency in each reference cycle (one REF rise to the next)."""
    r = waves.edges(ref_rises, 2, "cycle_frequencies")
    phase = phase_at(edges, r)
    return np.diff(phase) / np.diff(r)


def ripple(freqs, least=8):
    """(peak-to-peak over mean, period in cycles, drift a cycle) of per-cycle frequencies, less their
    straight-line drift (the bias filters still settle from the operating point): period 2 when the
    part that alternates from cycle to cycle is more than twice the rest (rms)."""
    f = finite(freqs, "ripple", least)
    check(bool(np.all(f > 0)), "ripple: a frequency is not positive")
    k = np.arange(f.size, dtype=float)
    sign = (-1.0) ** k
    basis = np.stack([np.ones_like(k), k - k.mean(), sign], axis=1)
    coef = np.linalg.lstsq(basis, f / f.mean(), rcond=None)[0]
    slope, a = coef[1], coef[2]
    rest = f / f.mean() - basis @ coef
    d = a * sign + rest
    period = 2 if abs(a) > 2 * float(np.sqrt(np.mean(rest ** 2))) and abs(a) > 1e-9 else 1
    return float(np.ptp(d)), period, float(slope)


def synchronous_ripple(edges, ref_rises, bins=RIPPLE_BINS, least=8):
    """Peak to peak, over the mean, of the ring's frequency period by period folded on REF's cycle
    (`bins` phases, less the straight-line drift): the FM at REF that the servo's once-a-cycle
    activity leaves on the ring."""
    e = waves.edges(edges, 4, "synchronous_ripple")
    r = waves.edges(ref_rises, least + 1, "synchronous_ripple REF")
    mid, f = (e[1:] + e[:-1]) / 2, 1 / np.diff(e)
    inside = (mid > r[0]) & (mid < r[-1])
    mid, f = mid[inside], f[inside]
    basis = np.stack([np.ones_like(mid), mid - mid.mean()], axis=1)
    rest = f - basis @ np.linalg.lstsq(basis, f, rcond=None)[0]
    k = np.searchsorted(r, mid, side="right") - 1
    where = np.minimum((bins * (mid - r[k]) / (r[k + 1] - r[k])).astype(int), bins - 1)
    counts = np.bincount(where, minlength=bins)
    check(bool(np.all(counts >= 3)), f"synchronous_ripple: a phase of REF's cycle holds {counts.min()} periods")
    pattern = np.bincount(where, weights=rest, minlength=bins) / counts
    return float(np.ptp(pattern) / f.mean())


def kick_phases(free_edges, kick_times, width=KICK_WIDTH):
    """Phase in [0, 1) of each kick's centre, from the kick-free run's rising edges around it."""
    e = waves.edges(free_edges, 2, "kick_phases")
    k = finite(kick_times, "kick times") + width / 2
    i = np.searchsorted(e, k) - 1
    check(bool(np.all(i >= 0) and np.all(i + 1 < e.size)), "kick_phases: a kick outside the edges")
    return (k - e[i]) / (e[i + 1] - e[i])


def kick_shifts(free_edges, kicked_edges, kick_times, lead=LEAD):
    """Each kick's settled edge shift (s, kicked run later positive): the mean of kicked minus free over
    the `lead` edges before the next kick (or the run's end), less the same before this kick."""
    f = waves.edges(free_edges, 4, "kick_shifts free")
    g = waves.edges(kicked_edges, 4, "kick_shifts kicked")
    k = waves.edges(kick_times, 1, "kick_shifts kicks")
    check(f.size == g.size, f"kick_shifts: {f.size} free edges against {g.size} kicked")
    diff = g - f
    period = float(np.median(np.diff(f)))
    check(bool(np.all(np.abs(diff) < 0.25 * period)), "kick_shifts: the runs' edges do not pair")
    ends = np.append(k, f[-1] + period / 2)
    levels = []
    for t in ends:
        i = int(np.searchsorted(f, t))
        check(i >= lead, "kick_shifts: too few edges before a kick")
        levels.append(diff[i - lead:i].mean())
    return np.diff(levels)


def isf(shifts, f0, q, qmax):
    """Γ at each kick: phase advance (rad) over q / qmax, from the edge shifts (s, later positive)."""
    s = finite(shifts, "isf shifts")
    for name, v in (("f0", f0), ("q", q), ("qmax", qmax)):
        check(isinstance(v, (int, float)) and math.isfinite(v) and v > 0, f"isf: bad {name} {v!r}")
    return -2 * math.pi * f0 * s * qmax / q


def node_capacitance(dv, q):
    """The node's capacitance from its voltage steps at the kicks' ends (median q / dv)."""
    v = finite(dv, "node_capacitance", 3)
    check(bool(np.all(v > 0)), "node_capacitance: a kick did not raise the node")
    return float(np.median(q / v))


def periodic(phases, values, at):
    """values on phases in [0, 1), periodic, interpolated linearly at `at`."""
    p = finite(phases, "periodic phases", 2)
    v = finite(values, "periodic values", 2)
    check(p.size == v.size, "periodic: phases and values differ in number")
    order = np.argsort(p)
    return np.interp(np.mod(finite(at, "periodic at"), 1.0), p[order], v[order], period=1.0)


def update_gain(levels):
    """The servo's per-update gain from its level at successive cycles after a step: 1 - r, r the
    least-squares ratio of successive steps (steps under GAIN_FLOOR of the largest left out)."""
    v = finite(levels, "update_gain", 4)
    d = np.diff(v)
    big = np.abs(d) >= GAIN_FLOOR * np.max(np.abs(d))
    pairs = [(d[i], d[i + 1]) for i in range(d.size - 1) if big[i]]
    check(len(pairs) >= 2 and np.max(np.abs(d)) > 0, "update_gain: the servo did not step")
    a = np.array(pairs)
    return float(1 - np.sum(a[:, 0] * a[:, 1]) / np.sum(a[:, 0] ** 2))


def settled(levels, band=1.5e-3, creep=0.6e-3):
    """The servo's level from its last three cycles: their mean when it turned and they lie within
    `band` (a settled servo may step a millivolt up and down), the last when it moved one way by under
    `creep` (a slow servo still has some times its last step to go), else not settled."""
    v = finite(levels, "settled", 3)[-3:]
    d = np.diff(v)
    turned = d[0] * d[1] < 0
    check(float(np.ptp(v)) <= (band if turned else creep),
          f"settled: the servo still moves ({1e3 * d[0]:+.2f}, {1e3 * d[1]:+.2f} mV in its last cycles)")
    return float(v.mean() if turned else v[-1])


def log_slope(a1, a2, b1, b2):
    """d ln a / d ln b between two points."""
    x = finite([a1, a2, b1, b2], "log_slope", 4)
    check(bool(np.all(x > 0)), "log_slope: values must be positive")
    check(x[2] != x[3], "log_slope: the two points are one")
    return float(math.log(x[1] / x[0]) / math.log(x[3] / x[2]))


def raw_number(word):
    """A rawfile value; 'nan' reads as NaN: an on switch at zero drain voltage gives BSIM4's channel
    noise 0/0, which ngspice prints for that part alone and leaves out of the device's total."""
    if word.lower().lstrip("+-") == "nan":
        return math.nan
    return spicerun.number(word)


def ascii_raw(text):
    """{name: values} of an ngspice ASCII rawfile of one real plot."""
    lines = text.split("\n")
    try:
        nvar = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        npts = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        head = lines.index("Variables:")
        body = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise Fault("ascii_raw: not an ngspice ASCII rawfile") from None
    names = []
    for line in lines[head + 1:head + 1 + nvar]:
        words = line.split()
        check(len(words) >= 3, f"ascii_raw: garbled variable line {line!r}")
        names.append(words[1])
    words = " ".join(lines[body + 1:]).split()
    check(len(words) >= npts * (nvar + 1), f"ascii_raw: {len(words)} words for {npts} points of {nvar}")
    rows = []
    for p in range(npts):
        chunk = words[p * (nvar + 1):(p + 1) * (nvar + 1)]
        check(chunk[0] == str(p), f"ascii_raw: point {p} misnumbered")
        rows.append([raw_number(w.split(",")[0]) for w in chunk[1:]])
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


def device_noise(vectors):
    """{device path: V^2/Hz} of a .noise summary (its per-device densities, V/sqrt(Hz)); their sum must
    give onoise_spectrum."""
    check("onoise_spectrum" in vectors and "frequency" in vectors, "device_noise: no onoise_spectrum")
    names = [n for n in vectors if n.startswith("onoise.") or n.startswith("onoise_")]
    names = [n for n in names if n != "onoise_spectrum"]
    totals = [n for n in names if not any(n.startswith(m + ".") or n.startswith(m + "_") for m in names)]
    check(len(totals) > 0, "device_noise: no device")
    out = {}
    for n in totals:
        rest = n[len("onoise."):]
        path = rest.split(".", 1)[1] if "." in rest else rest
        out[path] = finite(vectors[n], n) ** 2
    total = sum(out.values())
    spectrum = finite(vectors["onoise_spectrum"], "onoise_spectrum") ** 2
    check(bool(np.allclose(total, spectrum, rtol=1e-3, atol=0)), "device_noise: devices do not add up to the total")
    return out


def path_of(device):
    """The path of one device of the ring's current (bias, mirror, vi, icomp), or None."""
    parts = device.lower().split(".")
    if parts[0] == "xbias":
        return "bias"
    if parts[0] == "xmon":
        return "monitor"
    if parts[0] == "xring" and len(parts) > 1:
        for name, devices in RING_PATHS.items():
            if parts[1] in devices:
                return name
    return None


def path_noise(per_device):
    """({path: V^2/Hz}, the monitor's V^2/Hz) summed over devices; an unlisted device that carries
    more than NEGLIGIBLE of the total at any frequency raises."""
    check(len(per_device) > 0, "path_noise: no devices")
    total = sum(per_device.values())
    out = {name: np.zeros_like(total) for name in ("bias", "mirror", "vi", "icomp", "monitor")}
    for device, density in per_device.items():
        name = path_of(device)
        if name is None:
            check(bool(np.all(density <= NEGLIGIBLE * total)), f"path_noise: device {device} is on no path")
            continue
        out[name] = out[name] + density
    monitor = out.pop("monitor")
    return out, monitor


def columns(path, count):
    """(t, [count value rows]) of a wrdata file written with one time column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise Fault(f"{Path(path).name}: {error}") from None
    check(data.shape[1] == count + 1 and data.shape[0] >= 2, f"{Path(path).name}: shape {data.shape}, not {count} values")
    check(bool(np.all(np.isfinite(data))), f"{Path(path).name}: a value is not finite")
    return data[:, 0], data[:, 1:].T


def spectrum_file(path):
    """(f, A^2/Hz) of a wrdata file of onoise_spectrum (A/sqrt(Hz) through a 1 V/A CCVS)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise Fault(f"{Path(path).name}: {error}") from None
    check(data.ndim == 2 and data.shape[1] == 2 and data.shape[0] >= 2, f"{Path(path).name}: not a spectrum")
    f, v = finite(data[:, 0], "spectrum f", 2), finite(data[:, 1], "spectrum", 2)
    check(bool(np.all(np.diff(f) > 0) and np.all(v >= 0)), f"{Path(path).name}: garbled spectrum")
    return f, v ** 2


def kappa(gamma_sq_mean, qmax, s_white, f0):
    """Jitter's growth with time, σ = κ √τ (Hajimiri), from the mean of Γ² over the nodes' cycle,
    q_max and the white noise current into each node (A^2/Hz single-sided), summed over nodes."""
    g = finite(gamma_sq_mean, "kappa gamma", 1)
    s = finite(s_white, "kappa noise", 1)
    check(g.size == s.size and qmax > 0 and f0 > 0, "kappa: bad input")
    return float(math.sqrt(np.sum(g * s) / (2 * qmax ** 2 * (2 * math.pi * f0) ** 2)))


# decks

def pwl(points):
    return " ".join(f"{t:.6e} {v:.5g}" for t, v in points)


def step_pwl(steps, level, edge):
    """PWL points of a level that takes `level(item)` from each step's time on."""
    points = [(0.0, level(steps[0][1]))]
    for t, item in steps[1:]:
        points += [(t, points[-1][1]), (t + edge, level(item))]
    return pwl(points)


VCTRL_SOURCES = {0: "Ectl vctrl 0 vref 0 1", 1: "Ectl vctrl 0 vrefh 0 1",
                 2: "Bctl vctrl 0 V={2*v(vref)-v(vrefh)}"}


def tran_deck(netlist, held, vdd, duty, steps, stop, data, save, kick="0 0 1 0", extra="", meas="",
              tmax=TMAX, options=""):
    """steps: [(t, (code, sel))], sel 0 for VREF, 1 for VREFH, 2 for VREF - (VREFH - VREF) (one level a
    run)."""
    check(len({s[1] for _, s in steps}) == 1, "tran_deck: VCTRL takes one level a run")
    bits = "\n".join(f"Vb{i} b{i} 0 PWL({step_pwl(steps, lambda s, i=i: vdd * ((s[0] >> i) & 1), BIT_EDGE)})"
                     for i in range(6))
    return shared.template("model_ring_tran.spice", OPTIONS=options, THIGH=f"{duty * T_REF - REF_EDGE + REF_SKEW:.7e}",
                           VCTRL=VCTRL_SOURCES[steps[0][1][1]], BITS=bits,
                           CELLS=shared.cell_lines(netlist, shared.RING_CELLS), KICK=kick,
                           IC=shared.ring_ic(netlist) + " " + shared.monitor_ic(held, ""), TSTEP="5p",
                           STOP=f"{stop:.6e}", TMAX=tmax, DATA=data, SAVE=save, EXTRA=extra, MEAS=meas)


def schedule(points, window, wait=WAIT_BAND, start=START):
    """[(t, (code, sel))] steps and the windows [(t0, span)] for points [(code, sel)]."""
    steps, wins, t = [(0.0, points[0])], [], start
    for k, p in enumerate(points):
        if k:
            steps.append((t, p))
        wins.append((t + wait, window))
        t += wait + window
    return steps, wins, t + STOP_AFTER


def ring_points(name, netlist, held, vdd, points, window, duty=0.5, extra="", meas=""):
    """The ring's frequency at each (code, sel), each over `window` after its step."""
    steps, wins, stop = schedule(points, window)
    data = spicerun.workdir() / f"{name}.txt"
    try:
        values = spicerun.run(name, tran_deck(netlist, held, vdd, duty, steps, stop, data, "v(ck)", extra=extra,
                                              meas=meas(wins) if meas else ""))
    except spicerun.SpiceError as error:
        if "Timestep too small" not in str(error):
            raise
        spicerun.say(f"model_ring: {name}: {error}; again with a {TMAX_RETRY} step ceiling")
        values = spicerun.run(name, tran_deck(netlist, held, vdd, duty, steps, stop, data, "v(ck)", extra=extra,
                                              meas=meas(wins) if meas else "", tmax=TMAX_RETRY))
    t, v = columns(data, 1)
    edges = waves.rises(t, v[0], vdd / 2)
    return [window_frequency(edges, t0, span) for t0, span in wins], values


def servo_run(name, netlist, held, vdd, duty, stop=SERVO_RUN):
    """The monitor alone from `held` at another REF duty: VH after each REF rise, and the line's delay
    (RB's rise to LO's rise) in the last cycle."""
    n = int((stop - REF_DELAY - READ_AT) // T_REF) + 1
    last = REF_DELAY + (n - 1) * T_REF
    meas = [f"meas tran vh{k} find v(xmon.vh) at={REF_DELAY + k * T_REF + READ_AT:.6e}" for k in range(n)]
    cycle = REF_DELAY + (n - 2) * T_REF - 0.5e-9
    meas.append(f"meas tran tau trig v(xmon.rb) val={vdd / 2:.4f} td={cycle:.6e} rise=1 "
                f"targ v(xmon.lo) val={vdd / 2:.4f} td={cycle:.6e} rise=1")
    meas.append(f"meas tran vi_end find v(xmon.vi) at={last + READ_AT:.6e}")
    values = spicerun.run(name, shared.template("model_ring_servo.spice", THIGH=f"{duty * T_REF - REF_EDGE:.6e}",
                                                CELLS=shared.cell_lines(netlist, shared.MON_CELLS),
                                                IC=shared.monitor_ic(held, ""),
                                                STOP=f"{last + READ_AT + 1e-9:.6e}", MEAS="\n".join(meas)))
    levels = [values[f"vh{k}"] for k in range(n)]
    return levels, values["tau"], values["vi_end"]


def kick_times(f0, t0, count=KICKS, spacing=SPACING):
    """Kicks a little over `spacing` periods apart, the phase stepping 1/count a kick; then two pairs
    (single and double charge) at the phase of the first kick and a quarter cycle later."""
    period = 1 / f0
    times = [t0 + k * (spacing + 1 / count) * period for k in range(count)]
    t = times[-1] + (spacing + 1 / count) * period
    extra = [t, t + spacing * period, t + (2 * spacing + 0.25) * period, t + (3 * spacing + 0.25) * period]
    return times + extra, [1.0] * count + [1.0, 2.0, 1.0, 2.0]


def kick_pwl(times, sizes, q, width=KICK_WIDTH, edge=2e-12):
    """A current pulse of charge q * size at each time (trapezoid, `edge` ramps)."""
    points = [(0.0, 0.0)]
    for t, s in zip(times, sizes):
        peak = q * s / (width - edge)
        points += [(t, 0.0), (t + edge, peak), (t + width - edge, peak), (t + width, 0.0)]
    return pwl(points)


def isf_runs(netlist, held, vdd, code, f0):
    """The kicked and kick-free runs at one band and VREF: Γ of n1, q_max, the per-cycle frequencies
    (ripple) and the ring's states at points of one cycle."""
    t0 = START + 2 * T_REF
    times, sizes = kick_times(f0, t0)
    stop_kick = times[-1] + (SPACING + 1) / f0
    stop_free = max(stop_kick, RIPPLE_FROM + 8 * T_REF + 2e-9)
    steps = [(0.0, (code, 0))]
    save = "v(xring.n1) v(xring.n2) v(xring.n3) v(xring.s) v(xring.t) v(ref)"
    jobs = []
    for name, q, stop in (("model_ring_isf_free", 0.0, stop_free), ("model_ring_isf_kick", KICK_Q, stop_kick)):
        body = tran_deck(netlist, held, vdd, 0.5, steps, stop, spicerun.workdir() / f"{name}.txt", save,
                         kick=kick_pwl(times, sizes, q),
                         tmax=ISF_TMAX, options=f"reltol={ISF_RELTOL}")
        jobs.append((name, body, ()))
    spicerun.run_many(jobs, workers=WORKERS)
    data = {}
    for name, _, _ in jobs:
        t, v = columns(spicerun.workdir() / f"{name}.txt", 6)
        data[name] = (t, v)
    (tf, vf), (tk, vk) = data["model_ring_isf_free"], data["model_ring_isf_kick"]
    free = waves.rises(tf, vf[0], vdd / 2)
    kicked = waves.rises(tk, vk[0], vdd / 2)
    free, kicked = free[free > START], kicked[kicked > START]
    # the kick-free run goes on for the ripple; its last edge in the kicked run's span may shift out of it
    paired = free[free < tk[-1]]
    n = min(paired.size, kicked.size)
    check(abs(paired.size - kicked.size) <= 1, f"ISF runs: {paired.size} edges without kicks, {kicked.size} with")
    phases = kick_phases(paired[:n], times)
    shifts = kick_shifts(paired[:n], kicked[:n], times)
    a, b = np.array(times), np.array(times) + KICK_WIDTH
    dv = (np.interp(b, tk, vk[0]) - np.interp(a, tk, vk[0])) - (np.interp(b, tf, vf[0]) - np.interp(a, tf, vf[0]))
    cap = node_capacitance(dv, KICK_Q * np.array(sizes))
    late = tf > t0
    swing = float(np.ptp(vf[0][late]))
    qmax = cap * swing
    ref = waves.rises(tf, vf[5], vdd / 2)
    ref = ref[ref > RIPPLE_FROM]
    cycles = cycle_frequencies(free, ref)
    synchronous = synchronous_ripple(free, ref)
    f_mean = window_frequency(free, ref[0], ref[-1] - ref[0])
    gamma = isf(shifts, f_mean, KICK_Q, qmax) / np.array(sizes)
    return dict(phases=phases, gamma=gamma, sizes=sizes, cap=cap, swing=swing, qmax=qmax, cycles=cycles,
                synchronous=synchronous, f=f_mean, free=free, wave=(tf, vf))


def frozen_states(free, wave, phases):
    """The ring's node voltages at `phases` of one cycle of the kick-free run (its middle)."""
    t, v = wave
    i = free.size // 2
    a, b = free[i], free[i + 1]
    at = a + np.asarray(phases) * (b - a)
    return np.array([np.interp(at, t, v[k]) for k in range(5)]).T


def frozen_noise(netlist, vdd, code, vref, states):
    """Noise current into n1, n2 and n3 at each frozen state, A^2/Hz over f."""
    runs, files = [], []
    for k, st in enumerate(states):
        runs += [f"alter vn1 dc = {st[0]:.6f}", f"alter vn2 dc = {st[1]:.6f}", f"alter vn3 dc = {st[2]:.6f}",
                 f"alter vs dc = {st[3]:.6f}", f"alter vt dc = {st[4]:.6f}"]
        for n in NODES:
            path = spicerun.workdir() / f"model_ring_frozen_{k}_{n}.txt"
            runs += [f"noise v(h{n}) vdd dec {PPD} {FMIN:g} {FMAX:g}", "setplot noise1", f"wrdata {path} onoise_spectrum",
                     "destroy all"]
            files.append((k, n, path))
    runs.append("op")
    bits = "\n".join(f"Vb{i} b{i} 0 {vdd * ((code >> i) & 1):g}" for i in range(6))
    body = shared.template("model_ring_frozen.spice", VREF=f"{vref:.5f}", IB="50u", BITS=bits,
                           CELLS=shared.cell_lines(netlist, [("ring", "ring", {"IB": "ib_ring"})]),
                           RUNS="\n".join(runs))
    spicerun.run("model_ring_frozen", body)
    out, f_axis = {n: [None] * len(states) for n in NODES}, None
    for k, n, path in files:
        f, s = spectrum_file(path)
        check(f_axis is None or np.allclose(f, f_axis), "frozen_noise: frequency axes differ")
        f_axis = f
        out[n][k] = s
    return f_axis, out


def bias_noise(netlist, vdd, code, vref, held):
    """Relative noise of the ring's starving current from each path, and the monitor's part."""
    raw = spicerun.workdir() / "model_ring_bias.raw"
    bits = "\n".join(f"Vb{i} b{i} 0 {vdd * ((code >> i) & 1):g}" for i in range(6))
    body = shared.template("model_ring_bias.spice", VREF=f"{vref:.5f}", BITS=bits,
                           CELLS=shared.cell_lines(netlist, shared.RING_CELLS),
                           VH=f"{held['vh']:.5f}", VI=f"{held.get('vi', held['vh']):.5f}",
                           PPD=PPD, FMIN=f"{FMIN:g}", FMAX=f"{FMAX:g}", RAW=raw)
    values = spicerun.run("model_ring_bias", body)
    vectors = ascii_raw(raw.read_text())
    paths, monitor = path_noise(device_noise(vectors))
    return vectors["frequency"], paths, monitor, values


# the measurement

def ring_and_monitor(vdd, netlist, folder=None):
    """The `ring` and `monitor` parts of the model's parameters at the corner of $SIGNOFF_HEADER.

    kvco is the chord from VREF to VREFH. Γ is measured on n1; n2 and n3 take n1's curve a third and
    two thirds of a cycle on, as their edges lag. bias_noise.icomp holds the ring's own ICOMP devices;
    the monitor's devices, whose noise reaches the line as well as the ring, go to monitor.noise with
    the held node's sampled kT/C, both through the servo's high-pass. delta_rms is the line's jitter
    estimated from the ring stage's κ; the comparison's own noise is not in it."""
    if folder:
        os.environ["SIGNOFF_DIR"] = str(Path(folder).resolve())
    started, cpu0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    nodes = shared.monitor_nodes(netlist)
    check("vh" in nodes, f"the monitor names no held node VH ({nodes})")
    start, vref = shared.monitor_settle(vdd, nodes)
    # on from the shared level at REF 50, 45 and 55 %: the servo's level, step response and line delay
    jobs = [(f"model_ring_servo_{int(d * 100)}", None, (), lambda n, b, m, d=d: servo_run(n, netlist, start, vdd, d))
            for d in (0.5,) + DUTIES]
    servo = dict(zip((0.5,) + DUTIES, spicerun.run_many(jobs, workers=WORKERS)))
    steps = {d: servo[d][0] for d in servo}
    level = {}
    for more in range(RUN_ON + 1):
        for d in servo:
            try:
                level.setdefault(d, settled(servo[d][0]))
            except Fault as error:
                check(more < RUN_ON, f"servo at REF {d * 100:.0f} %: {error} after {RUN_ON} runs on")
        left = [d for d in servo if d not in level]
        if not left:
            break
        spicerun.say("model_ring: servo still moving at REF " + ", ".join(f"{d * 100:.0f} %" for d in left) + "; on")
        jobs = [(f"model_ring_servo_{int(d * 100)}_on{more + 1}", None, (),
                 lambda n, b, m, d=d: servo_run(n, netlist, {"vi": servo[d][2], "vh": servo[d][0][-1]}, vdd, d))
                for d in left]
        servo.update(zip(left, spicerun.run_many(jobs, workers=WORKERS)))
    held = {"vi": servo[0.5][2], "vh": level[0.5]}
    spicerun.say(f"model_ring: servo from {start['vh']:.4f} V settled at {level[0.5]:.4f} V (REF 50 %), "
                 f"{level[0.45]:.4f} V (45 %), {level[0.55]:.4f} V (55 %); VREF {vref:.4f} V")

    # bands: a coarse look, then the bands that 0.80-1.00 GHz use at VREF and VREFH
    f_coarse, _ = ring_points("model_ring_coarse", netlist, held, vdd, [(c, 0) for c in COARSE], COARSE_WINDOW)
    periods = [1 / f for f in f_coarse]
    check(all(np.diff(periods) > 0), f"bands: f does not fall with the code ({f_coarse})")
    # the period is close to linear in the code: a code each side of the range and every one inside,
    # since at ss_hot a band tunes about as far as one band step and every other band left gaps
    at = {t: float(np.interp(1 / t, periods, COARSE)) for t in TARGETS}
    lo, hi = max(0, math.floor(at[TARGETS[-1]]) - 1), min(63, math.ceil(at[TARGETS[0]]) + 1)
    codes = list(range(lo, hi + 1))
    def levels(wins):
        return (f"meas tran vref_v find v(vref) at={wins[0][0]:.6e}\n"
                f"meas tran vrefh_v find v(vrefh) at={wins[0][0]:.6e}")
    # and as far below VREF, for the slope at the loop's own VCTRL
    jobs = []
    for sel, tag in ((0, "vref"), (1, "vrefh"), (2, "vrefl")):
        jobs.append((f"model_ring_bands_{tag}", None, (), lambda n, b, m, sel=sel: ring_points(
            n, netlist, held, vdd, [(c, sel) for c in codes], WINDOW, extra="v(vref) v(vrefh)", meas=levels)))
    (f_lo, v_lo), (f_hi, v_hi), (f_below, _) = spicerun.run_many(jobs, workers=WORKERS)
    vrefh_minus_vref = v_hi["vrefh_v"] - v_hi["vref_v"]
    check(0.05 < vrefh_minus_vref < 0.5, f"VREFH - VREF is {vrefh_minus_vref:.4f} V")
    bands = []
    for c, a, b, l in zip(codes, f_lo, f_hi, f_below):
        check(l < a < b, f"band {c}: the ring does not speed up with VCTRL ({l:.6g}, {a:.6g}, {b:.6g} Hz)")
        bands.append({"code": int(c), "f_vref": float(a), "f_vrefh": float(b), "f_vrefl": float(l),
                      "kvco": float((b - a) / vrefh_minus_vref)})
        spicerun.say(f"model_ring: band {c}: {l / 1e9:.5f} GHz below VREF, {a / 1e9:.5f} GHz at VREF, "
                     f"{b / 1e9:.5f} GHz at VREFH, Kvco/f {(b - a) / 0.2 / a:.4f}/V")

    # the band near 0.9 GHz: duty, the servo's gain and the ring's current gain
    mid = min(bands, key=lambda b: abs(b["f_vref"] - TARGETS[1]))
    extra = "@m.xring.xmns.msky130_fd_pr__nfet_01v8[id]"

    def id_meas(wins):
        return f"meas tran id_avg avg {extra} from={wins[0][0]:.6e} to={wins[0][0] + wins[0][1]:.6e}"
    jobs = []
    for d in (0.5,) + DUTIES:
        h = held if d == 0.5 else {"vi": servo[d][2], "vh": level[d]}
        jobs.append((f"model_ring_duty_{int(d * 100)}", None, (), lambda n, b, m, d=d, h=h: ring_points(
            n, netlist, h, vdd, [(mid["code"], 0)], WINDOW, duty=d, extra=extra, meas=id_meas)))
    duty_f, current = {}, {}
    for d, (f, values) in zip((0.5,) + DUTIES, spicerun.run_many(jobs, workers=WORKERS)):
        duty_f[d], current[d] = f[0], abs(values["id_avg"])
    duty = {f"{d:.2f}": float(duty_f[d] / duty_f[0.5] - 1) for d in DUTIES}
    current_gain = log_slope(duty_f[0.45], duty_f[0.55], current[0.45], current[0.55])
    tau = {d: servo[d][1] for d in DUTIES}
    ring_per_line = log_slope(duty_f[0.45], duty_f[0.55], 1 / tau[0.45], 1 / tau[0.55])
    gains = [update_gain(steps[d]) for d in DUTIES]
    check(level[0.55] != level[0.45], "the servo's level does not move with REF's duty")
    dlni_dvh = math.log(current[0.55] / current[0.45]) / (level[0.55] - level[0.45])
    gain = float(np.mean(gains))
    spicerun.say(f"model_ring: band {mid['code']}: f at REF duty 45/50/55 % "
                 + " ".join(f"{duty_f[d] / 1e9:.5f}" for d in (0.45, 0.5, 0.55)) + " GHz; starver diode "
                 + " ".join(f"{current[d] * 1e6:.3f}" for d in (0.45, 0.5, 0.55)) + " uA; servo at 45/55 % "
                 + " ".join(f"{level[d]:.4f}" for d in DUTIES) + " V, line "
                 + " ".join(f"{tau[d] * 1e9:.3f}" for d in DUTIES) + " ns; per-update gain "
                 + " ".join(f"{g:.3f}" for g in gains) + f"; current gain {current_gain:.3f}, ring per line "
                 f"{ring_per_line:.3f}")

    # the ISF by charge kicks, the ripple, and the node noise at the kicks' phases
    kick = isf_runs(netlist, held, vdd, mid["code"], mid["f_vref"])
    base = np.arange(KICKS)
    order = np.argsort(kick["phases"][base])
    phases = kick["phases"][base][order]
    gamma = kick["gamma"][base][order]
    pairs = [(KICKS, KICKS + 1), (KICKS + 2, KICKS + 3)]
    a, b = max(pairs, key=lambda ab: abs(kick["gamma"][ab[0]]))
    linearity = float(kick["gamma"][b] / kick["gamma"][a])
    repeat = float(kick["gamma"][a] / periodic(phases, gamma, [kick["phases"][a]])[0])
    spicerun.say("model_ring: ISF of n1 (phase, Γ): " + ", ".join(f"{p:.3f} {g:+.3f}" for p, g in zip(phases, gamma)))
    spicerun.say(f"model_ring: node capacitance {kick['cap'] * 1e15:.1f} fF, swing {kick['swing']:.3f} V, "
                 f"q_max {kick['qmax'] * 1e15:.1f} fC; at phase {kick['phases'][a]:.3f} a double kick gives "
                 f"{linearity:.3f} of a single one's Γ, and a single one {repeat:.3f} of the curve's")
    # a servo that alternates moves the ring from cycle to cycle (FM at REF/2); else its FM is at REF
    cycle_pp, ripple_period, drift = ripple(kick["cycles"])
    ripple_pp = cycle_pp if ripple_period == 2 else kick["synchronous"]
    spicerun.say("model_ring: f per REF cycle (GHz): " + " ".join(f"{f / 1e9:.5f}" for f in kick["cycles"])
                 + f"; from cycle to cycle {cycle_pp:.3g} peak to peak, period {ripple_period}, drift {drift:.3g} "
                 f"a cycle; within REF's cycle {kick['synchronous']:.3g} peak to peak")
    isf_nodes = {n: {"gamma": [float(x) for x in periodic(phases, gamma, phases - NODE_SHIFT[n])],
                     "qmax": float(kick["qmax"])} for n in NODES}

    states = frozen_states(kick["free"], kick["wave"], phases)
    f_noise, node_noise = frozen_noise(netlist, vdd, mid["code"], vref, states)
    f_bias, paths, monitor_part, bias_values = bias_noise(netlist, vdd, mid["code"], vref, held)

    # per-update timing error: the line's jitter from the ring stage's white noise (at 10 MHz); the
    # servo's own noise: the held node's sampled kT/C and its sink path, through the servo's high-pass
    white = int(np.argmin(np.abs(np.log(f_noise / 10e6))))
    g2 = [float(np.mean(np.square(isf_nodes[n]["gamma"]))) for n in NODES]
    s_white = [float(np.mean([node_noise[n][k][white] for k in range(len(phases))])) for n in NODES]
    kap = kappa(g2, kick["qmax"], s_white, kick["f"])
    line_delay = float(servo[0.5][1])
    delta_rms = kap * math.sqrt(line_delay)
    sigma_vh = held_noise(bias_values["cvh"], bias_values["cvi"], header_temp())
    shape = servo_highpass(f_bias, gain)
    sampled = 2 * (dlni_dvh * sigma_vh) ** 2 * T_REF * np.sinc(f_bias * T_REF) ** 2
    monitor_noise = (sampled + monitor_part) * shape

    ring = {
        "bands": bands,
        "duty": duty,
        "f_isf": float(kick["f"]),
        "isf": {"phase": [float(p) for p in phases], "nodes": isf_nodes},
        "node_noise": {"f": [float(x) for x in f_noise],
                       "nodes": {n: [[float(x) for x in node_noise[n][k]] for k in range(len(phases))] for n in NODES}},
        "current_gain": current_gain,
        "bias_noise": {"f": [float(x) for x in f_bias],
                       "sources": {k: [float(x) for x in v] for k, v in paths.items()}},
    }
    monitor = {
        "delta_rms": float(delta_rms),
        "gain": gain,
        "ring_per_line": ring_per_line,
        "ripple": ripple_pp,
        "ripple_period": ripple_period,
        "noise": {"f": [float(x) for x in f_bias], "rel": [float(x) for x in monitor_noise]},
    }
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    at = [int(np.argmin(np.abs(np.log(f_bias / x)))) for x in (1e5, 1e6, 1e7)]
    spicerun.say(f"model_ring: κ {kap:.3g} √s from the ring stage's noise at 10 MHz, line {line_delay * 1e9:.3f} ns: "
                 f"δ {delta_rms * 1e12:.3f} ps; held node {sigma_vh * 1e6:.0f} uV rms ({bias_values['cvh'] * 1e15:.1f} "
                 f"and {bias_values['cvi'] * 1e15:.1f} fF), d ln I / d VH {dlni_dvh:.3f}/V; servo noise at 0.1, 1 and "
                 f"10 MHz: " + ", ".join(f"{monitor_noise[k]:.3g}" for k in at) + " /Hz (unshaped sample "
                 + ", ".join(f"{sampled[k]:.3g}" for k in at) + ", sink path " + ", ".join(f"{monitor_part[k]:.3g}" for k in at)
                 + "); ring paths at 1 MHz: " + ", ".join(f"{n} {v[at[1]]:.3g}" for n, v in paths.items()))
    spicerun.say(f"model_ring: {core / 60:.2f} core-minutes, {(time.time() - started) / 60:.2f} min wall")
    return {"ring": ring, "monitor": monitor}


def header_temp():
    """The corner's temperature (°C) from the .temp line of $SIGNOFF_HEADER."""
    for line in Path(os.environ["SIGNOFF_HEADER"]).read_text().split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return spicerun.number(words[1])
    raise Fault("the corner's header has no .temp line")


def servo_highpass(f, gain, f_ref=F_REF):
    """|(1 - 1/z) / (1 - (1 - g)/z)|^2 at z = exp(j 2π f / f_ref): how much of a noise on the servo's
    held level (or on the sinks after it) the servo leaves in the ring, once a cycle."""
    f = finite(f, "servo_highpass f")
    check(0 < gain < 2, f"servo_highpass: gain {gain!r} outside 0..2")
    zi = np.exp(-2j * np.pi * f / f_ref)
    return np.abs((1 - zi) / (1 - (1 - gain) * zi)) ** 2


def held_noise(c_held, c_int, temp):
    """rms of the held node's sample (V): the switch's kT/C across the two capacitors in series, the held
    node's share of it (the pair's charge is kept)."""
    finite([c_held, c_int, temp], "held_noise", 3)
    check(c_held > 0 and c_int > 0 and temp > -273.15, "held_noise: bad capacitance or temperature")
    return math.sqrt(K_BOLTZMANN * (temp + 273.15) * c_int / (c_held * (c_held + c_int)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.CORNERS))
    args = parser.parse_args()
    spicerun.lower_priority()
    if "SIGNOFF_HEADER" not in os.environ:
        spicerun.local_corner(args.corner, spicerun.ROOT / "build" / "model_ring" / args.corner)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    print(json.dumps(ring_and_monitor(spicerun.vdd(), netlist), indent=1))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        spicerun.say(f"model_ring failed: {error}")
        sys.exit(1)
