"""Pump bench: the PFD, the charge pump, the loop filter and the window comparator at one corner.

Runs under signoff (SIGNOFF_HEADER, _NETLIST, _DIR set) or alone: `python3 benches/pump.py [--corner C] [--folder F]`.
Figures go to stdout as `name = number`, tables to stderr; any failed simulation or missing value exits 1.
"""

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicerun as sr  # noqa: E402
import waves  # noqa: E402

T_REF = 20e-9
EDGE = 30e-12
UNIT = 3.125e-6                   # pump current per code step: Icp = UNIT * (code + 1)
CODES_IN_USE = range(5, 48)       # 0.25x to 2x of code 23
NOMINAL = 23
VCTRL_LO, VCTRL_HI = 0.5, 1.3
DC_STEP = 0.2
TRAN_POINTS = ((NOMINAL, 0.9), (5, VCTRL_LO), (5, VCTRL_HI), (47, VCTRL_LO), (47, VCTRL_HI))
LEAK_CODES = (5, 23, 47)


class BenchError(ValueError):
    pass


def template(name, **values):
    return sr.template(HERE / f"{name}.spice", **values)


def pwl(points):
    return " ".join(f"{t * 1e9:.5f}n {v:.4g}" for t, v in points)


def pulses(edges, vdd, invert=False, edge=EDGE):
    """PWL of high pulses (start, width); invert gives the complement with the same edge times."""
    lo, hi = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, lo)]
    for start, width in edges:
        points += [(start, lo), (start + edge, hi), (start + width, hi), (start + width + edge, lo)]
    return pwl(points)


def code_sources(code, vdd):
    """Sources for the six code bits; each carries a 10 kOhm load, since a source that drives only
    gates stops a transient with "timestep too small" on its branch current."""
    if not 0 <= code < 64:
        raise BenchError(f"pump code {code} outside 0..63")
    return "\n".join(f"vb{k} icp{k} 0 {vdd if code >> k & 1 else 0}\nrb{k} icp{k} 0 10k" for k in range(6))


