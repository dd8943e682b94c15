"""Runs ngspice decks for the project's command benches.

A command bench of signoff runs from the project's root with SIGNOFF_HEADER (the corner's models,
temperature, seed and vdd), SIGNOFF_NETLIST (the bench's cells) and SIGNOFF_DIR (its run folder)
set. Outside signoff (make demo, a designer at the shell) `local_corner` writes the same two files
from the kit and cells/; its header is line for line the one that `signoff sim` writes at each of
the three corners.

Every deck gets one thread, the trapezoidal rule and the corner's header. `check_log` judges a
finished run: an ngspice error, an interrupted simulation, an instance line that ngspice ignored, a
failed measure not listed in may_fail, a vector that ngspice reports missing, a log with no analysis,
or a value printed under a name that is not a plain finite number raises SpiceError, so a bench that
calls `run` exits non-zero when a simulation fails. A transient read from wrdata must reach its stop
(`reached`, `wrdata_columns(stop=)`): ngspice may end one early with no error line.

Mismatch. For a row with `samples`, signoff writes `.param MC_MM_SWITCH=1` and `.option seed=N`
(N the sample, also in SIGNOFF_SEED) into the header; the kit draws every device's mismatch when
ngspice expands the netlist, in the order of the instance lines. So a deck draws the sample's
mismatch only by including $SIGNOFF_HEADER first and setting no seed or MC_MM_SWITCH of its own,
and two decks of one sample give a device the same draw only when every kit device before it comes
in the same order: instance the cells first, in one order, and the bench's own kit devices after
them. `local_corner(name, seed=N)` writes such a header outside signoff.
"""

import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "pfd", "cp", "lf", "vwin", "ring", "monitor", "mmd", "dtc", "buf"]
CORNERS = {  # the locked limits' corners, for runs outside signoff
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_hot": ("ss", 1.71, 105, "high"),
    "ff_cold": ("ff", 1.89, -40, "low"),
}
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                   r"mismatched XSPICE/co-simulator|Cannot open shared library|cannot open|"
                   r"no such command|Unable to open input file|^Undefined parameter|"
                   r"^Too (few|many) parameters|Simulation interrupted due to error|"
                   r"instance line, ignored|instance name in .*ignored", re.I | re.M)
# d_cosim's Icarus shim reports "time reversal" when ngspice rejects a time step after Icarus has
# taken an input event; Icarus cannot step back, so the event stands a few ps early. The modulator
# changes P and D in the middle of DIVOUT's low phase, many ns from any edge that matters, so this
# moves nothing measured (the whole-loop runs check FB's period and phase cycle by cycle).
BENIGN = re.compile(r"^Error: time reversal \([-+.\de]+->[-+.\de]+\) in Icarus Shim VPI!$")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:[ \t].*)?$", re.M)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NAMED = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S*)")
MISSING = re.compile(r"^Warning from checkvalid: vector (\S+) is not available", re.M)
ANALYSIS = "No. of Data Rows"          # ngspice prints it when any analysis (op, dc, ac, tran, noise) ends


class SpiceError(RuntimeError):
    pass


def check(ok, message):
    """Raise SpiceError(message) unless ok: a bench's own "fails" is an error, never a note."""
    if not ok:
        raise SpiceError(message)


