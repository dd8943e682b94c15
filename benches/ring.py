"""Ring bench: the ring's bands at every code, monitor on at REF duty 45, 50 and 55 % and bypassed.

    python3 benches/ring.py [--corner C]             # the monitor cell itself in the monitor-on decks
    python3 benches/ring.py --x 0.3,0.6,1            # ideal sinks (1 - x) IB_RING instead of the monitor
    python3 benches/ring.py --servo                  # the monitor's settled x at each duty, and its clamp
"""

import concurrent.futures
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import waves  # noqa: E402
from blocks import monitor_ic, monitor_nodes  # noqa: E402

V_LO, V_MID, V_HI = 0.5, 0.9, 1.3
V_LO_LOCAL, V_HI_LOCAL = 0.7, 1.1   # the chord about 0.9 V that gives the local Kvco/f
IB_RING = 50e-6
T_REF = 20e-9
DUTIES = {"on45": 0.45, "on50": 0.50, "on55": 0.55}
CODES = range(64)
SUBSET = (0, 8, 16, 32, 48, 63)   # the codes measured at V_LO and V_HI (the ratio moves slowly with the code)
CODES_PER_DECK = 32
T_START = 30e-9        # the ring's start from its .ic kick, the off plates' from the operating point
T_WAIT = 3e-9          # after a step that turns at most one bank bit off
T_JUMP = 10e-9         # after one that turns two or more off, or a jump: bands read fast 3 ns after those
NPER = 1               # periods measured a window (the run has no noise: one period reads as well as two)
T_VSTEP = 20e-9        # after a 0.2 V step of VCTRL (0.5 ns edge)
V_EDGE = 0.5e-9
MARGIN = 1.3           # windows sized from the low deck's periods (the slowest): this much longer
# shorter windows step the bits faster, and the bands after a multi-bit step then read off by over 1 %
BIT_EDGE = 300e-12
BAND = (0.78, 1.03)
TARGET = 0.98
DRIFT_CODE = 32
DRIFT_T = (0.45e-6, 1.9e-6)   # window starts: about 0.5 us and the end of a 2 us run
DRIFT_N = 40                 # periods a window (under 100 ns in band 32 at ss_hot)
DRIFT_STOP = 2.0e-6
T_MON_FIRST = 0.8e-6   # the servo at 50 % duty, started at x = 1 (ss_hot: about 40 cycles)
T_MON = 0.6e-6         # at 45 and 55 % from the 50 % state (0.5 us left ss_hot at 45 % unsettled)
T_MON_ON = 0.3e-6      # once more from where it got to, if unsettled
MON_AVG = 100e-9       # 5 REF cycles
MON_TOL = 0.002        # settled: the last two MON_AVG means agree within 0.2 % of IB_RING
HOLD_TOL = 1.5e-3      # a band deck's servo stays this close to its start (ring_monitor's settled band)
REF_EDGE = 50e-12
EDGE_MARGIN = 2        # codes measured at V_MID past each end of 0.78-1.03 GHz
EXTEND = 4             # codes added at an end that the first mid deck did not pass
LOW_POWER, HIGH_POWER = 0.3, 1.5   # f(V_MID) / f(V_LO_LOCAL) as powers of f(V_LO_LOCAL) / f(V_LO)


def period_guess(code):
    """A generous period for the window: 1.0 ns in band 0, 6.0 ns in band 63 (ss_hot, x = 0.3, 0.5 V)."""
    return 1.0e-9 * (1 + 5.0 * code / 63)


def window_wait(before, code):
    """T_WAIT after a step to the next code that turns at most one bank bit off; T_JUMP after any other
    (bits turned off settle slowest: their drivers' gate charge lands on VOFF); nothing before the first
    code, which has T_START."""
    if before is None:
        return 0.0
    if code != before + 1 or bin(before & ~code).count("1") >= 2:
        return T_JUMP
    return T_WAIT


def windows(codes, guess=None, start=T_START, first_wait=0.0, before=None):
    """[(code, start, wait, length)] in time order, and the stop time: each window waits (first_wait at
    least before the first), then holds NPER + 2 periods of guess(code) (period_guess by default)."""
    guess = guess or period_guess
    out, t = [], start
    for n, code in enumerate(codes):
        wait = window_wait(before, code)
        if n == 0:
            wait = max(wait, first_wait)
        length = wait + (NPER + 2) * guess(code)
        out.append((code, t, wait, length))
        t += length
        before = code
    return out, t


def guess_from(periods, margin=MARGIN):
    """A period guess for every code from measured periods {code: seconds} at a slower VCTRL: their
    linear interpolation over the code (the load is linear in the code), times margin. Fewer than two
    periods, or one that is not positive, raise."""
    codes = sorted(periods)
    if len(codes) < 2 or not all(periods[c] > 0 for c in codes):
        raise spicerun.SpiceError("the window sizes need two or more measured periods")
    values = [periods[c] for c in codes]
    return lambda code: margin * float(np.interp(code, codes, values))


def check_windows(values, wins, tag=""):
    """Each window must hold NPER + 2 of its measured periods after its wait (the measure starts at the
    second rise, which may come two periods after the wait): a shorter one may have read the next code's
    edges. A missing or non-positive period raises."""
    for code, _, wait, length in wins:
        key = f"p{tag}_{code}"
        if key not in values:
            raise spicerun.SpiceError(f"measure {key} is missing")
        if not 0 < values[key] * (NPER + 2) / NPER <= length - wait:
            raise spicerun.SpiceError(f"measure {key} = {values[key]:.4g} s does not fit its window "
                                      f"({(length - wait) * 1e9:.3f} ns after the wait)")


