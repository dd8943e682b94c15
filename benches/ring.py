"""Ring bench: the ring, its monitor (REF 50 MHz) and the bias cell, at every band code and at VCTRL =
V_LO, 0.9 V and V_HI; monitor on at REF duty 45, 50 and 55 %, and bypassed (duty 50 %).

One transient per (monitor state, duty): after 200 ns for the monitor to settle, the band code steps
through all 64 codes on PWL sources and, inside each code, VCTRL steps V_LO -> 0.9 V -> V_HI; one
period is measured in each window, with ICOMP and IREP averaged over it.

Figures (stdout):
  fmin_ghz, fmax_ghz, overlap_pct                 monitor on, worst over duty 45/50/55 %
  fmin_d45_ghz, fmax_d45_ghz, fmin_d55_ghz, fmax_d55_ghz   monitor on at duty 45 and 55 % (the duty's effect)
  fmin_bare_ghz, fmax_bare_ghz, overlap_bare_pct  monitor bypassed
Each window waits 4 ns after its code or VCTRL step (VCTRL ramps over 0.5 ns) and measures one period.
fmin is the lowest f of any code at V_LO, fmax the highest at V_HI. overlap, for adjacent codes c
(faster) and c+1 (slower): f(c+1, V_HI) - f(c, V_LO), in % of f(c, 0.9 V) - f(c+1, 0.9 V); the least
over the pairs whose 0.9 V frequencies both lie inside 0.78-1.03 GHz.
The log (stderr) has the per-band table, Kvco, and the band and VCTRL for 0.98 GHz.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

V_LO, V_MID, V_HI = 0.5, 0.9, 1.3
LEVELS = (V_LO, V_MID, V_HI)
T_REF = 20e-9
T_SETTLE = 200e-9      # monitor settling before the first window (10 REF cycles)
T_WAIT = 4e-9          # after a code or VCTRL step, before the measured periods (ramp 0.5 ns; at 1.3 ns the
                       # starver gates and the monitor's output were still 0.4 % off their settled frequency)
EDGE = 500e-12         # VCTRL ramps (the loop filter moves far slower): the end of 50 ps ramps stopped runs
                       # with "time step too small" at a repeatable instant (also with KLU and gmin 1e-10)
BIT_EDGE = 300e-12     # band bits ramp slowly as well
REF_EDGE = 50e-12      # REF rise and fall
CODES = range(64)
BAND = (0.78, 1.03)
TARGET = 0.98


def period_guess(code):
    """A generous period for the window length: 1.0 ns in band 0 (ss_hot, V_LO), 3.5 ns in band 63."""
    return 1.0e-9 * (1 + 2.5 * code / 63)


def windows():
    """[(code, level index, start time, window length)] in time order."""
    out, t = [], T_SETTLE
    for code in CODES:
        for j in range(len(LEVELS)):
            length = T_WAIT + 2 * period_guess(code) + 0.1e-9
            out.append((code, j, t, length))
            t += length
    return out, t


def pwl(points):
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def deck(vdd, duty, bypass, tmax=20e-12):
    wins, tstop = windows()
    vc = [(0, LEVELS[0])]
    bits = [[(0, 0.0)] for _ in range(6)]
    meas = []
    for code, j, t0, length in wins:
        vc += [(t0, vc[-1][1]), (t0 + EDGE, LEVELS[j])]
        if j == 0:
            for i in range(6):
                level = vdd if (code >> i) & 1 else 0.0
                bits[i] += [(t0, bits[i][-1][1]), (t0 + BIT_EDGE, level)]
        ts = t0 + T_WAIT
        meas.append(f".meas tran p_{code}_{j} trig v(ck) val={vdd / 2} rise=1 td={ts:.5e} "
                    f"targ v(ck) val={vdd / 2} rise=2 td={ts:.5e}")
        for node in ("mcomp", "rcomp", "mrep", "rrep"):  # a .meas avg takes one node: the meters' drops by difference
            meas.append(f".meas tran {node}_{code}_{j} avg v({node}) from={ts:.5e} to={t0 + length:.5e}")
    meas.append(f".meas tran pavg avg i(vdd) from={T_SETTLE:.5e} to={tstop:.5e}")
    text = (Path(__file__).resolve().parent / "ring_tran.spice").read_text()
    fill = {"VDD": f"{vdd}", "THIGH": f"{duty * T_REF - REF_EDGE:.5e}", "BYP": f"{vdd if bypass else 0}",
            "VC": pwl(vc), "MEAS": "\n".join(meas), "TSTOP": f"{tstop:.5e}",
            "TMAX": f"{tmax:.4g}", "VIC": f"{0.63 * vdd:.4g}"}
    for i in range(6):
        fill[f"B{i}"] = pwl(bits[i])
    for key, value in fill.items():
        text = text.replace("{" + key + "}", value)
    return text


def table(values):
    """f[code, level] in GHz and ICOMP/IREP[code, level] from one run's measures."""
    f = np.full((64, 3), np.nan)
    ratio = np.full((64, 3), np.nan)
    for code in CODES:
        for j in range(3):
            f[code, j] = 1e-9 / values[f"p_{code}_{j}"]
            icomp = values[f"mcomp_{code}_{j}"] - values[f"rcomp_{code}_{j}"]
            irep = values[f"mrep_{code}_{j}"] - values[f"rrep_{code}_{j}"]
            ratio[code, j] = icomp / irep
    return f, ratio


