"""Output-buffer bench: edges and power at 1 GHz into 200 fF at the corner.

benches/buf.spice drives IN with a 1 GHz clock shaped by a kit inverter, EN high for NON cycles and
then low; OUT carries 200 fF. Prints on stdout (figures):
    rise_ps    20-80 % rise time of OUT, mean over the measured cycles
    fall_ps    80-20 % fall time of OUT
    power_mw   mean supply power of the buffer (its load included) over whole cycles, EN high
and on stderr the worst single edges, OUT's largest excursion while EN is low (it must stay low) and
the input capacitance at IN = 0 and IN = VDD (benches/buf_cin.spice).
Outside signoff: python3 benches/buf.py [tt|ss_hot|ff_cold] writes the corner's models itself.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

TPER = 1e-9
NON = 20             # cycles with EN high; the first 5 settle, the next 15 are measured
SKIP = 5
NOFF = 6             # cycles with EN low


def edges(t, v, lo, hi, rising):
    """20-80 % transition times of every full edge of v."""
    a, b = (lo, hi) if rising else (hi, lo)
    times = []
    for level in (a, b):
        if rising:
            idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
        else:
            idx = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
        times.append(t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx]))
    start, stop = times
    out = []
    for s in start:
        after = stop[stop > s]
        if len(after):
            out.append(after[0] - s)
    return np.array(out), start


def main():
    spicerun.lower_priority()      # the whole-loop runs keep their cores (benches/spicerun.py)
    if "SIGNOFF_HEADER" not in os.environ:
        name = sys.argv[1] if len(sys.argv) > 1 else "tt"
        spicerun.local_corner(name, spicerun.ROOT / "build" / f"buf_{name}")
    folder = spicerun.workdir()
    vdd = spicerun.vdd()
    data = folder / "buf_wave.txt"
    toff = 0.2e-9 + NON * TPER
    tstop = toff + NOFF * TPER
    body = (Path(__file__).with_name("buf.spice").read_text()
            .replace("@NON@", str(NON)).replace("@TOFF@", f"{toff:.4e}")
            .replace("@TSTOP@", f"{tstop:.4e}").replace("@DATA@", str(data)))
    spicerun.say(f"buf: corner {spicerun.corner()}, vdd {vdd} V, 1 GHz into 200 fF")
    try:
        spicerun.run("buf_tran", body)
        raw = np.loadtxt(data)
    finally:
        if data.exists():
            data.unlink()
    t, vout, idd = raw[:, 0], raw[:, 3], raw[:, 5]
    lo, hi = 0.2 * vdd, 0.8 * vdd
    window = (SKIP * TPER, toff)
    rise, rs = edges(t, vout, lo, hi, True)
    fall, fs = edges(t, vout, lo, hi, False)
    rise = rise[(rs[:len(rise)] > window[0]) & (rs[:len(rise)] < window[1])]
    fall = fall[(fs[:len(fall)] > window[0]) & (fs[:len(fall)] < window[1])]
    if len(rise) < NON - SKIP - 1 or len(fall) < NON - SKIP - 1:
        raise spicerun.SpiceError(f"OUT toggled {len(rise)} / {len(fall)} times in the window, "
                                  f"expected {NON - SKIP}")
    a, b = 0.2e-9 + SKIP * TPER, 0.2e-9 + NON * TPER
    sel = (t >= a) & (t <= b)
    trap = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    power = -trap(idd[sel], t[sel]) * vdd / (b - a)
    quiet = t > toff + 1.5 * TPER          # EN low, after the last edge has left
    en_low_max = float(np.max(vout[quiet]))
    cin = spicerun.run("buf_cin", Path(__file__).with_name("buf_cin.spice").read_text())
    spicerun.say(f"edges measured: {len(rise)} rising, {len(fall)} falling; "
                 f"worst rise {rise.max() * 1e12:.1f} ps, worst fall {fall.max() * 1e12:.1f} ps")
    spicerun.say(f"EN low: OUT stays below {en_low_max * 1e3:.1f} mV "
                 f"({'holds low' if en_low_max < 0.1 * vdd else 'FAILS to hold low'})")
    spicerun.say(f"input capacitance: {cin['cin_low_ff']:.2f} fF at IN = 0, {cin['cin_high_ff']:.2f} fF at IN = VDD")
    spicerun.figure("rise_ps", float(rise.mean() * 1e12))
    spicerun.figure("fall_ps", float(fall.mean() * 1e12))
    spicerun.figure("power_mw", float(power * 1e3))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as err:
        spicerun.say(f"buf bench failed: {err}")
        sys.exit(1)