def pwl(points):
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def subckt_ports(netlist_text, name):
    """Port names of `.subckt name` in a netlist (continuation lines joined), upper case."""
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise spicerun.SpiceError(f"no .subckt {name} in the netlist")
    return [w.upper() for w in m[1].split() if "=" not in w]


def bias_line(ports):
    """The bias cell's instance line, wired by port name."""
    wiring = {"VDD": "VDD", "VSS": "0", "EN": "VDD", "FAST": "0", "IB_CP": "IBCP", "IB_RING": "IBR",
              "IB_MON": "IBM", "VREF": "VREF", "VREFH": "VREFH", "VWHI": "VWHI", "VWLO": "VWLO"}
    unknown = [p for p in ports if p not in wiring]
    if unknown:
        raise spicerun.SpiceError(f"bias port {unknown[0]} is unknown to the ring bench")
    return " ".join(wiring[p] for p in ports)


class Monitor:
    """The monitor cell at ICOMP, REF at `duty`, started at `state` {node: volts}, every node of the cell
    (a settled run's, read at a REF rise), or else at its held nodes `held` with its latches cleared."""

    def __init__(self, duty, mon, held, state=None):
        spicerun.check(0 < duty < 1, f"Monitor: duty {duty!r} is not a fraction")
        spicerun.check(bool(held), "Monitor: no held nodes to start the servo from")
        spicerun.check(state is None or set(held) <= set(state), "Monitor: the state lacks a held node")
        self.duty, self.mon, self.held, self.state = duty, mon, dict(held), state and dict(state)

    def ic(self):
        """.ic lines of its start: the whole state, or the held nodes and cleared latches."""
        if self.state:
            return "\n".join(f".ic v(xmon.{node})={volts:.6f}" for node, volts in self.state.items())
        return ".ic " + monitor_ic(self.held, "")


def template(name, **values):
    """A deck of benches/ with its @NAME@ placeholders filled (spicerun.template)."""
    return spicerun.template(Path(__file__).resolve().parent / name, **values)


def icomp_lines(vdd, icomp):
    """The deck lines that hold ICOMP: the monitor cell (a Monitor) or a sink of icomp amperes."""
    if isinstance(icomp, Monitor):
        return template("ring_mon.spice", VDD=f"{vdd}", EDGE=f"{REF_EDGE:.4g}", PERIOD=f"{T_REF:.5e}",
                        THIGH=f"{icomp.duty * T_REF - REF_EDGE:.5e}", MON=icomp.mon,
                        MONIC=icomp.ic()).rstrip("\n")
    return template("ring_sink.spice", ISINK=f"{icomp:.6g}").rstrip("\n")


def read_times(tstop):
    """Where a band deck reads the servo's held nodes: at REF's second rise and at its last rise by tstop,
    the phase at which the servo deck reads its state."""
    spicerun.check(tstop >= 2 * T_REF, f"read_times: a run of {tstop * 1e9:.1f} ns is under two REF cycles")
    return T_REF, T_REF * np.floor(tstop / T_REF + 1e-9)


def band_deck(vdd, segments, icomp, bias, tmax=20e-12):
    """A deck of the bias cell and the ring, ICOMP held by `icomp` (icomp_lines), holding VCTRL at each
    segment's level in turn: segments [(tag, level, codes, guess)]; measures p{tag}_{code}, and with the
    monitor its held nodes after the first REF cycle and the last. A level change waits T_VSTEP before its
    first window. Returns (deck text, {tag: windows})."""
    first = segments[0][2][0]
    bits = [[(0, vdd if (first >> i) & 1 else 0.0)] for i in range(6)]
    vc = [(0, segments[0][1])]
    meas, wins_of, t, before, level = [], {}, T_START, None, segments[0][1]
    for tag, volts, codes, guess in segments:
        step = volts != level
        if step:
            vc += [(t, level), (t + V_EDGE, volts)]
            level = volts
        wins, t = windows(codes, guess, start=t, first_wait=T_VSTEP if step else 0.0, before=before)
        wins_of[tag] = wins
        for code, t0, wait, length in wins:
            if before is not None and code != before:
                for i in range(6):
                    bits[i] += [(t0, bits[i][-1][1]), (t0 + BIT_EDGE, vdd if (code >> i) & 1 else 0.0)]
            ts = t0 + wait
            # from the second rise: .meas may put a rise just after td a few ps early
            meas.append(f".meas tran p{tag}_{code} trig v(ck) val={vdd / 2} rise=2 td={ts:.5e} "
                        f"targ v(ck) val={vdd / 2} rise={NPER + 2} td={ts:.5e}")
            before = code
    meas.append(f".meas tran pavg avg i(vdd) from={T_START:.5e} to={t:.5e}")
    if isinstance(icomp, Monitor):
        t_first, t_last = read_times(t)
        for node in icomp.held:
            meas.append(f".meas tran {node}_first find v(xmon.{node}) at={t_first:.5e}")
            meas.append(f".meas tran {node}_last find v(xmon.{node}) at={t_last:.5e}")
    return fill(vdd, bias, vc, bits, icomp_lines(vdd, icomp), meas, t, tmax), wins_of


