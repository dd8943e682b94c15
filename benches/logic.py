"""The logic bench: the RTL's reset test in Icarus, then every cocotb module of tb/ on its block or on the
top closed around the model's loop, each with its synthesis check. Prints failures = the failed checks;
every miss is named in the log."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import spicerun as sr  # noqa: E402
import run_logic  # noqa: E402

RTL = ROOT / "rtl"

# module, top, sources (None: the whole logic)
MODULES = [
    ("test_regs", "kanto_regs", [RTL / "kanto_regs.sv"]),
    ("test_seq", "kanto_seq", [RTL / "kanto_seq.sv"]),
    ("test_lockdet", "kanto_lockdet", [RTL / "kanto_lockdet.sv"]),
    ("test_logic", "kanto_logic", None),
]

DR1_CASES = 12
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


class BenchError(RuntimeError):
    pass


def summary(text, what):
    """(passed, failed) from the last 'N passed, N failed' line; none is an error."""
    found = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    found = [m for m in found if m]
    if not found:
        raise BenchError(f"{what} printed no 'N passed, N failed' line")
    passed, failed = (int(x) for x in found[-1].groups())
    if passed + failed == 0:
        raise BenchError(f"{what} ran no check")
    return passed, failed


def reset_test(folder):
    """Every output known after reset, with DIVOUT still and running (tb/kanto_logic_reset_tb.sv)."""
    vvp = folder / "reset_tb.vvp"
    srcs = [str(p) for p in run_logic.sources()] + [str(ROOT / "tb" / "kanto_logic_reset_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "kanto_logic_reset_tb", "-o", str(vvp)]
                           + srcs, capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise BenchError("the reset test did not build:\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300, cwd=folder)
    sr.say(run.stdout.strip())
    passed, failed = summary(run.stdout, "the reset test")
    if run.returncode != 0 and failed == 0:
        raise BenchError(f"the reset test exited {run.returncode} with no failure counted")
    return [(f"reset {i}", True, "") for i in range(passed)] + [(f"reset fail {i}", False, "unknown output")
                                                               for i in range(failed)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", nargs="*", help="cocotb modules to run (default: all, with the reset test)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    results = []
    if not args.only:
        results += reset_test(folder)
    for module, top, srcs in MODULES:
        if args.only and module not in args.only:
            continue
        t0 = time.time()
        cases = run_logic.run(module, folder / module, top=top, srcs=srcs)
        # the block's (or the whole logic's) synthesis check
        cases.append(run_logic.synth(top, srcs or run_logic.sources(), every_flop_reset=top != "kanto_logic"))
        log = folder / module / f"{module}.log"
        for line in log.read_text(errors="replace").splitlines() if log.is_file() else []:
            if " INFO " in line and "cocotb.kanto" in line:
                sr.say(f"{module}: " + line.split("cocotb.kanto", 1)[1].split(None, 1)[-1])
        sr.say(f"{module} on {top}: {len(cases)} cases in {time.time() - t0:.1f} s")
        results += [(f"{module}.{name}", ok, msg) for name, ok, msg in cases]
    if not args.only:
        results.append(run_logic.synth("kanto_lms", [RTL / "kanto_lms.sv"]))
    failed = [(name, msg) for name, ok, msg in results if not ok]
    for name, msg in failed:
        sr.say(f"miss: {name}: {msg}")
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    core = use.ru_utime + use.ru_stime + own.ru_utime + own.ru_stime
    sr.say(f"logic bench: {len(results)} checks, {len(failed)} failed, {(time.time() - started) / 60:.2f} min wall, "
           f"{core / 60:.2f} core-minutes")
    sr.figure("failures", len(failed))
    # DR1's cases alone, the LMS's direction and pairing (the fault lms_sign_flipped is aimed at them)
    dr1 = [(name, ok) for name, ok, _ in results if name.startswith("test_logic.dr1_")]
    if len(dr1) != DR1_CASES:
        raise BenchError(f"{len(dr1)} DR1 cases ran, not {DR1_CASES}")
    sr.figure("dr1_failures", sum(1 for _, ok in dr1 if not ok))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FileNotFoundError, ValueError, subprocess.SubprocessError) as error:
        sr.say(f"logic bench failed: {error}")
        sys.exit(1)