def number(text):
    """A plain finite number, or SpiceError: '1.5e-3' reads, '1.5.3', '1e', 'nan', '0,1' do not."""
    if not isinstance(text, str) or not NUMBER.fullmatch(text.strip()):
        raise SpiceError(f"not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise SpiceError(f"not a finite number: {text!r}")
    return value


def parse_values(text, may_fail=()):
    """{name: value} of every `name = number` line of a log, names lower case, the last one kept.
    A line `name = ...` whose first word is not a plain finite number (garbled, nan, a complex pair,
    nothing) raises SpiceError unless its name is in may_fail; words that start with a letter other
    than nan and inf, or with a bracket, are text and are skipped."""
    allowed = {m.lower() for m in may_fail}
    values = {}
    for line in text.split("\n"):
        m = NAMED.match(line)
        if not m:
            continue
        key, word = m[1].lower(), m[2]
        if word and word[0] not in "+-.0123456789" and word.lower() not in ("nan", "inf", "infinity"):
            continue
        try:
            values[key] = number(word)
        except SpiceError as err:
            if key not in allowed:
                raise SpiceError(f"value {key}: {err}") from None
    return values


def wrdata_columns(data, count, stop=None):
    """The sweep and `count` value columns of ngspice's wrdata, which writes (sweep, value) pairs;
    raises on a wrong shape, sweeps that disagree or values that are not finite, and with `stop`
    (a transient's stop time as the deck asked it) on a run whose last row falls short of it."""
    import numpy as np
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 2 * count or data.shape[0] < 2:
        raise SpiceError(f"wrdata: expected {count} (sweep, value) pairs, got shape {data.shape}")
    sweep = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(data[:, 2::2] != sweep[:, None]):
        raise SpiceError("wrdata: sweep columns disagree or values are not finite")
    if stop is not None:
        reached(sweep, stop)
    return sweep, data[:, 1::2].T


# wrdata prints ten digits, so the last time point may read a few parts in 1e10 off the stop
STOP_TOL = 1e-9


def reached(t, stop, name="transient"):
    """Raise unless a transient's time points run to its stop: ngspice may end a run early with no
    error line (a stop condition, an interrupted analysis), and a bench that reads only the edges it
    finds would measure what is left."""
    import numpy as np
    try:
        t = np.asarray(t, dtype=float)
        stop = float(stop)
    except (TypeError, ValueError):
        raise SpiceError(f"{name}: no time points or no stop time") from None
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or not math.isfinite(stop) or stop <= 0:
        raise SpiceError(f"{name}: no time points or no stop time")
    if t[-1] < stop * (1 - STOP_TOL):
        raise SpiceError(f"{name}: the run ends at {t[-1]:.6g} s, short of its stop at {stop:.6g} s")
    return float(t[-1])


def check_log(text, name="deck", may_fail=(), returncode=0):
    """Judge an ngspice log; returns its values (parse_values) or raises SpiceError."""
    allowed = {m.lower() for m in may_fail}
    errors = [line for line in text.split("\n")
              if ERROR.search(line) and not FAILED.match(line) and not BENIGN.search(line)]
    if returncode != 0 or errors:
        raise SpiceError(f"{name}: ngspice failed ({(errors or ['exit %d' % returncode])[0].strip()})")
    failed = [m[0] or m[1] for m in FAILED.findall(text)]
    failed = [n for n in failed if n.lower() not in allowed]
    if failed:
        raise SpiceError(f"{name}: measure {failed[0]} failed")
    missing = [n for n in MISSING.findall(text) if n.lower() not in allowed]
    if missing:
        raise SpiceError(f"{name}: vector {missing[0]} is missing")
    if ANALYSIS not in text:
        raise SpiceError(f"{name}: no analysis ran")
    return parse_values(text, may_fail)


# signoff runs every bench at every corner side by side, more ngspice processes than cores. The
# whole-loop runs are the longest chain, so the block benches run their ngspice at a lower priority
# (nice 10) and leave the loop's runs their cores; they finish later, inside their own time-outs.
NICE = 0


def lower_priority():
    global NICE
    NICE = 10


def workdir():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def local_corner(name="tt", folder=None, seed=None):
    """Write header.spice and cells.spice for a corner, as signoff would, and point the environment at them.
    seed: a mismatch sample as signoff draws it for a row with samples (MC_MM_SWITCH=1, .option seed)."""
    process, volts, temp, passive = CORNERS[name]
    folder = Path(folder or ROOT / "build" / f"local_{name}")
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = _section_text(kit, process)  # the section's cards written out: far faster than ngspice's .lib
    if passive != "nom":  # the kit pairs its passive corners with typical devices: signoff swaps them in
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    if seed is not None:
        text = re.sub(r"(?im)^\.param mc_mm_switch=0", ".param MC_MM_SWITCH=1", text)
    lines = [text]
    lines += [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={volts}"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=name, SIGNOFF_VDD=str(volts), SIGNOFF_TEMP=str(temp),
                      SIGNOFF_PROCESS=process, SIGNOFF_SEED="" if seed is None else str(seed),
                      SIGNOFF_RES={"nom": "typ"}.get(passive, passive), SIGNOFF_CAP={"nom": "typ"}.get(passive, passive))
    return folder


def _section_text(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    out = []
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            out.append(_section_text(path.parent / words[1], words[2]))
        elif line.startswith(".include "):
            out.append(f".include {path.parent / words[1]}")
        elif line.startswith("."):
            out.append(line)
    return "\n".join(out)


PLACEHOLDER = re.compile(r"@([A-Z][A-Z0-9_]*)@")


def fill(template, **values):
    """A deck template with each @NAME@ replaced by str(values[NAME]). A placeholder left unfilled or
    a value given for no placeholder raises; text put in is not searched again."""
    if not isinstance(template, str):
        raise SpiceError("fill: the template is not text")
    wanted = set(PLACEHOLDER.findall(template))
    unfilled = sorted(wanted - values.keys())
    unused = sorted(values.keys() - wanted)
    if unfilled:
        raise SpiceError(f"fill: placeholder {', '.join(unfilled)} left unfilled")
    if unused:
        raise SpiceError(f"fill: {', '.join(unused)} given for no placeholder")
    return PLACEHOLDER.sub(lambda m: str(values[m[1]]), template)


def template(path, **values):
    """fill() on a deck file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise SpiceError(f"{path.name}: {err}") from None
    try:
        return fill(text, **values)
    except SpiceError as err:
        raise SpiceError(f"{path.name}: {err}") from None


def corner_option(description):
    """The command line of a bench: --corner tt, ss_hot or ff_cold, for runs outside signoff."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", choices=list(CORNERS), default=None,
                        help="the corner's models through local_corner (outside signoff; default tt)")
    return parser


def use_corner(name, folder=None):
    """Outside signoff (no SIGNOFF_HEADER), or when --corner was given, write the corner's header with
    local_corner; under signoff with no --corner, keep signoff's. Returns the corner's name."""
    if "SIGNOFF_HEADER" not in os.environ or name:
        local_corner(name or "tt", folder(name or "tt") if callable(folder) else folder)
    return corner()


def deck_text(title, body, with_cells=True):
    header = os.environ["SIGNOFF_HEADER"]
    parts = [f"* {title}", f'.include "{header}"']
    if with_cells:
        parts.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    parts += [body.replace("$ROOT", str(ROOT)), ".end", ""]
    return "\n".join(parts)


class NoOperatingPoint(SpiceError):
    """ngspice's Newton, gmin and source stepping all failed and it fell back to its slow transient
    operating point (see `run`'s `abandon_slow_op`)."""


SLOW_OP = "Transient op started"


def initial_solution(log_path):
    """{node: volts} of a run's operating point, from the 'Initial Transient Solution' its log prints."""
    return solution_in(Path(log_path).read_text(errors="replace"))


def solution_in(text):
    """{node: volts} of the 'Initial Transient Solution' in a log's text; {} until its table has ended."""
    nodes, inside, ended = {}, False, False
    for line in text.split("\n"):
        if line.startswith("Initial Transient Solution"):
            inside = True
            continue
        if inside:
            words = line.split()
            if line.startswith("Source") or (words and words[0].endswith("#branch")):
                ended = True
                break
            if len(words) == 2 and words[0] not in ("Node", "----"):
                try:
                    nodes[words[0]] = float(words[1])
                except ValueError:
                    pass
    return nodes if ended else {}


def run(name, body, may_fail=(), timeout=3600, folder=None, abandon_slow_op=False, op_check=None):
    """Run one deck (body: netlist, analyses and .control) in the run folder. Returns {name: value}.
    abandon_slow_op: stop the run as soon as its log shows that ngspice fell back to its transient
    operating point (which takes far longer than the run itself on a whole-loop deck) and raise
    NoOperatingPoint, so that the caller can try the deck once more with a better start.
    op_check(nodes): called once with the operating point as soon as the log has printed it; a message
    back stops the run the same way."""
    folder = Path(folder or workdir())
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text(name, body))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in env:  # outside signoff: the same start-up lines that signoff gives
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                           "set numdgt=10\nset ngbehavior=hsa\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder,
                                env=env, preexec_fn=(lambda: os.nice(NICE)) if NICE else None)
        started = time.time()
        op_seen = op_check is None
        while True:
            try:
                proc.wait(timeout=5)
                break
            except subprocess.TimeoutExpired:
                pass
            if time.time() - started > timeout:
                proc.kill()
                proc.wait()
                raise SpiceError(f"{name}: ngspice ran past {timeout} s; see {log}")
            if abandon_slow_op and SLOW_OP in log.read_text(errors="replace")[:200000]:
                proc.kill()
                proc.wait()
                raise NoOperatingPoint(f"{name}: no operating point by Newton, gmin or source stepping; see {log}")
            if not op_seen and (nodes := solution_in(log.read_text(errors="replace"))):
                op_seen = True
                if (wrong := op_check(nodes)):
                    proc.kill()
                    proc.wait()
                    raise NoOperatingPoint(f"{name}: {wrong}; see {log}")
        done = proc
    if not op_seen and (wrong := op_check(solution_in(log.read_text(errors="replace")))):
        raise NoOperatingPoint(f"{name}: {wrong}; see {log}")
    try:
        return check_log(log.read_text(errors="replace"), name, may_fail, done.returncode)
    except SpiceError as err:
        raise SpiceError(f"{err}; see {log}") from None