def drift_deck(vdd, bias, tmax=20e-12):
    """The ring 2 us at DRIFT_CODE, VCTRL 0.9 V (VREF's nominal level), monitor bypassed: the span of
    DRIFT_N periods from the second rise after the start of each window, as one trig-targ measure (.meas prints
    six digits: the times of two crossings near 2 us would carry 10 ps steps, 0.02 % of 40 periods)."""
    bits = [[(0, vdd if (DRIFT_CODE >> i) & 1 else 0.0)] for i in range(6)]
    meas = []
    for k, t in enumerate(DRIFT_T):
        meas.append(f".meas tran n{k} trig v(ck) val={vdd / 2} rise=2 td={t:.5e} "
                    f"targ v(ck) val={vdd / 2} rise={DRIFT_N + 2} td={t:.5e}")
    return fill(vdd, bias, [(0, V_MID)], bits, icomp_lines(vdd, 0.0), meas, DRIFT_STOP, tmax)


def fill(vdd, bias, vc, bits, icomp, meas, tstop, tmax):
    values = {"VDD": f"{vdd}", "BIAS": bias, "VC": pwl(vc), "ICOMP": icomp, "MEAS": "\n".join(meas),
              "TSTOP": f"{tstop:.5e}", "TMAX": f"{tmax:.4g}"}
    for i in range(6):
        values[f"B{i}"] = pwl(bits[i])
    return template("ring_tran.spice", **values)


def monitor_line(ports):
    wiring = {"VDD": "VDD", "VSS": "0", "REF": "REF", "IB": "IBM", "BYP": "BYP", "ICOMP": "ICOMP"}
    unknown = [p for p in ports if p not in wiring]
    if unknown:
        raise spicerun.SpiceError(f"monitor port {unknown[0]} is unknown to the ring bench "
                                  "(the servo's ports are VDD VSS REF IB BYP ICOMP)")
    return " ".join(wiring[p] for p in ports)


def servo_deck(vdd, bias, monitor, tstop=T_MON_FIRST, nodes=()):
    """The monitor and the bias cell, the ring's ICOMP side standing in for the ring, from monitor's start:
    the sink's means over the last two MON_AVG, and the nodes of the cell (its held nodes, and `nodes`)
    at the REF rise at tstop, as s0, s1, ... in read_nodes' order."""
    spicerun.check(tstop > 2 * MON_AVG and abs(tstop / T_REF - round(tstop / T_REF)) < 1e-6,
                   f"servo_deck: {tstop * 1e9:.1f} ns is not a whole number of REF cycles over {2 * MON_AVG * 1e9:.0f} ns")
    meas = [f".meas tran a1 avg v(icr) from={tstop - 2 * MON_AVG:.5e} to={tstop - MON_AVG:.5e}",
            f".meas tran b1 avg v(icomp) from={tstop - 2 * MON_AVG:.5e} to={tstop - MON_AVG:.5e}",
            f".meas tran a2 avg v(icr) from={tstop - MON_AVG:.5e} to={tstop:.5e}",
            f".meas tran b2 avg v(icomp) from={tstop - MON_AVG:.5e} to={tstop:.5e}"]
    meas += [f".meas tran s{k} find v(xmon.{node}) at={tstop:.5e}" for k, node in enumerate(read_nodes(monitor, nodes))]
    return template("ring_servo.spice", VDD=f"{vdd}", BIAS=bias, MONITOR=icomp_lines(vdd, monitor),
                    IB=f"{IB_RING:.6g}", TSTOP=f"{tstop:.5e}", MEAS="\n".join(meas))


def read_nodes(monitor, nodes=()):
    """The nodes that a servo deck reads: the held ones first, then the others of `nodes` in their order."""
    return list(monitor.held) + [n for n in nodes if n not in monitor.held]


def state_nodes(vdd, bias, monitor, name="ring_servo_nodes"):
    """Every node inside the monitor cell, named without 'xmon.', from the operating point of a servo deck
    a REF cycle long; one of the held nodes missing raises."""
    # a batch run with nothing to measure runs nothing
    held = next(iter(monitor.held))
    text = template("ring_servo.spice", VDD=f"{vdd}", BIAS=bias, MONITOR=icomp_lines(vdd, monitor),
                    IB=f"{IB_RING:.6g}", TSTOP=f"{T_REF:.5e}",
                    MEAS=f".meas tran s0 find v(xmon.{held}) at={T_REF:.5e}")
    spicerun.run(name, text)
    nodes = cell_nodes(spicerun.initial_solution(spicerun.workdir() / f"{name}.log"))
    spicerun.check(set(monitor.held) <= set(nodes),
                   f"{name}: the monitor's held nodes {sorted(monitor.held)} are not all in its operating point")
    return nodes


def cell_nodes(solution):
    """The nodes of xmon in an operating point {node: volts}, without the prefix, in their order there."""
    nodes = [n[len("xmon."):] for n in solution if n.startswith("xmon.")]
    spicerun.check(nodes, "no node of the monitor cell in the operating point")
    return nodes


class Unsettled(spicerun.SpiceError):
    pass