# measurement functions
def load(path, columns, stop=None):
    """The time and `columns` value columns of an ngspice wrdata file; with `stop`, the run must
    reach it."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BenchError(f"{Path(path).name}: unreadable ({err})") from None
    try:
        t, values = sr.wrdata_columns(data, columns, stop=stop)
    except sr.SpiceError as err:
        raise BenchError(f"{Path(path).name}: {err}") from None
    return t, list(values)


def width(t, y, level, a, b, high=True):
    """Width of the first high (or low) pulse of y inside [a, b]; a window without one raises."""
    m = (t >= a) & (t <= b)
    start = waves.crossings(t[m], y[m], level, rising=high)
    if not len(start):
        raise BenchError(f"no pulse between {a * 1e9:.2f} and {b * 1e9:.2f} ns")
    end = waves.crossings(t[m], y[m], level, rising=not high)
    end = end[end > start[0]]
    if not len(end):
        raise BenchError(f"pulse at {start[0] * 1e9:.3f} ns has no end before {b * 1e9:.2f} ns")
    return float(end[0] - start[0])


CP_EVENTS = [("both", 1e-9), ("both", 3e-9), ("up", 1e-9), ("up", 3e-9), ("dn", 1e-9), ("dn", 3e-9)]
CP_T0, CP_DT = 40e-9, 40e-9     # the operating point is the pump's settled state: no run-in needed
CP_STOP = CP_T0 + len(CP_EVENTS) * CP_DT


def pump_currents(t, i):
    """Iup, Idn and Iup - Idn from the charge of the six events of pump_cp.spice, i being the current
    that the pump pushes into VCTRL's source: each from a 3 ns pulse less a 1 ns one, over 2 ns, so
    switching charge cancels; each event's charge is taken against the mean current of the 3 ns
    before it."""
    q = {}
    for k, event in enumerate(CP_EVENTS):
        t0 = CP_T0 + k * CP_DT
        base = waves.charge(t, i, t0 - 4e-9, t0 - 1e-9) / 3e-9
        q[event] = waves.charge(t, i, t0 - 0.5e-9, t0 + event[1] + 8e-9) - base * (event[1] + 8.5e-9)
    up = (q[("up", 3e-9)] - q[("up", 1e-9)]) / 2e-9
    dn = -(q[("dn", 3e-9)] - q[("dn", 1e-9)]) / 2e-9
    net = (q[("both", 3e-9)] - q[("both", 1e-9)]) / 2e-9
    if up <= 0 or dn <= 0:
        raise BenchError(f"pump currents of the wrong sign: up {up:.3g} A, dn {dn:.3g} A")
    return up, dn, net


def mismatch_pct(up, dn):
    """(Iup - Idn) over their mean, in %."""
    up, dn = np.asarray(up, float), np.asarray(dn, float)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise BenchError("a pump current that is not positive")
    return 100 * (up - dn) / ((up + dn) / 2)


def split_sweeps(data, count, points):
    """An appended wrdata file of `count` DC sweeps of `points` rows each, as (count, points, columns)."""
    data = np.asarray(data, float)
    if data.ndim != 2 or data.shape[0] != count * points:
        raise BenchError(f"expected {count} sweeps of {points} points, got {data.shape[0] if data.ndim == 2 else 0} rows")
    sweeps = data.reshape(count, points, data.shape[1])
    if not np.allclose(sweeps[:, :, 0], sweeps[0, :, 0]):
        raise BenchError("the sweeps do not share one axis")
    return sweeps


def upward(data, points):
    """Appended sweeps of `points` rows, every other one run downwards, each turned to run upwards."""
    data = np.array(data, float)
    if data.ndim != 2 or data.shape[0] % points:
        raise BenchError(f"{data.shape[0] if data.ndim == 2 else 0} rows are not whole sweeps of {points} points")
    for start in range(points, data.shape[0], 2 * points):
        data[start:start + points] = data[start:start + points][::-1]
    return data


def code_error_pct(code, icp):
    """Icp of a code against UNIT * (code + 1), in %."""
    if icp <= 0:
        raise BenchError(f"code {code}: pump current {icp:.3g} A is not positive")
    return 100 * (icp / (UNIT * (code + 1)) - 1)


def flip(xs, flags, name):
    """The x at which a 0/1 flag changes, from a sweep over which it changes once; midway between
    the two samples. No change, or more than one, raises."""
    xs, flags = np.asarray(xs, float), np.asarray(flags, bool)
    if len(xs) != len(flags) or len(xs) < 2:
        raise BenchError(f"{name}: sweep too short")
    order = np.argsort(xs)
    xs, flags = xs[order], flags[order]
    changes = np.where(flags[1:] != flags[:-1])[0]
    if len(changes) != 1:
        raise BenchError(f"{name} changes {len(changes)} times over the sweep, not once")
    k = changes[0]
    return 0.5 * (xs[k] + xs[k + 1])


def lock_window(mags, flags, name):
    """The |phase| below which a flag is high at every sample: midway between the last high sample and
    the first low one; 0 where it is low at the least phase (the window is closed). A flag high at every
    sample, or high again past a low one, raises."""
    mags, flags = np.asarray(mags, float), np.asarray(flags, bool)
    if len(mags) != len(flags) or len(mags) < 2:
        raise BenchError(f"{name}: sweep too short")
    order = np.argsort(mags)
    mags, flags = mags[order], flags[order]
    low = np.where(~flags)[0]
    if not len(low):
        raise BenchError(f"{name}: high at every phase up to {mags[-1] * 1e12:.0f} ps, the window lies beyond the sweep")
    k = low[0]
    if flags[k:].any():
        raise BenchError(f"{name}: high again past {mags[k] * 1e12:.0f} ps")
    return 0.0 if k == 0 else 0.5 * (mags[k - 1] + mags[k])


def settle_time(t, y, target, tol, start):
    """Time from `start` after which y stays within tol of target to the end of the run."""
    off = np.where(np.abs(np.asarray(y) - target) > tol)[0]
    if not len(off):
        raise BenchError("already settled at the run's start: nothing measured")
    if off[-1] == len(t) - 1:
        raise BenchError(f"not within {tol * 1e3:.1f} mV of {target:.4f} V by the run's end")
    return float(t[off[-1] + 1] - start)


# charge pump decks
def cp_name(code, vc):
    return f"pump_cp_{code}_{int(round(vc * 1000))}"


def cp_jobs(vdd):
    ups = [(CP_T0 + k * CP_DT, w) for k, (kind, w) in enumerate(CP_EVENTS) if kind in ("both", "up")]
    dns = [(CP_T0 + k * CP_DT, w) for k, (kind, w) in enumerate(CP_EVENTS) if kind in ("both", "dn")]
    tstop = CP_STOP
    jobs = []
    for code, vc in TRAN_POINTS:
        name = cp_name(code, vc)
        body = template("pump_cp", VC=vc, UP=pulses(ups, vdd), UPB=pulses(ups, vdd, True), DN=pulses(dns, vdd),
                        DNB=pulses(dns, vdd, True), CODE=code_sources(code, vdd), TSTOP=f"{tstop:.4e}",
                        OUT=f"{name}.txt")
        jobs.append((name, body, ()))
    return jobs


def cpdc_job(vdd):
    lines = []
    for n, code in enumerate(CODES_IN_USE):
        lines += [f"alter vb{k} dc = {vdd if code >> k & 1 else 0}" for k in range(6)]
        # every other sweep runs down, so each starts where the one before ended (Newton then needs no gmin stepping)
        sweep = f"{VCTRL_LO} {VCTRL_HI} {DC_STEP}" if n % 2 == 0 else f"{VCTRL_HI} {VCTRL_LO} {-DC_STEP}"
        lines += [f"dc vc {sweep}", "wrdata pump_cpdc.txt i(vsb) i(vsc)"]
    return ("pump_cpdc", template("pump_cpdc", CODE=code_sources(0, vdd), SWEEPS="\n".join(lines)), ())


def leak_job(vdd):
    lines = []
    for code in LEAK_CODES:
        lines += [f"alter vb{k} dc = {vdd if code >> k & 1 else 0}" for k in range(6)]
        lines += [f"dc vc {VCTRL_LO} {VCTRL_HI} 0.1", "let ipump = i(vc) + i(vsense)", "let ilf = i(vsense)",
                  "wrdata pump_leak.txt ipump ilf"]
    return ("pump_leak", template("pump_leak", CODE=code_sources(0, vdd), SWEEPS="\n".join(lines)), ())


# PFD with the pump
PFD_T0 = 20e-9
# no phase is exactly 0: a perfectly symmetric mutual-exclusion element has no solution to converge to
EARLY_PHASES = [50e-12] * 2 + [p * 1e-12 for p in range(-33, 34, 6)]
LOCK_PHASES = [50e-12] * 2 + [s * p * 1e-12 for s in (1, -1) for p in [10] + list(range(30, 451, 30))]


def pfd_job(name, phases, vdd, maxstep):
    edges = [(PFD_T0 + k * T_REF + ph, T_REF / 2) for k, ph in enumerate(phases)]
    refs = [(PFD_T0 + k * T_REF, T_REF / 2) for k in range(len(phases))]
    tstop = pfd_stop(phases)
    body = template("pump_pfd", REF=pulses(refs, vdd), FB=pulses(edges, vdd), CODE=code_sources(NOMINAL, vdd),
                    TSTOP=f"{tstop:.4e}", STEP=maxstep, OUT=f"{name}.txt")
    return (name, body, ())


def pfd_stop(phases):
    return PFD_T0 + len(phases) * T_REF


def pfd_cycles(path, phases, vdd):
    t, (i, up, upb, dn, dnb, early, lockwin, wor) = load(path, 8, stop=pfd_stop(phases))
    out = []
    for k, ph in enumerate(phases):
        t0 = PFD_T0 + k * T_REF
        a, b = t0 - 3e-9, t0 + 7e-9
        sample = np.argmin(abs(t - (t0 + 8e-9)))
        out.append(dict(phase=ph, q=waves.charge(t, i, a, b), early=early[sample] > vdd / 2,
                        lockwin=lockwin[sample] > vdd / 2, w_or=width(t, wor, vdd / 2, a, b),
                        w_up=width(t, up, vdd / 2, a, b), w_dn=width(t, dn, vdd / 2, a, b),
                        on_up=width(t, upb, vdd / 2, a, b, high=False), w_dnb=width(t, dnb, vdd / 2, a, b, high=False)))
    return out


# the pump's zero at the loop's codes
# the worst zero lay at code 5 or 23 at a VCTRL end in every run (this bench at tt, ss_hot and
# ff_cold, 2026-12-21, over codes 5, 6, 10, 16, 23 at 0.75 and 0.95 V), so codes 10 and 16 run mid-range only
ZERO_POINTS = ((5, 0.75), (5, 0.95), (23, 0.75), (23, 0.95), (10, 0.85), (16, 0.85))
REF_EDGE = 50e-12                 # the loop's REF source (0-100 %)
Y1_EDGE = 50e-12                  # the DTC's inv1 output, into the copy of its inv2 and inv3
# the two inverters' delay (this bench, 2026-12-21), so that the sweep is centred on zero phase
FB_LAG = {"tt": 76e-12, "ss_hot": 98e-12, "ff_cold": 59e-12}
ZERO_RUNIN = 1
# no phase is exactly 0 (see EARLY_PHASES); each is FB's crossing less REF's as set, read back from the run
# three phases 45 ps apart: the charge is linear in phase while UP and DN overlap (the reset pulse, >= 150 ps)
ZERO_PHASES = [p * 1e-12 for p in range(-44, 47, 45)]


def zero_name(code, vc):
    return f"pump_zero_{code}_{int(round(vc * 1000))}"


def zero_job(code, vc, vdd, corner="tt"):
    t0s = [PFD_T0 + k * T_REF for k in range(ZERO_RUNIN + len(ZERO_PHASES))]
    phases = [ZERO_PHASES[0]] * ZERO_RUNIN + ZERO_PHASES
    refs = [(t - REF_EDGE / 2, T_REF / 2) for t in t0s]
    lag = FB_LAG.get(corner, FB_LAG["tt"])
    y1 = [(t + ph - lag - Y1_EDGE / 2, T_REF / 2) for t, ph in zip(t0s, phases)]
    tstop = zero_stop()
    name = zero_name(code, vc)
    body = template("pump_zero", REF=pulses(refs, vdd, edge=REF_EDGE), Y1=pulses(y1, vdd, edge=Y1_EDGE),
                    VC=vc, BITS=code_rails(code), TSTOP=f"{tstop:.4e}", OUT=f"{name}.txt")
    return (name, body, ())


def run_zero(name, body, may_fail):
    """A zero deck, once more with a 6 ps step ceiling if ngspice stops it with "timestep too small"
    (with 8 ps every deck did so at an FB edge, tt, 2026-12-21)."""
    try:
        return sr.run(name, body, may_fail)
    except sr.SpiceError as err:
        if "timestep too small" not in str(err).lower() or "tran 7p" not in body:
            raise
        sr.say(f"{name}: timestep too small; run again with a 6 ps step ceiling")
        return sr.run(name, body.replace("tran 7p", "tran 6p").replace(" 0 7p", " 0 6p"), may_fail)


def code_rails(code):
    """The six code bits as rail nodes, bit 0 first."""
    if not 0 <= code < 64:
        raise BenchError(f"pump code {code} outside 0..63")
    return " ".join("vdd" if code >> k & 1 else "0" for k in range(6))


def zero_cycles(t, i, ref, fb, vdd, count, t0=PFD_T0):
    """Phase (FB's rise less REF's, at vdd/2) and net charge into VCTRL of each of `count` reference
    cycles that start at t0, t0 + T_REF...; the charge over 3 ns before to 7 ns after REF's rise. A
    cycle without exactly one rise of each input near REF's raises."""
    out = []
    for k in range(count):
        tk = t0 + k * T_REF
        m = (t >= tk - 3e-9) & (t <= tk + 3e-9)
        r = waves.rises(t[m], ref[m], vdd / 2)
        f = waves.rises(t[m], fb[m], vdd / 2)
        if len(r) != 1 or len(f) != 1:
            raise BenchError(f"cycle {k}: {len(r)} REF and {len(f)} FB rises near {tk * 1e9:.1f} ns, not one each")
        out.append((float(f[0] - r[0]), waves.charge(t, i, tk - 3e-9, tk + 7e-9)))
    return np.array(out)


