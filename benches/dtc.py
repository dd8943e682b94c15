"""DTC bench: delay of IN rising -> OUT rising at every code 0..511 at the corner.

One transient (benches/dtc.spice) steps D through all 512 codes, one code per 50 MHz cycle of a
DIVOUT-like IN; the rising crossings of VDD/2 on IN and OUT are interpolated from the written
samples. Prints on stdout (figures):
    range_ns   delay(511) - delay(0)
    lsb_ps     range / 511
    inl_ps     peak |INL| against the end-point line, all codes
    dnl_ps     peak |delay(k+1) - delay(k) - lsb|
and on stderr the per-code table (code, delay_ps, inl_ps), the INL's first harmonics, the longest
delay, the INL over the lower code ranges, and the supply power at 50 MHz (mean over the sweep and
at code 511). The table is written to $SIGNOFF_DIR/dtc_table.csv.
Outside signoff: python3 benches/dtc.py [tt|ss_hot|ff_cold] writes the corner's models itself.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

CODES = 512
WARMUP = 2           # edges at code 0 before the sweep starts
TPER = 20e-9         # 50 MHz
THIGH = 5.0          # ns; DIVOUT is high >= 4 ns
TCHG = 1.0           # ns after IN falls: the logic changes D on DIVOUT's falling edge
T0 = 0.5e-9          # first rising edge of the source
TSTEP = "1n"
TMAX = "1n"          # the truncation-error control (trtol=1) sets the steps near the edges
RELTOL = "1e-4"      # with trtol=1: per-code error < 1 ps against a 2 ps-step reference run


def sources(vdd):
    """Square waves for D0..D8: code n - WARMUP at IN's edge n."""
    lines = []
    for bit in range(9):
        span = 2 ** bit                          # cycles a bit stays at one value
        first = WARMUP + span                    # first edge whose code has this bit set
        delay = T0 + (first - 1) * TPER + (THIGH + TCHG) * 1e-9
        width = span * TPER - 1e-9
        lines.append(f"VD{bit} d{bit} 0 pulse(0 {vdd} {delay:.6e} 1n 1n {width:.6e} {2 * span * TPER:.6e})")
    return "\n".join(lines)


def crossings(t, v, level):
    """Times of rising crossings of level, linearly interpolated."""
    below = v[:-1] < level
    above = v[1:] >= level
    idx = np.nonzero(below & above)[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def main():
    spicerun.lower_priority()      # the whole-loop runs keep their cores (benches/spicerun.py)
    if "SIGNOFF_HEADER" not in os.environ:
        name = sys.argv[1] if len(sys.argv) > 1 else "tt"
        spicerun.local_corner(name, spicerun.ROOT / "build" / f"dtc_{name}")
    folder = spicerun.workdir()
    vdd = spicerun.vdd()
    data = folder / "dtc_wave.txt"
    tstop = T0 + (CODES + WARMUP) * TPER
    body = (Path(__file__).with_name("dtc.spice").read_text()
            .replace("@RELTOL@", RELTOL).replace("@THIGH@", f"{THIGH}").replace("@TCHG@", f"{TCHG}")
            .replace("@DSOURCES@", sources(vdd)).replace("@SAVEEXTRA@", "i(vdut)")
            .replace("@TSTEP@", TSTEP).replace("@TSTOP@", f"{tstop:.6e}")
            .replace("@TMAXFIELD@", f"0 {TMAX}" if TMAX else "")
            .replace("@DATA@", str(data)).replace("@EXTRA@", ""))
    spicerun.say(f"dtc: corner {spicerun.corner()}, vdd {vdd} V, {CODES} codes in one transient")
    try:
        spicerun.run("dtc_sweep", body)
        raw = np.loadtxt(data)
    finally:
        if data.exists():
            data.unlink()       # waveforms are never kept
    t, vin, vout, idd = raw[:, 0], raw[:, 1], raw[:, 3], raw[:, 5]
    tin = crossings(t, vin, vdd / 2)
    tout = crossings(t, vout, vdd / 2)
    if len(tin) != CODES + WARMUP:
        raise spicerun.SpiceError(f"IN gave {len(tin)} rising edges, expected {CODES + WARMUP}")
    # pair every IN edge with the first OUT edge after it (and before the next IN edge)
    delay = np.empty(len(tin))
    for n, te in enumerate(tin):
        after = tout[(tout > te) & (tout < te + TPER)]
        if len(after) == 0:
            raise spicerun.SpiceError(f"no OUT edge after IN edge {n}")
        delay[n] = after[0] - te
    if len(tout) != CODES + WARMUP:
        raise spicerun.SpiceError(f"OUT gave {len(tout)} rising edges, expected {CODES + WARMUP}")
    d = delay[WARMUP:] * 1e12                     # ps, code 0..511
    codes = np.arange(CODES)
    rng = d[-1] - d[0]
    lsb = rng / (CODES - 1)
    inl = d - (d[0] + lsb * codes)
    dnl = np.diff(d) - lsb

    # supply power: energy per cycle from the DUT's own supply (VDUT in the deck)
    energy = []
    for n in range(WARMUP, CODES + WARMUP):
        a, b = T0 + n * TPER, T0 + (n + 1) * TPER
        sel = (t >= a) & (t <= b)
        energy.append(-np.trapezoid(idd[sel], t[sel]) * vdd if hasattr(np, "trapezoid")
                      else -np.trapz(idd[sel], t[sel]) * vdd)
    energy = np.array(energy)
    p_mean = energy.mean() / TPER * 1e3
    p_max = energy[-8:].mean() / TPER * 1e3

    table = folder / "dtc_table.csv"
    with open(table, "w") as out:
        out.write("code,delay_ps,inl_ps\n")
        for k in codes:
            out.write(f"{k},{d[k]:.3f},{inl[k]:.3f}\n")
    spicerun.say("code  delay_ps   inl_ps")
    for k in codes:
        spicerun.say(f"{k:4d} {d[k]:9.2f} {inl[k]:8.3f}")
    spec = np.fft.rfft(inl) / CODES * 2
    spicerun.say("INL harmonics over the code range (ps, amplitude): "
                 + "  ".join(f"h{h}={abs(spec[h]):.3f}" for h in range(1, 6)))
    for top in [t for t in (127, 255, 383) if t < CODES]:
        sub = d[:top + 1]
        line = sub[0] + (sub[-1] - sub[0]) / top * np.arange(top + 1)
        spicerun.say(f"INL over codes 0..{top} (own end points): {np.max(np.abs(sub - line)):.3f} ps")
    spicerun.say(f"delay at code 0 = {d[0]:.1f} ps, at code 511 = {d[-1]:.1f} ps (longest)")
    spicerun.say(f"power at 50 MHz: mean over codes = {p_mean:.3f} mW, at codes 504..511 = {p_max:.3f} mW")
    spicerun.say(f"table written to {table}")
    spicerun.figure("range_ns", rng * 1e-3)
    spicerun.figure("lsb_ps", lsb)
    spicerun.figure("inl_ps", float(np.max(np.abs(inl))))
    spicerun.figure("dnl_ps", float(np.max(np.abs(dnl))))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as err:
        spicerun.say(f"dtc bench failed: {err}")
        sys.exit(1)
