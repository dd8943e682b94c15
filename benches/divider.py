"""Divider bench: the divider counts right at the ring's fastest and slowest settings.

The divider (cells/mmd.spice) is clocked by the ring's FBCK, with the ring fed by the bias cell
(EN = 1, FAST = 0) and the monitor (BYP = 0, REF 50 MHz), at
    fast: band code 0 (fastest), VCTRL = V_HI = 1.3 V
    slow: band code 63 (slowest), VCTRL = V_LO = 0.5 V.
P steps through 0..5 (ratios 16..21); each value is taken on DIVOUT's falling edge by an ideal
flip-flop, as the logic does it. Every output cycle (DIVOUT rise to rise) after the start-up is
checked: the ring cycles counted in it (FBCK rising edges) against 16 + P, where P is the value
applied at the DIVOUT falling edge before the cycle began (the divider's contract: a P that lands
on the falling edge in cycle k sets cycle k+1).

Each setting runs as two decks (P 5,0,1,2 and 2,3,4,5), four decks in parallel. The transient
starts from the DC operating point (bias filter and monitor nodes settled) with one ring node held
off its mid-point to start the ring; as that operating point converges only for some holds, each
setting first tries a few in 0.3 ns decks and uses the first that converges (printed on stderr).
stdout (figure):  errors = N   miscounted output cycles, all ratios, both settings
stderr: per setting and ratio the counted ratios, the number of cycles, DIVOUT's least high time,
and the ring frequency; DIVOUT's delay after the FBCK edge that ends a cycle (least..most).
A deck that fails, a ring that does not run, or a ratio seen in fewer than two cycles stops the
bench with an error (never a pass).
Outside signoff: python3 benches/divider.py [tt|ss_hot|ff_cold] writes the corner's models itself.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

V_HI, V_LO = 1.3, 0.5
SETTINGS = {  # name: (band code, VCTRL, hold of one P value in s, largest time step)
    "fast": (0, V_HI, 60e-9, "20p"),
    "slow": (63, V_LO, 150e-9, "50p"),
}
HALVES = {"a": [5, 0, 1, 2], "b": [2, 3, 4, 5]}
T0 = 20e-9          # first change of the P staircase
TSKIP = 30e-9       # cycles that start before this are start-up (ring start, divider's first state)
# One stage node of the ring held off its mid-point in the operating point starts it. The monitor's
# integrator and sampled nodes float in the operating point (about 1.58 V), and its VR settles over
# a microsecond: all four start at 0.6 VDD (VR's DC level), as in the ring and loop benches. Left
# floating, the operating point's state at ff_cold once put the fast ring at 0.90 GHz in place of
# 1.33 GHz, where the divider miscounted (docs/failures.md).
RING_IC = "v(xring.n1)={ic} v(xmon.int)={mon} v(xmon.hold)={mon} v(xmon.vrs)={mon} v(xmon.vr)={mon}"
# The operating point of bias + monitor + ring + divider converges or not depending on where the ring
# node is held (ngspice then falls back to a slow transient operating point): each setting first
# tries these holds (fractions of VDD) in a 0.3 ns deck and keeps the first whose operating point
# converges without that fall-back (a count of holds, not a time).
IC_FRACTIONS = (0.0, 0.33, 0.25, 0.45, 0.6)


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), linearly interpolated."""
    if rising:
        idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        idx = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def p_sources(values, hold, vdd):
    """PWL staircases s0..s3 for the P values, one value per hold time from T0 (value 0 before)."""
    lines = []
    for bit in range(4):
        points = ["0 0"]
        level = 0.0
        for i, value in enumerate(values):
            new = vdd if (value >> bit) & 1 else 0.0
            edge = T0 + i * hold
            points += [f"{edge:.6e} {level}", f"{edge + 100e-12:.6e} {new}"]
            level = new
        lines.append(f"VS{bit} s{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


# gmin stepping in the operating point can overflow an expression of a kit poly-resistor model
# ("Error: 1.3e+233, 2 out of range for ^") and still converge; spicerun counts that line as an error.
# A deck is accepted when that is its only error line and its analysis ran to the end.
BENIGN = "out of range for ^"


def run_deck(name, body, timeout=3600, abandon_slow_op=False):
    try:
        return spicerun.run(name, body, timeout=timeout, abandon_slow_op=abandon_slow_op)
    except spicerun.NoOperatingPoint:
        raise
    except spicerun.SpiceError:
        log = (spicerun.workdir() / f"{name}.log").read_text(errors="replace")
        others = [line for line in log.split("\n") if spicerun.ERROR.search(line) and BENIGN not in line]
        if others or "Simulation executed from .control section" not in log or "out of range" not in log:
            raise
        spicerun.say(f"  {name}: accepted with the kit model's overflow note during gmin stepping")
        return {}


def pick_ic(setting, vdd, folder):
    """First ring hold (V) whose operating point converges without ngspice's slow fall-back, in order."""
    trials = []
    for frac in IC_FRACTIONS:
        body, _ = deck(f"divider_op_{setting}_{int(frac * 100)}", setting, [0], vdd, folder, frac * vdd)
        body = body.replace(body[body.index("tran "):body.index(".endc")], "tran 10p 0.3n 0 20p\n")
        trials.append((frac * vdd, f"divider_op_{setting}_{int(frac * 100)}", body))

    def attempt(trial):
        try:
            run_deck(trial[1], trial[2], abandon_slow_op=True)
            return True
        except spicerun.SpiceError:
            return False
    for trial in trials:
        if attempt(trial):
            return trial[0]
    raise spicerun.SpiceError(f"{setting}: no operating point converged (ring node held at {IC_FRACTIONS} x VDD)")


def deck(name, setting, values, vdd, folder, ic=0.0):
    code, vctrl, hold, tmax = SETTINGS[setting]
    bands = "\n".join(f"VB{i} b{i} 0 {vdd if (code >> i) & 1 else 0}" for i in range(6))
    tstop = T0 + len(values) * hold
    data = folder / f"{name}.txt"
    body = (Path(__file__).with_name("divider.spice").read_text()
            .replace("@VCTRL@", f"{vctrl}").replace("@BANDS@", bands)
            .replace("@PSOURCES@", p_sources(values, hold, vdd)).replace("@RINGIC@", RING_IC.format(ic=f"{ic:.3f}", mon=f"{0.6 * vdd:.4f}"))
            .replace("@TSTEP@", "10p").replace("@TSTOP@", f"{tstop:.6e}").replace("@TMAX@", tmax)
            .replace("@DATA@", str(data)))
    return body, data


def check(data, vdd):
    """Cycles of one deck: list of (counted, expected, high_s, delay_s), and the ring frequency."""
    raw = np.loadtxt(data)
    t, fb, dv = raw[:, 0], raw[:, 1], raw[:, 3]
    bits = [raw[:, 5 + 2 * b] for b in range(4)]
    half = vdd / 2
    fbr = crossings(t, fb, half)
    rise = crossings(t, dv, half)
    fall = crossings(t, dv, half, rising=False)
    late = fbr[fbr > TSKIP]
    if len(late) < 100:
        raise spicerun.SpiceError(f"{data.name}: the ring gave {len(late)} edges after start-up")
    freq = (len(late) - 1) / (late[-1] - late[0])

    def p_at(time):
        j = min(np.searchsorted(t, time), len(t) - 1)
        return sum(int(bits[b][j] > half) << b for b in range(4))

    cycles = []
    for k in range(len(rise) - 1):
        if rise[k] < TSKIP:
            continue
        before = fall[fall < rise[k]]
        after = fall[(fall > rise[k]) & (fall < rise[k + 1])]
        if len(before) == 0 or len(after) != 1:
            raise spicerun.SpiceError(f"{data.name}: DIVOUT has no single falling edge around its rise at "
                                      f"{rise[k] * 1e9:.2f} ns")
        counted = int(np.sum((fbr > rise[k]) & (fbr <= rise[k + 1])))
        expected = 16 + p_at(before[-1] + 1.5e-9)
        delay = rise[k] - fbr[fbr < rise[k]][-1]
        cycles.append((counted, expected, after[0] - rise[k], delay))
    return cycles, freq


def main():
    spicerun.lower_priority()      # the whole-loop runs keep their cores (benches/spicerun.py)
    if "SIGNOFF_HEADER" not in os.environ:
        spicerun.local_corner(sys.argv[1] if len(sys.argv) > 1 else "tt")
    folder = spicerun.workdir()
    vdd = spicerun.vdd()
    spicerun.say(f"divider: corner {spicerun.corner()}, vdd {vdd} V; ring fast (band 0, {V_HI} V) "
                 f"and slow (band 63, {V_LO} V), P 0..5 taken on DIVOUT's falling edge")
    jobs, files = [], []
    import concurrent.futures
    workers = max(1, int(os.environ.get("KANTO_JOBS", "4")))  # make test sets 1: signoff runs the corners side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(2, workers)) as pool:
        holds = dict(zip(SETTINGS, pool.map(lambda s: pick_ic(s, vdd, folder), SETTINGS)))
    spicerun.say("  ring node held in the operating point at " + ", ".join(f"{s} {v:.3f} V" for s, v in holds.items()))
    for setting in SETTINGS:
        for half, values in HALVES.items():
            name = f"divider_{setting}_{half}"
            body, data = deck(name, setting, values, vdd, folder, holds[setting])
            jobs.append((name, body, ()))
            files.append((setting, data))
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
            list(pool.map(lambda job: run_deck(job[0], job[1]), jobs))
        results = {setting: ([], []) for setting in SETTINGS}
        for setting, data in files:
            cycles, freq = check(data, vdd)
            results[setting][0].extend(cycles)
            results[setting][1].append(freq)
    finally:
        for _, data in files:
            if data.exists():
                data.unlink()       # waveforms are never kept
    errors = 0
    for setting, (cycles, freqs) in results.items():
        spicerun.say(f"  {setting}: ring {np.mean(freqs) / 1e9:.4f} GHz (FBCK), {len(cycles)} output cycles")
        spicerun.say("    ratio  counted        cycles  DIVOUT high min (ns)")
        for ratio in range(16, 22):
            mine = [c for c in cycles if c[1] == ratio]
            if len(mine) < 2:
                raise spicerun.SpiceError(f"{setting}: ratio {ratio} was checked in {len(mine)} cycles (< 2)")
            counted = sorted({c[0] for c in mine})
            high = min(c[2] for c in mine)
            spicerun.say(f"    {ratio:5d}  {','.join(map(str, counted)):13s}  {len(mine):6d}  {high * 1e9:8.3f}")
        bad = [c for c in cycles if c[0] != c[1]]
        errors += len(bad)
        delays = [c[3] for c in cycles]
        spicerun.say(f"    miscounted {len(bad)}; DIVOUT rise after the FBCK edge {min(delays) * 1e12:.0f}.."
                     f"{max(delays) * 1e12:.0f} ps (modulo one ring period)")
    spicerun.figure("errors", errors)


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        spicerun.say(f"divider: {error}")
        sys.exit(1)