def settled_sink(values):
    """The monitor's sink out of ICOMP in amperes from its deck's two last means of the meter's ends (a .meas
    avg takes one node); an unsettled servo raises Unsettled."""
    m1 = (values["a1"] - values["b1"]) / 1e3
    m2 = (values["a2"] - values["b2"]) / 1e3
    if abs(m2 - m1) > MON_TOL * IB_RING:
        raise Unsettled(f"the monitor's sink moved {1e6 * (m2 - m1):+.3f} uA over its last "
                        f"{1e9 * MON_AVG:.0f} ns: not settled")
    if not -0.05 * IB_RING <= m2 <= IB_RING:
        raise spicerun.SpiceError(f"the monitor's sink {1e6 * m2:.2f} uA lies outside 0-50 uA")
    return m2


def read_state(values, nodes, held, vdd):
    """{node: volts} of the nodes a servo deck read as s0, s1, ...; a missing one, or a held node outside
    the rails, raises (other nodes may sit a junction's drop past a rail)."""
    state = {}
    for k, node in enumerate(nodes):
        key = f"s{k}"
        spicerun.check(key in values, f"measure {key} ({node}) is missing")
        state[node] = values[key]
    for node in held:
        spicerun.check(node in state, f"the held node {node} was not read")
        spicerun.check(0 < state[node] < vdd, f"the monitor's held node {node} is at {state[node]:.4f} V, "
                                              "outside the rails")
    return state


def monitor_settle(name, vdd, bias, monitor, tstop, nodes):
    """(settled sink in amperes, the Monitor at the state it reached) of a servo deck from monitor's start,
    reading `nodes` at its end; an unsettled servo runs on once from that state for T_MON_ON."""
    order = read_nodes(monitor, nodes)
    values = spicerun.run(name, servo_deck(vdd, bias, monitor, tstop, nodes))
    end = reached(monitor, read_state(values, order, monitor.held, vdd))
    try:
        return settled_sink(values), end
    except Unsettled as error:
        spicerun.say(f"{name}: {error}; running on from " + levels_text(end.held))
        values = spicerun.run(f"{name}_on", servo_deck(vdd, bias, end, T_MON_ON, nodes))
        return settled_sink(values), reached(monitor, read_state(values, order, monitor.held, vdd))


def reached(monitor, state):
    return Monitor(monitor.duty, monitor.mon, {n: state[n] for n in monitor.held}, state)


def levels_text(held):
    return ", ".join(f"{node.upper()} {volts:.4f} V" for node, volts in held.items())


def servo_hold(values, held, tol=HOLD_TOL):
    """The greatest move in volts of the monitor's held nodes in a band deck, after its first REF cycle and
    its last, from the levels it started at; a missing reading raises, and so does a move over tol: the
    deck did not start at the servo's settled state."""
    worst = 0.0
    for node, start in held.items():
        for when in ("first", "last"):
            key = f"{node}_{when}"
            spicerun.check(key in values, f"measure {key} is missing")
            move = values[key] - start
            spicerun.check(abs(move) <= tol, f"the servo's {node.upper()} moved {1e3 * move:+.2f} mV by the "
                                             f"{when} REF cycle of a band deck (limit {1e3 * tol:.1f} mV): not "
                                             "started at its settled state")
            worst = max(worst, abs(move))
    return worst


def mid_codes(f_lo, f_l7, margin=EDGE_MARGIN):
    """Codes to measure at V_MID, rising: the codes of SUBSET, and every code that may lie in 0.78-1.03 GHz
    there with margin more at each end. From f at V_LO and V_LO_LOCAL at the codes of SUBSET, f(V_MID) is
    taken to lie between f(V_LO_LOCAL) r^0.3 and f(V_LO_LOCAL) r^1.5, r = f(V_LO_LOCAL) / f(V_LO) (the ring
    bench's runs of 2026-12-21 put the power at 0.5-1.2, the curve bending either way over the corners);
    both bounds are spread over the code with periods linear between the codes of SUBSET. A missing code,
    a frequency that is not positive or no code that may lie in the band raises."""
    spicerun.check(sorted(f_lo) == sorted(SUBSET) == sorted(f_l7), "mid_codes: the SUBSET codes are not all there")
    spicerun.check(all(f_lo[c] > 0 and f_l7[c] > 0 for c in SUBSET), "mid_codes: a frequency is not positive")
    low = np.interp(CODES, SUBSET, [1 / (f_l7[c] * (f_l7[c] / f_lo[c]) ** LOW_POWER) for c in SUBSET])
    high = np.interp(CODES, SUBSET, [1 / (f_l7[c] * (f_l7[c] / f_lo[c]) ** HIGH_POWER) for c in SUBSET])
    inside = [c for c in CODES if 1 / low[c] <= BAND[1] and 1 / high[c] >= BAND[0]]
    spicerun.check(inside, "no band may lie inside 0.78-1.03 GHz at V_MID")
    span = range(max(0, min(inside) - margin), min(63, max(inside) + margin) + 1)
    return sorted(set(span) | set(SUBSET))


def missing_ends(f_mid, margin=EDGE_MARGIN):
    """Codes still to measure at V_MID: every code from margin before the first measured code inside
    0.78-1.03 GHz to margin after the last, so that no pair judged for overlap holds a code that was not
    measured. None inside raises."""
    inside = [c for c in f_mid if BAND[0] <= f_mid[c] <= BAND[1]]
    spicerun.check(inside, "no band measured at V_MID lies inside 0.78-1.03 GHz")
    span = range(max(0, min(inside) - margin), min(63, max(inside) + margin) + 1)
    return [c for c in span if c not in f_mid]


