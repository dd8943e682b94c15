"""Ring-and-monitor bench: supply sensitivity of the ring's settled frequency, compensation on and bypassed.

The bias cell, the ring and its monitor on one supply. For each target 0.8, 0.9 and 1.0 GHz the bench
finds its own operating point (benches share no results):
  1. the servo's settled level VH at REF duty 45, 50 and 55 % and the corner's supply -1 % and +1 %,
     from runs of the monitor and the bias cell alone (the monitor does not see the ring; its ICOMP
     sink works into an 8/1 diode on IB_RING), each started from the level of the run before;
  2. ring runs, duty 50 %, VH between its -1 % and +1 % levels: f at VCTRL = 0.9 V at every eighth band
     code, then at the codes next to each target, then the nearest codes at V_LO and V_HI: VCTRL for
     the target by interpolation;
  3. at each duty and supply, one ring run from the operating point at that supply (the bias cell and
     the ring's filters settled) with the servo started at its level: the frequency of each point over
     about one REF cycle; bypassed likewise, once.
sens = |(f(+1 %) - f(-1 %)) / f(mean)| / 0.02 in %/% (1 = a bare ring's 1 %/%); the figure is the worst
of the three points and the three duty cycles.

With samples, signoff's header carries the kit's mismatch switch and the sample's seed, and every deck
of a run includes it, so all of a sample's decks hold the same devices; the seed goes to the log.

Figures (stdout): sens_pct (compensation on), bare_sens_pct (bypassed). The log has each point.
"""

import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGETS = (0.8, 0.9, 1.0)
DUTIES = (0.45, 0.5, 0.55)
DV = 0.01                      # supply -1 % and +1 %
V_LO, V_MID, V_HI = 0.5, 0.9, 1.3
T_REF = 20e-9
SETTLE = 0.8e-6                # from x = 1 (ss_hot: about 40 cycles)
SETTLE_FAR = 0.6e-6            # from the 50 % level to the 45 or 55 % level
SETTLE_NEAR = 0.3e-6           # from a level of the same duty at the other supply
START = 10e-9                  # ring runs: the ring's start from its .ic
WAIT = 6e-9                    # after a band or VCTRL step (ramps 0.3 and 0.5 ns)
EDGE = 0.5e-9
BIT_EDGE = 0.3e-9
T_AVG = 20e-9                  # one REF cycle: the servo's once-a-cycle step averages out
PERIOD_GUESS = 2.5e-9          # longest period a short window allows for (0.4 GHz)
COARSE = (0, 8, 16, 24, 32, 40, 48, 56, 63)


# ---- measurement functions (no simulation) ----

def sensitivity(f_minus, f_plus, dv=DV):
    """|Δf/f| / |ΔV/V| in %/% for frequencies at supply (1 - dv) and (1 + dv)."""
    for f in (f_minus, f_plus):
        spicerun.check(isinstance(f, (int, float)) and np.isfinite(f) and f > 0, f"sensitivity: bad frequency {f!r}")
    spicerun.check(0 < dv < 0.5, f"sensitivity: bad supply step {dv!r}")
    return abs((f_plus - f_minus) / (0.5 * (f_plus + f_minus))) / (2 * dv)


def worst(values):
    """(key, value) of the largest value of a dict; raises when it is empty or holds a non-finite value."""
    spicerun.check(len(values) > 0, "worst: no values")
    for key, value in values.items():
        spicerun.check(isinstance(value, (int, float)) and np.isfinite(value), f"worst: {key} has no value")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


def nearest_band(freqs, target):
    """Index of the frequency nearest target; every frequency must be there."""
    freqs = np.asarray(freqs, float)
    spicerun.check(freqs.size > 0 and np.all(np.isfinite(freqs)) and np.all(freqs > 0), "nearest_band: a missing band")
    return int(np.argmin(np.abs(freqs - target)))


def band_guess(codes, freqs, target):
    """Code whose frequency is target, interpolating log f against code between measured codes
    (f falls as the code rises); the nearest end when outside."""
    codes, freqs = np.asarray(codes, float), np.asarray(freqs, float)
    spicerun.check(codes.size == freqs.size >= 2 and np.all(np.isfinite(freqs)) and np.all(freqs > 0),
                   "band_guess: a missing band")
    spicerun.check(np.all(np.diff(codes) > 0) and np.all(np.diff(freqs) < 0), "band_guess: f not falling with code")
    return int(round(np.interp(-np.log(target), -np.log(freqs), codes)))


