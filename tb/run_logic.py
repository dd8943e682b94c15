"""Build kanto_logic in Icarus and run a cocotb test module on it; returns (tests, failed, per-test lines)."""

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


def cases(xml_path):
    """Each test case of a cocotb results file as (name, passed, message); a missing file is an error."""
    path = Path(xml_path)
    if not path.is_file():
        raise FileNotFoundError(f"no cocotb results at {path}")
    out = []
    for case in ET.parse(path).getroot().iter("testcase"):
        bad = case.find("failure") if case.find("failure") is not None else case.find("error")
        message = "" if bad is None else (bad.get("message") or bad.text or "failed").strip().splitlines()[0]
        out.append((case.get("name"), bad is None, message))
    if not out:
        raise ValueError(f"{path} holds no test case")
    return out


def run(module, build_dir, rtl_dir=None, testcase=None, extra_env=None, top="kanto_logic", srcs=None):
    from cocotb_tools.runner import get_runner
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    log = build_dir / f"{module}.log"
    runner.build(sources=srcs or sources(rtl_dir), hdl_toplevel=top, build_dir=build_dir, always=True,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), log_file=build_dir / f"{module}_build.log")
    build_dir = build_dir.resolve()
    xml = build_dir / f"{module}.xml"
    if xml.exists():
        xml.unlink()
    # the simulator's Python finds the test modules through this process's path
    for folder in (str(ROOT), str(ROOT / "tb")):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    env = dict(extra_env or {})
    runner.test(test_module=module, hdl_toplevel=top, build_dir=build_dir, test_dir=build_dir,
                results_xml=str(xml), testcase=testcase, extra_env=env, seed=1, log_file=log)
    return cases(xml)


if __name__ == "__main__":
    module = sys.argv[1] if len(sys.argv) > 1 else "test_logic"
    only = sys.argv[2:] or None
    result = run(module, ROOT / "build" / "logic" / module, testcase=only)
    failed = sum(1 for _, ok, _ in result if not ok)
    for name, ok, message in result:
        print(f"{'pass' if ok else 'FAIL'} {name}" + (f": {message}" if message else ""))
    print(f"{len(result) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