def fill_mid(f_mid):
    """({code: f} for every code, the codes filled in): codes not measured at V_MID get periods linear over
    the code between the measured ones (0 and 63 must be measured). A filled code inside 0.78-1.03 GHz
    raises: every code there must be measured."""
    codes = sorted(f_mid)
    spicerun.check(codes and codes[0] == 0 and codes[-1] == 63, "fill_mid: codes 0 and 63 must be measured")
    spicerun.check(all(f_mid[c] > 0 for c in codes), "fill_mid: a frequency is not positive")
    periods = [1.0 / f_mid[c] for c in codes]
    full, filled = {}, []
    for c in CODES:
        if c in f_mid:
            full[c] = f_mid[c]
        else:
            full[c] = 1.0 / float(np.interp(c, codes, periods))
            filled.append(c)
            spicerun.check(not BAND[0] <= full[c] <= BAND[1], f"fill_mid: code {c}, not measured, falls inside the band")
    return full, filled


def freqs(values, codes, tag=""):
    """{code: f in GHz} from a band deck's measures p{tag}_{code} (periods of NPER cycles in seconds)."""
    out = {}
    for code in codes:
        key = f"p{tag}_{code}"
        if key not in values:
            raise spicerun.SpiceError(f"measure {key} is missing")
        period = values[key] / NPER
        if not period > 0:
            raise spicerun.SpiceError(f"measure {key} is not a period: {values[key]}")
        out[code] = 1e-9 / period
    return out


def table(f_mid, f_lo, f_hi):
    """f[code, level] in GHz, 64 x 3: every code at V_MID; at V_LO and V_HI the codes of SUBSET, and the
    others from f_mid times the ratio f(V)/f(V_MID) interpolated over the code (the load is linear in the
    code, and the ratio moves slowly with it)."""
    if sorted(f_mid) != list(CODES):
        raise spicerun.SpiceError("the V_MID table does not hold every code")
    f = np.full((64, 3), np.nan)
    f[:, 1] = [f_mid[c] for c in CODES]
    for j, part in ((0, f_lo), (2, f_hi)):
        sub = sorted(part)
        if sub != sorted(SUBSET):
            raise spicerun.SpiceError("a tuning table does not hold the codes of SUBSET")
        ratio = [part[c] / f_mid[c] for c in sub]
        f[:, j] = f[:, 1] * np.interp(np.arange(64), sub, ratio)
    return f


def local_kvco(f_mid, f_a, f_b, va=V_LO_LOCAL, vb=V_HI_LOCAL):
    """Kvco/f in 1/V at every code: (f(vb) - f(va)) / (vb - va) / f(V_MID) at the codes of f_a and f_b (the
    same codes), linear over the code between them. Different codes, a missing code or a frequency that is
    not positive raise."""
    if sorted(f_a) != sorted(f_b) or len(f_a) < 2:
        raise spicerun.SpiceError("the local tuning tables do not hold the same codes")
    codes = sorted(f_a)
    for c in codes:
        if c not in f_mid or not (f_a[c] > 0 and f_b[c] > 0 and f_mid[c] > 0):
            raise spicerun.SpiceError(f"code {c}: no local tuning")
    k = [(f_b[c] - f_a[c]) / (vb - va) / f_mid[c] for c in codes]
    return np.interp(np.arange(64), codes, k)


def figures(f):
    """(fmin, fmax, least overlap %) of a full 64 x 3 table; a table with a hole raises."""
    f = np.asarray(f, dtype=float)
    if f.shape != (64, 3) or not np.all(np.isfinite(f)):
        raise spicerun.SpiceError("the band table is not a full 64 x 3 table")
    fmin = float(np.min(f[:, 0]))
    fmax = float(np.max(f[:, 2]))
    overlaps = []
    for c in range(63):
        if BAND[0] <= f[c + 1, 1] <= BAND[1] and BAND[0] <= f[c, 1] <= BAND[1]:
            step = f[c, 1] - f[c + 1, 1]
            overlaps.append(100 * (f[c + 1, 2] - f[c, 0]) / step if step > 0 else -100.0)
    if not overlaps:
        raise spicerun.SpiceError("no adjacent bands lie inside 0.78-1.03 GHz")
    return fmin, fmax, min(overlaps)


def setting_for(f, target):
    """(band, VCTRL) for a target in GHz: the band whose V_LO-V_HI range holds it nearest V_MID; None if none."""
    best = None
    for c in range(len(f)):
        lo, mid, hi = f[c]
        if lo <= target <= hi:
            if target <= mid:
                v = V_LO + (V_MID - V_LO) * (target - lo) / (mid - lo) if mid > lo else V_MID
            else:
                v = V_MID + (V_HI - V_MID) * (target - mid) / (hi - mid)
            if best is None or abs(v - V_MID) < abs(best[1] - V_MID):
                best = (c, v)
    return best


def drift_pct(values):
    """Change of the mean frequency from the first window to the second, in %, from their spans of DRIFT_N
    periods."""
    for key in ("n0", "n1"):
        if key not in values:
            raise spicerun.SpiceError(f"measure {key} is missing")
    p0, p1 = values["n0"], values["n1"]
    if not (p0 > 0 and p1 > 0):
        raise spicerun.SpiceError("the drift windows hold no periods")
    return 100 * (p0 / p1 - 1)


