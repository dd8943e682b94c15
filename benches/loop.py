#!/usr/bin/env python3
"""loop: the whole-loop bench of kanto-clock at one corner (signoff command bench `loop`)."""

import argparse
import math
import os
import re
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
import waves  # noqa: E402
from model import kcal  # noqa: E402
from model import loop as phase_model  # noqa: E402
from blocks import (F_REF, T_REF, REF_EDGE, KVCO_SPAN, Fault, RING_RUNS, SUPPLY, cell_lines,  # noqa: E402
                    code_sources, crossings, instance, load, measure_divider, measure_dtc, measure_filter,
                    measure_pump, measure_ring,
                    monitor_nodes, monitor_start, netlist_text, ring_ic, subckt_text, template)

F_MIN, F_MAX = 0.80e9, 1.00e9
DEFAULT_F = 0.9961e9                    # fractional (N = 19.922), in the top 5 % of the range
LOAD_F = 200e-15                        # the converter's clock input and its wire

# settling run (specification, whole-loop runs)
SETTLE_STOP = 6e-6
PHASE0 = 2e-9                           # FB - REF at the first compared edges
LAST = 64                               # cycles judged at the end
SETTLE_TMAX = "200p"                    # the step ceiling: at 500 ps the oscillator lost an edge at ss_hot
OSC_TOL = 1e-4                          # d_osc's period against its table over 6 us

# pump-off probe and transistor run
PROBE_PRE = 150e-9                      # pump off: the monitor settles again in the whole deck
PROBE_STOP = 250e-9                     # the ring's frequency is read over PROBE_PRE..PROBE_STOP
SECANT_MIN = 0.02                       # V: the two probes give the whole deck's Kvco when this far apart
FIT_TOL = 2e-4                          # the hand-off probe against the behavioural oscillator
RUN_PRE = PROBE_PRE                     # pump off at the start of the transistor run, as in its probe
ACC_AT = 5e-9                           # the carried accumulator is set at the first DIVOUT rise after this
RUN_CYCLES = 10                         # reference cycles before the step
STEP = 200e-12                          # REF's phase step (REF later: FB leads)
RESPONSE = 0.6e-6
AVERAGE = 4                             # reference cycles a point of the step response
STATE_AFTER = 1e-9                      # the state before the step is read this long after its REF rise
FIT_CYCLES = 4                          # the ring's frequency and VCTRL before the step, over these cycles
SIGN_FLOOR = 5e-12                      # cycles under this error are not judged for the pump's sign
HOLD_LIMIT = 100e-12                    # before the step, the loop holds within this

ICP_LSB = 3.125e-6

# full mode (make lock-tt): the whole transistor loop from a 2 ns phase error
FULL_STOP = 3e-6


def phase_errors(ref_rises, fb_rises, period=T_REF):
    """FB rise - REF rise at each REF rise: the FB rise within half a period of it. A REF rise with
    none (or two) is a slip and scores half a period, the most a PFD can read, with the sign of the
    nearest FB edge. Returns (errors, slips)."""
    ref_rises, fb_rises = np.asarray(ref_rises, float), np.asarray(fb_rises, float)
    if len(ref_rises) == 0 or len(fb_rises) == 0:
        raise Fault("phase_errors: no reference or feedback edges")
    errors, slips = [], []
    for k, r in enumerate(ref_rises):
        near = fb_rises[np.abs(fb_rises - r) < period / 2]
        if len(near) == 1:
            errors.append(near[0] - r)
        else:
            nearest = fb_rises[np.argmin(np.abs(fb_rises - r))]
            errors.append(math.copysign(period / 2, nearest - r))
            slips.append(k)
    return np.array(errors), slips


def peak_error(errors, last=LAST):
    """Peak |error| over the last `last` cycles."""
    errors = np.asarray(errors, float)
    if len(errors) < last:
        raise Fault(f"peak_error: {len(errors)} cycles, {last} needed")
    if not np.all(np.isfinite(errors[-last:])):
        raise Fault("peak_error: non-finite errors")
    return float(np.max(np.abs(errors[-last:])))


def ratio_errors(div_rises, fbck_rises, p_codes, t_div):
    """Cycles whose count of FBCK rises differs from 16 + P. Cycle k runs from DIVOUT rise k to rise
    k+1; its FBCK edges are those in (rise k - t_div, rise k+1 - t_div] (t_div half a period short of
    the divider's delay keeps the bounds between edges); P is sampled at rise k.
    Returns (errors, counts)."""
    div_rises, fbck_rises = np.asarray(div_rises, float), np.asarray(fbck_rises, float)
    p_codes = np.asarray(p_codes, float)
    if len(div_rises) < 2 or len(p_codes) != len(div_rises):
        raise Fault("ratio_errors: need two or more DIVOUT rises and one P a rise")
    if np.any(np.abs(p_codes - np.round(p_codes)) > 0.25):
        raise Fault("ratio_errors: P is between codes at a DIVOUT rise")
    counts, errors = [], 0
    for k in range(len(div_rises) - 1):
        lo, hi = div_rises[k] - t_div, div_rises[k + 1] - t_div
        n = int(np.count_nonzero((fbck_rises > lo) & (fbck_rises <= hi)))
        counts.append(n)
        errors += n != 16 + int(round(p_codes[k]))
    return errors, counts