def figures(f):
    fmin = float(np.min(f[:, 0]))
    fmax = float(np.max(f[:, 2]))
    overlaps = []
    for c in range(63):
        if BAND[0] <= f[c + 1, 1] <= BAND[1] and BAND[0] <= f[c, 1] <= BAND[1]:
            step = f[c, 1] - f[c + 1, 1]
            overlaps.append(100 * (f[c + 1, 2] - f[c, 0]) / step if step > 0 else -100.0)
    overlap = min(overlaps) if overlaps else float("nan")
    return fmin, fmax, overlap


def setting_for(f, target):
    """Band and VCTRL for a target frequency: the band whose V_LO-V_HI range holds it nearest its 0.9 V point."""
    best = None
    for c in CODES:
        lo, mid, hi = f[c]
        if lo <= target <= hi:
            if target <= mid:
                v = V_LO + (V_MID - V_LO) * (target - lo) / (mid - lo)
            else:
                v = V_MID + (V_HI - V_MID) * (target - mid) / (hi - mid)
            if best is None or abs(v - V_MID) < abs(best[1] - V_MID):
                best = (c, v)
    return best


def run_one(vdd, name, duty, byp):
    """One transient; a "time step too small" stop is retried once with a 17 ps step ceiling instead of 20 ps.
    The stop is numerical (Newton at a breakpoint, named on a source's branch or a body-network node, at an
    instant that moves with any change of the deck), so a retry with another step ceiling is a new try of the
    same circuit; a deck that fails twice fails the bench."""
    try:
        return spicerun.run(f"ring_{name}", deck(vdd, duty, byp))
    except spicerun.SpiceError as error:
        if "Timestep too small" not in str(error):
            raise
        spicerun.say(f"ring_{name}: {error}; retrying with a 17 ps step ceiling")
        return spicerun.run(f"ring_{name}_r", deck(vdd, duty, byp, tmax=17e-12))


def run_cases(vdd, cases):
    import concurrent.futures
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ["KANTO_JOBS"])) as pool:
        futures = [pool.submit(run_one, vdd, name, duty, byp) for name, duty, byp in cases]
        return [future.result() for future in futures]


def main():
    spicerun.lower_priority()      # the whole-loop runs keep their cores (benches/spicerun.py)
    if "SIGNOFF_HEADER" not in os.environ:
        spicerun.local_corner(spicerun.corner())
    vdd = spicerun.vdd()
    os.environ["KANTO_JOBS"] = str(min(4, int(os.environ.get("KANTO_JOBS", "4")) or 1))
    cases = [("on45", 0.45, False), ("on50", 0.50, False), ("on55", 0.55, False), ("byp", 0.50, True)]
    spicerun.say(f"ring bench at {spicerun.corner()}, VDD {vdd} V: {len(cases)} transients of "
                 f"{windows()[1] * 1e9:.0f} ns, {os.environ['KANTO_JOBS']} at a time")
    results = run_cases(vdd, cases)
    tables = {name: table(values) for (name, _, _), values in zip(cases, results)}
    power = {name: -values["pavg"] * vdd * 1e3 for (name, _, _), values in zip(cases, results)}

    for name, _, _ in cases:
        f, ratio = tables[name]
        spicerun.say(f"\n[{name}] f in GHz at V_LO / 0.9 V / V_HI, Kvco at 0.9 V (MHz/V), ICOMP/IREP at V_LO / V_HI;"
                     f" supply power {power[name]:.2f} mW (ring, monitor and bias)")
        spicerun.say(" code  f(V_LO)  f(0.9)  f(V_HI)  Kvco   tune%  step%  ICOMP/IREP")
        for c in CODES:
            kvco = 1e3 * (f[c, 2] - f[c, 0]) / (V_HI - V_LO)
            tune = 100 * (f[c, 2] - f[c, 0]) / f[c, 1]
            step = 100 * (f[c - 1, 1] - f[c, 1]) / f[c, 1] if c else float("nan")
            spicerun.say(f" {c:4d}  {f[c, 0]:.4f}  {f[c, 1]:.4f}  {f[c, 2]:.4f}  {kvco:5.1f}  {tune:5.2f}  "
                         f"{step:5.2f}  {ratio[c, 0]:+.3f} {ratio[c, 2]:+.3f}")
        fmin, fmax, overlap = figures(f)
        spicerun.say(f"[{name}] fmin {fmin:.4f} GHz, fmax {fmax:.4f} GHz, least overlap {overlap:.1f} %")
        hit = setting_for(f, TARGET)
        spicerun.say(f"[{name}] {TARGET} GHz: " + (f"band {hit[0]} at VCTRL {hit[1]:.3f} V" if hit else "not reached"))

    on = [figures(tables[name][0]) for name in ("on45", "on50", "on55")]
    bare = figures(tables["byp"][0])
    spicerun.figure("fmin_ghz", max(x[0] for x in on))
    spicerun.figure("fmax_ghz", min(x[1] for x in on))
    spicerun.figure("overlap_pct", min(x[2] for x in on))
    for name, (fmin, fmax, _) in (("d45", on[0]), ("d55", on[2])):
        spicerun.figure(f"fmin_{name}_ghz", fmin)
        spicerun.figure(f"fmax_{name}_ghz", fmax)
    spicerun.figure("fmin_bare_ghz", bare[0])
    spicerun.figure("fmax_bare_ghz", bare[1])
    spicerun.figure("overlap_bare_pct", bare[2])


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        spicerun.say(f"ring bench failed: {error}")
        sys.exit(1)