def chunks(codes, size):
    codes = list(codes)
    return [codes[i:i + size] for i in range(0, len(codes), size)]


def log_table(name, f, local, power, filled=()):
    spicerun.say(f"\n[{name}] f in GHz at VCTRL 0.5 / 0.9 / 1.3 V; Kvco/f in 1/V at 0.9 V (chord 0.7-1.1 V) and"
                 f" mean (chord 0.5-1.3 V), over f(0.9); step to the code before in % of f; the deck's"
                 f" supply {power:.2f} mW at most")
    spicerun.say(" code  f(0.5)  f(0.9)  f(1.3)  K/f0.9   mean  tune%  step%")
    for c in CODES:
        kf = (f[c, 2] - f[c, 0]) / (V_HI - V_LO) / f[c, 1]
        step = 100 * (f[c - 1, 1] - f[c, 1]) / f[c, 1] if c else float("nan")
        mark = "" if c in SUBSET else ("  (interpolated, outside 0.78-1.03 GHz)" if c in filled
                                       else "  (0.5, 0.7, 1.1 and 1.3 V interpolated)")
        spicerun.say(f" {c:4d}  {f[c, 0]:.4f}  {f[c, 1]:.4f}  {f[c, 2]:.4f}  {local[c]:6.3f}  {kf:6.3f}"
                     f"  {100 * kf * 0.8:5.2f}  {step:5.2f}{mark}")


def in_band_steps(f):
    """The greatest step between adjacent codes, in % of the slower one's f(V_MID), over the pairs whose
    V_MID frequencies both lie in 0.78-1.03 GHz; none there raises."""
    steps = [100 * (f[c, 1] - f[c + 1, 1]) / f[c + 1, 1] for c in range(63)
             if BAND[0] <= f[c, 1] <= BAND[1] and BAND[0] <= f[c + 1, 1] <= BAND[1]]
    if not steps:
        raise spicerun.SpiceError("no adjacent bands lie inside 0.78-1.03 GHz")
    return max(steps)


def case_tables(pool, name, vdd, icomp, bias):
    """One case (what holds ICOMP, as icomp_lines takes it): the low deck, then one deck sized from it with the codes at V_MID in and next to
    0.78-1.03 GHz and the codes of SUBSET at V_HI and V_HI_LOCAL, then more V_MID codes if the band's ends
    were not passed. Returns the 64 x 3 table, the local Kvco/f at every code, the greatest supply power of
    its decks and the codes whose V_MID frequency was filled in."""
    def deck(tag, segments):
        return pool.submit(lambda: run_band(f"ring_{name}_{tag}", vdd, segments, icomp, bias)).result()

    down = SUBSET[::-1]   # the level changes at the same code, so no bit turns off with it
    (values, power), _ = deck("lo", [("lo", V_LO, SUBSET, None), ("l7", V_LO_LOCAL, down, None)])
    parts = {tag: freqs(values, SUBSET, tag) for tag in ("lo", "l7")}
    watts = [power]
    guess = guess_from({c: 1e-9 / parts["lo"][c] for c in SUBSET})
    codes = mid_codes(parts["lo"], parts["l7"])
    (values, power), _ = deck("mid", [("m", V_MID, codes, guess), ("hi", V_HI, down, guess),
                                      ("h11", V_HI_LOCAL, SUBSET, guess)])
    mid = freqs(values, codes, "m")
    parts.update({tag: freqs(values, SUBSET, tag) for tag in ("hi", "h11")})
    watts.append(power)
    for k in range(1, 4):
        extra = missing_ends(mid)
        if not extra:
            break
        extra = sorted(set(extra) | {c + s for c in extra for s in range(-EXTEND, EXTEND + 1)
                                     if 0 <= c + s <= 63 and c + s not in mid})
        spicerun.say(f"[{name}] V_MID: codes {extra[0]}-{extra[-1]} added, the first deck did not pass the band's end")
        (values, power), _ = deck(f"mid{k}", [(f"m{k}", V_MID, extra, guess)])
        mid.update(freqs(values, extra, f"m{k}"))
        watts.append(power)
    spicerun.check(not missing_ends(mid), f"[{name}] V_MID: the band's ends not passed after three more decks")
    full, filled = fill_mid(mid)
    f = table(full, parts["lo"], parts["hi"])
    return f, local_kvco(full, parts["l7"], parts["h11"]), max(watts), filled


def run_band(name, vdd, segments, icomp, bias):
    """A band deck with its window checks, and with the monitor the check that its servo held its settled
    state: ((values, supply power in mW), windows); a "time step too small" stop is retried once with a
    17 ps step ceiling."""
    text, wins = band_deck(vdd, segments, icomp, bias)
    values = run_deck(name, text, band_deck(vdd, segments, icomp, bias, 17e-12)[0])
    for tag, ws in wins.items():
        check_windows(values, ws, tag)
    if isinstance(icomp, Monitor):
        move = servo_hold(values, icomp.held)
        spicerun.say(f"{name}: the servo's held nodes within {1e3 * move:.2f} mV of their start")
    return (values, -values["pavg"] * vdd * 1e3), wins


