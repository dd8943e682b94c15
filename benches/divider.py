"""Divider bench: the divider counts right alone up to beyond the ring's fastest, and driven by the
ring at its fastest and slowest settings.

alone: the divider (cells/mmd.spice) on its own supply, clocked from an ideal stage-node clock (edges
of a quarter period) through a copy of the ring's output buffer, at 1.05 times the fast run's ring
frequency (at least ALONE_GHZ of the corner).
fast, slow: the divider on the ring's FBCK, the ring fed by the bias cell (EN = 1, FAST = 0) and the
monitor in its two extreme states, at band 0 and VCTRL = V_HI with the servo at x = 1 (no sink), and
at band 63 and V_LO with the servo at its clamp (SETTINGS). Each run stops after a count of DIVOUT falls.

P changes on DIVOUT's falling edge, as the logic changes it, through P_SEQUENCE. Each output cycle
(DIVOUT rise to rise) after the start is judged against 16 + P, where P is the value latched at the
falling edge before the cycle began (the contract stated in cells/mmd.spice). The cycle's length
in clock periods is the difference of the two DIVOUT rises in fractional clock-edge index, so a
DIVOUT delay near a whole clock period does not shift edges between cycles; a fraction more than a
quarter period off a whole number is itself an error.
stdout: errors (fast and slow), alone_errors, alone_ghz, power_mw (the divider alone at alone_ghz).
stderr: per run the counted ratios, cycles, DIVOUT's least high time, clock frequency and period
spread, edges that do not swing rail to rail, and DIVOUT's delay spread.
Outside signoff: python3 benches/divider.py [--corner tt|ss_hot|ff_cold].
"""

import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import waves  # noqa: E402
from spicerun import SpiceError  # noqa: E402

HERE = Path(__file__).resolve().parent
V_HI, V_LO = 1.3, 0.5
# name: (band code, VCTRL, the monitor's state, output cycles judged, DIVOUT falls besides, longest run,
# largest time step). The servo only takes current away from the ring, a step a REF cycle: at x = 1 (its
# start, and bypassed) it sinks nothing, the ring's fastest; at its clamp it sinks 0.75 IB_MON, the
# slowest. The runs hold those two states (the servo's own runs are the ring and monitor benches'): the
# monitor cell itself made a run at the slow setting cost 1.6 s a simulated ns against 0.9 without it.
SETTINGS = {
    "fast": (0, V_HI, "x1", 12, 4, 400e-9, "20p"),
    "slow": (63, V_LO, "sink", 6, 3, 1.2e-6, "100p"),
}
MONITORS = {
    "x1": """* monitor at x = 1: it sinks nothing from ICOMP; its input diode loads IB_MON
XMB ibmon ibmon 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58""",
    "sink": """* monitor at its clamp: its sinks take 0.75 of IB_MON from ICOMP
VMB ibmon ibm 0
XMB ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
FSINK icomp 0 VMB 0.75""",
}
ALONE_CYCLES = 12
EXTRA_FALLS = 4      # DIVOUT falls before the first judged cycle and after the last
ALONE_GHZ = {"tt": 1.4, "ss_hot": 1.3, "ff_cold": 1.6}   # least; 1.05 x the fast ring if that is faster
ALONE_STOP = 400e-9
TSKIP = 20e-9        # cycles that start before this are the start (ring start, divider's first state)
MAX_RESIDUE = 0.25   # of a clock period
# One stage node of the ring held off its mid-point in the operating point starts it.
RING_IC = "v(xring.n1)={ic}"
# The operating point of bias, monitor, ring and divider converges or not depending on where the ring
# node is held (ngspice then falls back to its slow transient operating point): each setting tries
# these holds (fractions of VDD) in turn and keeps the first that converges without that fall-back.
IC_FRACTIONS = (0.6, 0.0, 0.33, 0.25, 0.45)
# gmin stepping in the operating point can overflow an expression of a kit poly-resistor model
# ("Error: 1.3e+233, 2 out of range for ^") and still converge. A deck is accepted when that is
# its only error line and its analysis ran to the end.
BENIGN = "out of range for ^"


def runts(t, v, vdd):
    """Rising crossings of VDD/2 that are not part of a swing from below 0.2 VDD to above 0.8 VDD."""
    mid = waves.rises(t, v, vdd / 2)
    lo = waves.rises(t, v, 0.2 * vdd)
    hi = waves.rises(t, v, 0.8 * vdd)
    bad = 0
    for k, edge in enumerate(mid):
        prev = mid[k - 1] if k else -np.inf
        nxt = mid[k + 1] if k + 1 < len(mid) else np.inf
        if not np.any((lo > prev) & (lo <= edge)) or not np.any((hi >= edge) & (hi < nxt)):
            bad += 1
    return bad


