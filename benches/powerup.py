#!/usr/bin/env python3
"""powerup: the whole transistor deck at tt from power-up through BIAS, SEARCH, KCAL and TRACK, with the
logic (rtl/kanto_logic.sv) in co-simulation (make powerup, DR4)."""

import argparse
import json
import math
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))
import spicerun  # noqa: E402
import cosim  # noqa: E402
import loop  # noqa: E402
import run_logic  # noqa: E402
import waves  # noqa: E402
from blocks import F_REF, T_REF, SUPPLY, Fault, instance, load, subckt_text  # noqa: E402
from model import kcal  # noqa: E402

NAME = "powerup"
DEFAULT_F = 0.9003e9
CTRL = 0x09                             # EN | LMS_EN
MU = 1
RAMP = 200e-9                           # VDD from 0 V
FIRST = 250e-9                          # REF's first rise, once VDD is up
REF_SHARP = 175                         # REF's 10-90 % edges 40 ps, as a 50 ps ramp's
POR = 400e-9                            # RST_N low until this
SPI_AFTER = 8                           # REF cycles from POR to the first frame
FRAMES = 7                              # CTRL, NINT, FRAC0-2, MU, GO
FRAME_CYCLES = 70                       # 16 bits of 4 REF cycles, then CSB high for 6
TRACK = 6e-6                            # run on after KCAL
PROGRESS = 300                          # s between progress lines

COUNTS = ("BIAS_CYCLES", "SETTLE", "COUNT_SEARCH", "SETTLE_KCAL", "COUNT_KCAL")
PRODUCT = dict(zip(COUNTS, (512, 16, 256, 32, 2048)))
# BIAS keeps the product's: the ring's own gate filter (tau 2 us) settles only over about 10 us
SHORT = dict(zip(COUNTS, (512, 8, 64, 16, 256)))
STATES = ["OFF", "BIAS", "SEARCH", "KCAL", "TRACK", "LOCKED", "LEARN", "FAIL"]
OUTPUTS = ("p3 p2 p1 p0 d8 d7 d6 d5 d4 d3 d2 d1 d0 b5 b4 b3 b2 b1 b0 icp5 icp4 icp3 icp2 icp1 icp0 "
           "byp pre preh en pen fast").split()
INPUTS = "ref divout early lockwin vhi vlo".split()
COLUMNS = ["ref", "fb", "divout", "vctrl", "nc1", "vref", "vrefh", "band", "icp", "ctl"]
VECTORS = ["v(ref)", "v(fb)", "v(divout)", "v(vctrl)", "v(xpll.xlf.nc1)", "v(xpll.vref)", "v(xpll.vrefh)",
           "v(band)", "v(icp)", "v(ctl)"]
EDGE_MATCH = 60e-12                     # an analog DIVOUT rise and the logic's sight of it


def counts_text(counts):
    return (f"BIAS {counts['BIAS_CYCLES']}, SEARCH {counts['SETTLE']} + {counts['COUNT_SEARCH']}, "
            f"KCAL {counts['SETTLE_KCAL']} + {counts['COUNT_KCAL']} REF cycles")


def shortened_line(counts):
    return f"counts shortened to {counts_text(counts)} for this run; the product's are {counts_text(PRODUCT)}"


def pump_code(c_vref, c_vrefh, count_kcal):
    """model/kcal.py's code for counts of count_kcal REF cycles."""
    try:
        return kcal.code(c_vref, c_vrefh, count_kcal)
    except ValueError as error:
        raise Fault(f"pump_code: {error}") from None


def spi_cycles():
    """REF cycles (from the first rise) to the GO frame's CSB rise, as tb/kanto_logic_cosim.sv writes them."""
    first = math.ceil((POR - FIRST) / T_REF) + SPI_AFTER
    return first + FRAMES * FRAME_CYCLES - 6 + 2.5


def stop_time(counts, track=TRACK):
    """The run's end: GO, then BIAS, SEARCH (six short and two long counts), KCAL (one long count) with a
    few cycles of handshake each, then `track`."""
    cycles = (spi_cycles() + 4 + counts["BIAS_CYCLES"] + 6 * (counts["SETTLE"] + counts["COUNT_SEARCH"] + 6)
              + 3 * (counts["SETTLE_KCAL"] + counts["COUNT_KCAL"] + 6) + 40)
    return FIRST + cycles * T_REF + track