def run_deck(name, text, retry=None):
    """One deck; a "time step too small" stop is retried once with a 17 ps step ceiling (a numerical stop
    at a breakpoint, at an instant that moves with any change of the deck)."""
    try:
        return spicerun.run(name, text)
    except spicerun.SpiceError as error:
        if retry is None or "Timestep too small" not in str(error):
            raise
        spicerun.say(f"{name}: {error}; retrying with a 17 ps step ceiling")
        return spicerun.run(f"{name}_r", retry)


def worst_on(on):
    """(fmin, fmax, overlap) worst over REF's duties from {case: (fmin, fmax, overlap)}: the greatest fmin,
    the least fmax and the least overlap. The cases must be those of DUTIES, each with three figures."""
    spicerun.check(sorted(on) == sorted(DUTIES), f"worst_on: the cases {sorted(on)} are not {sorted(DUTIES)}")
    for name, row in on.items():
        spicerun.check(isinstance(row, (tuple, list)) and len(row) == 3, f"worst_on: {name} has no three figures")
    columns = [waves.extremes([row[k] for row in on.values()]) for k in range(3)]
    return columns[0][1], columns[1][0], columns[2][0]


CLAMP_READ = (4e-9, 8e-9)   # the sink before the first sample can move VH: REF's first fall is at 10 ns


def clamp_deck(vdd, bias, monitor):
    """The servo deck started with VI and VH at VDD (the sinks at their limit), read before it moves."""
    a, b = CLAMP_READ
    meas = [f".meas tran ca avg v(icr) from={a:.5e} to={b:.5e}", f".meas tran cb avg v(icomp) from={a:.5e} to={b:.5e}"]
    return template("ring_servo.spice", VDD=f"{vdd}", BIAS=bias, MONITOR=icomp_lines(vdd, monitor),
                    IB=f"{IB_RING:.6g}", TSTOP=f"{b + 1e-9:.5e}", MEAS="\n".join(meas))


def servo_margin(xs, x_clamp):
    """How far the least settled x lies inside the servo's range [x_clamp, 1]: min over the duties of
    min(x - x_clamp, 1 - x). A range that is empty or inverted raises."""
    spicerun.check(xs, "servo_margin: no settled x")
    spicerun.check(0 <= x_clamp < 1, f"servo_margin: clamp x {x_clamp:.3f} leaves no range below 1")
    return min(min(x - x_clamp, 1 - x) for x in xs)


def run_servo(pool, vdd, bias, netlist):
    """The monitor's settled sink at REF 50 % from x = 1, then 45 and 55 % from there, and its clamp."""
    mon = monitor_line(subckt_ports(netlist, "monitor"))
    held = monitor_nodes(netlist)
    spicerun.check(held, "the monitor cell names no held nodes ('* held nodes:' in cells/monitor.spice)")
    start = Monitor(DUTIES["on50"], mon, {n: 0.0 for n in held})
    clamp = pool.submit(spicerun.run, "ring_servo_clamp",
                        clamp_deck(vdd, bias, Monitor(DUTIES["on50"], mon, {n: vdd for n in held})))
    nodes = state_nodes(vdd, bias, start)
    xs = {}
    sink, end = monitor_settle("ring_servo_on50", vdd, bias, start, T_MON_FIRST, nodes)
    xs["on50"] = 1 - sink / IB_RING
    futures = {name: pool.submit(monitor_settle, f"ring_servo_{name}", vdd, bias,
                                 Monitor(DUTIES[name], mon, end.held, end.state), T_MON, nodes)
               for name in ("on45", "on55")}
    ends = {"on50": end}
    for name, future in futures.items():
        sink, ends[name] = future.result()
        xs[name] = 1 - sink / IB_RING
    values = clamp.result()
    for key in ("ca", "cb"):
        spicerun.check(key in values, f"ring_servo_clamp: measure {key} is missing")
    x_clamp = 1 - (values["ca"] - values["cb"]) / 1e3 / IB_RING
    for name in DUTIES:
        spicerun.say(f"[{name}] settled x {xs[name]:.3f} ({levels_text(ends[name].held)})")
        spicerun.figure(f"x_d{name[2:]}", xs[name])
    spicerun.say(f"the sinks' limit: x {x_clamp:.3f} with VI and VH at VDD")
    spicerun.figure("x_clamp", x_clamp)
    spicerun.figure("servo_margin", servo_margin(list(xs.values()), x_clamp))


def main():
    parser = spicerun.corner_option("Ring bench at one corner")
    parser.add_argument("--x", help="ideal sinks (1 - x) IB_RING in place of the monitor, e.g. 0.3,0.6,1")
    parser.add_argument("--servo", action="store_true", help="the monitor's settled x and its clamp alone")
    args = parser.parse_args()
    spicerun.lower_priority()
    spicerun.use_corner(args.corner, lambda name: spicerun.ROOT / "build" / f"ring_{name}")
    clock = spicerun.Clock()
    vdd = spicerun.vdd()
    jobs = max(1, int(os.environ.get("KANTO_JOBS", "4")))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    bias = bias_line(subckt_ports(netlist, "bias"))
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    spicerun.say(f"ring bench at {spicerun.corner()}, VDD {vdd} V, {jobs} ngspice at once")

    if args.servo:
        run_servo(pool, vdd, bias, netlist)
        pool.shutdown()
        clock.lap("servo")
        return
    cases = concurrent.futures.ThreadPoolExecutor(max_workers=4)
    try:
        run_cases(args, pool, cases, vdd, bias, netlist, clock)
    except BaseException:
        # a failed deck ends the bench: the decks still queued do not start
        cases.shutdown(wait=False, cancel_futures=True)
        pool.shutdown(wait=False, cancel_futures=True)
        raise