def charge_zero(phases, charges):
    """The phase at which the net charge a cycle crosses zero, by a straight line through the two
    points either side of the crossing (the charge is linear in phase near zero). The charge must
    rise with the phase (a late FB pumps UP) and change sign exactly once over the sweep; otherwise,
    or on a short or garbled sweep, raises."""
    ph, q = np.asarray(phases, float).ravel(), np.asarray(charges, float).ravel()
    if len(ph) != len(q) or len(ph) < 3 or not (np.all(np.isfinite(ph)) and np.all(np.isfinite(q))):
        raise BenchError("zero: a short sweep, or values that are not numbers")
    order = np.argsort(ph)
    ph, q = ph[order], q[order]
    if np.any(np.diff(ph) <= 0):
        raise BenchError("zero: two cycles at one phase")
    pos = q > 0
    changes = np.where(pos[1:] != pos[:-1])[0]
    if len(changes) != 1:
        raise BenchError(f"zero: the charge changes sign {len(changes)} times over the sweep, not once")
    k = changes[0]
    if pos[k]:
        raise BenchError("zero: the charge falls with the phase (a late FB pumps DN)")
    return float(ph[k] - q[k] * (ph[k + 1] - ph[k]) / (q[k + 1] - q[k]))


def zero_stop():
    """The zero decks' stop time."""
    return PFD_T0 + (ZERO_RUNIN + len(ZERO_PHASES)) * T_REF


