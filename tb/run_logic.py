"""Build a logic block in Icarus and run a cocotb test module on it, and the RTL's synthesis check.

Every test the module defines counts: one that the results file does not hold (a crash, a stop) is a
failure, never a skip.
"""

import importlib
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["kanto_dsm.sv", "kanto_regs.sv", "kanto_seq.sv", "kanto_lockdet.sv", "kanto_lms.sv", "kanto_logic.sv"]


def sources(rtl_dir=None):
    rtl_dir = Path(rtl_dir or ROOT / "rtl")
    missing = [name for name in RTL if not (rtl_dir / name).is_file()]
    if missing:
        raise FileNotFoundError(f"missing RTL in {rtl_dir}: {', '.join(missing)}")
    return [rtl_dir / name for name in RTL]


def defined(module):
    """The names of the cocotb tests that a test module defines."""
    for folder in (str(ROOT), str(ROOT / "tb")):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    mod = importlib.import_module(module)
    return sorted(name for name, value in vars(mod).items() if type(value).__name__ == "TestGenerator")


def cases(xml_path, expected=None):
    """Each test case as (name, passed, message); a test expected but not in the results failed.
    A missing or empty results file is an error."""
    path = Path(xml_path)
    if not path.is_file():
        raise FileNotFoundError(f"no cocotb results at {path}")
    out = []
    for case in ET.parse(path).getroot().iter("testcase"):
        bad = next((child for child in case if child.tag in ("failure", "error", "skipped")), None)
        message = "" if bad is None else (bad.get("message") or bad.text or bad.tag).strip().splitlines()[0]
        out.append((case.get("name"), bad is None, message))
    if not out:
        raise ValueError(f"{path} holds no test case")
    seen = {name for name, _, _ in out}
    for name in expected or []:
        if name not in seen:
            out.append((name, False, "did not run"))
    return out


def synth(top, srcs, every_flop_reset=True):
    """yosys read_slang, proc, check -assert; then no latch and (every_flop_reset) no flop without a
    constant reset: (name, passed, message). kanto_dsm resets its accumulator to FRAC, a flop that yosys
    keeps as one without a reset, so the top is checked without that clause."""
    select = "t:$dlatch* t:$adlatch*" + (" t:$dff t:$dffe" if every_flop_reset else "")
    cmd = ["yosys", "-q", "-p", f"read_slang {' '.join(str(s) for s in srcs)}; hierarchy -top {top}; proc; "
           f"check -assert; opt; select -assert-none {select}"]
    try:
        out = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as exc:
        return (f"synth_{top}", False, f"yosys could not run: {exc!r}")
    text = (out.stdout + out.stderr).strip().splitlines()
    return (f"synth_{top}", out.returncode == 0, "" if out.returncode == 0 else (text[-1] if text else "yosys failed"))


def run(module, build_dir, rtl_dir=None, testcase=None, extra_env=None, top="kanto_logic", srcs=None,
        build_args=("-g2012",)):
    from cocotb_tools.runner import get_runner
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    srcs = srcs or sources(rtl_dir)
    runner = get_runner("icarus")
    runner.build(sources=srcs, hdl_toplevel=top, build_dir=build_dir, always=True,
                 build_args=list(build_args), timescale=("1ps", "1ps"), log_file=build_dir / f"{module}_build.log")
    xml = build_dir / f"{module}.xml"
    if xml.exists():
        xml.unlink()
    expected = defined(module)
    if testcase:
        expected = [name for name in expected if name in testcase]
    runner.test(test_module=module, hdl_toplevel=top, build_dir=build_dir, test_dir=build_dir,
                results_xml=str(xml), testcase=testcase, extra_env=dict(extra_env or {}), seed=1,
                log_file=build_dir / f"{module}.log")
    return cases(xml, expected)


def run_block(module, top, rtl, build_dir, tests=None):
    """A block's own test module and its synthesis check, as its file's command runs them; the exit status."""
    result = run(module, build_dir, top=top, srcs=[Path(rtl)], testcase=tests, build_args=("-g2012", "-Wall"))
    result.append(synth(top, [Path(rtl)]))
    return report(result)


def report(result):
    """Prints each failure and 'N passed, N failed'; returns the exit status."""
    failed = [(name, message) for name, ok, message in result if not ok]
    for name, message in failed:
        print(f"FAIL {name}" + (f": {message}" if message else ""))
    print(f"{len(result) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed or not result else 0


if __name__ == "__main__":
    module = sys.argv[1] if len(sys.argv) > 1 else "test_logic"
    only = sys.argv[2:] or None
    result = run(module, ROOT / "build" / "logic" / module, testcase=only)
    for name, ok, message in result:
        if ok:
            print(f"pass {name}")
    sys.exit(report(result))