def build(folder, vvp, n_int, frac, counts, log):
    """Compile the wrapper and the logic (tb/run_logic.py's RTL list) for this run."""
    ints = {"CTRL": CTRL, "N_INT": n_int, "FRAC": frac, "MU": MU, "SPI_AFTER": SPI_AFTER, **counts}
    reals = {"T_REF": T_REF, "FIRST": FIRST, "POR": POR}
    command = ["iverilog", "-g2012", "-s", "kanto_logic_cosim", "-o", str(Path(folder) / vvp)]
    command += [f"-Pkanto_logic_cosim.{key}={int(value)}" for key, value in ints.items()]
    command += [f"-Pkanto_logic_cosim.{key}={value * 1e12:.4f}" for key, value in reals.items()]
    command += [f'-Pkanto_logic_cosim.LOG="{log}"']
    command += [str(ROOT / "tb/kanto_logic_cosim.sv")] + [str(p) for p in run_logic.sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spicerun.SpiceError(f"iverilog failed: {result.stderr.strip()}")


def deck(vvp, stop, data):
    """The whole transistor deck from every node at 0 V, VDD ramped, the logic driving every control."""
    pll = (ROOT / "pll/kanto_pll.spice").read_text()
    half = "{vdd/2}"
    digital_in = " ".join(f"{n}_l" for n in INPUTS)
    digital_out = " ".join(f"{n}_l" for n in OUTPUTS)
    loads = [f"Rl{n} {n} 0 10k" for n in "en fast pen pre preh byp".split()]
    loads += [f"Rl{n}{i} {n}{i} 0 10k" for n in ("b", "icp") for i in range(6)]
    return "\n".join([
        ".options method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5 rshunt=1e10 itl1=500",
        "* the analog top as the product has it: the loop bench's pump-current meter (a 0 V source on",
        "* VCTRL) stopped this deck at 0.96 us with its branch current not converging while the bias is off",
        pll,
        f"Vsup vdd 0 PWL(0 0 {RAMP:.6g} {{vdd}})",
        "* REF has no corners: at a PULSE corner, whose breakpoint cuts the step and the order, this deck",
        "* stopped in OFF at REF's 36th fall (timestep too small), with or without the logic or REF's loads",
        f"Bref ref 0 V={{vdd/2*(1+tanh({REF_SHARP:g}*sin(2*pi*{F_REF:g}*(time-{FIRST:.9g}))))"
        f"*(time > {FIRST - T_REF / 4:.9g})}}",
        instance("pll", "kanto_pll", subckt_text(pll, "kanto_pll")[0], SUPPLY),
        f"Cload ckout 0 {loop.LOAD_F:.4g}",
        "* logic: kanto_logic in Icarus (tb/kanto_logic_cosim.sv)",
        f"alog_in [{' '.join(INPUTS)}] [{digital_in}] kanto_logic_adc",
        f".model kanto_logic_adc adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p",
        f"alog [{digital_in}] [{digital_out}] kanto_logic_vlog",
        f'.model kanto_logic_vlog d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        f"alog_out [{digital_out}] [{' '.join(OUTPUTS)}] kanto_logic_dac",
        ".model kanto_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p",
        "* gate-only nets get a resistive load (timestep too small otherwise)",
        *loads,
        "* the codes as numbers, for the log",
        "Bband band 0 V={(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4)+32*v(b5))/vdd}",
        "Bicp icp 0 V={(v(icp0)+2*v(icp1)+4*v(icp2)+8*v(icp3)+16*v(icp4)+32*v(icp5))/vdd}",
        "Bctl ctl 0 V={(v(en)+2*v(fast)+4*v(pre)+8*v(preh)+16*v(pen)+32*v(byp))/vdd}",
        ".control",
        "* ngspice cuts trtol to 1 with an XSPICE device (the loop deck's note)",
        "set xtrtol=7",
        "* only the written vectors are kept: the whole deck's every node would not fit in memory",
        "save " + " ".join(VECTORS),
        f"tran 20p {loop.deck_time(stop)} uic",
        "set wr_singlescale",
        f"wrdata {data} " + " ".join(VECTORS),
        ".endc",
    ])


KINDS = {  # kind: number of integer fields after the time
    "params": 10, "por": 0, "spi": 2, "go": 0, "state": 1, "gate": 1, "count": 1, "out": 8, "word": 7,
    "lockdet": 1, "lock": 1, "vwin": 2, "slip": 0, "div": 1, "tick": 4,
}


def read_log(text, complete=True):
    """The logic's log as {kind: [(t in s, ints...)]} and its error lines. A line of an unknown kind or
    with fields that do not read is an error; the gain in a progress line may read x (not yet known,
    kept as -1). complete=False drops an unfinished last line (a run still writing)."""
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    elif not complete:
        lines = lines[:-1]
    elif lines:
        raise Fault("read_log: the last line is unfinished")
    out, errors = {kind: [] for kind in KINDS}, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            raise Fault(f"read_log: line {number} is empty")
        if words[0] == "error":
            errors.append(line)
            continue
        if words[0] not in KINDS or len(words) != 2 + KINDS[words[0]]:
            raise Fault(f"read_log: line {number} does not read: {line!r}")
        try:
            t = spicerun.number(words[1]) * 1e-12
            fields = [-1 if (words[0] == "tick" and k == 3 and w == "x") else int(w)
                      for k, w in enumerate(words[2:])]
        except (ValueError, spicerun.SpiceError):
            raise Fault(f"read_log: line {number} does not read: {line!r}") from None
        out[words[0]].append((t, *fields))
    if complete and len(out["params"]) != 1:
        raise Fault(f"read_log: {len(out['params'])} parameter lines, one expected")
    return out, errors


def state_sequence(log):
    """(time, state name) at each change, in order."""
    seq = [(t, code) for t, code in log["state"]]
    if not seq or any(not 0 <= c < len(STATES) for _, c in seq):
        raise Fault("state_sequence: no states or a code out of range")
    if any(b[0] < a[0] for a, b in zip(seq, seq[1:])):
        raise Fault("state_sequence: times run back")
    return [(t, STATES[c]) for t, c in seq]


def at(series, t, index=1):
    """The value of a logged series (t, value...) in force at t (its last change at or before t)."""
    value = None
    for row in series:
        if row[0] > t:
            break
        value = row[index]
    if value is None:
        raise Fault(f"at: nothing logged before {t * 1e6:.3f} us")
    return value


def count_windows(log, t_por):
    """Each count: the sequencer's gate (open, close), the count that the DIVOUT domain handed back after
    it, and the state, deck band and PREH at its opening. A count line before the first gate is the
    reset's (at or before POR, else an error); a gate without its count, or two counts, is an error."""
    gates = sorted(log["gate"])
    counts = sorted(log["count"])
    opens = [t for t, v in gates if v == 1]
    closes = [t for t, v in gates if v == 0 and t > (opens[0] if opens else math.inf)]
    if len(closes) > len(opens) or len(opens) - len(closes) > 1:
        raise Fault(f"count_windows: {len(opens)} gate openings against {len(closes)} closings")
    early = [c for c in counts if not opens or c[0] < opens[0]]
    if any(t > t_por for t, _ in early):
        raise Fault("count_windows: a count came before any gate opened")
    windows = []
    for k, (a, b) in enumerate(zip(opens, closes)):
        nxt = opens[k + 1] if k + 1 < len(opens) else math.inf
        mine = [v for t, v in counts if b < t < nxt]
        if len(mine) != 1:
            raise Fault(f"count_windows: the gate closed at {b * 1e6:.3f} us has {len(mine)} counts after it")
        windows.append({"open": a, "close": b, "count": mine[0], "state": STATES[at(log["state"], a)],
                        "band": at(log["out"], a, 1), "preh": at(log["out"], a, 6)})
    return windows


def window_means(t, v, windows, key):
    """Mean, least and greatest of a waveform over each window (added to each under `key`)."""
    for w in windows:
        inside = v[(t >= w["open"]) & (t <= w["close"])]
        if len(inside) < 2:
            raise Fault(f"window_means: no samples of {key} in the count at {w['open'] * 1e6:.3f} us")
        w[key] = (waves.charge(t, v, w["open"], w["close"]) / (w["close"] - w["open"]),
                  float(inside.min()), float(inside.max()))
    return windows


def divout_check(logged, analog, tol=EDGE_MATCH):
    """DIVOUT rises the deck made that the logic did not see (within tol after), and ones it saw that the
    deck did not make."""
    logged, analog = np.asarray(logged, float), np.asarray(analog, float)
    if len(analog) == 0:
        raise Fault("divout_check: the deck made no DIVOUT rise")
    k = np.searchsorted(logged, analog - tol / 4)
    seen = (k < len(logged)) & (np.abs(logged[np.minimum(k, len(logged) - 1)] - analog) <= tol)
    lost = analog[~seen]
    j = np.searchsorted(analog, logged - tol)
    made = (j < len(analog)) & (np.abs(analog[np.minimum(j, len(analog) - 1)] - logged) <= tol)
    return lost, logged[~made]


def ring_bands(corner="tt"):
    """The ring's band table at the corner (tests/cases/logic_params_<corner>.json): {code: band}."""
    path = ROOT / "tests" / "cases" / f"logic_params_{corner}.json"
    try:
        bands = json.loads(path.read_text())["ring"]["bands"]
        table = {int(b["code"]): {"f_vref": float(b["f_vref"]), "f_vrefh": float(b["f_vrefh"]),
                                  "kvco": float(b["kvco"])} for b in bands}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Fault(f"ring_bands: {path.name} does not read ({error})") from None
    if not table or not all(v["f_vref"] > 0 and v["f_vrefh"] > 0 for v in table.values()):
        raise Fault(f"ring_bands: {path.name} holds no usable band")
    return table


def nearest_band(table, f):
    """The band whose frequency at VREF lies nearest f."""
    if not f > 0 or not table:
        raise Fault("nearest_band: a positive frequency and a table needed")
    return min(table, key=lambda code: (abs(table[code]["f_vref"] - f), code))


def search_word(log):
    """N of the word that the sequencer sent at its first SEARCH (N_INT + FRAC / 2^24)."""
    t_search = next((t for t, c in log["state"] if c == 2), None)
    if t_search is None:
        raise Fault("search_word: the sequencer never entered SEARCH")
    words = [w for w in log["word"] if w[0] >= t_search]
    if not words:
        raise Fault("search_word: no word sent after SEARCH began")
    return words[0][5] + words[0][6] / 2 ** 24


class Progress:
    """A line every PROGRESS seconds: simulated time, state and wall time, from the logic's log."""

    def __init__(self, path, stop):
        self.path, self.stop, self.started = path, stop, time.time()
        self.done = threading.Event()

    def line(self):
        try:
            log, errors = read_log(self.path.read_text(errors="replace"), complete=False)
        except (OSError, Fault) as error:
            return f"{NAME}: no progress read ({error})"
        if not log["tick"]:
            return f"{NAME}: {(time.time() - self.started) / 60:.1f} min in, the logic has not started"
        t = log["tick"][-1][0]
        state = STATES[log["state"][-1][1]] if log["state"] else "?"
        wall = time.time() - self.started
        return (f"{NAME}: {wall / 60:.1f} min in, {t * 1e6:.2f} of {self.stop * 1e6:.2f} us simulated "
                f"({wall / max(t * 1e6, 1e-3):.0f} s/us so far), state {state}, {len(errors)} logic errors")

    def run(self):
        while not self.done.wait(PROGRESS):
            spicerun.say(self.line())


def how_far(path, say):
    """What a run that stopped early reached, from the logic's log: its last time, states and counts."""
    log, errors = read_log(path.read_text(errors="replace"), complete=False)
    last = max([row[0] for rows in log.values() for row in rows], default=0.0)
    say(f"{NAME}: the logic's log ends at {last * 1e6:.3f} us; states: "
        + (", ".join(f"{STATES[c]} {t * 1e6:.3f} us" for t, c in log["state"]) or "none")
        + f"; {len(log['spi'])} SPI frames, {len(log['count'])} counts, {len(log['div'])} DIVOUT rises, "
        f"{len(errors)} logic errors")


def analyse(folder, counts, f_target, n_int, frac, stop, wall, say):
    """Everything the run shows; raises on any failed read."""
    log, errors = read_log((folder / f"{NAME}_logic.txt").read_text(errors="replace"))
    params = log["params"][0][1:]
    if list(params[:5]) != [counts[k] for k in COUNTS] or params[5] != kcal.k_fixed(counts["COUNT_KCAL"]):
        raise Fault(f"the logic ran with counts {params[:6]}, not the bench's {[counts[k] for k in COUNTS]} "
                    f"and K {kcal.k_fixed(counts['COUNT_KCAL'])}")
    say(f"{NAME}: the logic's log: {shortened_line(counts) if counts != PRODUCT else 'the product counts'}; "
        f"K_FIXED {params[5]}; CTRL {params[6]:#04x}, N_INT {params[7]}, FRAC {params[8]}, MU {params[9]}")
    for e in errors:
        say(f"{NAME}: logic: {e}")

    seq = state_sequence(log)
    say(f"{NAME}: states: " + ", ".join(f"{name} {t * 1e6:.3f} us" for t, name in seq))
    spi = log["spi"]
    say(f"{NAME}: SPI frames (address, data) ended at " + ", ".join(f"{t * 1e6:.2f} us ({a:#04x}, {d:#04x})"
                                                                     for t, a, d in spi))
    data = load(folder / f"{NAME}.txt", 1 + len(COLUMNS))
    t = data[:, 0]
    spicerun.reached(t, stop, NAME)
    col = {name: data[:, 1 + k] for k, name in enumerate(COLUMNS)}
    vdd = spicerun.vdd()

    # the deck's DIVOUT rises against the logic's sight of them, and its REF rises against the wrapper's
    div_analog = waves.rises(t, col["divout"], vdd / 2)
    div_logic = np.array([row[0] for row in log["div"] if row[0] <= t[-1] - EDGE_MATCH])
    lost, extra = divout_check(div_logic, div_analog)
    say(f"{NAME}: DIVOUT: {len(div_analog)} rises in the deck, {len(div_logic)} seen by the logic; "
        f"{len(lost)} not seen, {len(extra)} seen but not made"
        + (": " + ", ".join(f"{x * 1e9:.3f} ns" for x in list(lost[:5]) + list(extra[:5])) if len(lost) + len(extra) else ""))
    div_analog = div_analog[div_analog <= t[-1] - EDGE_MATCH]
    ref_analog = waves.rises(t, col["ref"], vdd / 2)
    expected = FIRST + T_REF * np.arange(len(ref_analog))
    if len(ref_analog) < 2 or np.max(np.abs(ref_analog - expected)) > 2e-12:
        raise Fault("the deck's REF rises are not where the wrapper expects them")
    ticks = log["tick"]
    moved = ticks[-1][3] if ticks else 0

    results = {"states": seq, "errors": errors, "lost": len(lost), "extra": len(extra), "moved": moved}
    if "SEARCH" not in [name for _, name in seq]:
        say(f"{NAME}: the run ended before SEARCH")
        return results
    n_search = search_word(log)
    f_search = n_search * F_REF
    say(f"{NAME}: target {f_target / 1e9:.6f} GHz (N {n_int + frac / 2 ** 24:.6f}); the sequencer searched at "
        f"N {n_search:.6f}, {f_search / 1e9:.6f} GHz"
        + (" (the learning fraction: the target is within 1/32 of an integer ratio and LMS_EN is set)"
           if abs(n_search - (n_int + frac / 2 ** 24)) > 1e-9 else ""))

    windows = count_windows(log, POR)
    window_means(t, col["vctrl"], windows, "vctrl")
    window_means(t, col["vref"], windows, "vref")
    window_means(t, col["vrefh"], windows, "vrefh")
    say(f"{NAME}: counts (DR4): state, band, PREH, gate open-close (us), count, its target, VCTRL mean/min/max "
        f"(V), VREF, VREFH (V), the ring table's count for the band at VREF or VREFH")
    table = ring_bands("tt")
    for w in windows:
        length = round((w["close"] - w["open"]) / T_REF)
        band = table.get(w["band"])
        f_band = None if band is None else band["f_vrefh" if w["preh"] else "f_vref"]
        predicted = "-" if f_band is None else f"{length * f_band / f_search:.1f}"
        say(f"  {w['state']:6s} band {w['band']:2d} PREH {w['preh']}  {w['open'] * 1e6:8.3f}-{w['close'] * 1e6:8.3f}  "
            f"count {w['count']:5d} of {length:5d}  VCTRL {w['vctrl'][0]:.4f} {w['vctrl'][1]:.4f} {w['vctrl'][2]:.4f}  "
            f"VREF {w['vref'][0]:.4f}  VREFH {w['vrefh'][0]:.4f}  table {predicted}")

    # the band chosen, against the table's nearest for the searched frequency
    t_kcal = next((tt for tt, name in seq if name == "KCAL"), None)
    if t_kcal is None:
        say(f"{NAME}: KCAL never began: no band or pump code to judge")
        return results
    chosen = at(log["out"], t_kcal + T_REF, 1)
    near = nearest_band(table, f_search)
    say(f"{NAME}: band chosen {chosen}; the ring table's nearest to {f_search / 1e9:.6f} GHz is {near} "
        f"({table[near]['f_vref'] / 1e9:.4f} GHz at VREF)"
        + (f"; band {chosen} is at {table[chosen]['f_vref'] / 1e9:.4f} GHz" if chosen in table else
           "; the chosen band is not in the table"))
    results |= {"band": chosen, "nearest": near}

    # the pump code: the logic's arithmetic on its own counts, and model/kcal.py for the chosen band
    long_counts = [w for w in windows if round((w["close"] - w["open"]) / T_REF) == counts["COUNT_KCAL"]]
    c_vref = [w["count"] for w in long_counts if w["state"] == "SEARCH" and w["band"] == chosen]
    c_vrefh = [w["count"] for w in long_counts if w["state"] == "KCAL"]
    t_after = next((tt for tt, name in seq if tt > t_kcal and name != "KCAL"), None)
    if t_after is None or not c_vref or len(c_vrefh) != 1:
        say(f"{NAME}: KCAL did not finish")
        return results
    code = at(log["out"], t_after + T_REF, 2)
    own = pump_code(c_vref[-1], c_vrefh[0], counts["COUNT_KCAL"])
    if own != code:
        raise Fault(f"the logic's pump code {code} is not KCAL's arithmetic on its own counts ({own} from "
                    f"{c_vref[-1]} and {c_vrefh[0]})")
    say(f"{NAME}: pump code {code} from counts {c_vref[-1]} (VREF) and {c_vrefh[0]} (VREFH) over {counts['COUNT_KCAL']} "
        f"cycles, as model/kcal.py's arithmetic with K {kcal.k_fixed(counts['COUNT_KCAL'])} gives")
    if chosen in table:
        b = table[chosen]
        product = kcal.calibrate(b["f_vref"], b["f_vrefh"], n_search, F_REF)
        scaled = [kcal.count(b[k], n_search, F_REF, counts["COUNT_KCAL"]) for k in ("f_vref", "f_vrefh")]
        say(f"{NAME}: model/kcal.py for band {chosen} from the ring table: code {product[2]} at the product's "
            f"{kcal.CYCLES} cycles (counts {product[0]}, {product[1]}); code {pump_code(*scaled, counts['COUNT_KCAL'])} "
            f"at this run's {counts['COUNT_KCAL']} (counts {scaled[0]}, {scaled[1]})")
        results["model_code"] = product[2]
    results["code"] = code

    # tracking: lock and the phase error from PEN's rise on
    pen_on = [tt for tt, *o in log["out"] if o[6] == 1]
    lock = [tt for tt, v in log["lock"] if v == 1]
    lockdet = [tt for tt, v in log["lockdet"] if v == 1]
    say(f"{NAME}: LOCK " + (f"rose at {lock[0] * 1e6:.3f} us" if lock else "did not rise")
        + "; the lock detector's lock " + (f"rose at {lockdet[0] * 1e6:.3f} us" if lockdet else "did not rise")
        + f"; {len(log['slip'])} slips counted")
    if pen_on:
        refs = ref_analog[(ref_analog > pen_on[0] + T_REF) & (ref_analog < stop - T_REF / 2)]
        fb = waves.rises(t, col["fb"], vdd / 2)
        if len(refs) >= 8 and len(fb):
            errors_fb, slips = loop.phase_errors(refs, fb)
            tail = errors_fb[-min(64, len(errors_fb)):]
            say(f"{NAME}: FB - REF over the last {len(tail)} cycles: mean {np.mean(tail) * 1e12:+.1f} ps, peak "
                f"{np.max(np.abs(tail)) * 1e12:.1f} ps; {len(slips)} cycles without one FB edge near REF since PEN rose")
            results["peak_ps"] = float(np.max(np.abs(tail)) * 1e12)
        say(f"{NAME}: VCTRL at the end {col['vctrl'][-1]:.4f} V")
    results |= {"lock": lock[0] if lock else None, "lockdet": lockdet[0] if lockdet else None}
    say(f"{NAME}: {wall:.0f} s wall for {stop * 1e6:.2f} us ({wall / (stop * 1e6):.0f} s/us); {moved} P/D changes "
        f"moved clear of REF's grid")
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--freq", type=float, default=DEFAULT_F / 1e9, help="output frequency, GHz")
    parser.add_argument("--counts", default=",".join(str(SHORT[k]) for k in COUNTS),
                        help="BIAS_CYCLES,SETTLE,COUNT_SEARCH,SETTLE_KCAL,COUNT_KCAL (product: "
                             + ",".join(str(PRODUCT[k]) for k in COUNTS) + ")")
    parser.add_argument("--track", type=float, default=TRACK * 1e6, help="us run after KCAL")
    parser.add_argument("--stop", type=float, default=None, help="us, the run's end (else from the counts)")
    parser.add_argument("--analyse", action="store_true", help="read the last run's files again, no simulation")
    args = parser.parse_args()
    try:
        values = [int(x) for x in args.counts.split(",")]
    except ValueError:
        sys.exit(f"{NAME}: --counts takes five integers")
    if len(values) != len(COUNTS) or min(values) < 1 or max(values) > 4095:
        sys.exit(f"{NAME}: --counts takes five integers from 1 to 4095")
    counts = dict(zip(COUNTS, values))
    f_target = args.freq * 1e9
    if not loop.F_MIN <= f_target <= loop.F_MAX:
        sys.exit(f"{NAME}: {args.freq} GHz is outside 0.80-1.00 GHz")
    stop = args.stop * 1e-6 if args.stop else stop_time(counts, args.track * 1e-6)
    folder = spicerun.local_corner("tt", folder=ROOT / "build" / NAME)
    n_int, frac = cosim.word(f_target)
    say = spicerun.say
    say(f"{NAME}: corner tt, vdd {spicerun.vdd()} V, target {f_target / 1e9:.6f} GHz (N_INT {n_int}, FRAC {frac}); "
        f"VDD ramped over {RAMP * 1e9:.0f} ns from 0 V, RST_N low to {POR * 1e9:.0f} ns; run to {stop * 1e6:.2f} us")
    say(f"{NAME}: " + (shortened_line(counts) if counts != PRODUCT else "the product's counts"))
    try:
        wall_file = folder / f"{NAME}_wall.txt"
        if args.analyse:
            wall = spicerun.number(wall_file.read_text().strip()) if wall_file.exists() else math.nan
        else:
            for stale in (f"{NAME}.txt", f"{NAME}_logic.txt", wall_file.name):
                (folder / stale).unlink(missing_ok=True)
            build(folder, f"{NAME}_logic.vvp", n_int, frac, counts, f"{NAME}_logic.txt")
            progress = Progress(folder / f"{NAME}_logic.txt", stop)
            threading.Thread(target=progress.run, daemon=True).start()
            started = time.time()
            try:
                spicerun.run(NAME, deck(f"{NAME}_logic.vvp", stop, f"{NAME}.txt"), timeout=6 * 3600)
            except spicerun.SpiceError:
                how_far(folder / f"{NAME}_logic.txt", say)
                raise
            finally:
                progress.done.set()
                wall = time.time() - started
                wall_file.write_text(f"{wall:.1f}\n")
                say(progress.line())
        analyse(folder, counts, f_target, n_int, frac, stop, wall, say)
    except spicerun.SpiceError as error:
        sys.exit(f"{NAME}: {error}")


if __name__ == "__main__":
    main()
