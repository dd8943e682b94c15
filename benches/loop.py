#!/usr/bin/env python3
"""loop: the whole kanto-clock loop at transistor level, at one corner (signoff command bench `loop`).

What it does, in order, at the corner that signoff (or --corner) gives:
  1. the DTC's gain: its delay at nine codes (benches/loop_dtc.spice), LSB by a least-squares line,
     and G = 8 / (f_out * LSB) for the modulator (three fraction bits);
  2. the ring's preset band: the ring with its monitor (on, clocked by REF) and the bias cell
     (benches/loop_ring.spice). A first run of MON_SETTLE at band 31 settles the monitor's slow nodes
     from VR's DC level; every later run starts them where the run before left them (.ic) and
     measures the last 50 ns of 200. A binary search of the band at VCTRL = 0.9 V, the band nearest
     the target, then that band at 0.7 and 1.1 V, whose line gives the VCTRL of the target and the
     ring's Kvco;
  3. the whole transistor deck (pll/kanto_pll.spice, every cell transistors, the modulator
     rtl/kanto_dsm.sv in Icarus through d_cosim), started settled: VCTRL and C1 at the measured
     VCTRL, the monitor's slow nodes where step 2 left them, the bias filters at their DC level, the
     preset band and G. Every run keeps the pump off (PEN = 0) for its first PRE = 160 ns, while the
     monitor's sampled nodes settle. A probe run (PRE + 80 ns) reads the ring's frequency in the whole
     deck and the feedback edges' phase; if the ring misses the target by more than PROBE_TOL, VCTRL
     moves by Kvco and the probe runs again. The main run starts REF on the last probe's phase,
     releases PEN just before the first aligned edge after PRE, lets the loop run SETTLE cycles and
     measures MEASURE = 64 cycles.
Figures (stdout): lock_error_ps, the peak |FB rise - REF rise| over the 64 measured cycles;
power_mw, the mean supply power over them (output buffer and its 200 fF load included); and the
deck's settings (f_target_ghz, band, vctrl0_v, kvco_mhz_v, dtc_lsb_ps, g_code). To stderr (the
bench's log): progress, the per-cycle phase error, and per cycle the time of D's first change after
DIVOUT rises against FB's rise (DR2), and the run's wall time per simulated microsecond.

The target is a fractional output frequency in the top 5 % of 0.80-1.00 GHz (default 0.9961 GHz);
--freq sets another inside 0.80-1.00 GHz (make demo), and anything outside is refused.
"""

import argparse
import math
import os
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
import spicerun  # noqa: E402
import cosim  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
V_LO, V_HI, V_MID = 0.5, 1.3, 0.9       # the pump's linear range and the filter's preset (deck constants)
F_MIN, F_MAX = 0.80e9, 1.00e9           # the specification's output range
DEFAULT_F = 0.9961e9                    # fractional (N = 19.922), in the top 5 % of the range
SETTLE = 8                              # reference cycles after PEN before the measured window
MEASURE = 64                            # reference cycles measured (specification: 64)
PROBE_TOL = 2e-4                        # the whole-deck probe's frequency error that moves VCTRL
MON_SETTLE = 1.2e-6                     # from its DC level the monitor's VR settles within about 1 us
                                        # (tt: the ring moved -0.9 % in 200 ns, +0.02 % from 0.6 to 1.2 us)
PRE = 160e-9                            # pump off (PEN = 0) this long at the start of every whole-loop run:
                                        # even from .ic the monitor's sampled nodes take about 100 ns, and
                                        # the ring 0.8 %, to settle (tt, ring deck)
LOAD_F = 200e-15                        # the converter's clock input and its wire
REF_EDGE = 50e-12                       # REF's rise and fall in the whole deck (benches/loop.spice)
DTC_CODES = list(range(0, 512, 32)) + [511]


def bits(code, width):
    return [(code >> i) & 1 for i in range(width)]