def zero_row(t, i, ref, fb, vd, vc, vdd):
    """(zero s, charge at zero phase C, VD - VCTRL V) of one zero deck's waveforms."""
    cyc = zero_cycles(t, i, ref, fb, vdd, ZERO_RUNIN + len(ZERO_PHASES))[ZERO_RUNIN:]
    z = charge_zero(cyc[:, 0], cyc[:, 1])
    slope, icpt = np.polyfit(cyc[:, 0], cyc[:, 1], 1)
    return z, icpt, float(np.mean(vd[t > t[-1] - 5e-9])) - vc


def zero_table(folder, vdd):
    """{(code, vctrl): zero_row} from the zero decks' data."""
    rows = {}
    for code, vc in ZERO_POINTS:
        t, (i, ref, fb, vd) = load(folder / f"{zero_name(code, vc)}.txt", 4, stop=zero_stop())
        rows[(code, vc)] = zero_row(t, i, ref, fb, vd, vc, vdd)
    return rows


def reset_minimum(cycles, zero):
    """The shortest of the four switch ports' pulses (UP, DN, UPB low, DNB low) in the cycle whose
    phase lies nearest the pump's zero: the PFD's reset pulse as the pump sees it."""
    if not cycles:
        raise BenchError("reset_minimum: no cycles")
    at0 = min(cycles, key=lambda c: abs(c["phase"] - zero))
    return float(min(waves.values([at0[k] for k in ("w_up", "w_dn", "on_up", "w_dnb")], "reset_minimum")))