def run_cases(args, pool, cases, vdd, bias, netlist, clock):
    """The bench's cases, tables and figures (main's pools and corner)."""
    flows = {}
    if args.x:
        xs = [float(s) for s in args.x.split(",")]
        icomps = {f"x{x:g}": (1 - x) * IB_RING for x in xs}
        flows = {name: cases.submit(case_tables, pool, name, vdd, sink, bias) for name, sink in icomps.items()}
        spicerun.say("sinks out of ICOMP: " + ", ".join(f"{n} {1e6 * s:.2f} uA" for n, s in icomps.items()))
    else:
        mon = monitor_line(subckt_ports(netlist, "monitor"))
        held = monitor_nodes(netlist)
        spicerun.check(held, "the monitor cell names no held nodes ('* held nodes:' in cells/monitor.spice)")
        start = Monitor(DUTIES["on50"], mon, {n: 0.0 for n in held})
        drift_future = pool.submit(run_deck, "ring_drift", drift_deck(vdd, bias), drift_deck(vdd, bias, 17e-12))
        flows["byp"] = cases.submit(case_tables, pool, "byp", vdd, 0.0, bias)
        nodes = state_nodes(vdd, bias, start)
        # the servo at 50 % from x = 1, then at 45 and 55 % from the 50 % state
        sinks, icomps = {}, {}
        sinks["on50"], icomps["on50"] = pool.submit(monitor_settle, "ring_servo_on50", vdd, bias, start,
                                                    T_MON_FIRST, nodes).result()
        flows["on50"] = cases.submit(case_tables, pool, "on50", vdd, icomps["on50"], bias)
        futures = {name: pool.submit(monitor_settle, f"ring_servo_{name}", vdd, bias,
                                     Monitor(DUTIES[name], mon, icomps["on50"].held, icomps["on50"].state),
                                     T_MON, nodes)
                   for name in ("on45", "on55")}
        for name, future in futures.items():
            sinks[name], icomps[name] = future.result()
            flows[name] = cases.submit(case_tables, pool, name, vdd, icomps[name], bias)
        icomps["byp"] = 0.0
        for name in DUTIES:
            spicerun.say(f"[{name}] the monitor cell at REF duty {100 * DUTIES[name]:.0f} %, started at "
                         f"its settled state ({len(icomps[name].state)} nodes: {levels_text(icomps[name].held)}); its settled sink {1e6 * sinks[name]:.2f} uA "
                         f"(x {1 - sinks[name] / IB_RING:.3f})")

    if args.x:
        drift_future = pool.submit(run_deck, "ring_drift", drift_deck(vdd, bias), drift_deck(vdd, bias, 17e-12))
    tables = {}
    for name in icomps:
        f, local, power, filled = flows[name].result()
        tables[name] = f
        log_table(name, f, local, power, filled)
        fmin, fmax, overlap = figures(f)
        hit = setting_for(f, TARGET)
        spicerun.say(f"[{name}] fmin {fmin:.4f} GHz, fmax {fmax:.4f} GHz, least overlap {overlap:.1f} %, greatest step"
                     f" in 0.78-1.03 GHz {in_band_steps(f):.2f} %; {TARGET} GHz: "
                     + (f"band {hit[0]} at VCTRL {hit[1]:.3f} V, Kvco/f {local[hit[0]]:.3f}/V at 0.9 V" if hit
                        else "not reached"))
    drift = drift_pct(drift_future.result())
    spicerun.say(f"drift at band {DRIFT_CODE}, VCTRL 0.9 V, bypassed: {drift:+.4f} % from 0.5 to 2 us")
    cases.shutdown()
    pool.shutdown()
    clock.lap("ring bench")

    if args.x:
        for name in icomps:
            fmin, fmax, overlap = figures(tables[name])
            spicerun.figure(f"fmin_{name.replace('.', 'p')}_ghz", fmin)
            spicerun.figure(f"fmax_{name.replace('.', 'p')}_ghz", fmax)
            spicerun.figure(f"overlap_{name.replace('.', 'p')}_pct", overlap)
    else:
        on = {name: figures(tables[name]) for name in DUTIES}
        bare = figures(tables["byp"])
        fmin, fmax, overlap = worst_on(on)
        spicerun.figure("fmin_ghz", fmin)
        spicerun.figure("fmax_ghz", fmax)
        spicerun.figure("overlap_pct", overlap)
        for name in ("on45", "on55"):
            spicerun.figure(f"fmin_d{name[2:]}_ghz", on[name][0])
            spicerun.figure(f"fmax_d{name[2:]}_ghz", on[name][1])
        spicerun.figure("fmin_bare_ghz", bare[0])
        spicerun.figure("fmax_bare_ghz", bare[1])
        spicerun.figure("overlap_bare_pct", bare[2])
    spicerun.figure("drift_pct", abs(drift))     # a magnitude: a row's lone max must not pass a negative creep


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        spicerun.say(f"ring bench failed: {error}")
        sys.exit(1)
