"""Ring-and-monitor bench: supply sensitivity of the ring's settled frequency, compensation on and bypassed.

The bias cell, the ring and its monitor on one supply. For each target 0.8, 0.9 and 1.0 GHz the bench
finds its own operating point (benches share no results):
  1. the servo's settled level VH at REF duty 45, 50 and 55 % and the corner's supply -1 % and +1 %,
     from runs of the monitor and the bias cell alone (the monitor does not see the ring; its ICOMP
     sink works into an 8/1 diode on IB_RING), each started from a level of the runs before, read at
     its last three cycles and run on once from its last state if it still moved;
  2. ring runs at duty 50 %, VH between its -1 % and +1 % levels: f at VCTRL = 0.9 V at every 16th
     band code, then at the codes next to each target, then each chosen code at V_LO or V_HI, on the
     target's side: VCTRL for the target by interpolation. Each window is sized from the periods of
     the run before; the first run's windows hold two periods down to F_FLOOR, and a code slower than
     that is only known to lie below it;
  3. at each duty and supply, one ring run from the operating point at that supply (the bias cell and
     the ring's filters settled) with the servo started at its level: the frequency of each point over
     about one REF cycle; bypassed likewise, once.
Ring runs write CK's waveform and the bench reads its rising edges; a window that holds fewer periods
than it needs is an error.
sens = |(f(+1 %) - f(-1 %)) / f(mean)| / 0.02 in %/% (1 = a bare ring's 1 %/%); the figure is the worst
of the three points and the three duty cycles.

With samples, signoff's header carries the kit's mismatch switch and the sample's seed, and every deck
of a run includes it, so all of a sample's decks hold the same devices: every deck instances bias and
monitor, then the ring where it has one, before any device of its own.

Figures (stdout): sens_pct (compensation on), bare_sens_pct (bypassed). The log has each point.
"""

import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import waves  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGETS = (0.8, 0.9, 1.0)
DUTIES = (0.45, 0.5, 0.55)
DV = 0.01                      # supply -1 % and +1 %
V_LO, V_MID, V_HI = 0.5, 0.9, 1.3
T_REF = 20e-9
REF_DELAY = 1e-9               # REF's first rise
READ_AT = 4e-9                 # servo runs read VH this long after a REF rise, with the sample switch open
SETTLE = 0.8e-6                # from x = 1 (ss_hot: about 40 cycles)
SETTLE_FAR = 0.5e-6            # from the 50 % level to the 45 or 55 % level
SETTLE_NEAR = 0.25e-6          # to the other supply, from a level moved by the 50 % levels' difference
SERVO_BAND = 1.5e-3            # settled: the last three cycles' levels lie within this
START = 4e-9                   # ring runs: the ring's start from its .ic, a few periods
WAIT = 6e-9                    # after a band or VCTRL step (ramps 0.3 and 0.5 ns)
WAIT_V = 20e-9                 # after a VCTRL step over 0.2 V (an 0.8 V step read 0.7 % low 6 ns after it)
EDGE = 0.5e-9
BIT_EDGE = 0.3e-9
T_AVG = 20e-9                  # one REF cycle: the servo's once-a-cycle step averages out
COARSE = (0, 16, 32, 48, 63)   # the period is linear in the code to 1/30 of a code step (tt, 2026-12-21)
F_FLOOR = 0.5e9                # coarse windows hold two periods down to here, well under the lowest target
MARGIN = 1.3                   # windows from a period measured at another code or VCTRL
MARGIN_AVG = 1.12              # sens windows: a duty or supply moves f a few % from the 50 % point


# measurement functions (no simulation)

def sensitivity(f_minus, f_plus, dv=DV):
    """|Δf/f| / |ΔV/V| in %/% for frequencies at supply (1 - dv) and (1 + dv)."""
    for f in (f_minus, f_plus):
        spicerun.check(isinstance(f, (int, float)) and np.isfinite(f) and f > 0, f"sensitivity: bad frequency {f!r}")
    spicerun.check(0 < dv < 0.5, f"sensitivity: bad supply step {dv!r}")
    return abs((f_plus - f_minus) / (0.5 * (f_plus + f_minus))) / (2 * dv)