def edge_index(clock, times):
    """Fractional index of each time among the clock's rising edges: k + (t - clock[k]) / period k."""
    clock, times = np.asarray(clock, dtype=float), np.asarray(times, dtype=float)
    if clock.ndim != 1 or len(clock) < 2 or np.any(np.diff(clock) <= 0) or not np.all(np.isfinite(times)):
        raise SpiceError("edge_index: no usable clock")
    k = np.searchsorted(clock, times, side="right") - 1
    if np.any(k < 0) or np.any(k >= len(clock) - 1):
        raise SpiceError("edge_index: a time lies outside the clock's edges")
    return k + (times - clock[k]) / (clock[k + 1] - clock[k])


def cycle_lengths(clock, rises):
    """Length of each output cycle (from one rise to the next) in clock periods: (whole, residue),
    residue = exact - whole."""
    x = edge_index(clock, rises)
    if len(x) < 2:
        raise SpiceError("cycle_lengths: fewer than two output rises")
    span = np.diff(x)
    whole = np.rint(span).astype(int)
    return whole, span - whole


def p_word(t, bits, times, level):
    """P (bit 0 first in bits) read at each of times."""
    t = np.asarray(t, dtype=float)
    if len(bits) != 4 or any(np.shape(b) != t.shape for b in bits) or np.any(np.diff(t) <= 0):
        raise SpiceError("p_word: garbled P waveforms")
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise SpiceError("p_word: a time lies outside the waveform")
    j = np.searchsorted(t, times)
    return sum((np.asarray(bits[b])[j] > level).astype(int) << b for b in range(4))


def judge(clock, rises, falls, t, bits, vdd, tskip):
    """Cycles after tskip: arrays counted, residue, expected ratio, high time, DIVOUT's phase after
    the clock edge (fraction of a period)."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    whole, residue = cycle_lengths(clock, rises)
    keep, expected, high = [], [], []
    for k in range(len(rises) - 1):
        if rises[k] < tskip:
            continue
        before = falls[falls < rises[k]]
        if len(before) == 0:
            continue                # DIVOUT's first rise from its power-up state: no P was taken before it
        inside = falls[(falls > rises[k]) & (falls < rises[k + 1])]
        if len(inside) != 1:
            raise SpiceError(f"DIVOUT has no single falling edge after its rise at {rises[k] * 1e9:.2f} ns")
        keep.append(k)
        expected.append(int(p_word(t, bits, [before[-1] + 1.5e-9], vdd / 2)[0]) + 16)
        high.append(inside[0] - rises[k])
    if not keep:
        raise SpiceError("no output cycle after the start")
    keep = np.array(keep)
    phase = edge_index(clock, rises[keep]) % 1.0
    return whole[keep], residue[keep], np.array(expected), np.array(high), phase


def miscounted(counted, residue, expected):
    """Cycles whose whole count differs from the ratio or whose length is no whole number of periods."""
    counted, residue, expected = (np.asarray(a) for a in (counted, residue, expected))
    if not (counted.shape == residue.shape == expected.shape) or counted.size == 0:
        raise SpiceError("miscounted: no cycles or unequal lists")
    return int(np.sum((counted != expected) | (np.abs(residue) > MAX_RESIDUE)))


def phase_spread(phase):
    """Least and most of DIVOUT's phase after the clock edge, unwrapped around its circular mean."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phase))))
    centre = (angle / (2 * np.pi)) % 1.0
    offset = (np.asarray(phase) - centre + 0.5) % 1.0 - 0.5
    return centre + offset.min(), centre + offset.max()


# P's sequence, one value an output cycle: a one-hot ring of six XSPICE flip-flops on DIVOUT's falling
# edge, started in its first state. Every ratio comes once in six cycles, after steps up and down
# of 1 to 5.
P_SEQUENCE = (0, 5, 1, 4, 2, 3)
P_SEQUENCER = """* P: a one-hot ring of six flip-flops on DIVOUT's falling edge steps P through {seq}
VINIT init 0 pwl(0 {{vdd}} 1n {{vdd}} 1.02n 0)
.model div_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})
.model div_dac dac_bridge(out_low=0 out_high={{vdd}} t_rise=20p t_fall=20p)
.model div_ff d_dff(clk_delay=20p set_delay=1p reset_delay=1p rise_delay=20p fall_delay=20p)
.model div_inv d_inverter(rise_delay=1p fall_delay=1p)
.model div_or d_or(rise_delay=1p fall_delay=1p)
.model div_zero d_pulldown
AADC [divout init] [ddiv dinit] div_adc
AINV ddiv ddivb div_inv
AS0 dq5 ddivb dinit null dq0 null div_ff
{ring}
{ors}
AZERO dzero div_zero
ADAC [dp0 dp1 dp2 dzero] [p0 p1 p2 p3] div_dac
* the run stops at DIVOUT's fall number {falls}
.model div_one d_pullup
AONE dc0 div_one
{counter}
ADONE [dc{falls}] [done] div_dac"""