def pwl_bits(codes, window, width, vdd, edge=50e-12, name="d"):
    """PWL sources that step a bus through codes, one code a window (bit 0 first)."""
    lines = []
    for bit in range(width):
        points, level = [(0.0, ((codes[0] >> bit) & 1) * vdd)], ((codes[0] >> bit) & 1) * vdd
        for k, code in enumerate(codes[1:], start=1):
            new = ((code >> bit) & 1) * vdd
            if new != level:
                points += [(k * window, level), (k * window + edge, new)]
                level = new
        text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        lines.append(f"V{name}{bit} {name}{bit} 0 PWL({text})")
    return "\n".join(lines)


def template(name, **values):
    text = (ROOT / "benches" / name).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in "".join(line for line in text.split("\n") if not line.lstrip().startswith("*")):
        raise spicerun.SpiceError(f"{name}: a placeholder was left unfilled")
    return text


# ---- 1. the DTC's gain ----

def measure_dtc(vdd, f_target):
    window = 20e-9
    body = template("loop_dtc.spice", DBITS=pwl_bits(DTC_CODES, window, 9, vdd, name="d"),
                    STOP=f"{len(DTC_CODES) * window:.6g}",
                    MEAS="\n".join(f".meas tran dly{k} trig v(in) val={{vdd/2}} rise={k + 1} "
                                   f"targ v(out) val={{vdd/2}} rise={k + 1}" for k in range(len(DTC_CODES))))
    values = spicerun.run("loop_dtc", body)
    delays = np.array([values[f"dly{k}"] for k in range(len(DTC_CODES))])
    codes = np.array(DTC_CODES)
    lsb = np.polyfit(codes, delays, 1)[0]
    if lsb <= 0:
        raise spicerun.SpiceError("the DTC's delay does not grow with its code")
    # the gain over the codes the modulator will use (0 to one VCO period), where the INL is what it is
    in_use = codes <= min(511, 1.15 / (f_target * lsb))
    lsb = np.polyfit(codes[in_use], delays[in_use], 1)[0]
    return lsb, delays


# ---- 2. the ring's preset band and VCTRL ----

def monitor_ic(held, prefix):
    """.ic cards for the monitor's slow nodes: HOLD, VRS, INT (reset to VRS's level) and the reset
    level VR, whose divider and 2 pF settle over about a microsecond below their DC level."""
    return (f"v({prefix}xmon.hold)={held['hold']:.5f} v({prefix}xmon.vrs)={held['vrs']:.5f} "
            f"v({prefix}xmon.int)={held['vrs']:.5f} v({prefix}xmon.vr)={held['vr']:.5f}")


RING_RUNS = []      # the ring deck's runs, in order (the last one's operating point starts the whole deck's)


def ring_frequency(name, band, vctrl, vdd, held, stop=200e-9, skip=150e-9):
    """f (Hz) of the ring at one band and VCTRL, monitor on, over the last 50 ns of 200 (the monitor's
    sampled nodes take about 100 ns, five REF cycles, to settle after the start, even from .ic); and
    the monitor's slow levels at the end (for the next run's .ic)."""
    def body(tmax):
        return template("loop_ring.spice", BBITS="\n".join(f"Vb{i} b{i} 0 {bit * vdd:g}" for i, bit in enumerate(bits(band, 6))),
                        VCTRL=f"{vctrl:.4f}", STOP=f"{stop:.6g}", DATA=f"{name}.txt", MONIC=monitor_ic(held, ""),
                        TEND=f"{stop - 1e-9:.6g}", TMAX=tmax)
    try:
        values = spicerun.run(name, body("20p"))
    except spicerun.SpiceError as error:      # once more with another step ceiling, as the ring bench does
        if "Timestep too small" not in str(error):
            raise
        spicerun.say(f"loop: {name}: timestep too small; run again with a 17 ps step ceiling")
        values = spicerun.run(name, body("17p"))
    data = np.loadtxt(spicerun.workdir() / f"{name}.txt")
    rises = crossings(data[:, 0], data[:, 1], vdd / 2, rising=True)
    rises = rises[rises > skip]
    if len(rises) < 4:
        raise spicerun.SpiceError(f"{name}: the ring does not oscillate at band {band}")
    RING_RUNS.append(name)
    held = {"hold": values["hold_end"], "vrs": values["vrs_end"], "vr": values["vr_end"]}
    if not all(0 < level < vdd for level in held.values()):
        raise spicerun.SpiceError(f"{name}: the monitor's held levels left the rails ({held}): not a physical state")
    return (len(rises) - 1) / (rises[-1] - rises[0]), held


