"""Ring-and-monitor bench: supply sensitivity of the ring's settled frequency, compensation on and bypassed.

The ring, its monitor (REF 50 MHz, duty 50 %) and the bias cell, all on one supply. For each target
0.8, 0.9 and 1.0 GHz the bench finds its own operating point (benches share no results):
  1. one transient steps the 64 band codes at VCTRL = 0.9 V, monitor on: the band nearest each target;
  2. one transient steps those bands over V_LO, 0.9 V and V_HI: VCTRL for the target by interpolation;
  3. for each target and for compensation on and bypassed, two transients from the operating point at the
     corner's supply -1 % and +1 % (every block settled at that supply, the monitor given 12 REF cycles):
     the mean period over the last 40 ns.
sens = |(f(+1 %) - f(-1 %)) / f(mean)| / 0.02, in %/% (1 = a bare ring's 1 %/%); the figure is the worst of the three targets.

Figures (stdout): sens_pct (compensation on), bare_sens_pct (bypassed). The log has each point.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import ring  # noqa: E402  (the ring bench's deck template, windows and period guesses)

TARGETS = (0.8, 0.9, 1.0)
T_SETTLE = 240e-9      # 12 REF cycles for the monitor (it settles 74 % a cycle)
T_AVG = 40e-9          # the measured stretch at the end
DV = 0.01              # supply -1 % and +1 %


def fixed_deck(vdd, code, vctrl, bypass):
    """A deck at one band code and one VCTRL, with the template of the ring bench."""
    text = (Path(__file__).resolve().parent / "ring_tran.spice").read_text()
    tstop = T_SETTLE + T_AVG + 5e-9
    meas = [f".meas tran n_rise trig v(ck) val={vdd / 2} rise=1 td={T_SETTLE:.5e} "
            f"targ v(ck) val={vdd / 2} rise=31 td={T_SETTLE:.5e}"]
    fill = {"VDD": f"{vdd}", "THIGH": f"{0.5 * ring.T_REF - ring.REF_EDGE:.5e}", "BYP": f"{vdd if bypass else 0}",
            "VC": f"0 {vctrl:.4f}", "MEAS": "\n".join(meas), "TSTOP": f"{tstop:.5e}", "TMAX": "20p",
            "VIC": f"{0.63 * vdd:.4g}"}
    for i in range(6):
        fill[f"B{i}"] = f"0 {vdd if (code >> i) & 1 else 0.0}"
    for key, value in fill.items():
        text = text.replace("{" + key + "}", value)
    return text


def stepped(vdd, codes, levels, name):
    """f[code index, level index] in GHz from one stepping transient (monitor on, duty 50 %)."""
    ring.CODES = list(codes)
    ring.LEVELS = tuple(levels)
    values = ring.run_one(vdd, name, 0.5, False)
    f = np.full((len(codes), len(levels)), np.nan)
    for a, code in enumerate(codes):
        for j in range(len(levels)):
            f[a, j] = 1e-9 / values[f"p_{code}_{j}"]
    return f


def main():
    if "SIGNOFF_HEADER" not in os.environ:
        spicerun.local_corner(spicerun.corner())
    vdd = spicerun.vdd()
    os.environ["KANTO_JOBS"] = str(min(4, int(os.environ.get("KANTO_JOBS", "4")) or 1))
    spicerun.say(f"ring_monitor bench at {spicerun.corner()}, VDD {vdd} V")

    f_mid = stepped(vdd, range(64), (ring.V_MID,), "rm_search")[:, 0]
    bands = [int(np.argmin(np.abs(f_mid - t))) for t in TARGETS]
    spicerun.say("bands at 0.9 V: " + ", ".join(f"{t} GHz -> code {c} ({f_mid[c]:.4f} GHz)"
                                                 for t, c in zip(TARGETS, bands)))
    f3 = stepped(vdd, bands, (ring.V_LO, ring.V_MID, ring.V_HI), "rm_tune")
    points = []
    for t, c, row in zip(TARGETS, bands, f3):
        v = float(np.interp(t, row, (ring.V_LO, ring.V_MID, ring.V_HI))) if row[0] < row[2] else ring.V_MID
        points.append((t, c, min(max(v, ring.V_LO), ring.V_HI)))
        spicerun.say(f"{t} GHz: code {c}, f(V_LO, 0.9, V_HI) = {row[0]:.4f} {row[1]:.4f} {row[2]:.4f} GHz,"
                     f" VCTRL {points[-1][2]:.3f} V")

    jobs = []
    for t, c, v in points:
        for mode in ("on", "byp"):
            for sign in (-1, 1):
                name = f"rm_{int(round(t * 1000))}_{mode}_{'m' if sign < 0 else 'p'}"
                jobs.append((name, fixed_deck(vdd * (1 + sign * DV), c, v, mode == "byp"), ()))
    results = spicerun.run_many(jobs, workers=int(os.environ["KANTO_JOBS"]))
    freq = {name: 30 / values["n_rise"] * 1e-9 for (name, _, _), values in zip(jobs, results)}

    worst = {"on": 0.0, "byp": 0.0}
    for t, c, v in points:
        for mode in ("on", "byp"):
            key = f"rm_{int(round(t * 1000))}_{mode}"
            lo, hi = freq[key + "_m"], freq[key + "_p"]
            sens = abs((hi - lo) / (0.5 * (hi + lo))) / (2 * DV)
            worst[mode] = max(worst[mode], sens)
            spicerun.say(f"{t} GHz {mode:3s}: f(-1 %) {lo:.5f} GHz, f(+1 %) {hi:.5f} GHz, sensitivity {sens:.3f} %/%")
    spicerun.figure("sens_pct", worst["on"])
    spicerun.figure("bare_sens_pct", worst["byp"])


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        spicerun.say(f"ring_monitor bench failed: {error}")
        sys.exit(1)