def vctrl_for(target, levels, freqs):
    """VCTRL for target from f at the levels (rising with VCTRL), linear between points; outside the
    band's tuning it returns the nearer end and False, else True."""
    levels, freqs = np.asarray(levels, float), np.asarray(freqs, float)
    spicerun.check(levels.size == freqs.size >= 2 and np.all(np.isfinite(freqs)), "vctrl_for: a missing point")
    spicerun.check(np.all(np.diff(levels) > 0) and np.all(np.diff(freqs) > 0), "vctrl_for: f not rising with VCTRL")
    inside = freqs[0] <= target <= freqs[-1]
    return float(np.interp(target, freqs, levels)), bool(inside)


def frequency(count, span):
    """Frequency from `count` periods that took `span` seconds."""
    spicerun.check(count >= 1 and np.isfinite(span) and span > 0, f"frequency: bad span {span!r}")
    return count / span


# ---- decks ----

def pwl(points):
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def deck(vdd, duty, bypass, vh, steps, start, tstop, meas):
    """steps: [(t, code, vctrl)] applied from t on (the first at 0)."""
    vc = [(0.0, steps[0][2])]
    bits = [[(0.0, vdd if (steps[0][1] >> i) & 1 else 0.0)] for i in range(6)]
    for t, code, v in steps[1:]:
        vc += [(t, vc[-1][1]), (t + EDGE, v)]
        for i in range(6):
            bits[i] += [(t, bits[i][-1][1]), (t + BIT_EDGE, vdd if (code >> i) & 1 else 0.0)]
    fill = {"VDD": f"{vdd:.5g}", "THIGH": f"{duty * T_REF - 50e-12:.5e}", "BYP": f"{vdd if bypass else 0}",
            "VH": f"{vh:.5f}", "VC": pwl(vc), "TSTOP": f"{tstop:.5e}", "MEAS": "\n".join(meas)}
    for i in range(6):
        fill[f"B{i}"] = pwl(bits[i])
    text = (HERE / "monitor_rm.spice").read_text()
    for key, value in fill.items():
        text = text.replace("{" + key + "}", value)
    return text


def period_meas(name, vdd, t0, count):
    return (f".meas tran {name} trig v(ck) val={vdd / 2:.4g} rise=1 td={t0:.5e} "
            f"targ v(ck) val={vdd / 2:.4g} rise={count + 1} td={t0:.5e}")


def servo_deck(vdd, duty, vh, settle):
    text = (HERE / "monitor_rmservo.spice").read_text()
    fill = {"VDD": f"{vdd:.5g}", "THIGH": f"{duty * T_REF - 50e-12:.5e}", "VH": f"{vh:.5f}",
            "TSTOP": f"{settle + 2e-9:.5e}", "TEND": f"{settle:.5e}", "TPREV": f"{settle - T_REF:.5e}"}
    for key, value in fill.items():
        text = text.replace("{" + key + "}", value)
    return text


def servo_levels(vdd, workers):
    """{(duty, sign): VH} settled, chained from x = 1 at duty 50 %, supply -1 %."""
    levels = {}

    def batch(specs):
        jobs = [(f"rm_servo_{int(d * 100)}_{'m' if g < 0 else 'p'}", servo_deck(vdd * (1 + g * DV), d, v, t), ())
                for d, g, v, t in specs]
        for (d, g, v, t), values in zip(specs, spicerun.run_many(jobs, workers=workers)):
            levels[(d, g)] = values["vh_end"]
            spicerun.say(f"servo at duty {d:.2f}, supply {'-' if g < 0 else '+'}1 %: VH {values['vh_end']:.4f} V "
                         f"(a cycle before {values['vh_prev']:.4f} V), from {v:.4f} V over {t * 1e6:.2f} us")

    batch([(0.5, -1, 0.0, SETTLE)])
    base = levels[(0.5, -1)]
    batch([(0.5, 1, base, SETTLE_NEAR), (0.45, -1, base, SETTLE_FAR), (0.55, -1, base, SETTLE_FAR)])
    batch([(0.45, 1, levels[(0.45, -1)], SETTLE_NEAR), (0.55, 1, levels[(0.55, -1)], SETTLE_NEAR)])
    return levels