def measure_ring(f_target, vdd):
    """Binary search of the band at VCTRL = 0.9 V (code 0 is the fastest), then the nearer of the
    band found and its neighbour, then VCTRL for the target on that band's line. The monitor's held
    levels do not depend on the band or VCTRL (they hold the line's timing error), so each run starts
    them where the run before left them."""
    low, high, seen, held = 0, 63, {}, None
    while high - low > 1:
        mid = (low + high) // 2
        if held is None:      # the first run settles the monitor's slow nodes, from VR's DC level (0.6 VDD)
            start = {"hold": 0.6 * vdd, "vrs": 0.6 * vdd, "vr": 0.6 * vdd}
            seen[mid], held = ring_frequency(f"loop_ring_b{mid}", mid, V_MID, vdd, start, stop=MON_SETTLE,
                                             skip=MON_SETTLE - 50e-9)
            spicerun.say(f"loop: monitor settled over {MON_SETTLE * 1e6:.1f} us: VR {held['vr']:.4f} V, "
                         f"HOLD - VRS {(held['hold'] - held['vrs']) * 1e3:.1f} mV")
        else:
            seen[mid], held = ring_frequency(f"loop_ring_b{mid}", mid, V_MID, vdd, held)
        low, high = (mid, high) if seen[mid] > f_target else (low, mid)
    for code in (low, high):
        if code not in seen:
            seen[code], held = ring_frequency(f"loop_ring_b{code}", code, V_MID, vdd, held)
    band = min((low, high), key=lambda code: abs(seen[code] - f_target))
    volts = [0.7, 0.9, 1.1]
    f_v = []
    for volt in volts:
        if volt == V_MID:
            f_v.append(seen[band])
        else:
            f, held = ring_frequency(f"loop_ring_b{band}_v{int(volt * 100)}", band, volt, vdd, held)
            f_v.append(f)
    slope, f0 = np.polyfit(volts, np.array(f_v), 1)
    vctrl = (f_target - f0) / slope
    if not V_LO <= vctrl <= V_HI:
        raise spicerun.SpiceError(f"band {band} needs VCTRL = {vctrl:.3f} V for {f_target / 1e9:.4f} GHz, "
                                  f"outside V_LO-V_HI")
    return band, vctrl, slope, seen, held


# ---- 3. the whole loop ----

def crossings(t, v, level, rising=True):
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def loop_body(name, vvp, band, vctrl, vdd, held, ref_delay, pen_at, stop, data, nodeset=None):
    return template(
        "loop.spice", COSIM=cosim.lines(vvp.name), **{f"B{i}": f"{b * vdd:g}" for i, b in enumerate(bits(band, 6))},
        VCTRL=f"{vctrl:.5f}", REFDELAY=f"{ref_delay:.6g}", PENAT=f"{pen_at:.6g}", STOP=f"{stop:.6g}",
        DATA=data, LOAD=f"{LOAD_F:.4g}", MONIC=monitor_ic(held, "xpll."), NODESET=nodeset_lines(nodeset))


# nodes that the decks start by .ic: never given a .nodeset as well
IC_NODES = {"vctrl", "xpll.xlf.nc1", "xpll.xring.n1", "xpll.xmon.hold", "xpll.xmon.vrs", "xpll.xmon.int", "xpll.xmon.vr"}
# the ring deck's nets that are internal nets of the whole deck (kanto_pll.spice)
RING_DECK_NETS = {"ib_cp", "ib_ring", "ib_mon", "vref", "icomp", "irep", "ck", "fbck"}


def nodeset_lines(nodes):
    if not nodes:
        return "* (none: ngspice's own start)"
    return "\n".join(f".nodeset v({node})={volts:.6g}" for node, volts in sorted(nodes.items()) if node not in IC_NODES)


def ring_deck_nodeset(log):
    """The ring deck's operating point, renamed into the whole deck (bias, ring and monitor only)."""
    nodes = {}
    for node, volts in spicerun.initial_solution(log).items():
        if node.startswith("x") or node in RING_DECK_NETS:
            nodes[f"xpll.{node}"] = volts
    return nodes