def nearest_band(freqs, target):
    """Index of the frequency nearest target; every frequency must be there."""
    freqs = np.asarray(freqs, float)
    spicerun.check(freqs.size > 0 and np.all(np.isfinite(freqs)) and np.all(freqs > 0), "nearest_band: a missing band")
    return int(np.argmin(np.abs(freqs - target)))


def band_guess(codes, freqs, target):
    """Code whose frequency is target, interpolating the period linearly against code between measured
    codes (the bank's load is linear in the code; f falls as the code rises); the nearest end when outside."""
    codes, freqs = np.asarray(codes, float), np.asarray(freqs, float)
    spicerun.check(codes.size == freqs.size >= 2 and np.all(np.isfinite(freqs)) and np.all(freqs > 0),
                   "band_guess: a missing band")
    spicerun.check(np.all(np.diff(codes) > 0) and np.all(np.diff(freqs) < 0), "band_guess: f not falling with code")
    return int(round(np.interp(1 / target, 1 / freqs, codes)))


def vctrl_for(target, levels, freqs):
    """VCTRL for target from f at the levels (rising with VCTRL), linear between points; outside the
    band's tuning it returns the nearer end and False, else True."""
    levels, freqs = np.asarray(levels, float), np.asarray(freqs, float)
    spicerun.check(levels.size == freqs.size >= 2 and np.all(np.isfinite(freqs)), "vctrl_for: a missing point")
    spicerun.check(np.all(np.diff(levels) > 0) and np.all(np.diff(freqs) > 0), "vctrl_for: f not rising with VCTRL")
    inside = freqs[0] <= target <= freqs[-1]
    return float(np.interp(target, freqs, levels)), bool(inside)


def window_frequency(edges, t0, t1, count):
    """Frequency in Hz of `count` periods from the first rising edge at or after t0; the last of them must
    come by t1, or the window is too short (or the ring too slow) and it raises."""
    edges = np.asarray(edges, float)
    spicerun.check(count >= 1 and t1 > t0, f"window_frequency: bad window {t0!r}-{t1!r}, {count!r} periods")
    i = int(np.searchsorted(edges, t0))
    spicerun.check(i + count < edges.size and edges[i + count] <= t1,
                   f"the window at {t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns holds fewer than {count} periods")
    return waves.frequency(edges[i:i + count + 1])


def floor_frequency(edges, t0, t1, count, floor):
    """window_frequency, or None when the ring is slower than floor (Hz): the window holds fewer than
    `count` periods, or their frequency is under the floor (which of the two depends on where the first
    edge falls, so both read alike)."""
    spicerun.check(count >= 1 and t1 > t0 and floor > 0, f"floor_frequency: bad window {t0!r}-{t1!r}")
    try:
        f = window_frequency(edges, t0, t1, count)
    except spicerun.SpiceError:
        return None
    return f if f >= floor else None


def measured(codes, freqs):
    """(codes, frequencies) of a coarse run's codes above its floor: those must come first, in rising code
    with falling f, and every code after them must lie below the floor (None). Fewer than two raise."""
    spicerun.check(len(codes) == len(freqs), "measured: codes and frequencies differ in number")
    n = next((k for k, f in enumerate(freqs) if f is None), len(freqs))
    spicerun.check(all(f is None for f in freqs[n:]), "measured: a code above the floor after one below it")
    spicerun.check(n >= 2, "measured: fewer than two codes above the floor")
    c, f = np.asarray(codes[:n], float), np.asarray(freqs[:n], float)
    spicerun.check(bool(np.all(np.isfinite(f)) and np.all(f > 0)), "measured: a frequency is not positive")
    spicerun.check(bool(np.all(np.diff(c) > 0) and np.all(np.diff(f) < 0)), "measured: f not falling with code")
    return [int(x) for x in c], [float(x) for x in f]