def p_sequencer(falls, sequence=P_SEQUENCE):
    """XSPICE lines of the one-hot ring that steps P through sequence (values 0..5, P3 held low), and of a
    shift register that raises `done` at DIVOUT's fall number `falls`."""
    if falls < 1:
        raise SpiceError("p_sequencer: the run needs at least one DIVOUT fall")
    if sorted(sequence) != list(range(6)):
        raise SpiceError("p_sequencer: the sequence must hold each of 0..5 once")
    ring = "\n".join(f"AS{k} dq{k - 1} ddivb null dinit dq{k} null div_ff" for k in range(1, len(sequence)))
    ors = []
    for bit in range(3):
        states = [f"dq{k}" for k, value in enumerate(sequence) if (value >> bit) & 1]
        ors.append(f"AOR{bit} [{' '.join(states)}] dp{bit} div_or")
    counter = "\n".join(f"AC{k} dc{k - 1} ddivb null null dc{k} null div_ff" for k in range(1, falls + 1))
    return P_SEQUENCER.format(seq=", ".join(map(str, sequence)), ring=ring, ors="\n".join(ors), falls=falls,
                              counter=counter)


def alone_deck(name, ghz, vdd, folder):
    period = 1e-9 / ghz
    data = folder / f"{name}.txt"
    body = spicerun.template(HERE / "mmd_alone.spice", EDGE=f"{period / 4:.4e}", WIDTH=f"{period / 4:.4e}",
                             PERIOD=f"{period:.4e}", PSEQ=p_sequencer(ALONE_CYCLES + EXTRA_FALLS),
                             HALF=f"{vdd / 2:.4f}", TSTEP="5p", TSTOP=f"{ALONE_STOP:.4e}", TMAX=f"{period / 40:.3e}",
                             DATA=data)
    return body, data


def ring_deck(name, setting, vdd, folder, ic):
    code, vctrl, monitor, cycles, extra, stop, tmax = SETTINGS[setting]
    bands = "\n".join(f"VB{i} b{i} 0 {vdd if (code >> i) & 1 else 0}" for i in range(6))
    data = folder / f"{name}.txt"
    body = spicerun.template(HERE / "divider.spice", VCTRL=vctrl, BANDS=bands, MONITOR=MONITORS[monitor],
                             PSEQ=p_sequencer(cycles + extra), HALF=f"{vdd / 2:.4f}",
                             RINGIC=RING_IC.format(ic=f"{ic:.3f}"), TSTEP="10p", TSTOP=f"{stop:.4e}", TMAX=tmax,
                             DATA=data)
    return body, data


STOPPED = "condition met: stop"


def run_deck(name, body, abandon_slow_op=False):
    """Run a deck; a run that its own stop condition ended (the DIVOUT fall count) counts as complete."""
    try:
        return spicerun.run(name, body, timeout=3600, abandon_slow_op=abandon_slow_op)
    except spicerun.NoOperatingPoint:
        raise
    except SpiceError:
        log = (spicerun.workdir() / f"{name}.log").read_text(errors="replace")
        others = [line for line in log.split("\n") if spicerun.ERROR.search(line) and BENIGN not in line]
        ended = spicerun.ANALYSIS in log or STOPPED in log
        if others or not ended:
            raise
        if BENIGN in log:
            spicerun.say(f"  {name}: accepted with the kit model's overflow note during gmin stepping")
        return {}


def run_ring(setting, vdd, folder):
    """The setting's deck from the first ring hold whose operating point converges."""
    for frac in IC_FRACTIONS:
        name = f"divider_{setting}"
        body, data = ring_deck(name, setting, vdd, folder, frac * vdd)
        try:
            run_deck(name, body, abandon_slow_op=True)
        except spicerun.NoOperatingPoint:
            spicerun.say(f"  {setting}: no operating point with the ring node held at {frac:.2f} VDD")
            continue
        spicerun.say(f"  {setting}: ring node held at {frac:.2f} VDD in the operating point")
        return data
    raise SpiceError(f"{setting}: no operating point converged (ring node held at {IC_FRACTIONS} x VDD)")


def analyse(label, data, vdd, tskip, least):
    """analyse_wave on a run's wrdata file."""
    try:
        raw = np.loadtxt(data, ndmin=2)
    except (OSError, ValueError) as err:
        raise SpiceError(f"{label}: unreadable waveform ({err})") from None
    t, columns = spicerun.wrdata_columns(raw, 7)
    return analyse_wave(label, t, columns, vdd, tskip, least)


