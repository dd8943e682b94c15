"""Pump mismatch bench: UP against DN of one pump instance by DC, over the codes and VCTRL in use.

`python3 benches/pump_dc.py [--corner tt] [--seed N]` outside signoff (N draws a mismatch sample as
signoff does for a row with samples). Figures to stdout, tables to stderr; a failed run exits 1.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicerun as sr  # noqa: E402
import pump  # noqa: E402

# every bank bit on and off at least once, 0.25x to 2x of code 23
CODES = (5, 10, 15, 16, 23, 31, 32, 47)
VCTRL = (0.5, 0.7, 0.9, 1.1, 1.3)
VREF = 0.9
POINT = re.compile(r"^pumpdc\s+(.*)$", re.M)


class BenchError(sr.SpiceError):
    pass


def point_lines(code, vc, vdd, k):
    """Control lines for point k: the loop settles PG and VD with both switches off, switches hold
    them there, then UP and DN conduct alone; Iup, Idn, PG and VD kept in variables of the point."""
    return [f"alter vb{b} dc = {vdd if code >> b & 1 else 0}" for b in range(6)] + [
        f"alter vc dc = {vc}", "alter vhold dc = 0", "alter vup dc = 0", f"alter vupb dc = {vdd}",
        "alter vdn dc = 0", f"alter vdnb dc = {vdd}", "op",
        "let pg = v(xcp.pg)", "let vdx = v(xcp.vd)", f"set pg{k} = $&pg", f"set vd{k} = $&vdx",
        "alter vhp dc = $&pg", "alter vhd dc = $&vdx", f"alter vhold dc = {vdd}",
        f"alter vup dc = {vdd}", "alter vupb dc = 0", "op", "let iup = i(vc)", f"set up{k} = $&iup",
        "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0", "op",
        "let idn = -i(vc)", f"set dn{k} = $&idn"]


def deck(vdd, codes=CODES, vctrl=VCTRL):
    """The deck's body; its `pumpdc` lines (code, VCTRL, Iup, Idn, PG, VD) come after every
    analysis, since ngspice's notes on stderr would split a line printed between them."""
    points = [(code, vc) for code in codes for vc in vctrl]
    lines = []
    for k, (code, vc) in enumerate(points):
        lines += point_lines(code, vc, vdd, k)
    lines += [f"echo pumpdc {code} {vc} $up{k} $dn{k} $pg{k} $vd{k}" for k, (code, vc) in enumerate(points)]
    return sr.template(HERE / "model_pump_dc.spice", CODE=pump.code_sources(0, vdd), POINTS="\n".join(lines))


def read_points(text, codes=CODES, vctrl=VCTRL):
    """{(code, vctrl): (Iup, Idn)} from a log's `pumpdc` lines; a garbled line, a missing or repeated
    point, or a current that is not positive raises."""
    found = {}
    for line in POINT.findall(text):
        words = line.split()
        if len(words) != 6:
            raise BenchError(f"pumpdc line with {len(words)} words: {line!r}")
        code, vc, up, dn = int(sr.number(words[0])), sr.number(words[1]), sr.number(words[2]), sr.number(words[3])
        key = (code, round(vc, 4))
        if key in found:
            raise BenchError(f"point {key} twice in the log")
        if not (up > 0 and dn > 0):
            raise BenchError(f"point {key}: pump currents {up:.3g}, {dn:.3g} A are not positive")
        found[key] = (up, dn)
    wanted = {(c, round(v, 4)) for c in codes for v in vctrl}
    if set(found) != wanted:
        raise BenchError(f"points missing from the log: {sorted(wanted - set(found))[:4]}; extra {sorted(set(found) - wanted)[:4]}")
    return found


def icp_at(points, vref=VREF):
    """{code: Icp} at VCTRL = vref, the mean of Iup and Idn."""
    out = {code: (up + dn) / 2 for (code, vc), (up, dn) in points.items() if abs(vc - vref) < 1e-6}
    if not out:
        raise BenchError(f"no point at VCTRL {vref} V")
    return out


def worst_mismatch(points):
    """Signed worst (Iup - Idn) / Icp over every point, as a fraction, and its point."""
    keys = sorted(points)
    mm = pump.mismatch_pct([points[k][0] for k in keys], [points[k][1] for k in keys]) / 100
    k = int(np.argmax(np.abs(mm)))
    return float(mm[k]), keys[k]


def measure(vdd, name="pump_dc", codes=CODES, vctrl=VCTRL):
    """Run the deck in the run folder; returns the points (read_points)."""
    sr.run(name, deck(vdd, codes, vctrl))
    return read_points((sr.workdir() / f"{name}.log").read_text(errors="replace"), codes, vctrl)


def sample_header(text, seed):
    """A corner's header turned into signoff's header for mismatch sample `seed`: the kit's mismatch
    switch on and the sample's seed. A header without either line raises."""
    if not re.search(r"(?im)^\.param mc_mm_switch=0\s*$", text) or not re.search(r"(?im)^\.option seed=\d+", text):
        raise BenchError("header: no MC_MM_SWITCH=0 or .option seed line to set")
    text = re.sub(r"(?im)^\.param mc_mm_switch=0\s*$", ".param MC_MM_SWITCH=1", text)
    return re.sub(r"(?im)^\.option seed=\d+", f".option seed={int(seed)}", text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(sr.CORNERS))
    parser.add_argument("--seed", type=int)
    args = parser.parse_args()
    if "SIGNOFF_HEADER" not in os.environ:
        sr.local_corner(args.corner, sr.ROOT / "build" / "model_bench" / f"pump_dc_{args.corner}", seed=args.seed)
    vdd = sr.vdd()
    seed = os.environ.get("SIGNOFF_SEED", "")
    sr.say(f"pump DC mismatch at {sr.corner()} (vdd {vdd} V), {'sample ' + seed if seed else 'no mismatch'}")
    points = measure(vdd)
    sr.say("code  VCTRL V  Iup uA    Idn uA    (Iup-Idn)/Icp %")
    for (code, vc), (up, dn) in sorted(points.items()):
        sr.say(f"{code:4d} {vc:8.2f} {up * 1e6:9.3f} {dn * 1e6:9.3f} {200 * (up - dn) / (up + dn):10.3f}")
    mm, (code, vc) = worst_mismatch(points)
    sr.say(f"worst at code {code}, VCTRL {vc} V")
    sr.figure("mismatch_pct", abs(mm) * 100)
    sr.figure("mismatch_signed_pct", mm * 100)


if __name__ == "__main__":
    try:
        main()
    except (sr.SpiceError, pump.BenchError, OSError, ValueError, KeyError) as err:
        print(f"pump_dc bench failed: {err}", file=sys.stderr)
        sys.exit(1)