def period_at(codes, freqs, code):
    """The period in seconds at a code, linear over the code between measured codes (the load is linear
    in the code); a code outside the measured ones raises."""
    spicerun.check(len(codes) >= 2 and codes[0] <= code <= codes[-1], f"period_at: code {code} not bracketed")
    return float(np.interp(code, codes, [1.0 / f for f in freqs]))


def settled_level(v1, v2, v3, band=SERVO_BAND):
    """The servo's level from its level at three successive cycles, once the three lie within `band`: the
    last one while it still moves one way, their mean when it turned (at ff_cold and in mismatch samples
    the settled servo steps about a millivolt up and down, and at ss_hot about 0.4 mV a cycle one way
    before it stops; ring_monitor bench, 2026-12-21). A wider spread raises: the run is not settled."""
    for v in (v1, v2, v3):
        spicerun.check(isinstance(v, (int, float)) and np.isfinite(v), f"settled_level: bad level {v!r}")
    d1, d2 = v2 - v1, v3 - v2
    spicerun.check(max(v1, v2, v3) - min(v1, v2, v3) <= band,
                   f"settled_level: the servo moved {1e3 * d1:+.2f} then {1e3 * d2:+.2f} mV a cycle: not settled")
    return float(v3) if d1 * d2 >= 0 else float((v1 + v2 + v3) / 3)


# decks

def pwl(points):
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def stop_text(tstop):
    """A ring run's stop as its deck prints it; the run is checked against this, which may lie a
    little short of tstop."""
    return f"{tstop:.5e}"


def deck(vdd, duty, bypass, vh, steps, tstop, data):
    """steps: [(t, code, vctrl)] applied from t on (the first at 0). CK's waveform goes to `data`; the
    servo's level is read after its last REF rise, as the servo runs read it."""
    vc = [(0.0, steps[0][2])]
    bits = [[(0.0, vdd if (steps[0][1] >> i) & 1 else 0.0)] for i in range(6)]
    for t, code, v in steps[1:]:
        vc += [(t, vc[-1][1]), (t + EDGE, v)]
        for i in range(6):
            bits[i] += [(t, bits[i][-1][1]), (t + BIT_EDGE, vdd if (code >> i) & 1 else 0.0)]
    values = {"VDD": f"{vdd:.5g}", "THIGH": f"{duty * T_REF - 50e-12:.5e}", "BYP": f"{vdd if bypass else 0}",
              "VH": f"{vh:.5f}", "VC": pwl(vc), "TSTOP": stop_text(tstop), "DATA": str(data),
              "READ": f"{read_times(tstop)[-1]:.5e}"}
    for i in range(6):
        values[f"B{i}"] = pwl(bits[i])
    return spicerun.template(HERE / "monitor_rm.spice", **values)


def read_times(settle):
    """The three instants at which a servo run of `settle` reads VH: READ_AT after its last three REF rises."""
    last = REF_DELAY + T_REF * np.floor((settle - REF_DELAY - READ_AT) / T_REF) + READ_AT
    return [last - 2 * T_REF, last - T_REF, last]


def servo_deck(vdd, duty, vh, settle, vi=None):
    """A servo run started at VH = vh and VI = vi (vh when None: VI and VH differ a little in steady state,
    so only a run that goes on from a run before starts VI apart)."""
    t1, t2, t3 = read_times(settle)
    return spicerun.template(HERE / "monitor_rmservo.spice", VDD=f"{vdd:.5g}", THIGH=f"{duty * T_REF - 50e-12:.5e}",
                             VH=f"{vh:.5f}", VI=f"{vh if vi is None else vi:.5f}", TSTOP=f"{t3 + 0.5e-9:.5e}",
                             T1=f"{t1:.5e}", T2=f"{t2:.5e}", T3=f"{t3:.5e}")