def whole_deck(name, body_for, starts, timeout):
    """Run a whole-loop deck, trying its operating point's starts in turn (a count, not a time): each
    start is a .nodeset (None: ngspice's own). Returns the converged run's operating point."""
    for k, nodes in enumerate(starts):
        try:
            spicerun.run(name, body_for(nodes), timeout=timeout, abandon_slow_op=True)
            return spicerun.initial_solution(spicerun.workdir() / f"{name}.log")
        except spicerun.NoOperatingPoint as error:
            spicerun.say(f"loop: {error} (start {k + 1} of {len(starts)})")
    raise spicerun.SpiceError(f"{name}: no operating point from any of {len(starts)} starts")


def probe(vvp, band, vctrl, vdd, held, f_target, name, ref_delay, starts):
    """The whole deck with the pump off: the ring's frequency over PRE to PRE + 80 ns and the first
    feedback edge after PRE + 10 ns; and the run's operating point."""
    stop = PRE + 80e-9
    folder = spicerun.workdir()
    started = time.time()
    op = whole_deck(name, lambda nodes: loop_body(name, vvp, band, vctrl, vdd, held, ref_delay, 1.0, stop,
                                                   f"{name}.txt", nodes), starts, 3600)
    wall = time.time() - started
    data = np.loadtxt(folder / f"{name}.txt")
    ring = crossings(data[:, 0], data[:, 7], vdd / 2)
    ring = ring[ring > PRE]
    if len(ring) < 10:
        raise spicerun.SpiceError(f"{name}: the ring does not run in the whole deck")
    f_ring = (len(ring) - 1) / (ring[-1] - ring[0])
    spicerun.say(f"loop: {name} at VCTRL {vctrl:.4f} V: ring {f_ring / 1e9:.5f} GHz over {PRE * 1e9:.0f}-{stop * 1e9:.0f} ns "
                 f"(target {f_target / 1e9:.5f}, {(f_ring / f_target - 1) * 100:+.3f} %), {wall:.0f} s")
    fb = crossings(data[:, 0], data[:, 2], vdd / 2)
    fb = fb[fb > PRE + 10e-9]
    if len(fb) < 1:
        raise spicerun.SpiceError(f"{name}: no feedback edge: the divider or the ring does not run")
    return f_ring, fb[0], wall, op


def ref_phase(t_align):
    """REF's PULSE delay that puts its mid-swing crossing on t_align: the delay starts the 50 ps rise,
    which crosses VDD/2 25 ps later (a delay of t_align itself put every run 25 ps off at the start)."""
    t = t_align - REF_EDGE / 2
    return t - T_REF * math.floor(t / T_REF)


