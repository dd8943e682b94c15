"""Monitor line and servo bench: the replica line's delay against its current fraction x, then the
servo's capture, false-lock test and per-cycle gain.

Line: the line alone (monitor_line), its base diode fed x IB_MON by an ideal source, x = 1 down to
0.2, delay from its input's rise to its output's rise (50 % of VDD). The log has the table and the x
at which the delay is kT for REF duty 45, 50 and 55 %.

Servo: the monitor with an ideal IB_MON, the ring's side standing in as its ICOMP diode (8/1) fed an
ideal 50 uA; x is that diode's current over 50 uA. Each run starts from x = 1 (VI = VH = 0) or from
the clamp (VI = VH = VDD, the slowest line), and REF's high time steps by 200 ps after STEP; the error
of cycle n is the line's rise minus REF's fall. The per-cycle gain is 1 - r, r the least-squares ratio
of successive errors about the final level over the cycles after the step.

Usage: python3 benches/monitor_line.py [--corner tt --corner ss_hot ...]; figures (stdout) per corner:
x_d45_CORNER, x_d50_CORNER, x_d55_CORNER, gain_CORNER, settle_us_CORNER, power_mw_CORNER.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import waves  # noqa: E402

HERE = Path(__file__).resolve().parent
XS = (1.0, 0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.25, 0.2)
DUTIES = (0.45, 0.5, 0.55)
T_REF = 20e-9
T_FIRST = 1e-9          # REF's first rise
EDGE = 50e-12
T_STOP = 1.3e-6
T_STEP = 1.0e-6         # REF's high time steps by DK here
DK = 200e-12
SETTLE_TOL = 20e-12     # settled: every later error within 20 ps of the final level
GAIN_CYCLES = 6


# measurement functions (no simulation)

def cycle_errors(ref_rise, ref_fall, line_rise):
    """Per REF cycle (rise to next rise): the line's delay after REF's rise and its error against
    REF's fall, in s. A cycle whose line edge does not come before REF's next rise has NaN delay and
    error (the line is slower than a period). The last REF rise, with no next one, is not a cycle."""
    ref_rise, ref_fall, line_rise = (np.asarray(a, float) for a in (ref_rise, ref_fall, line_rise))
    spicerun.check(ref_rise.size >= 2, "cycle_errors: fewer than two REF rises")
    td, err = [], []
    for a, b in zip(ref_rise[:-1], ref_rise[1:]):
        falls = ref_fall[(ref_fall > a) & (ref_fall < b)]
        spicerun.check(falls.size == 1, f"cycle_errors: {falls.size} REF falls in the cycle at {a:.4g} s")
        lines = line_rise[(line_rise > a) & (line_rise < b)]
        spicerun.check(lines.size <= 1, f"cycle_errors: {lines.size} line rises in the cycle at {a:.4g} s")
        td.append(lines[0] - a if lines.size else np.nan)
        err.append(lines[0] - falls[0] if lines.size else np.nan)
    return np.array(td), np.array(err)


def final_level(err, count=8):
    """Mean of the last `count` errors; raises if any is missing."""
    err = np.asarray(err, float)
    spicerun.check(err.size >= count, f"final_level: fewer than {count} cycles")
    tail = err[-count:]
    spicerun.check(np.all(np.isfinite(tail)), "final_level: a missing error among the last cycles")
    return float(tail.mean())


def per_cycle_gain(err, start, count, final):
    """1 - r, r the least-squares ratio a[n+1]/a[n] of the errors about `final` over cycles start ..
    start + count. G = 1 settles in one cycle; G > 1 overshoots; G < 0 grows."""
    a = np.asarray(err, float)[start:start + count + 1] - final
    spicerun.check(a.size == count + 1 and count >= 2, "per_cycle_gain: too few cycles after the step")
    spicerun.check(np.all(np.isfinite(a)), "per_cycle_gain: a missing error after the step")
    spicerun.check(np.max(np.abs(a[:-1])) > 1e-12, "per_cycle_gain: no response to the step")
    return float(1 - np.dot(a[:-1], a[1:]) / np.dot(a[:-1], a[:-1]))


def settle_cycle(err, final, tol):
    """First cycle from which every error lies within tol of final (missing errors are unsettled)."""
    e = np.asarray(err, float)
    spicerun.check(e.size > 0, "settle_cycle: no cycles")
    bad = np.where(~(np.abs(e - final) <= tol))[0]
    spicerun.check(bad.size == 0 or bad[-1] < e.size - 1, "settle_cycle: not settled by the last cycle")
    return int(bad[-1] + 1) if bad.size else 0


def ripple(t, x, start, stop):
    """Peak-to-peak of x over start..stop (the once-a-cycle step and the sink's kicks)."""
    t, x = waves.samples(t, x, name="ripple")
    inside = (t >= start) & (t <= stop)
    spicerun.check(np.count_nonzero(inside) >= 2, "ripple: fewer than two samples in the window")
    least, most = waves.extremes(x[inside])
    return most - least


def x_for_delay(xs, delays, target):
    """x at which the line's delay equals target, interpolated in log-log; the delay must fall as x
    rises and the target must lie inside the table."""
    xs, delays = np.asarray(xs, float), np.asarray(delays, float)
    spicerun.check(xs.size == delays.size and xs.size >= 2, "x_for_delay: table sizes")
    spicerun.check(np.all(np.isfinite(delays)) and np.all(delays > 0), "x_for_delay: a missing delay")
    order = np.argsort(xs)
    xs, delays = xs[order], delays[order]
    spicerun.check(np.all(np.diff(delays) < 0), "x_for_delay: delay not falling with x")
    spicerun.check(delays[-1] <= target <= delays[0],
                   f"x_for_delay: {target:.4g} s outside {delays[-1]:.4g}-{delays[0]:.4g} s")
    return float(np.exp(np.interp(np.log(target), np.log(delays[::-1]), np.log(xs[::-1]))))


def ref_pwl(vdd, duty, t_stop, t_step=None, dk=0.0):
    """REF's PWL points: period T_REF from T_FIRST, high time duty T_REF (+ dk from t_step on)."""
    points, t0 = [(0.0, 0.0)], T_FIRST
    while t0 < t_stop:
        high = duty * T_REF + (dk if t_step is not None and t0 >= t_step else 0.0)
        points += [(t0, 0.0), (t0 + EDGE, vdd), (t0 + high, vdd), (t0 + high + EDGE, 0.0)]
        t0 += T_REF
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


# decks

def line_deck(vdd):
    sweep = []
    for i, x in enumerate(XS):
        sweep += [f"alterparam x={x}", "reset", "tran 5p 45n 0 20p",
                  f"meas tran td_{i} trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} rise=1"]
    return spicerun.template(HERE / "monitor_line.spice", VDD=f"{vdd}", SWEEP="\n".join(sweep))


def servo_deck(vdd, duty, v0, data):
    return spicerun.template(HERE / "monitor_servo.spice", VDD=f"{vdd}", REF=ref_pwl(vdd, duty, T_STOP, T_STEP, DK),
                             V0=f"{v0}", TSTOP=f"{T_STOP:.4e}", TAVG=f"{T_STEP - 200e-9:.4e}", DATA=data)


def servo_result(path, vdd, stop=T_STOP):
    """The servo run's cycles from its wrdata file, which must reach `stop`."""
    t, (ivm, lo, ref) = spicerun.wrdata_columns(np.loadtxt(path), 3, stop=stop)
    r, f, l = (waves.rises(t, ref, vdd / 2), waves.falls(t, ref, vdd / 2), waves.rises(t, lo, vdd / 2))
    td, err = cycle_errors(r, f, l)
    x = np.interp(r[:-1] + 0.5 * T_REF, t, ivm / 50e-6)
    return r[:-1], td, err, x, (t, ivm / 50e-6)


def analyse(name, path, vdd, duty):
    starts, td, err, x, (t, xt) = servo_result(path, vdd)
    step = int(np.searchsorted(starts, T_STEP))
    ripple_pp = ripple(t, xt, starts[step - 4], starts[step])
    before = final_level(err[:step])
    after = final_level(err)
    settle = settle_cycle(err[:step], before, SETTLE_TOL)
    gain = per_cycle_gain(err, step, GAIN_CYCLES, after)
    spicerun.say(f"{name}: duty {duty:.2f}; cycle, x, t_d (ns), error (ps):")
    for n in list(range(0, min(step, 40))) + list(range(step - 2, min(step + 10, err.size))):
        spicerun.say(f"  {n:3d}  {x[n]:.4f}  {td[n] * 1e9:7.3f}  {err[n] * 1e12:9.1f}")
    spicerun.say(f"{name}: settled within {SETTLE_TOL * 1e12:.0f} ps at cycle {settle} ({settle * T_REF * 1e6:.2f} us),"
                 f" error {before * 1e12:.1f} ps, x {x[step - 1]:.4f}; after the {DK * 1e12:.0f} ps step per-cycle gain"
                 f" {gain:.3f}; ripple of x over the last 4 cycles before it {ripple_pp:.2e} peak to peak")
    spicerun.check(np.all(np.isfinite(err[settle:step])), f"{name}: a line edge missing after settling")
    return settle * T_REF, gain, x[step - 1], ripple_pp


def main():
    parser = argparse.ArgumentParser(description="Monitor line and servo bench, at each corner given")
    parser.add_argument("--corner", choices=list(spicerun.CORNERS), action="append",
                        help="a corner (repeat for more; default tt, ss_hot and ff_cold)")
    corners = parser.parse_args().corner or list(spicerun.CORNERS)
    folder = Path(os.environ.get("SIGNOFF_DIR", spicerun.ROOT / "build" / "monitor_line"))
    for corner in corners:
        spicerun.local_corner(corner, folder / corner)
        vdd = spicerun.vdd()
        spicerun.say(f"monitor_line at {corner}, VDD {vdd} V")
        values = spicerun.run(f"line_{corner}", line_deck(vdd))
        td = np.array([values[f"td_{i}"] for i in range(len(XS))])
        spicerun.say("  x     " + " ".join(f"{x:6.2f}" for x in XS))
        spicerun.say("  t_d ns" + " ".join(f"{d * 1e9:6.2f}" for d in td))
        for duty in DUTIES:
            kt = duty * T_REF
            spicerun.figure(f"x_d{int(duty * 100)}_{corner}", x_for_delay(XS, td, kt))
        spicerun.say(f"  t_d(x = 1) = {td[0] * 1e9:.2f} ns = {td[0] / (0.5 * T_REF):.3f} kT at 50 %")

        runs = [("cap50", 0.5, 0.0)]
        if corner == "ss_hot":
            runs += [("cap45", 0.45, 0.0), ("clamp55", 0.55, vdd)]
        if corner == "ff_cold":
            runs += [("cap55", 0.55, 0.0)]
        jobs = []
        for tag, duty, v0 in runs:
            data = str(folder / corner / f"servo_{tag}.txt")
            jobs.append((f"servo_{corner}_{tag}", servo_deck(vdd, duty, v0, data), ()))
        results = spicerun.run_many(jobs, workers=max(1, min(2, int(os.environ.get("KANTO_JOBS", "2") or 2))))
        for (tag, duty, v0), res in zip(runs, results):
            settle, gain, x, ripple_pp = analyse(f"{corner} {tag}", folder / corner / f"servo_{tag}.txt", vdd, duty)
            power = (-res["pavg"] - 50e-6) * vdd * 1e3
            spicerun.say(f"{corner} {tag}: monitor power {power:.2f} mW (IB_MON included, the ring's 50 uA not)")
            if tag == "cap50":
                spicerun.figure(f"gain_{corner}", gain)
                spicerun.figure(f"settle_us_{corner}", settle * 1e6)
                spicerun.figure(f"power_mw_{corner}", power)
                spicerun.figure(f"x_servo_{corner}", x)
                spicerun.figure(f"ripple_{corner}", ripple_pp)
            else:
                spicerun.figure(f"gain_{tag}_{corner}", gain)


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        spicerun.say(f"monitor_line bench failed: {error}")
        sys.exit(1)