def servo_levels(vdd, workers):
    """{(duty, sign): VH} settled, chained from x = 1 at duty 50 %, supply -1 %."""
    levels = {}

    def batch(specs):
        jobs = [(f"rm_servo_{int(d * 100)}_{'m' if g < 0 else 'p'}", servo_deck(vdd * (1 + g * DV), d, v, t), ())
                for d, g, v, t in specs]
        for (d, g, v, t), values in zip(specs, spicerun.run_many(jobs, workers=workers)):
            v1, v2, v3 = values["vh_1"], values["vh_2"], values["vh_3"]
            try:
                level = settled_level(v1, v2, v3)
            except spicerun.SpiceError as error:
                # once more from where it got to: a start far off takes the servo longer
                spicerun.say(f"servo at duty {d:.2f}, supply {'-' if g < 0 else '+'}1 %: {error}; running on")
                name = f"rm_servo_{int(d * 100)}_{'m' if g < 0 else 'p'}_on"
                # from the state it reached, VI too: started at VI = VH a settled servo was kicked off its level
                more = spicerun.run(name, servo_deck(vdd * (1 + g * DV), d, v3, SETTLE_NEAR, values["vi_3"]))
                v1, v2, v3 = more["vh_1"], more["vh_2"], more["vh_3"]
                level, t = settled_level(v1, v2, v3), t + SETTLE_NEAR
            levels[(d, g)] = level
            spicerun.say(f"servo at duty {d:.2f}, supply {'-' if g < 0 else '+'}1 %: VH {level:.4f} V (its last three "
                         f"cycles {v1:.4f} {v2:.4f} {v3:.4f} V), from {v:.4f} V over {t * 1e6:.2f} us")

    batch([(0.5, -1, 0.0, SETTLE)])
    base = levels[(0.5, -1)]
    batch([(0.5, 1, base, SETTLE_NEAR), (0.45, -1, base, SETTLE_FAR), (0.55, -1, base, SETTLE_FAR)])
    step = levels[(0.5, 1)] - base
    batch([(0.45, 1, levels[(0.45, -1)] + step, SETTLE_NEAR), (0.55, 1, levels[(0.55, -1)] + step, SETTLE_NEAR)])
    return levels


def ring_run(name, vdd, duty, bypass, vh, points):
    """One ring run; points [(code, vctrl, count, period)]: a window each after START, WAIT and then
    `count` periods sized from `period` (s, an upper bound on the ring's); count None: two periods if the
    ring is at least F_FLOOR, else None. Returns f in GHz of each point (None below the floor)."""
    steps, wins, t, before = [(0.0, points[0][0], points[0][1])], [], START, points[0][1]
    for code, v, count, period in points:
        steps.append((t, code, v))
        wait = WAIT_V if abs(v - before) > 0.2 else WAIT
        n = 2 if count is None else count
        length = (n + 1) / F_FLOOR if count is None else (n + 1) * period
        wins.append((t + wait, t + wait + length, count))
        t += wait + length
        before = v
    data = spicerun.workdir() / f"{name}.txt"
    values = spicerun.run(name, deck(vdd, duty, bypass, vh, steps, t, data))
    t_ck, v_ck = spicerun.wrdata_columns(np.loadtxt(data, ndmin=2), 1, stop=float(stop_text(t)))
    edges = waves.rises(t_ck, v_ck[0], 0.5 * vdd)
    out = []
    for t0, t1, count in wins:
        f = floor_frequency(edges, t0, t1, 2, F_FLOOR) if count is None else window_frequency(edges, t0, t1, count)
        out.append(None if f is None else f * 1e-9)
    spicerun.say(f"{name}: VH {vh:.4f} V at the start, {values['vh_end']:.4f} V after the last REF rise")
    return out