def analyse_wave(label, t, columns, vdd, tskip, least):
    """Miscounted cycles of one run, with its table on stderr: (miscounted, mean divider power in W
    from tskip to the run's end, mean clock frequency in Hz, least DIVOUT high time in s). columns:
    the clock, DIVOUT, P0..P3 and the divider's supply current. Each ratio must be judged in `least`
    cycles."""
    ck, dv, p0, p1, p2, p3, idd = columns
    half = vdd / 2
    clock = waves.rises(t, ck, half)
    late = clock[clock > tskip]
    if len(late) < 50:
        raise SpiceError(f"{label}: the clock gave {len(late)} edges after the start")
    periods = np.diff(late)
    counted, residue, expected, high, phase = judge(clock, waves.rises(t, dv, half), waves.falls(t, dv, half),
                                                    t, [p0, p1, p2, p3], vdd, tskip)
    bad = miscounted(counted, residue, expected)
    sel = t > tskip
    spicerun.say(f"  {label}: clock {1e-9 / np.mean(periods):.4f} GHz (period {periods.min() * 1e12:.1f}.."
                 f"{periods.max() * 1e12:.1f} ps, {runts(t[sel], ck[sel], vdd)} edges short of rail to rail), "
                 f"{len(counted)} output cycles")
    spicerun.say("    ratio  counted        cycles  DIVOUT high min (ns)")
    for ratio in range(16, 22):
        mine = expected == ratio
        if np.count_nonzero(mine) < least:
            raise SpiceError(f"{label}: ratio {ratio} was judged in {np.count_nonzero(mine)} cycles (< {least})")
        seen = ",".join(str(c) for c in sorted(set(counted[mine].tolist())))
        spicerun.say(f"    {ratio:5d}  {seen:13s}  {np.count_nonzero(mine):6d}  {high[mine].min() * 1e9:8.3f}")
    lo, hi = phase_spread(phase)
    spicerun.say(f"    miscounted {bad}; residue at most {np.abs(residue).max():.3f} period; DIVOUT's phase after "
                 f"the clock edge {lo:.3f}..{hi:.3f} period ({(hi - lo) * np.mean(periods) * 1e12:.0f} ps spread)")
    power = waves.mean_power(t, idd, vdd, tskip, t[-1])
    return bad, power, 1 / np.mean(periods), high.min()


def main():
    args = spicerun.corner_option("Divider bench at one corner").parse_args()
    spicerun.lower_priority()      # the whole-loop runs keep their cores (benches/spicerun.py)
    spicerun.use_corner(args.corner)
    folder = spicerun.workdir()
    vdd = spicerun.vdd()
    corner = spicerun.corner()
    spicerun.say(f"divider: corner {corner}, vdd {vdd} V; ring fast (band 0, {V_HI} V, x = 1) and slow (band 63, "
                 f"{V_LO} V, the servo's clamp); then alone above the fast ring; P through {P_SEQUENCE} on "
                 "DIVOUT's falling edge")
    names = [folder / f"divider_{s}.txt" for s in SETTINGS] + [folder / "divider_alone.txt"]
    workers = max(1, min(2, int(os.environ.get("KANTO_JOBS", "2"))))
    results = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            rings = {setting: pool.submit(run_ring, setting, vdd, folder) for setting in SETTINGS}
            for setting in SETTINGS:
                cycles = SETTINGS[setting][3]
                results[setting] = analyse(setting, rings[setting].result(), vdd, TSKIP, 2 if cycles >= 12 else 1)
                if setting == "fast":
                    ghz = max(ALONE_GHZ.get(corner, max(ALONE_GHZ.values())), 1.05e-9 * results["fast"][2])
                    body, alone_data = alone_deck("divider_alone", round(ghz, 3), vdd, folder)
                    alone = pool.submit(run_deck, "divider_alone", body)
            alone.result()
        results["alone"] = analyse(f"alone at {ghz:.3f} GHz", alone_data, vdd, TSKIP, 2)
    finally:
        for data in names:
            if data.exists():
                data.unlink()       # waveforms are never kept
    errors = sum(results[s][0] for s in SETTINGS)
    spicerun.say(f"  divider alone: {results['alone'][1] * 1e3:.3f} mW at {ghz:.3f} GHz; DIVOUT high at least "
                 + ", ".join(f"{results[s][3] * 1e9:.2f} ns {s}" for s in results))
    spicerun.figure("alone_errors", results["alone"][0])
    spicerun.figure("alone_ghz", ghz)
    spicerun.figure("power_mw", results["alone"][1] * 1e3)
    spicerun.figure("errors", errors)


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        spicerun.say(f"divider: {error}")
        sys.exit(1)