def run_loop(f_target, lsb, band, vctrl, kvco, vdd, held):
    folder = spicerun.workdir()
    n_int, frac = cosim.word(f_target)
    g = cosim.gain(f_target, lsb)
    if g / 8 > 511:
        raise spicerun.SpiceError(f"G/8 = {g / 8:.1f} codes exceeds the DTC's 511")
    vvp = cosim.build(folder, "loop_dsm", n_int, frac, g)

    # Probes: the whole deck with the pump off. The ring deck of step 2 carries lighter loads than
    # the whole deck (at tt its VCTRL put the ring 0.05 % fast here, at ff_cold 0.6 % slow), so VCTRL
    # moves by Kvco from the first probe's frequency. REF clocks the monitor, whose settling in the
    # first 100 ns moves the ring's phase with REF's, so the second probe runs on the phase that the
    # first one asks for, and the main run on the second's (tt: a few ps apart; ff_cold, where the
    # correction moved the ring 1.6 %, about 3 ns).
    # The first probe starts its operating point from ngspice's own guess, then from the ring deck's
    # operating point; every later run from the run before (the same circuit, VCTRL a few mV apart).
    ring_op = ring_deck_nodeset(spicerun.workdir() / f"{RING_RUNS[-1]}.log")
    f_ring, t_align, probe_wall, op = probe(vvp, band, vctrl, vdd, held, f_target, "loop_probe", 10e-9,
                                            [None, ring_op])
    ref_delay = ref_phase(t_align)
    if abs(f_ring / f_target - 1) > PROBE_TOL:
        moved = vctrl + (f_target - f_ring) / kvco
        if not V_LO <= moved <= V_HI:
            raise spicerun.SpiceError(f"the probe asks VCTRL = {moved:.4f} V, outside V_LO-V_HI")
        spicerun.say(f"loop: VCTRL {vctrl:.4f} -> {moved:.4f} V from the probe")
        vctrl = moved
    f_ring, t_align, probe_wall, op = probe(vvp, band, vctrl, vdd, held, f_target, "loop_probe2", ref_delay,
                                            [op, ring_op, None])
    ref_delay = ref_phase(t_align)
    spicerun.say(f"loop: feedback edge at {t_align * 1e9:.3f} ns (probe run {probe_wall:.0f} s); REF delay "
                 f"{ref_delay * 1e9:.3f} ns")
    stop = t_align + (SETTLE + MEASURE) * T_REF + 2e-9
    started = time.time()
    pace = probe_wall / (PRE + 80e-9)                     # seconds of wall time per simulated second
    done = threading.Event()

    def progress():                                       # the main run prints nothing until it ends
        while not done.wait(60):
            spent = time.time() - started
            spicerun.say(f"loop: main run {spent / 60:.0f} min in, about {pace * stop / 60:.0f} min at the probe's pace")

    threading.Thread(target=progress, daemon=True).start()
    try:
        whole_deck("loop_main", lambda nodes: loop_body("loop_main", vvp, band, vctrl, vdd, held, ref_delay,
                                                        t_align - 5e-9, stop, "loop_main.txt", nodes),
                   [op, ring_op, None], 3 * 3600)
    finally:
        done.set()
    wall = time.time() - started
    result = analyse(folder / "loop_main.txt", vdd, t_align, wall, stop)
    result["vctrl"] = vctrl
    return result