# operating point
def op_start(text):
    """How ngspice found the one operating point of a log: "newton" when it printed no stepping note,
    else "gmin" or "source" for the stepping that completed. A log that fell back to the transient
    operating point, holds no analysis or more than one, or notes a stepping that did not complete,
    raises."""
    if sr.SLOW_OP in text:
        raise BenchError("the operating point fell back to ngspice's transient start")
    if text.count(sr.ANALYSIS) != 1:
        raise BenchError(f"{text.count(sr.ANALYSIS)} analyses in the log, not one")
    low = text.lower()
    if "source stepping completed" in low:
        return "source"
    if "gmin stepping completed" in low:
        return "gmin"
    if "stepping" in low:
        raise BenchError("a stepping note with no completed stepping")
    return "newton"


# main
def main():
    parser = sr.corner_option("Pump bench at one corner")
    parser.add_argument("--folder", default=None, help="run folder outside signoff (default build/local_CORNER)")
    args = parser.parse_args()
    sr.lower_priority()      # the whole-loop runs keep their cores (benches/spicerun.py)
    sr.use_corner(args.corner, args.folder)
    folder = sr.workdir()
    vdd = sr.vdd()
    workers = int(os.environ.get("KANTO_JOBS", "1"))
    sr.say(f"pump bench at {sr.corner()} (vdd {vdd} V), {workers} worker(s), in {folder}")
    for name in ("pump_cpdc.txt", "pump_leak.txt"):  # appended by their decks
        (folder / name).unlink(missing_ok=True)

    jobs = [cpdc_job(vdd), leak_job(vdd)] + cp_jobs(vdd)
    jobs.append(pfd_job("pump_pfd_early", EARLY_PHASES, vdd, "10p"))
    jobs.append(pfd_job("pump_pfd_lock", LOCK_PHASES, vdd, "10p"))
    jobs.append(("pump_vwin", template("pump_vwin", HALF=f"{vdd / 2:.4f}"), ()))
    jobs.append(("pump_r1", template("pump_r1"), ()))
    jobs.append(("pump_lf", template("pump_lf", OUT="pump_lf.txt", TSTOP=f"{LF_STOP:.4e}"), ()))
    jobs += [(f"pump_op_en{en}", template("pump_op", EN=en * vdd, CODE=code_sources(NOMINAL, vdd)), ()) for en in (0, 1)]
    zero_jobs = [zero_job(code, vc, vdd, sr.corner()) + (run_zero,) for code, vc in ZERO_POINTS]
    sr.run_many(zero_jobs + jobs, workers)

    starts = [op_start((folder / f"pump_op_en{en}.log").read_text(errors="replace")) for en in (0, 1)]
    sr.say(f"PFD and pump operating point from ngspice's own start: EN low by {starts[0]}, EN high by {starts[1]}")

    # charge pump, every code in use by DC: Idn - Iup with the replica loop's gate held, and Idn alone
    # (currents the pump draws from VCTRL)
    points = int(round((VCTRL_HI - VCTRL_LO) / DC_STEP)) + 1
    sweeps = split_sweeps(upward(np.loadtxt(folder / "pump_cpdc.txt", ndmin=2), points), len(CODES_IN_USE), points)
    vc = sweeps[0, :, 0]
    mid = int(np.argmin(abs(vc - 0.9)))
    sr.say("code  Icp(0.9 V) uA  error %   Icp span %   worst (Iup-Idn)/I % over 0.5-1.3 V")
    table = {}
    for n, code in enumerate(CODES_IN_USE):
        dn = sweeps[n, :, 3]
        up = dn - sweeps[n, :, 1]
        table[code] = dict(icp=dn[mid], err=code_error_pct(code, dn[mid]), span=100 * (dn.max() - dn.min()) / dn[mid],
                           mm=waves.worst(mismatch_pct(up, dn)), up=up, dn=dn)
        row = table[code]
        sr.say(f"{code:4d} {row['icp'] * 1e6:12.3f} {row['err']:9.3f} {row['span']:10.3f} {row['mm']:12.3f}")

    # charge pump, transient at the nominal point and the corners of the code and VCTRL ranges
    sr.say("code  VCTRL   Iup uA   Idn uA   (Iup-Idn)/I % transient   by DC")
    tran_mm = []
    for code, v in TRAN_POINTS:
        t, (i,) = load(folder / f"{cp_name(code, v)}.txt", 1, stop=CP_STOP)
        up, dn, net = pump_currents(t, i)
        mm = 100 * net / ((up + dn) / 2)
        k = int(np.argmin(abs(vc - v)))
        dc_mm = float(mismatch_pct(table[code]["up"][k], table[code]["dn"][k]))
        tran_mm.append(mm)
        sr.say(f"{code:4d} {v:6.2f} {up * 1e6:8.3f} {dn * 1e6:8.3f} {mm:12.3f} {dc_mm:14.3f}")
        if code == NOMINAL:
            nominal = (up, dn)
    sr.figure("up_ua", nominal[0] * 1e6)
    sr.figure("dn_ua", nominal[1] * 1e6)
    sr.figure("icp_nominal_ua", table[NOMINAL]["icp"] * 1e6)
    sr.figure("icp_code_error_pct", abs(waves.worst([row["err"] for row in table.values()])))
    sr.figure("icp_span_pct", max(row["span"] for row in table.values()))
    sr.figure("mismatch_pct", abs(waves.worst([row["mm"] for row in table.values()] + tran_mm)))

    leak = split_sweeps(np.loadtxt(folder / "pump_leak.txt", ndmin=2), len(LEAK_CODES), 9)
    for n, code in enumerate(LEAK_CODES):
        sr.say(f"leakage at code {code} (pA) over VCTRL 0.5..1.3 V: pump "
               + " ".join(f"{x * 1e12:.2f}" for x in leak[n, :, 1]) + "; filter "
               + " ".join(f"{x * 1e12:.2f}" for x in leak[n, :, 3]))
    sr.figure("leak_na", abs(waves.worst(leak[:, :, 1])) * 1e9)
    sr.figure("lf_leak_na", abs(waves.worst(leak[:, :, 3])) * 1e9)

    # PFD: the pump's zero, the reset pulse at the pump's ports, EARLY
    cyc = pfd_cycles(folder / "pump_pfd_early.txt", EARLY_PHASES, vdd)[2:]
    ph = np.array([c["phase"] for c in cyc])
    q = np.array([c["q"] for c in cyc])
    slope, icpt = np.polyfit(ph, q, 1)
    zero = -icpt / slope
    sr.say("phase ps  net charge fC  EARLY  LOCKWIN  UP ps  DN ps  UPB ps  DNB ps")
    for c in cyc:
        sr.say(f"{c['phase'] * 1e12:7.1f} {c['q'] * 1e15:12.3f} {int(c['early']):6d} {int(c['lockwin']):8d}"
               f" {c['w_up'] * 1e12:6.0f} {c['w_dn'] * 1e12:6.0f} {c['on_up'] * 1e12:7.0f} {c['w_dnb'] * 1e12:7.0f}")
    sr.figure("pump_offset_ps", zero * 1e12)
    sr.figure("pfd_reset_ps", reset_minimum(cyc, zero) * 1e12)
    sr.figure("pfd_gain_ua", slope * 1e6)
    sr.figure("early_offset_ps", (flip(ph, [c["early"] for c in cyc], "EARLY") - zero) * 1e12)

    # LOCKWIN's window in FB - REF on each side
    cyc = pfd_cycles(folder / "pump_pfd_lock.txt", LOCK_PHASES, vdd)[2:]
    sr.say("|phase| ps  LOCKWIN (REF first)  LOCKWIN (FB first)  OR pulse ps (REF first)")
    for c in sorted((c for c in cyc if c["phase"] > 0), key=lambda c: c["phase"]):
        other = min((d for d in cyc if d["phase"] < 0), key=lambda d: abs(d["phase"] + c["phase"]))
        sr.say(f"{c['phase'] * 1e12:10.0f} {int(c['lockwin']):20d} {int(other['lockwin']):19d} {c['w_or'] * 1e12:14.0f}")
    sides = {}
    for sign, key in ((1, "ref"), (-1, "fb")):
        side = [c for c in cyc if c["phase"] * sign > 0]
        sides[key] = lock_window([abs(c["phase"]) for c in side], [c["lockwin"] for c in side],
                                 f"LOCKWIN ({key.upper()} first)")
        sr.figure(f"lockwin_{key}_ps", sides[key] * 1e12)
    sr.figure("lockwin_phase_ps", min(sides.values()) * 1e12)

    # the pump's zero at the loop's codes and edges, in the loop's convention (FB late gives UP)
    rows = zero_table(folder, vdd)
    sr.say("pump's zero at (code, VCTRL V) " + ", ".join(f"({c}, {v})" for c, v in ZERO_POINTS)
           + "; phases " + ", ".join(f"{p * 1e12:.0f}" for p in ZERO_PHASES) + " ps")
    sr.say("code  VCTRL V  Icp uA  zero ps  charge at zero phase fC  VD - VCTRL mV")
    for (code, vc), (z, q0, dv) in rows.items():
        sr.say(f"{code:4d} {vc:8.2f} {UNIT * (code + 1) * 1e6:7.2f} {z * 1e12:8.2f} {q0 * 1e15:14.3f} {dv * 1e3:17.2f}")
    sr.figure("pump_zero_ps", waves.worst([z for z, _, _ in rows.values()]) * 1e12)

    # window comparator against ideal references at 1.25 and 0.55 V
    v = read_values(folder / "pump_vwin.log")
    for key in ("thr_hi", "thr_lo", "iq", "vhi_off", "vlo_off", "iq_off"):
        if key not in v:
            raise BenchError(f"pump_vwin: {key} missing from the log")
    if v["vhi_off"] > 0.1 * vdd or v["vlo_off"] > 0.1 * vdd:
        raise BenchError("vwin: EN = 0 does not hold both outputs low")
    sr.say(f"vwin: trips at {v['thr_hi']:.4f} V (VHI) and {v['thr_lo']:.4f} V (VLO); EN = 0 supply "
           f"{v['iq_off'] * 1e9:.3f} nA")
    sr.figure("vwin_hi_offset_mv", (v["thr_hi"] - 1.25) * 1e3)
    sr.figure("vwin_lo_offset_mv", (v["thr_lo"] - 0.55) * 1e3)
    sr.figure("vwin_uw", v["iq"] * vdd * 1e6)

    # loop filter
    r1 = read_values(folder / "pump_r1.log")
    if "r1_kohm" not in r1:
        raise BenchError("pump_r1: r1_kohm missing from the log")
    sr.figure("lf_r1_kohm", r1["r1_kohm"])
    t, (nc1, vctrl) = load(folder / "pump_lf.txt", 2, stop=LF_STOP)
    pre = t <= LF_PREH_AT
    sr.figure("lf_pre_us", max(settle_time(t[pre], y[pre], 0.9, 1e-3, LF_PRE_AT) for y in (nc1, vctrl)) * 1e6)
    sr.figure("lf_preh_us", max(settle_time(t[~pre], y[~pre], 1.1, 1e-3, LF_PREH_AT) for y in (nc1, vctrl)) * 1e6)


LF_PRE_AT, LF_PREH_AT, LF_STOP = 10e-9, 5e-6, 10e-6


def read_values(path):
    """`name = number` lines of a deck's log, line by line."""
    out = {}
    for line in Path(path).read_text(errors="replace").split("\n"):
        m = sr.VALUE.fullmatch(line.strip())
        if m:
            out[m[1].lower()] = float(m[2])
    return out


if __name__ == "__main__":
    try:
        main()
    except (sr.SpiceError, BenchError, OSError, ValueError, IndexError, KeyError) as err:
        print(f"pump bench failed: {err}", file=sys.stderr)
        sys.exit(1)