def windows_run(name, vdd, duty, bypass, vh, points, counts):
    """One ring run; points [(code, vctrl)], one window each after START, counts[k] periods in window k.
    Returns f in GHz of each point."""
    steps, meas, t = [(0.0, points[0][0], points[0][1])], [], START
    for k, ((code, v), count) in enumerate(zip(points, counts)):
        steps.append((t, code, v))
        meas.append(period_meas(f"p_{k}", vdd, t + WAIT, count))
        t += WAIT + (count + 1) * PERIOD_GUESS if count <= 4 else WAIT + T_AVG * 1.25
    values = spicerun.run(name, deck(vdd, duty, bypass, vh, steps, 0, t, meas))
    return [frequency(c, values[f"p_{k}"]) * 1e-9 for k, c in enumerate(counts)]


def main():
    if "SIGNOFF_HEADER" not in os.environ:
        spicerun.local_corner(spicerun.corner(), spicerun.ROOT / "build" / "ring_monitor")
    vdd = spicerun.vdd()
    seed = os.environ.get("SIGNOFF_SEED", "")
    workers = max(1, min(2, int(os.environ.get("KANTO_JOBS", "2") or 2)))
    spicerun.say(f"ring_monitor bench at {spicerun.corner()}, VDD {vdd} V, "
                 f"{'mismatch sample, seed ' + seed if seed else 'no mismatch'}")

    levels = servo_levels(vdd, workers)
    vh50 = 0.5 * (levels[(0.5, -1)] + levels[(0.5, 1)])

    f_coarse = windows_run("rm_coarse", vdd, 0.5, False, vh50, [(c, V_MID) for c in COARSE], [2] * len(COARSE))
    spicerun.say("f at 0.9 V (GHz): " + ", ".join(f"code {c} {f:.4f}" for c, f in zip(COARSE, f_coarse)))
    candidates = []
    for target in TARGETS:
        code = band_guess(COARSE, f_coarse, target)
        candidates += [c for c in (code - 1, code, code + 1) if 0 <= c <= 63 and c not in candidates]
    f_cand = windows_run("rm_candidates", vdd, 0.5, False, vh50, [(c, V_MID) for c in candidates],
                         [2] * len(candidates))
    bands = [candidates[nearest_band(f_cand, t)] for t in TARGETS]
    f_tune = windows_run("rm_tune", vdd, 0.5, False, vh50, [(b, v) for b in bands for v in (V_LO, V_HI)],
                         [2] * (2 * len(bands)))
    points = []
    for i, (t, b) in enumerate(zip(TARGETS, bands)):
        row = [f_tune[2 * i], f_cand[candidates.index(b)], f_tune[2 * i + 1]]
        v, inside = vctrl_for(t, (V_LO, V_MID, V_HI), row)
        points.append((t, b, v))
        spicerun.say(f"{t} GHz: code {b}, f(V_LO, 0.9, V_HI) = {row[0]:.4f} {row[1]:.4f} {row[2]:.4f} GHz, "
                     f"VCTRL {v:.3f} V{'' if inside else ' (outside the band: its nearer end)'}")

    counts = [max(8, int(round(T_AVG * t * 1e9))) for t, _, _ in points]
    specs = [(f"d{int(d * 100)}", d, False) for d in DUTIES] + [("bare", 0.5, True)]
    jobs = []
    for key, duty, bypass in specs:
        for sign in (-1, 1):
            vh = 0.0 if bypass else levels[(duty, sign)]
            jobs.append((f"{key}_{'m' if sign < 0 else 'p'}", vdd * (1 + sign * DV), duty, bypass, vh))

    def one(job):
        name, v, duty, bypass, vh = job
        return windows_run(f"rm_{name}", v, duty, bypass, vh, [(b, c) for _, b, c in points], counts)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip([job[0] for job in jobs], pool.map(one, jobs)))

    on, bare = {}, {}
    for k, (target, _, _) in enumerate(points):
        for key, _, _ in specs:
            lo, hi = results[f"{key}_m"][k], results[f"{key}_p"][k]
            s = sensitivity(lo, hi)
            (bare if key == "bare" else on)[(key, target)] = s
            spicerun.say(f"{target} GHz {key:4s}: f(-1 %) {lo:.5f} GHz, f(+1 %) {hi:.5f} GHz, {s:.3f} %/%")
    (mode, target), s_on = worst(on)
    spicerun.say(f"worst on: {s_on:.3f} %/% at {target} GHz, {mode}")
    (_, target), s_bare = worst(bare)
    spicerun.say(f"worst bypassed: {s_bare:.3f} %/% at {target} GHz")
    spicerun.figure("sens_pct", s_on)
    spicerun.figure("bare_sens_pct", s_bare)


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        spicerun.say(f"ring_monitor bench failed: {error}")
        sys.exit(1)