def main():
    args = spicerun.corner_option("Ring-and-monitor bench at one corner").parse_args()
    spicerun.lower_priority()      # the whole-loop runs keep their cores (benches/spicerun.py)
    spicerun.use_corner(args.corner, lambda name: spicerun.ROOT / "build" / f"ring_monitor_{name}")
    vdd = spicerun.vdd()
    seed = os.environ.get("SIGNOFF_SEED", "")
    workers = max(1, min(3, int(os.environ.get("KANTO_JOBS", "3") or 3)))
    spicerun.say(f"ring_monitor bench at {spicerun.corner()}, VDD {vdd} V, "
                 f"{'mismatch sample, seed ' + seed if seed else 'no mismatch'}")

    levels = servo_levels(vdd, workers)
    vh50 = 0.5 * (levels[(0.5, -1)] + levels[(0.5, 1)])

    f_coarse = ring_run("rm_coarse", vdd, 0.5, False, vh50, [(c, V_MID, None, None) for c in COARSE])
    spicerun.say("f at 0.9 V (GHz): " + ", ".join(f"code {c} " + (f"{f:.4f}" if f else f"below {F_FLOOR * 1e-9:g}")
                                                  for c, f in zip(COARSE, f_coarse)))
    codes, freqs = measured(COARSE, f_coarse)
    candidates = []
    for target in TARGETS:
        spicerun.check(target >= freqs[-1] or codes[-1] == COARSE[-1],
                       f"{target} GHz lies below code {codes[-1]}, and the next coarse code is below the floor")
        code = band_guess(codes, freqs, target)
        candidates += [c for c in (code - 1, code, code + 1)
                       if 0 <= c <= codes[-1] and c not in candidates]
    f_cand = ring_run("rm_candidates", vdd, 0.5, False, vh50,
                      [(c, V_MID, 2, MARGIN * period_at(codes, [f * 1e9 for f in freqs], c)) for c in candidates])
    bands = [candidates[nearest_band(f_cand, t)] for t in TARGETS]
    mids = [f_cand[candidates.index(b)] for b in bands]
    # the chosen code at the level on its target's side: VCTRL lies between it and 0.9 V; V_HI's first,
    # so that VCTRL steps once
    sides = [V_LO if m > t else V_HI for t, m in zip(TARGETS, mids)]
    order = sorted(range(len(TARGETS)), key=lambda k: -sides[k])
    f_run = ring_run("rm_tune", vdd, 0.5, False, vh50,
                     [(bands[k], sides[k], 2, MARGIN * 1e-9 / mids[k]) for k in order])
    f_side = [f_run[order.index(k)] for k in range(len(TARGETS))]
    points = []
    for t, b, m, s, fs in zip(TARGETS, bands, mids, sides, f_side):
        levels_v, row = ((s, V_MID), (fs, m)) if s < V_MID else ((V_MID, s), (m, fs))
        v, inside = vctrl_for(t, levels_v, row)
        points.append((t, b, v))
        spicerun.say(f"{t} GHz: code {b}, f({levels_v[0]}, {levels_v[1]} V) = {row[0]:.4f} {row[1]:.4f} GHz, "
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
        pts = [(b, c, n, MARGIN_AVG * 1e-9 / t) for (t, b, c), n in zip(points, counts)]
        return ring_run(f"rm_{name}", v, duty, bypass, vh, pts)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip([job[0] for job in jobs], pool.map(one, jobs)))

    on, bare = {}, {}
    for k, (target, _, _) in enumerate(points):
        for key, _, _ in specs:
            lo, hi = results[f"{key}_m"][k], results[f"{key}_p"][k]
            s = sensitivity(lo, hi)
            (bare if key == "bare" else on)[(key, target)] = s
            spicerun.say(f"{target} GHz {key:4s}: f(-1 %) {lo:.5f} GHz, f(+1 %) {hi:.5f} GHz, {s:.3f} %/%")
    (mode, target), s_on = waves.greatest(on)
    spicerun.say(f"worst on: {s_on:.3f} %/% at {target} GHz, {mode}")
    (_, target), s_bare = waves.greatest(bare)
    spicerun.say(f"worst bypassed: {s_bare:.3f} %/% at {target} GHz")
    spicerun.figure("sens_pct", s_on)
    spicerun.figure("bare_sens_pct", s_bare)


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        spicerun.say(f"ring_monitor bench failed: {error}")
        sys.exit(1)
