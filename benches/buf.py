"""Output-buffer bench: edges and power at 1 GHz into 200 fF at the corner.

benches/buf.spice drives IN with a 1 GHz clock shaped by a kit inverter, EN high for NON cycles and
then low, and OUT carries 200 fF. Figures: rise_ps and fall_ps, the slowest 20-80 % transition of
OUT over the measured cycles, and power_mw, the buffer's mean supply power with its load over whole
cycles. The log holds the mean edges, IN-to-OUT delays, OUT while EN is low (it must stay below
10 % of VDD, or the bench fails) and the input capacitance (benches/buf_cin.spice).
Outside signoff: python3 benches/buf.py [--corner tt|ss_hot|ff_cold].
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import waves  # noqa: E402

TPER = 1e-9
T0 = 0.2e-9          # first edge of the source
NON = 20             # cycles with EN high
SKIP = 5             # of which the first settle
NOFF = 6             # cycles with EN low
HOLD_LOW = 0.1       # OUT's ceiling with EN low, share of VDD


def transitions(t, v, lo, hi, rising, start, stop):
    """Transition times of the edges that start inside [start, stop): from lo to hi for a rising
    edge, hi to lo for a falling one. An edge that turns back before its far level (a runt) or
    never reaches it raises."""
    near, far = (lo, hi) if rising else (hi, lo)
    begins = waves.crossings(t, v, near, rising)
    ends = waves.crossings(t, v, far, rising)
    out = []
    for k, begin in enumerate(begins):
        if not start <= begin < stop:
            continue
        after = ends[ends > begin]
        limit = begins[k + 1] if k + 1 < len(begins) else np.inf
        if not len(after) or after[0] >= limit:
            raise spicerun.SpiceError(f"a {'rising' if rising else 'falling'} edge at {begin * 1e9:.3f} ns "
                                      "does not reach its far level")
        out.append(after[0] - begin)
    return np.array(out)


def delays(t, vin, vout, half, start, stop):
    """Mean IN-to-OUT delays at half swing of the output's rising and falling edges (non-inverting)."""
    out = []
    for rising in (True, False):
        a = waves.crossings(t, vin, half, rising)
        b = waves.crossings(t, vout, half, rising)
        a = a[(a >= start) & (a < stop)]
        d = [b[b > x][0] - x for x in a if np.any(b > x)]
        spicerun.check(len(d) == len(a) and len(d) > 0, "OUT does not follow IN")
        out.append(float(np.mean(d)))
    return tuple(out)


def held_low(t, v, after, ceiling):
    """OUT's highest value after `after`; raises when it passes the ceiling."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    quiet = t > after
    spicerun.check(np.count_nonzero(quiet) > 1, "no samples with EN low")
    peak = float(np.max(v[quiet]))
    spicerun.check(peak < ceiling, f"OUT rises to {peak * 1e3:.1f} mV with EN low "
                                   f"(ceiling {ceiling * 1e3:.0f} mV): it does not hold low")
    return peak


def measure(t, vin, vout, idd, vdd):
    """The bench's figures from its waveforms: rise_ps, fall_ps, power_mw, and the log's extras."""
    toff = T0 + NON * TPER
    start, stop = T0 + SKIP * TPER, toff
    expected = NON - SKIP
    rise = transitions(t, vout, 0.2 * vdd, 0.8 * vdd, True, start, stop)
    fall = transitions(t, vout, 0.2 * vdd, 0.8 * vdd, False, start, stop)
    spicerun.check(len(rise) == expected and len(fall) == expected,
                   f"OUT made {len(rise)} rising and {len(fall)} falling edges in the window, expected {expected}")
    power = waves.mean_power(t, idd, vdd, start, stop)
    tplh, tphl = delays(t, vin, vout, vdd / 2, start, stop)
    low = held_low(t, vout, toff + 1.5 * TPER, HOLD_LOW * vdd)
    return {"rise_ps": float(np.max(rise)) * 1e12, "fall_ps": float(np.max(fall)) * 1e12,
            "power_mw": power * 1e3, "mean_rise_ps": float(np.mean(rise)) * 1e12,
            "mean_fall_ps": float(np.mean(fall)) * 1e12, "tplh_ps": tplh * 1e12, "tphl_ps": tphl * 1e12,
            "en_low_mv": low * 1e3}


def main():
    args = spicerun.corner_option("Output-buffer bench at one corner").parse_args()
    spicerun.lower_priority()      # the whole-loop runs keep their cores
    spicerun.use_corner(args.corner, lambda name: spicerun.ROOT / "build" / f"buf_{name}")
    folder = spicerun.workdir()
    vdd = spicerun.vdd()
    data = folder / "buf_wave.txt"
    toff = T0 + NON * TPER
    tstop = toff + NOFF * TPER
    body = spicerun.template(Path(__file__).with_name("buf.spice"), TOFF=f"{toff:.4e}", TSTOP=f"{tstop:.4e}",
                             DATA=data)
    spicerun.say(f"buf: corner {spicerun.corner()}, vdd {vdd} V, 1 GHz into 200 fF")
    try:
        spicerun.run("buf_tran", body)
        t, (vin, vout, idd) = spicerun.wrdata_columns(np.loadtxt(data), 3, stop=tstop)
    finally:
        data.unlink(missing_ok=True)
    m = measure(t, vin, vout, idd, vdd)
    cin = spicerun.run("buf_cin", Path(__file__).with_name("buf_cin.spice").read_text())
    spicerun.check({"cin_low_ff", "cin_high_ff"} <= cin.keys(), "buf_cin printed no input capacitance")
    spicerun.say(f"edges: mean rise {m['mean_rise_ps']:.1f} ps, mean fall {m['mean_fall_ps']:.1f} ps; "
                 f"IN to OUT {m['tplh_ps']:.1f} ps rising, {m['tphl_ps']:.1f} ps falling")
    spicerun.say(f"EN low: OUT stays below {m['en_low_mv']:.1f} mV")
    spicerun.say(f"input capacitance: {cin['cin_low_ff']:.2f} fF at IN = 0, {cin['cin_high_ff']:.2f} fF at IN = VDD")
    for key in ("rise_ps", "fall_ps", "power_mw"):
        spicerun.figure(key, m[key])


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as err:
        spicerun.say(f"buf bench: {err}")
        sys.exit(1)