def run_many(jobs, workers=None):
    """Run several decks at once, one ngspice thread each. jobs: [(name, body, may_fail)], or
    [(name, body, may_fail, runner)] where a deck has its own runner (one with run's first three
    arguments, e.g. one that retries)."""
    workers = workers or int(os.environ.get("KANTO_JOBS", "1"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(job[3] if len(job) > 3 else run, *job[:3]) for job in jobs]
        return [future.result() for future in futures]


def figure(name, value, unit=""):
    """Print a figure as signoff reads it: 'name = number'."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpiceError(f"figure {name} has no value ({value!r})") from None
    if not math.isfinite(value):
        raise SpiceError(f"figure {name} has no value ({value})")
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def say(text):
    """Progress and tables go to stderr, so that stdout holds only figures."""
    print(text, file=sys.stderr)
    sys.stderr.flush()


class Clock:
    """Wall time and the children's CPU time (every ngspice and iverilog of the bench) of each step, for the log."""

    def __init__(self, prefix=""):
        self.prefix = prefix
        self.wall, self.cpu = time.time(), self.children()

    @staticmethod
    def children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self, what):
        wall, cpu = time.time(), self.children()
        say(f"{self.prefix}{what}: {(wall - self.wall) / 60:.1f} min wall, {(cpu - self.cpu) / 60:.1f} core-min")
        self.wall, self.cpu = wall, cpu