def sign_errors(errors, net_charge, floor=SIGN_FLOOR):
    """Cycles whose pump charge has the wrong sign against the phase error (FB late, error > 0, must
    pump up: charge > 0); cycles under `floor` are not judged."""
    errors, net_charge = np.asarray(errors, float), np.asarray(net_charge, float)
    if len(errors) != len(net_charge) or len(errors) == 0:
        raise Fault("sign_errors: one charge a cycle needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(net_charge))):
        raise Fault("sign_errors: non-finite input")
    judged = np.abs(errors) >= floor
    return int(np.count_nonzero(judged & (np.sign(net_charge) != np.sign(errors))))


def fbpath_period(log_rows):
    """The oscillator's mean period from the feedback path's log (cycle, FBCK edge ps, ratio, D, delay):
    the time between the first and last logged edges over the periods counted between them."""
    rows = np.asarray(log_rows, float)
    if rows.ndim != 2 or rows.shape[0] < 3 or rows.shape[1] < 3:
        raise Fault("fbpath_period: fewer than three cycles logged")
    if np.any(np.diff(rows[:, 0]) != 1) or np.any(np.diff(rows[:, 1]) <= 0):
        raise Fault("fbpath_period: cycles missing or out of order")
    return (rows[-1, 1] - rows[0, 1]) * 1e-12 / np.sum(rows[:-1, 2])


def lost_edges(log_rows, tol=0.01):
    """Cycles of the feedback path's log whose mean oscillator period (interval over the counted
    ratio) is more than tol off the median of its neighbours: an edge lost or counted twice."""
    rows = np.asarray(log_rows, float)
    if rows.ndim != 2 or rows.shape[0] < 6 or rows.shape[1] < 3:
        raise Fault("lost_edges: fewer than six cycles logged")
    period = np.diff(rows[:, 1]) / rows[:-1, 2]
    bad = []
    for k in range(len(period)):
        near = np.median(period[max(0, k - 3):k + 4])
        if abs(period[k] / near - 1) > tol:
            bad.append(k)
    return bad


def moved_outputs(log_rows):
    """Output edges that the feedback path moved clear of an FBCK edge (its log's last column, a running count)."""
    rows = np.asarray(log_rows, float)
    if rows.ndim != 2 or rows.shape[0] < 1 or rows.shape[1] < 6:
        raise Fault("moved_outputs: the feedback path's log has no count of moved edges")
    return int(rows[-1, 5])


REVERSAL = re.compile(r"time reversal \(([-+.\de]+)->([-+.\de]+)\)")


def reversals(log_text):
    """(from, to) of each step that ngspice took back after Icarus had gone on (d_cosim's shim)."""
    return [(float(a), float(b)) for a, b in REVERSAL.findall(log_text)]


def reversal_hits(spans, edges, margin=1e-12):
    """Edges that fall inside a span taken back: Icarus saw them late, by up to the span."""
    edges = np.asarray(edges, float)
    hits = set()
    for a, b in spans:
        if not b <= a:
            raise Fault("reversal_hits: a span must run backwards")
        hits.update(np.nonzero((edges >= b - margin) & (edges <= a + margin))[0].tolist())
    return sorted(hits)


def pump_code(f_vref, f_vrefh, f_target):
    """The pump code by KCAL's arithmetic (model/kcal.py): DIVOUT counted over 2,048 reference cycles
    with the ring at its band's frequencies at VREF and VREFH. Returns (count at VREF, at VREFH, code)."""
    if not (f_vref > 0 and f_vrefh > 0 and f_target > 0):
        raise Fault("pump_code: positive frequencies needed")
    return kcal.calibrate(f_vref, f_vrefh, f_target / F_REF, F_REF)


def ref_phase(t_align):
    """REF's PULSE delay that puts its mid-swing rise on t_align (the delay starts the 50 ps rise)."""
    t = t_align - REF_EDGE / 2
    return t - T_REF * math.floor(t / T_REF)


SETTLE_CELLS = [  # (label, cell, port renames); every other port keeps its own name
    ("bias", "bias", {}),
    ("pfd", "pfd", {"EN": "pen", "UP": "up", "DN": "dn"}),
    ("cp", "cp", {"IB": "ib_cp"}),
    ("lf", "lf", {}),
    ("vwin", "vwin", {}),
]


def fbpath_build(folder, name, n_int, frac, g, t_div, table):
    import subprocess
    hexfile = cosim.dtc_table(folder, name, table)
    out = Path(folder) / f"{name}.vvp"
    params = {"N_INT": n_int, "FRAC": frac, "G": g}
    command = ["iverilog", "-g2012", "-s", "kanto_fbpath_cosim", "-o", str(out)]
    command += [f"-Pkanto_fbpath_cosim.{key}={int(value)}" for key, value in params.items()]
    command += [f"-Pkanto_fbpath_cosim.T_DIV={t_div * 1e12:.4f}", f'-Pkanto_fbpath_cosim.TABLE="{hexfile}"',
                f'-Pkanto_fbpath_cosim.LOG="{name}.txt"']
    command += [str(ROOT / "tb/kanto_fbpath_cosim.sv"), str(ROOT / "rtl/kanto_dsm.sv")]
    subprocess.run(command, check=True)
    return out


def fitted_vctrl(v_probe, f_probe, f_target, kvco):
    """VCTRL at which the probe's fit gives the target: the probe's VCTRL moved along Kvco."""
    if not (kvco > 0 and f_probe > 0 and f_target > 0 and math.isfinite(v_probe)):
        raise Fault("fitted_vctrl: needs a positive Kvco and frequencies and a finite VCTRL")
    return v_probe + (f_target - f_probe) / kvco


def osc_table(f_fit, v_fit, kvco):
    """d_osc's control and frequency arrays: a line through the fitted point (d_osc extrapolates).
    d_osc runs at half the ring's frequency (the feedback path counts both its edges)."""
    volts = [0.0, 1.8]
    return " ".join(f"{v:g}" for v in volts), " ".join(f"{(f_fit + kvco * (v - v_fit)) / 2:.9g}" for v in volts)


def check_osc(vdd, word, g, t_div, table, f_fit, v_fit, kvco, netlist):
    """The behavioural path at VCTRL = VREF over 6 us: d_osc's period against its table (within
    OSC_TOL); the free-running feedback edges that the settling run's REF is placed against."""
    folder = spicerun.workdir()
    name = "loop_osc"
    vvp = fbpath_build(folder, name, *word, g, t_div, table)
    vlist, flist = osc_table(f_fit, v_fit, kvco)
    ports, _ = subckt_text(netlist, "bias")
    values = spicerun.run(name, template("loop_osc.spice", CELLS=instance("bias", "bias", ports, SUPPLY),
                                         VLIST=vlist, FLIST=flist, VVP=vvp.name, STOP=f"{SETTLE_STOP:.6g}"))
    rows = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    if lost_edges(rows):
        raise spicerun.SpiceError(f"{name}: the feedback path lost oscillator edges in cycles {lost_edges(rows)}")
    vref = values["vref_v"]
    expected = f_fit + kvco * (vref - v_fit)
    period = fbpath_period(rows)
    error = period * expected - 1
    spicerun.say(f"loop: {name}: {moved_outputs(rows)} of the path's output edges moved up to 2 ps clear of an FBCK edge")
    spicerun.say(f"loop: d_osc at VREF {vref:.4f} V over {SETTLE_STOP * 1e6:.0f} us: period {period * 1e12:.5f} ps, "
                 f"table {1e12 / expected:.5f} ps ({error * 100:+.5f} %)")
    if abs(error) > OSC_TOL:
        raise spicerun.SpiceError(f"d_osc's period is {error * 100:+.4f} % off its table (limit {OSC_TOL * 100:g} %)")
    return rows, vref


METERED = "kanto_pll_metered"


def xpll_line(netlist_pll):
    ports, _ = subckt_text(netlist_pll, "kanto_pll")
    return instance("pll", METERED, ports, SUPPLY)


def metered_top(pll, cp_ports):
    """The bench's copy of the analog top, renamed, with a 0 V meter (vcpo) between the pump's output
    (ncp) and the net it drives: the product's top holds the cells alone."""
    lines = re.sub(r"\n\+", " ", pll).split("\n")
    out, found, inside = [], 0, False
    output = cp_ports.index("VCTRL")
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "kanto_pll":
            inside = True
            line = " ".join([words[0], METERED] + words[2:])
        elif words and words[0].lower() == ".ends" and inside:
            inside = False
            line = f".ends {METERED}"
        elif inside and words and words[-1].lower() == "cp" and words[0].lower().startswith("x"):
            if len(words) != len(cp_ports) + 2:
                raise Fault(f"metered_top: the top's pump instance has {len(words) - 2} nets, the cell {len(cp_ports)} ports")
            net = words[1 + output]
            words[1 + output] = "ncp"
            line = " ".join(words) + f"\nvcpo ncp {net} 0"
            found += 1
        out.append(line)
    if found != 1:
        raise Fault(f"metered_top: {found} pump instances in the analog top, one expected")
    return "\n".join(out)


def deck_time(seconds):
    """A time as the deck states it, to a femtosecond, so that a run's last point is its stop as the bench
    computed it."""
    return f"{seconds:.9g}"


def whole_body(name, cosim_lines, band, icp, vctrl, nc1, vdd, held, sources, stop, nodeset, vd=None):
    """The whole deck; `sources` are the REF and PEN lines (the transistor run makes both in Icarus).
    The pump's dummy node VD starts at `vd` (else at VCTRL), the state it holds in lock: its 10 pF
    takes microseconds to come back from a wrong start (0.18 V against VCTRL's 0.80 in a false
    operating point at ss_hot, sign-off run of 56f45d5, 2026-12-21), and each pump pulse meanwhile
    moves tens of fC."""
    pll = (ROOT / "pll/kanto_pll.spice").read_text()
    mon_ic, mon_nodeset = monitor_start(held, "xpll.")
    ics = [f"v(vctrl)={vctrl:.5f}", f"v(xpll.xlf.nc1)={nc1:.5f}", f"v(xpll.{PUMP_VD})={vctrl if vd is None else vd:.5f}",
           mon_ic, ring_ic(netlist_text(), "xpll.")]
    return template("loop.spice", SOURCES_REF=sources, STOP=deck_time(stop), DATA=f"{name}.txt",
                    SOURCES=code_sources("b", band, 6, vdd) + "\n" + code_sources("icp", icp, 6, vdd),
                    TOP=metered_top(pll, subckt_text(netlist_text(), "cp")[0]), XPLL=xpll_line(pll), LOAD=f"{LOAD_F:.4g}", COSIM=cosim_lines, IC=" ".join(ics),
                    NODESET=mon_nodeset + "\n" + nodeset_lines(nodeset),
                    HELD=" ".join(f"v(xpll.xmon.{node})" for node in held))


PEN_OFF = "Vpen pen 0 0"


PUMP_VD = "xcp.vd"
# nodes that the .ic sets, and ncp, which the 0 V probe ties to VCTRL: a .nodeset of the probe's ncp
# against an .ic of another VCTRL left ncp at 0 V in the operating point at ss_hot
IC_NODES = {"vctrl", "xpll.ncp", "xpll.xlf.nc1", "xpll.xring.n1", f"xpll.{PUMP_VD}"}
RING_DECK_NETS = {"ib_cp", "ib_ring", "ib_mon", "vref", "icomp", "irep", "ck", "fbck"}


def nodeset_lines(nodes):
    if not nodes:
        return "* (none: ngspice's own start)"
    return "\n".join(f".nodeset v({node})={volts:.6g}" for node, volts in sorted(nodes.items())
                     if node not in IC_NODES and ".xmon." not in node)


def ring_deck_nodeset(log):
    nodes = {}
    for node, volts in spicerun.initial_solution(log).items():
        if node.startswith("x") or node in RING_DECK_NETS:
            nodes[f"xpll.{node}"] = volts
    return nodes


RING_SIDE = ("xring", "xmon")          # the cells whose operating point the ring deck gives


def parts_body(whole):
    """The whole deck's text with the ring and the monitor taken out (FBCK and CK held low, their bias
    currents into resistors), the logic's codes held at 0, no .ic or .nodeset, and a 40 ps transient
    whose log prints the operating point."""
    pll = (ROOT / "pll/kanto_pll.spice").read_text()
    ports, body = subckt_text(pll, "kanto_pll")
    out, nets = [], None
    for line in whole.split("\n"):
        words = line.split()
        if words and words[0].lower() == "xpll":
            nets = dict(zip([port.upper() for port in ports], words[1:-1]))
            for cell in re.findall(r"^(x\w+\s.*)$", body, re.M):
                if cell.split()[0].lower() in RING_SIDE:
                    continue
                out.append(" ".join([cell.split()[0]] + [nets.get(w.upper(), w.lower()) for w in cell.split()[1:-1]]
                                    + [cell.split()[-1]]))
            out += ["Vfbck fbck 0 0", "Vck ck 0 0", "Rlib_ring ib_ring 0 16k", "Rlib_mon ib_mon 0 16k"]
            out += [f"V{n} {n} 0 0\nRl{n} {n} 0 10k" for n in ("p0 p1 p2 p3 " + " ".join(f"d{i}" for i in range(9))).split()]
        elif words and words[0].lower() == ".ic":
            # VCTRL and C1 keep their start: with the pump off nothing else defines them at DC
            out.append(" ".join([".ic"] + [w.replace("xpll.", "") for w in words[1:]
                                           if w.lower().startswith(("v(vctrl)", "v(xpll.xlf."))]))
        elif words and (words[0].lower().startswith("adsm") or line.lower().startswith(".model kanto_dsm")
                        or words[0].lower() == ".nodeset"):
            continue
        elif line.lower().startswith(".control"):
            out += [".control", "tran 20p 40p", ".endc"]
            break
        else:
            out.append(line)
    if nets is None:
        raise Fault("parts_body: no xpll line in the whole deck")
    inside = {w.lower() for cell in re.findall(r"^x\w+\s+(.*)\s\S+$", body, re.M) for w in cell.split()}
    return "\n".join(out) + "\n", inside - {port.lower() for port in ports}


def parts_nodeset(name, whole, ring_op):
    """A start for the whole deck's operating point: the operating point of its other cells at this corner,
    named as in the whole deck, under the ring deck's (bias, ring, monitor). At ss_hot and ff_cold neither
    ngspice's own start nor the ring deck's alone converged (singular matrix at the PFD's lock-window RC and
    the ring's gate filter, 2026-12-21); this merged start converged at ss_hot by gmin stepping."""
    text, inside = parts_body(whole)
    spicerun.run(name, text)
    nodes = {f"xpll.{node}": volts for node, volts in spicerun.initial_solution(spicerun.workdir() / f"{name}.log").items()
             if node.startswith("x") or node in inside}
    return {**nodes, **ring_op}


def op_fault(nodes, tol=1e-3):
    """Why a whole deck's operating point can't be used, or None: its pump probe (0 V between the pump's
    output and VCTRL) must hold. At ss_hot a start once gave ncp 0 V against VCTRL 0.80 V with no
    message from ngspice (sign-off run of 56f45d5, 2026-12-21)."""
    if not nodes:
        return "no operating point in the log"
    missing = [n for n in ("vctrl", "xpll.ncp") if n not in nodes]
    if missing:
        return f"the operating point lacks {', '.join(missing)}"
    if abs(nodes["xpll.ncp"] - nodes["vctrl"]) > tol:
        return (f"the operating point breaks the 0 V pump probe: ncp {nodes['xpll.ncp']:.4g} V against VCTRL "
                f"{nodes['vctrl']:.4g} V")
    return None


def whole_deck(name, body_for, starts, timeout):
    """Run a whole deck, trying its operating point's starts in turn (.nodeset; None: ngspice's own; a
    callable is made only when its turn comes and may give None, when it has no start to offer)."""
    for k, nodes in enumerate(starts):
        if callable(nodes):
            nodes = nodes()
            if nodes is None:
                continue
        try:
            spicerun.run(name, body_for(nodes), timeout=timeout, abandon_slow_op=True, op_check=op_fault)
            return spicerun.initial_solution(spicerun.workdir() / f"{name}.log")
        except spicerun.NoOperatingPoint as error:
            spicerun.say(f"loop: {error} (start {k + 1} of {len(starts)})")
    raise spicerun.SpiceError(f"{name}: no operating point from any of {len(starts)} starts")


def probe(name, vvp, band, icp, vctrl, vdd, held, f_target, starts):
    """The whole deck with the pump off: the ring's frequency over PROBE_PRE..PROBE_STOP, the feedback
    edges after PROBE_PRE, the monitor's held levels at its end and the run's operating point."""
    started = time.time()
    sources = f"Vref ref 0 PULSE(0 {{vdd}} {ref_phase(10e-9):.6g} 50p 50p 9.95n 20n)\n{PEN_OFF}"
    op = whole_deck(name, lambda nodes: whole_body(name, cosim.lines(vvp.name), band, icp, vctrl, vctrl, vdd, held,
                                                   sources, PROBE_STOP, nodes), starts, 3600)
    wall = time.time() - started
    data = load(spicerun.workdir() / f"{name}.txt", 11 + len(held))
    f_ring, fb, held_end = probe_figures(name, data, vdd, held)
    spicerun.say(f"loop: {name} at VCTRL {vctrl:.5f} V: ring {f_ring / 1e9:.6f} GHz over "
                 f"{PROBE_PRE * 1e9:.0f}-{PROBE_STOP * 1e9:.0f} ns (target {f_target / 1e9:.6f}, "
                 f"{(f_ring / f_target - 1) * 100:+.4f} %); first feedback edge {fb[0] * 1e9:.3f} ns; monitor "
                 + ", ".join(f"{n} {held[n]:.5f} to {v:.5f} V" for n, v in held_end.items()) + f"; {wall:.0f} s")
    return f_ring, fb, held_end, op


def probe_figures(name, data, vdd, held):
    """A pump-off run's ring frequency over PROBE_PRE..PROBE_STOP, its FB rises after PROBE_PRE and the
    monitor's held levels at its end (the columns after the fixed eleven, in the order of `held`)."""
    spicerun.reached(data[:, 0], PROBE_STOP, name)
    ring = crossings(data[:, 0], data[:, 7], vdd / 2)
    ring = ring[ring > PROBE_PRE]
    if len(ring) < 10:
        raise spicerun.SpiceError(f"{name}: the ring does not run in the whole deck")
    f_ring = waves.frequency(ring)
    fb = crossings(data[:, 0], data[:, 2], vdd / 2)
    fb = fb[fb > PROBE_PRE]
    if len(fb) < 2:
        raise spicerun.SpiceError(f"{name}: {len(fb)} feedback edges after {PROBE_PRE * 1e9:.0f} ns, two needed")
    held_end = {n: float(data[-1, 11 + k]) for k, n in enumerate(held)}
    if not all(0 < v < vdd for v in held_end.values()):
        raise spicerun.SpiceError(f"{name}: the monitor's held levels left the rails ({held_end})")
    return f_ring, fb, held_end


def oscillator_line(v1, f1, v2, f2, chord):
    """The behavioural oscillator's slope: the whole deck's own between its two probes when they lie
    SECANT_MIN or more apart, else the ring deck's chord. Returns (slope, which)."""
    if not all(math.isfinite(x) for x in (v1, f1, v2, f2, chord)) or not (f1 > 0 and f2 > 0 and chord > 0):
        raise Fault("oscillator_line: finite probes and a positive chord needed")
    if abs(v2 - v1) < SECANT_MIN:
        return chord, "the ring deck's chord"
    slope = (f2 - f1) / (v2 - v1)
    if not slope > 0:
        raise Fault(f"oscillator_line: the whole deck's ring slows with VCTRL ({slope / 1e6:.2f} MHz/V)")
    return slope, "the whole deck's two probes"


def columns(data):
    """wrdata with wr_singlescale: time, then one column a vector."""
    return data[:, 0], data[:, 1:]


def settle(vvp, vdd, icp, f_fit, v_fit, kvco, osc_rows, t_div, table, netlist, stop=SETTLE_STOP):
    """The settling run. REF is placed PHASE0 before the second free-running feedback edge (from the
    check's log); PRE lets VCTRL and C1 go and PEN starts the pump 3 ns before that REF edge."""
    name = "loop_settle"
    t_fb = osc_rows[1, 1] * 1e-12 + osc_rows[1, 4] * 1e-12
    t_ref = t_fb - PHASE0
    pen_at = t_ref - 3e-9
    vlist, flist = osc_table(f_fit, v_fit, kvco)
    _, lf_body = subckt_text(netlist, "lf")
    nc1 = "xlf.nc1" if re.search(r"\snc1(\s|$)", lf_body, re.I | re.M) else None
    if nc1 is None:
        raise spicerun.SpiceError("the filter's C1 node (nc1) is not in cells/lf.spice")
    body = template("loop_settle.spice", REFDELAY=f"{ref_phase(t_ref):.6g}", PENAT=f"{pen_at:.6g}",
                    ICP=code_sources("icp", icp, 6, vdd), CELLS=cell_lines(netlist, SETTLE_CELLS), VLIST=vlist, FLIST=flist,
                    VVP=vvp.name, STOP=f"{stop:.6g}", TMAX=SETTLE_TMAX, TLAST=f"{stop - T_REF:.6g}", NC1=nc1, VD=PUMP_VD,
                    DATA=f"{name}.txt")
    started = time.time()
    values = spicerun.run(name, body, timeout=3600)
    wall = time.time() - started
    data = load(spicerun.workdir() / f"{name}.txt", 4)
    spicerun.reached(data[:, 0], stop, name)
    t, ref, fb, vctrl = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    ref_r = crossings(t, ref, vdd / 2)
    fb_r = crossings(t, fb, vdd / 2)
    ref_r = ref_r[(ref_r > pen_at) & (ref_r < stop - T_REF / 2)]
    errors, slips = phase_errors(ref_r, fb_r)
    # a counted FBCK edge that Icarus saw late (a step taken back) moves its FB edge: none may fall in
    # the judged cycles
    path = np.loadtxt(spicerun.workdir() / "loop_path.txt", ndmin=2)
    spicerun.say(f"loop: {name}: {moved_outputs(path)} of the path's output edges moved up to 2 ps clear of an FBCK edge")
    if lost_edges(path):
        raise spicerun.SpiceError(f"{name}: the feedback path lost oscillator edges in cycles {lost_edges(path)}")
    spans = reversals((spicerun.workdir() / f"{name}.log").read_text(errors="replace"))
    late = path[reversal_hits(spans, path[:, 1] * 1e-12), 1] * 1e-12
    spicerun.say(f"loop: {len(spans)} steps taken back after Icarus went on; {len(late)} counted FBCK edges among them"
                 + (" at " + ", ".join(f"{x * 1e9:.2f}" for x in late) + " ns" if len(late) else ""))
    judged_from = ref_r[-LAST] - T_REF if len(ref_r) >= LAST else 0.0
    if np.any(late > judged_from - 5e-9):
        raise spicerun.SpiceError("a counted FBCK edge reached Icarus late inside the judged cycles")
    return {"errors": errors, "slips": slips, "refs": ref_r, "wall": wall, "t": t, "vctrl": vctrl,
            "vctrl_end": values["vctrl_end"], "nc1_end": values["nc1_end"], "vd_end": values["vd_end"],
            "t_ref0": t_ref, "pen_at": pen_at, "stop": stop, "mean_error": mean_error(errors),
            "acc_end": path_accumulator(path)}


def mean_error(errors, last=LAST):
    """The mean phase error over the last `last` cycles: the loop's equilibrium, where REF is placed."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < last:
        raise Fault(f"mean_error: {len(errors)} cycles, {last} needed")
    if not np.all(np.isfinite(errors[-last:])):
        raise Fault("mean_error: non-finite errors")
    return float(np.mean(errors[-last:]))


def path_accumulator(rows):
    """The modulator's accumulator at the feedback path's last logged DIVOUT rise (its log's seventh column)."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[0] < 1 or rows.shape[1] < 7:
        raise Fault("path_accumulator: the feedback path's log has no accumulator")
    acc = rows[-1, 6]
    if not (acc == round(acc) and 0 <= acc < 2 ** 24):
        raise Fault(f"path_accumulator: {acc} is not a 24-bit accumulator")
    return int(acc)


def ref_first(fb_rises, mean_error, align=RUN_PRE):
    """REF's first rise (mid-swing, s, at least 2 ns in) that puts a rise mean_error before each FB rise
    (FB - REF = mean_error), from the probe's FB rises after `align`, which must keep REF's period."""
    fb = np.asarray(fb_rises, float)
    fb = fb[fb > align]
    if len(fb) < 2 or not math.isfinite(mean_error) or not np.all(np.isfinite(fb)):
        raise Fault("ref_first: two or more FB rises after the alignment and a finite error needed")
    if np.any(np.abs(np.diff(fb) - T_REF) > T_REF / 20):
        raise Fault(f"ref_first: the probe's FB rises are not a reference period apart ({np.diff(fb) * 1e9} ns)")
    first = (fb[0] - mean_error) % T_REF
    return first + T_REF if first < 2e-9 else first


def handoff_error(f_probe, f_fit):
    """The hand-off probe's ring frequency against the behavioural oscillator's at the same VCTRL."""
    if not (f_probe > 0 and f_fit > 0 and math.isfinite(f_probe) and math.isfinite(f_fit)):
        raise Fault("handoff_error: two positive frequencies needed")
    return f_probe / f_fit - 1


def run_vvp(name, word, g, first, step_after, acc0):
    return cosim.build_run(spicerun.workdir(), name, *word, g, T_REF, first, RUN_PRE, step_after, STEP,
                           f"{name}_ref.txt", acc0=acc0, acc_at=ACC_AT)


def run_sources(first, stop, step_after, vdd, pen_on=True):
    """REF (rises at `first` + k T_REF mid-swing, 50 % duty, REF_EDGE ramps; from the `step_after`-th
    rise after RUN_PRE on, STEP later) and PEN (rising 2 ns before the first rise after RUN_PRE, or held
    off) as PWL sources: the rises that tb/kanto_run_cosim.sv logs."""
    if not (0 < first < stop and math.isfinite(stop) and vdd > 0):
        raise Fault("run_sources: REF's first rise must lie inside the run")
    rises, t, k = [], first, 0
    while t - T_REF / 2 < stop:
        rises.append(t)
        k += t > RUN_PRE
        t += T_REF + (STEP if k == step_after else 0.0)
    half = REF_EDGE / 2
    points = [(0.0, 0.0)]
    for r in rises:
        points += [(r - half, 0.0), (r + half, vdd), (r + T_REF / 2 - half, vdd), (r + T_REF / 2 + half, 0.0)]
    ref = " ".join(f"{p:.15g} {v:g}" for p, v in points)
    aligned = next(r for r in rises if r > RUN_PRE)
    pen = f"Vpen pen 0 PWL(0 0 {aligned - 2e-9:.15g} 0 {aligned - 1.9e-9:.15g} {vdd:g})" if pen_on else PEN_OFF
    return f"Vref ref 0 PWL({ref})\n{pen}"


def handoff_probe(word, g, band, icp, vdd, held, first, acc0, state, starts, f_fit):
    """The transistor run's own deck and start with the pump kept off, over PROBE_STOP: the ring's
    frequency over PROBE_PRE..PROBE_STOP against the behavioural oscillator at the hand-off VCTRL
    (within FIT_TOL, an error otherwise), FB's rises after PROBE_PRE, and the run's operating point."""
    name = "loop_handoff"
    vvp = run_vvp(name, word, g, first, RUN_CYCLES, acc0)
    started = time.time()
    sources = run_sources(first, PROBE_STOP, RUN_CYCLES, vdd, pen_on=False)
    op = whole_deck(name, lambda nodes: whole_body(name, cosim.run_lines(vvp.name), band, icp, state["vctrl"],
                                                   state["nc1"], vdd, held, sources, PROBE_STOP, nodes,
                                                   state.get("vd")), starts, 3600)
    data = load(spicerun.workdir() / f"{name}.txt", 11 + len(held))
    f_ring, fb, held_end = probe_figures(name, data, vdd, held)
    error = handoff_error(f_ring, f_fit)
    spicerun.say(f"loop: hand-off probe at VCTRL {state['vctrl']:.5f} V, C1 {state['nc1']:.5f} V: ring "
                 f"{f_ring / 1e9:.6f} GHz over {PROBE_PRE * 1e9:.0f}-{PROBE_STOP * 1e9:.0f} ns against the behavioural "
                 f"oscillator's {f_fit / 1e9:.6f} ({error * 100:+.4f} %, limit {FIT_TOL * 100:g} %); FB rises after "
                 f"{PROBE_PRE * 1e9:.0f} ns at " + ", ".join(f"{x * 1e9:.4f}" for x in fb) + " ns; monitor "
                 + ", ".join(f"{n} {v:.5f} V" for n, v in held_end.items()) + "; "
                 f"{time.time() - started:.0f} s")
    if abs(error) > FIT_TOL:
        raise spicerun.SpiceError(f"the hand-off frequency is {error * 100:+.4f} % off the behavioural oscillator's "
                                  f"(limit {FIT_TOL * 100:g} %)")
    return fb, error, op


def transistor_run(word, g, band, icp, vdd, held, first, state, op_starts, t_div, acc0=None,
                   stop_after_step=RESPONSE, step_after=RUN_CYCLES, name="loop_main"):
    """Every block transistors, started in lock: VCTRL, C1 and the pump's VD from the settling run, the
    monitor's held levels, the accumulator `acc0` carried over. REF keeps the phase of its first rise
    `first` (placed from FB's edge in the hand-off probe of this deck and start); the pump starts 2 ns
    before the first REF rise after RUN_PRE; `step_after` cycles later REF steps STEP later, then
    `stop_after_step` of response."""
    nominal = first + math.floor((RUN_PRE - first) / T_REF + 1) * T_REF      # the first aligned rise
    stop = nominal + (1.5 + step_after) * T_REF + stop_after_step
    vvp = run_vvp(name, word, g, first, step_after, acc0)
    sources = run_sources(first, stop, step_after, vdd)
    started = time.time()
    done = threading.Event()

    def progress():
        while not done.wait(120):
            spicerun.say(f"loop: {name} {(time.time() - started) / 60:.0f} min in ({stop * 1e6:.2f} us to simulate)")

    threading.Thread(target=progress, daemon=True).start()
    try:
        whole_deck(name, lambda nodes: whole_body(name, cosim.run_lines(vvp.name), band, icp, state["vctrl"],
                                                  state["nc1"], vdd, held, sources, stop, nodes, state.get("vd")),
                   op_starts, 4 * 3600)
    finally:
        done.set()
    wall = time.time() - started
    rows = np.loadtxt(spicerun.workdir() / f"{name}_ref.txt", ndmin=2)
    first_aligned = aligned_first(rows)
    if abs(first_aligned - nominal) > 1e-12:
        raise spicerun.SpiceError(f"{name}: the first aligned rise is at {first_aligned * 1e9:.4f} ns, not "
                                  f"{nominal * 1e9:.4f} ns")
    t_step = first_aligned + step_after * T_REF
    data = load(spicerun.workdir() / f"{name}.txt", 11 + len(held))
    return analyse_run(data, vdd, first_aligned, t_step, stop, t_div, step_after, stop_after_step) | {
        "wall": wall, "stop": stop, "first": first_aligned, "t_step": t_step, "ref_log": rows}


def aligned_first(rows):
    """The first aligned REF rise (s) from the run's REF log (index, mid-swing time in ps)."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[0] < 1 or rows.shape[1] < 2 or rows[0, 0] != 0:
        raise Fault("aligned_first: the REF log has no aligned rise")
    if np.any(np.diff(rows[:, 1]) <= 0):
        raise Fault("aligned_first: the REF log's rises do not rise")
    return rows[0, 1] * 1e-12


def response_window(stop, t_step, response=RESPONSE):
    """The run's time after the step; an error when it is shorter than the response asked (a REF
    aligned late would otherwise cut the judged response silently)."""
    if not (math.isfinite(stop) and math.isfinite(t_step)) or stop - t_step < response:
        raise spicerun.SpiceError(f"the run stops {(stop - t_step) * 1e9:.1f} ns after the step, short of "
                                  f"the {response * 1e9:.0f} ns of response")
    return stop - t_step


def analyse_run(data, vdd, first, t_step, stop, t_div, cycles=RUN_CYCLES, response=RESPONSE):
    response_window(stop, t_step, response)
    spicerun.reached(data[:, 0], stop, "the transistor run")
    t = data[:, 0]
    ref, fb, divout, vctrl, isup, fbck, pcode, ipump = (data[:, i] for i in (1, 2, 3, 5, 6, 7, 8, 9))
    ref_r = crossings(t, ref, vdd / 2)
    ref_r = ref_r[(ref_r > first - T_REF / 4) & (ref_r < stop - T_REF / 2)]
    fb_r = crossings(t, fb, vdd / 2)
    errors, slips = phase_errors(ref_r, fb_r)
    before = ref_r < t_step - T_REF / 4
    if np.count_nonzero(before) < cycles:
        raise spicerun.SpiceError(f"only {np.count_nonzero(before)} reference cycles before the step")
    # (a) ring periods between feedback edges against the modulator's ratio
    div_r = crossings(t, divout, vdd / 2)
    div_r = div_r[(div_r > first - T_REF / 2) & (div_r < stop - 1e-9)]
    p_at = np.interp(div_r, t, pcode)
    fbck_r = crossings(t, fbck, vdd / 2)
    half = np.median(np.diff(fbck_r[fbck_r > first])) / 2
    ratio_bad, counts = ratio_errors(div_r, fbck_r, p_at, t_div - half)
    # (b) the pump's net charge into VCTRL around each REF rise against the phase error
    net = np.array([waves.charge(t, ipump, r - 5e-9, r + 5e-9) for r in ref_r])
    sign_bad = sign_errors(errors, net)
    sign_cycles = np.nonzero((np.abs(errors) >= SIGN_FLOOR) & (np.sign(net) != np.sign(errors)))[0].tolist()
    # (c) cycles before the step outside the hold limit
    hold_cycles = np.nonzero(before & (np.abs(errors) > HOLD_LIMIT))[0].tolist()
    ratio_cycles = [k for k, n in enumerate(counts) if n != 16 + int(round(p_at[k]))]
    power = waves.mean_power(t, isup, vdd, t_step - cycles * T_REF, t_step)
    return {"errors": errors, "slips": slips, "refs": ref_r, "net": net, "ratio_bad": ratio_bad, "counts": counts,
            "p_at": p_at, "sign_bad": sign_bad, "hold_bad": len(hold_cycles), "power": power, "t": t, "vctrl": vctrl,
            "sign_cycles": sign_cycles, "hold_cycles": hold_cycles, "ratio_cycles": ratio_cycles, "data": data}


def log_errors(title, refs, errors, extra=None):
    spicerun.say(title)
    for k, (r, e) in enumerate(zip(refs, errors)):
        more = "" if extra is None else f"  {extra[k]}"
        spicerun.say(f"{k:5d}  {r * 1e9:10.3f}  {e * 1e12:9.2f}{more}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--freq", type=float, default=DEFAULT_F / 1e9, help="output frequency, GHz (0.80-1.00)")
    parser.add_argument("--corner", default=None, help="tt, ss_hot or ff_cold, outside signoff")
    parser.add_argument("--plot", default=None, help="write the lock transient to this PNG")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--demo", action="store_true", help="block measurements and the settling run at tt")
    mode.add_argument("--full", action="store_true", help="the whole transistor loop at tt from a 2 ns error")
    args = parser.parse_args()
    f_target = args.freq * 1e9
    if not F_MIN <= f_target <= F_MAX:
        sys.exit(f"loop: {args.freq} GHz is outside the output range 0.80-1.00 GHz; give --freq between 0.80 and 1.00")
    if args.demo or args.full:
        if args.corner not in (None, "tt"):
            sys.exit("loop: --demo and --full run at tt")
        args.corner = "tt"
    if "SIGNOFF_HEADER" not in os.environ or args.corner:
        corner = args.corner or "tt"
        mode = "demo" if args.demo else "full" if args.full else corner
        spicerun.local_corner(corner, folder=ROOT / "build" / f"loop_{mode}")
    try:
        run_bench(args, f_target)
    except spicerun.SpiceError as error:
        sys.exit(f"loop: {error}")


def run_bench(args, f_target):
    vdd = spicerun.vdd()
    netlist = netlist_text()
    started = time.time()
    clock = spicerun.Clock("loop: ")
    say = spicerun.say
    say(f"loop: corner {spicerun.corner()}, vdd {vdd} V, target {f_target / 1e9:.6f} GHz")
    n_int, frac = cosim.word(f_target)

    say("loop: [1] the DTC's delay per code")
    lsb, table = measure_dtc(vdd, f_target)
    g = cosim.gain(f_target, lsb)
    if g / 8 > 511:
        raise spicerun.SpiceError(f"G/8 = {g / 8:.1f} codes exceeds the DTC's 511")
    say(f"loop: DTC LSB {lsb * 1e12:.3f} ps, delay {table[0] * 1e12:.1f} ps at code 0, {table[-1] * 1e12:.1f} ps at 511; "
        f"G {g} ({g / 8:.1f} codes a VCO period)")
    clock.lap("DTC")

    say("loop: [2] the divider's delay")
    t_div = measure_divider(vdd, f_target, n_int)
    say(f"loop: divider FBCK to DIVOUT {t_div * 1e12:.1f} ps at {f_target / 1e9:.4f} GHz")
    clock.lap("divider")

    say("loop: [3] the ring's band and VCTRL (ring, monitor and bias)")
    nodes = monitor_nodes(netlist)
    band, vctrl, kvco, seen, held, vref = measure_ring(f_target, vdd, nodes)
    say("loop: bands at VREF: " + ", ".join(f"{c}: {f / 1e9:.4f} GHz" for c, f in sorted(seen.items())))
    kf = kvco / f_target
    f_vrefh = f_target + kvco * (vref + KVCO_SPAN - vctrl)
    counts = pump_code(seen[band], f_vrefh, f_target)
    icp = counts[2]
    say(f"loop: band {band}, VCTRL {vctrl:.4f} V for the target, Kvco {kvco / 1e6:.1f} MHz/V (Kvco/f {kf:.4f}/V)")
    say(f"loop: pump code {icp} ({ICP_LSB * (icp + 1) * 1e6:.2f} uA nominal) by KCAL's arithmetic: counts {counts[0]} "
        f"and {counts[1]} with the band at {seen[band] / 1e9:.6f} GHz (VREF) and {f_vrefh / 1e9:.6f} GHz "
        f"(VREF + {KVCO_SPAN:g} V, on the chord)")
    clock.lap("ring and monitor")

    if args.demo:
        say("loop: demo: no whole-deck probe; the behavioural oscillator is the ring deck's line")
        fit, v_line, k_line, slope_from = f_target, vctrl, kvco, "the ring deck's chord"
    else:
        say("loop: [4] pump-off probe of the whole transistor deck")
        vvp_main = cosim.build(spicerun.workdir(), "loop_dsm", n_int, frac, g)
        ring_op = ring_deck_nodeset(spicerun.workdir() / f"{RING_RUNS[-1]}.log")
        whole = whole_body("loop_probe", cosim.lines(vvp_main.name), band, icp, vctrl, vctrl, vdd, held,
                           f"Vref ref 0 0\n{PEN_OFF}", PROBE_STOP, None)

        def merged():
            # made only when the first two starts fail; its own deck stopped on "timestep too small" at its
            # first point at tt (sign-off run of ab37684), so a failure here leaves the start out
            try:
                return parts_nodeset("loop_parts", whole, ring_op)
            except spicerun.SpiceError as error:
                say(f"loop: no start from the other cells' operating point ({error})")
                return None

        f_first, _, held, op = probe("loop_probe", vvp_main, band, icp, vctrl, vdd, held, f_target,
                                     [None, ring_op, merged])
        v_line = fitted_vctrl(vctrl, f_first, f_target, kvco)
        say(f"loop: [4b] a second probe at {v_line:.5f} V, where the first gives the target along the ring deck's chord, "
            f"from the monitor's levels at the first one's end")
        fit, fb_probe, held, op = probe("loop_probe2", vvp_main, band, icp, v_line, vdd, held, f_target, [op, None, ring_op])
        k_line, slope_from = oscillator_line(vctrl, f_first, v_line, fit, kvco)
        clock.lap("probes")
    say(f"loop: behavioural oscillator f = {fit / 1e9:.6f} GHz + {k_line / 1e6:.2f} MHz/V (VCTRL - {v_line:.5f} V), "
        f"the slope from {slope_from} (the chord {kvco / 1e6:.2f} MHz/V)")

    if args.full:
        say("loop: [5] the whole transistor loop from a 2 ns phase error (make lock-tt)")
        cycles = int(round((FULL_STOP - RESPONSE) / T_REF))
        # started where the probe's fit gives the target, so the run acquires phase alone (from the probe's
        # own VCTRL, where the ring ran 0.5 % fast at tt, it pulled in over about 110 cycles, 2026-12-21)
        v_start = fitted_vctrl(v_line, fit, f_target, k_line)
        r = transistor_run((n_int, frac), g, band, icp, vdd, held, ref_first(fb_probe, PHASE0, PROBE_PRE),
                           {"vctrl": v_start, "nc1": v_start}, [op, None, ring_op], t_div, step_after=cycles,
                           name="loop_full")
        before = r["refs"] < r["t_step"] - T_REF / 4
        log_errors("whole transistor loop: cycle  ref_ns  fb-ref_ps  pump_fC", r["refs"], r["errors"],
                   [f"{n * 1e15:8.2f}" for n in r["net"]])
        say(f"loop: ratio errors {r['ratio_bad']}, wrong pump sign {r['sign_bad']}, slips {len(r['slips'])}; "
            f"{r['wall']:.0f} s for {r['stop'] * 1e6:.2f} us")
        spicerun.figure("lock_error_ps", peak_error(r["errors"][before]) * 1e12)
        spicerun.figure("cycle_errors", r["ratio_bad"] + r["sign_bad"])
        spicerun.figure("power_mw", r["power"] * 1e3)
        if args.plot:
            plot_settle(r | {"stop": r["stop"]}, args.plot, f_target, "whole transistor loop")
        return

    say("loop: [5] check of the behavioural path (d_osc at a fixed VCTRL, 6 us)")
    osc_rows, vref_bias = check_osc(vdd, (n_int, frac), g, t_div, table, fit, v_line, k_line, netlist)
    clock.lap("check of the behavioural path")

    say(f"loop: [6] settling run ({SETTLE_STOP * 1e6:.0f} us)")
    vvp_path = fbpath_build(spicerun.workdir(), "loop_path", n_int, frac, g, t_div, table)
    s = settle(vvp_path, vdd, icp, fit, v_line, k_line, osc_rows, t_div, table, netlist)
    settle_ps = peak_error(s["errors"]) * 1e12
    clock.lap("settling run")
    log_errors("settling run: cycle  ref_ns  fb-ref_ps", s["refs"], s["errors"])
    ratio_bad = path_ratio_errors(np.loadtxt(spicerun.workdir() / "loop_path.txt", ndmin=2), n_int, frac)
    say(f"loop: settling run {s['wall']:.0f} s for {s['stop'] * 1e6:.1f} us ({s['wall'] / (s['stop'] * 1e6):.0f} s/us); "
        f"slips {len(s['slips'])}; VCTRL {s['vctrl_end']:.4f} V, C1 {s['nc1_end']:.4f} V at the end "
        f"(the fit's VCTRL for the target {fitted_vctrl(v_line, fit, f_target, k_line):.4f} V); the behavioural divider's "
        f"mean ratio off the word's by {ratio_bad:.2e}")
    if args.plot:
        plot_settle(s, args.plot, f_target, "settling run")

    if args.demo:
        spicerun.figure("settle_error_ps", settle_ps)
        say(f"loop: demo done in {(time.time() - started) / 60:.1f} min")
        return

    state = {"vctrl": s["vctrl_end"], "nc1": s["nc1_end"], "vd": s["vd_end"]}
    filt = measure_filter(vdd, s["vctrl_end"])
    i_up, i_dn, ib_cp = measure_pump(vdd, icp, s["vctrl_end"], netlist)
    i_pump = (i_up + i_dn) / 2
    say(f"loop: filter at VCTRL {s['vctrl_end']:.4f} V: R1 {filt[0] / 1e3:.3f} kOhm, C1 {filt[1] * 1e12:.3f} pF, "
        f"C2 {filt[2] * 1e12:.3f} pF; pump at code {icp}: UP {i_up * 1e6:.3f} uA, DN {i_dn * 1e6:.3f} uA "
        f"(IB_CP {ib_cp * 1e6:.3f} uA)")
    f_handoff = f_fit_at(fit, v_line, k_line, s["vctrl_end"])
    say(f"loop: [7] hand-off probe: the transistor run's deck and start, pump off; REF placed from the first probe's "
        f"FB and the settling run's mean error {s['mean_error'] * 1e12:+.2f} ps over its last {LAST} cycles; "
        f"accumulator {s['acc_end']} carried over")
    fb_handoff, handoff, op_handoff = handoff_probe((n_int, frac), g, band, icp, vdd, held,
                                                    ref_first(fb_probe, s["mean_error"], PROBE_PRE), s["acc_end"],
                                                    state, [op, None, ring_op], f_handoff)
    first = ref_first(fb_handoff, s["mean_error"])
    clock.lap("hand-off probe")

    say("loop: [8] transistor run (every block transistors, started in lock)")
    r = transistor_run((n_int, frac), g, band, icp, vdd, held, first, state, [op_handoff, op, None, ring_op], t_div,
                       acc0=s["acc_end"])
    log_errors(f"transistor run: cycle  ref_ns  fb-ref_ps  pump_fC (REF {STEP * 1e12:.0f} ps later from cycle "
               f"{RUN_CYCLES})", r["refs"], r["errors"], [f"{n * 1e15:8.2f}" for n in r["net"]])
    say("transistor run: ring periods a cycle: " + " ".join(str(c) for c in r["counts"]))
    before = r["errors"][r["refs"] < r["t_step"] - T_REF / 4]
    say(f"loop: transistor run: first aligned error {r['errors'][0] * 1e12:+.2f} ps (placed at "
        f"{s['mean_error'] * 1e12:+.2f} ps); drift before the step {drift(before) * 1e12:+.2f} ps a cycle; "
        f"hand-off frequency {handoff * 100:+.4f} % off the behavioural oscillator's")
    say(f"loop: transistor run: ratio errors {r['ratio_bad']} (cycles {r['ratio_cycles']}), wrong pump sign "
        f"{r['sign_bad']} (cycles {r['sign_cycles']}), cycles over {HOLD_LIMIT * 1e12:.0f} ps before the step "
        f"{r['hold_bad']} (cycles {r['hold_cycles']}), slips {len(r['slips'])}; "
        f"{r['wall']:.0f} s for {r['stop'] * 1e6:.2f} us ({r['wall'] / (r['stop'] * 1e6):.0f} s/us)")
    clock.lap("transistor run")
    spicerun.figure("settle_error_ps", settle_ps)
    spicerun.figure("cycle_errors", r["ratio_bad"] + r["sign_bad"] + r["hold_bad"])
    spicerun.figure("power_mw", r["power"] * 1e3)

    say("loop: [9] the model's response to the step from the transistor run's state before it")
    start, f0, v0 = state_before_step(r, vdd, frac, g)
    cycles = int(round(RESPONSE / T_REF))
    run_response = r["errors"][RUN_CYCLES:]
    if len(r["refs"]) <= RUN_CYCLES or abs(r["refs"][RUN_CYCLES] - r["t_step"] - STEP) > T_REF / 4:
        raise Fault("the transistor run's step cycle is not where its REF log puts it")
    say(f"loop: model start: VCTRL {start['vctrl']:.5f} V, C1 {start['vc1']:.5f} V, phase error "
        f"{start['phase_error'] * 1e12:+.2f} ps (the pump's zero), accumulator {start['acc']}; ring {f0 / 1e9:.6f} GHz "
        f"at {v0:.5f} V and {k_line / 1e6:.2f} MHz/V; Icp {i_pump * 1e6:.3f} uA")
    model = model_response((n_int, frac), g, i_pump, filt, k_line, f0, v0, table, t_div, start, cycles)
    log_errors("step response: cycle  ref_ns  transistor_ps  model_ps", r["refs"][RUN_CYCLES:RUN_CYCLES + cycles],
               run_response[:cycles], [f"{e * 1e12:9.2f}" for e in model])
    say("step response, means over " + f"{AVERAGE} cycles (ps): transistor "
        + " ".join(f"{e * 1e12:.2f}" for e in block_means(run_response[:cycles]))
        + "; model " + " ".join(f"{e * 1e12:.2f}" for e in block_means(model)))
    step_pct = step_error_pct(run_response, model, cycles)
    clock.lap("model")
    say(f"loop: whole bench {(time.time() - started) / 60:.1f} min")
    spicerun.figure("step_error_pct", step_pct)


def block_means(errors, cycles=AVERAGE):
    """Means of consecutive groups of `cycles` reference cycles; a last partial group is dropped."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < cycles or not np.all(np.isfinite(errors)):
        raise Fault(f"block_means: {cycles} or more finite errors needed")
    whole = len(errors) // cycles * cycles
    return errors[:whole].reshape(-1, cycles).mean(axis=1)


def step_error_pct(run, model, cycles):
    """100 RMS(run - model) / RMS(model) of the step responses over `cycles` cycles, each averaged
    over AVERAGE cycles; a record shorter than `cycles` is an error."""
    run, model = np.asarray(run, float), np.asarray(model, float)
    if run.ndim != 1 or model.ndim != 1 or len(run) < cycles or len(model) < cycles:
        raise Fault(f"step_error_pct: {len(run)} and {len(model)} cycles, {cycles} needed")
    a, b = block_means(run[:cycles]), block_means(model[:cycles])
    scale = math.sqrt(float(np.mean(b ** 2)))
    if not scale > 0:
        raise Fault("step_error_pct: the model's response is nil")
    return 100 * math.sqrt(float(np.mean((a - b) ** 2))) / scale


def state_before_step(r, vdd, frac, g):
    """The transistor run's state for the model (phase_model.simulate's start) at the cycle before the
    step, m: VCTRL and C1 STATE_AFTER past REF rise m, the mean phase error before the step, and the
    accumulator whose code is D at FB edge m (of the two logged around it); and the ring's line (f0 at
    v0) from its mean frequency and VCTRL over the FIT_CYCLES cycles before the step."""
    t, data = r["t"], r["data"]
    m = RUN_CYCLES - 1
    refs, errors, rows = r["refs"], r["errors"], r["ref_log"]
    if len(refs) <= m or rows.shape[0] <= m or abs(rows[m, 1] * 1e-12 - refs[m]) > 50e-12:
        raise Fault("state_before_step: the run's REF rises do not match its REF log")
    at = refs[m] + STATE_AFTER
    vctrl, vc1 = float(np.interp(at, t, data[:, 5])), float(np.interp(at, t, data[:, 10]))
    div = waves.rises(t, data[:, 3], vdd / 2)
    div = div[(div > refs[m] - T_REF / 2) & (div < refs[m])]
    if len(div) != 1:
        raise Fault(f"state_before_step: {len(div)} DIVOUT rises in the half period before REF rise {m}")
    d_at = int(round(float(np.interp(div[0], t, data[:, 4]))))
    mask = (1 << 24) - 1
    candidates = [int(rows[m - 1, 2]), (int(rows[m, 2]) - frac) & mask, int(rows[m, 2])]
    codes = [phase_model.lmsmod.Lms(g, enabled=False, servo_step=0.0).code(acc)[0] for acc in candidates]
    matching = [acc for acc, code in zip(candidates, codes) if code == d_at]
    if not matching:
        raise Fault(f"state_before_step: D {d_at} at FB edge {m} is the code of none of the logged accumulators "
                    f"({dict(zip(candidates, codes))})")
    lo, hi = refs[m + 1 - FIT_CYCLES], refs[m] + T_REF / 2
    fbck = waves.rises(t, data[:, 7], vdd / 2)
    f0 = waves.frequency(fbck[(fbck >= lo) & (fbck <= hi)])
    v0 = waves.charge(t, data[:, 5], lo, hi) / (hi - lo)
    return {"vctrl": vctrl, "vc1": vc1, "phase_error": float(np.mean(errors[:RUN_CYCLES])), "acc": matching[0]}, f0, v0


def model_response(word, g, icp, filt, kvco, f0, v0, table, t_div, start, cycles):
    """The phase-domain model's errors (FB - REF, s) over `cycles` cycles from `start`, REF STEP later
    from its first cycle on; the pump's zero is the run's mean error before the step."""
    r1, c1, c2 = filt
    op = phase_model.point(F_REF, word[0], word[1], g, r1, c1, c2, icp, kvco, f0, v0, list(range(512)), list(table),
                           zero=start["phase_error"], div_delay=t_div)
    out = phase_model.simulate(op, cycles, start, ref_phase=np.full(cycles, STEP))
    if out["n"] != cycles or np.any(out["slip"]):
        raise Fault(f"model_response: the model ran {out['n']} of {cycles} cycles with "
                    f"{int(np.sum(out['slip']))} slips")
    return np.asarray(out["error"], float)


def f_fit_at(f_fit, v_fit, kvco, vctrl):
    """The behavioural oscillator's ring frequency at vctrl (its line through the probe)."""
    return f_fit + kvco * (vctrl - v_fit)


def drift(errors):
    """The phase error's slope (s a cycle) by a least-squares line."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < 3 or not np.all(np.isfinite(errors)):
        raise Fault("drift: three or more finite errors needed")
    return float(np.polyfit(np.arange(len(errors)), errors, 1)[0])


def path_ratio_errors(rows, n_int, frac):
    """The behavioural divider's mean ratio over its log against N_INT + FRAC/2^24."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or len(rows) < 3:
        raise Fault("path_ratio_errors: fewer than three cycles logged")
    return abs(np.mean(rows[1:, 2]) - (n_int + frac / 2 ** 24))


def plot_settle(s, path, f_target, what):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(s["t"] * 1e6, s["vctrl"], lw=0.6)
    top.set_ylabel("VCTRL (V)")
    top.set_title(f"kanto-clock {what} at {spicerun.corner()}, {f_target / 1e9:.4f} GHz")
    bottom.plot(s["refs"] * 1e6, s["errors"] * 1e12, "o-", ms=2, lw=0.6)
    bottom.set_ylabel("FB - REF (ps)")
    bottom.set_xlabel("time (us)")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