def analyse(path, vdd, t_align, wall, stop):
    data = np.loadtxt(path)
    t, ref, fb, divout, code, vctrl, isup = (data[:, i] for i in (0, 1, 2, 3, 4, 5, 6))
    ref_r = crossings(t, ref, vdd / 2)
    fb_r = crossings(t, fb, vdd / 2)
    div_r = crossings(t, divout, vdd / 2)
    first = t_align + SETTLE * T_REF - T_REF / 2
    window_refs = ref_r[(ref_r > first)][:MEASURE]
    if len(window_refs) < MEASURE:
        raise spicerun.SpiceError(f"only {len(window_refs)} reference edges in the measured window")
    errors, slips = [], 0
    for r in window_refs:
        near = fb_r[np.abs(fb_r - r) < T_REF / 2]
        if len(near) != 1:
            # a cycle slip: no feedback edge within half a reference period. A PFD reads at most half a
            # period, so the cycle counts as that much error; the log says where it happened.
            slips += 1
            spicerun.say(f"loop: slip at the reference edge at {r * 1e9:.2f} ns ({len(near)} feedback edges near it)")
            errors.append(T_REF / 2)
        else:
            errors.append(near[0] - r)
    errors = np.array(errors)
    # power over the measured window
    lo, hi = window_refs[0], window_refs[-1] + T_REF
    sel = (t >= lo) & (t <= hi)
    power = vdd * np.trapezoid(-isup[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    spicerun.say("cycle  ref_ns      fb-ref_ps   vctrl_v")
    for k, r in enumerate(window_refs):
        spicerun.say(f"{k:5d}  {r * 1e9:10.3f}  {errors[k] * 1e12:9.2f}   {np.interp(r, t, vctrl):.4f}")
    # DR2: per cycle, D's first change after DIVOUT rises, against FB's rise
    spicerun.say("DR2: cycle  divout_rise_ns  fb_rise_ns  d_change_ns  d_change_minus_fb_ns")
    changes = t[1:][np.abs(np.diff(code)) > 0.5]
    for k, rise in enumerate(div_r[div_r > t_align - T_REF]):
        after = changes[changes > rise]
        fbs = fb_r[fb_r > rise]
        if len(after) and len(fbs) and after[0] < rise + T_REF:
            spicerun.say(f"DR2: {k:5d}  {rise * 1e9:12.3f}  {fbs[0] * 1e9:10.3f}  {after[0] * 1e9:10.3f}  "
                         f"{(after[0] - fbs[0]) * 1e9:8.3f}")
    spicerun.say(f"loop: wall {wall:.0f} s for {stop * 1e6:.3f} us simulated = {wall / (stop * 1e6):.0f} s/us")
    return {"errors": errors, "slips": slips, "power": power, "wall": wall, "stop": stop, "data": data, "t_align": t_align,
            "refs": window_refs}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--freq", type=float, default=DEFAULT_F / 1e9, help="output frequency, GHz (0.80-1.00)")
    parser.add_argument("--corner", default=None, help="tt, ss_hot or ff_cold, outside signoff")
    parser.add_argument("--plot", default=None, help="write the lock transient to this PNG")
    args = parser.parse_args()
    f_target = args.freq * 1e9
    if not F_MIN <= f_target <= F_MAX:
        sys.exit(f"loop: {args.freq} GHz is outside the output range 0.80-1.00 GHz; give --freq between 0.80 and 1.00")
    if "SIGNOFF_HEADER" not in os.environ or args.corner:
        spicerun.local_corner(args.corner or "tt")
    vdd = spicerun.vdd()
    spicerun.say(f"loop: corner {spicerun.corner()}, vdd {vdd} V, target {f_target / 1e9:.6f} GHz")
    try:
        spicerun.say("loop: [1/3] the DTC's gain")
        lsb, delays = measure_dtc(vdd, f_target)
        spicerun.say(f"loop: DTC LSB {lsb * 1e12:.3f} ps, delay at code 0 {delays[0] * 1e9:.3f} ns, "
                     f"at 511 {delays[-1] * 1e9:.3f} ns")
        spicerun.say("loop: [2/3] the ring's band and VCTRL")
        band, vctrl, kvco, seen, held = measure_ring(f_target, vdd)
        spicerun.say("loop: bands tried at 0.9 V: " + ", ".join(f"{code}: {f / 1e9:.4f} GHz" for code, f in sorted(seen.items())))
        spicerun.say(f"loop: band {band} ({seen[band] / 1e9:.4f} GHz at 0.9 V), VCTRL {vctrl:.4f} V, "
                     f"Kvco {kvco / 1e6:.1f} MHz/V")
        spicerun.say("loop: [3/3] the whole transistor loop (the longest step)")
        result = run_loop(f_target, lsb, band, vctrl, kvco, vdd, held)
    except spicerun.SpiceError as error:
        sys.exit(f"loop: {error}")
    errors = result["errors"]
    spicerun.figure("f_target_ghz", f_target / 1e9)
    spicerun.figure("band", band)
    spicerun.figure("vctrl0_v", result["vctrl"])
    spicerun.figure("kvco_mhz_v", kvco / 1e6)
    spicerun.figure("dtc_lsb_ps", lsb * 1e12)
    spicerun.figure("g_code", cosim.gain(f_target, lsb))
    spicerun.figure("phase_mean_ps", float(np.mean(errors)) * 1e12)
    spicerun.figure("slips", result["slips"])
    spicerun.figure("lock_error_ps", float(np.max(np.abs(errors))) * 1e12)
    spicerun.figure("power_mw", result["power"] * 1e3)
    spicerun.figure("sim_s_per_us", result["wall"] / (result["stop"] * 1e6))
    if args.plot:
        plot(result, args.plot, f_target, vdd)


def plot(result, path, f_target, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = result["data"]
    t = data[:, 0]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(t * 1e6, data[:, 5], lw=0.8)
    top.set_ylabel("VCTRL (V)")
    top.set_title(f"kanto-clock, whole transistor loop at {spicerun.corner()}, {f_target / 1e9:.4f} GHz")
    bottom.plot(result["refs"] * 1e6, result["errors"] * 1e12, "o-", ms=2, lw=0.8)
    bottom.set_ylabel("FB - REF (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
