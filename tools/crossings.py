#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, through signoff sim.

The crossings are corners of a scratch copy of the configuration in build/crossings/; the locked limits
are never edited. Each bench and crossing runs in its own folder, build/crossings/BENCH-CORNER/, and
signoff's printout of it is kept there as sim.log. Outside CI.
"""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "kanto.toml"
LIMITS = ROOT / "signoff" / "kanto.limits.toml"

# name, process, vdd, temp, res and cap (None: the kit's typical)
CROSSINGS = [
    ("ss_cold", "ss", 1.71, -40, None),
    ("ff_hot_low", "ff", 1.71, 105, None),
    ("ff_cold_rchigh", "ff", 1.89, -40, "high"),
    ("ss_hot_rclow", "ss", 1.71, 105, "low"),
]
# every other crossing of supply and temperature with tt, ss and ff transistors (typical passives), in
# the scratch configuration for benches asked for them by --corner
SUPPLY_TEMP = [(f"{p}_{'lo' if v < 1.8 else 'hi'}_{'cold' if t < 0 else 'hot'}", p, v, t, None)
               for p in ("tt", "ss", "ff") for v in (1.71, 1.89) for t in (-40, 105)]

# the shortest bench of each block: bias; buf; cp (pump_dc); pfd, cp, lf, vwin (pump); dtc; mmd
# (divider); ring and monitor (ring_monitor for the supply, ring for the bands)
BENCHES = ["bias", "buf", "pump_dc", "pump", "dtc", "divider", "ring_monitor", "ring"]


def corner_toml(name, process, vdd, temp, rc):
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if rc:
        lines += [f'res = "{rc}"', f'cap = "{rc}"']
    return "\n".join(lines) + "\n"


def scratch_config(out=OUT):
    """Write the scratch limits (the locked ones with the crossings added) and a configuration that
    includes them; returns the configuration's path."""
    limits = LIMITS.read_text()
    at = limits.find("[[spec]]")
    if at < 0:
        raise SystemExit(f"crossings: no [[spec]] in {LIMITS}")
    corners = "\n".join(corner_toml(*c) for c in CROSSINGS + SUPPLY_TEMP)
    out.mkdir(parents=True, exist_ok=True)
    (out / "limits.toml").write_text(limits[:at] + "# the crossings, in this scratch copy only\n" + corners + "\n" + limits[at:])
    config = CONFIG.read_text()
    old = 'include = "signoff/kanto.limits.toml"'
    if old not in config:
        raise SystemExit(f"crossings: {CONFIG} does not include the locked limits as expected")
    rel = (out / "limits.toml").relative_to(ROOT)
    (out / "kanto.toml").write_text(config.replace(old, f'include = "{rel}"\nname = "kanto-crossings"'))
    return out / "kanto.toml"


def run_one(config, bench, corner):
    folder = OUT / f"{bench}-{corner}"
    cmd = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, env=None)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    return bench, corner, done.returncode, done.stdout + done.stderr


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("benches", nargs="*", default=BENCHES)
    ap.add_argument("--corner", default=",".join(c[0] for c in CROSSINGS))
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--config-only", action="store_true")
    args = ap.parse_args()
    config = scratch_config()
    subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, check=True)
    if args.config_only:
        return 0
    names = {c[0] for c in CROSSINGS + SUPPLY_TEMP}
    corners = args.corner.split(",")
    for c in corners:
        if c not in names:
            raise SystemExit(f"crossings: {c} is not a crossing ({', '.join(sorted(names))})")
    jobs = [(b, c) for b in args.benches for c in corners]
    failed = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench, corner, rc, text in pool.map(lambda j: run_one(config, *j), jobs):
            print(f"== {bench} at {corner}: signoff sim exit {rc}")
            print(text.rstrip())
            if rc != 0:
                failed.append(f"{bench} at {corner}")
    if failed:
        print("crossings: signoff sim exited non-zero (a row unmet or no figure) for " + "; ".join(failed) + "; see each folder's sim.log")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
