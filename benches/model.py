"""Model bench: the block measurements that the phase-domain model takes at one corner, then the model.

Runs under signoff (SIGNOFF_HEADER, _NETLIST, _DIR set) or alone: `python3 benches/model.py
[--corner C] [--plot-dir DIR]`. Figures go to stdout as `name = number`, tables and the parameters
to stderr; any failed simulation or missing value exits 1.

Random jitter of the PFD, the divider and the DTC is an estimate, not a transient-noise run: each
node on the edge's path is held at mid-swing with its driver's inputs at their levels after the
edge, and `.noise` gives the white noise current S of the held source; over the ramp time
T = (VDD/2)/slope (the node's slope at mid-swing in a transient of the same block) that noise moves
the node by sigma_v^2 = S T / (2 C^2), so sigma_t = sigma_v / slope = sqrt(S T / 2) / I, I the held
source's current. The nodes of a path add in power. Flicker of these blocks is left out.
"""

import argparse
import importlib
import json
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# the model package (ROOT/model) is imported before benches/ leads the path, where this file has its name
sys.path.insert(0, str(ROOT))
from model import kcal, params as contract  # noqa: E402
sys.path.insert(0, str(HERE))
import spicerun as sr  # noqa: E402
import blocks  # noqa: E402
import pump  # noqa: E402
import pump_dc  # noqa: E402
import waves  # noqa: E402

F_REF = 50e6
REFERENCE_DBC_HZ = -150.0         # the specification's reference
F_MID = 0.9e9                     # the band, DTC fit and divider runs of the blocks' measurements
N_MID = 18
SAMPLES = 10                      # the pump's mismatch samples at tt, seeds 1..10 as signoff draws them
WORKERS = max(1, int(os.environ.get("KANTO_JOBS", "2") or 2))   # ngspice runs at once
FREQUENCIES = ROOT / "tests" / "cases" / "model_frequencies.txt"
NOISE_FLOOR_F = 10e6              # the held sources' white level: the median above this frequency
DTC_CODE = 256
EDGE_STEP = "2p"

# each edge path: (node, direction, {input node: level after the edge, as a fraction of VDD}, ...)
DTC_PATH = [("xdtc.inb", -1, {"in": 1}), ("xdtc.gr", 1, {"in": 1, "xdtc.inb": 0}), ("xdtc.x", -1, {"in": 1, "xdtc.gr": 1}),
            ("xdtc.y1", 1, {"in": 1, "xdtc.x": 0}), ("xdtc.y2", -1, {"in": 1, "xdtc.y1": 1}),
            ("out", 1, {"in": 1, "xdtc.y2": 0})]
PFD_UP = [("xpfd.uqb", -1, {"ref": 1, "fb": 0, "xpfd.ux": 1}), ("xpfd.uq1", 1, {"ref": 1, "fb": 0, "xpfd.uqb": 0}),
          ("upb", -1, {"ref": 1, "fb": 0, "xpfd.uq1": 1})]
PFD_DN = [("xpfd.dqb", -1, {"ref": 0, "fb": 1, "xpfd.dx": 1}), ("xpfd.dq1", 1, {"ref": 0, "fb": 1, "xpfd.dqb": 0}),
          ("xpfd.dab", -1, {"ref": 0, "fb": 1, "xpfd.dq1": 1}), ("dn", 1, {"ref": 0, "fb": 1, "xpfd.dab": 0})]
DIV_PATH = [("xmmd.q1b_0", -1, {"ckin": 1, "xmmd.y1_0": 1, "xmmd.q1_0": 0}), ("xmmd.q1_0", 1, {"ckin": 1, "xmmd.q1b_0": 0}),
            ("xmmd.ckb", -1, {"ckin": 1, "xmmd.q1_0": 1}),
            ("xmmd.rs", 1, {"ckin": 1, "xmmd.rmb": 1, "xmmd.q1_0": 1, "xmmd.ckb": 0}),
            ("xmmd.rq", -1, {"ckin": 1, "xmmd.rs": 1}), ("divout", 1, {"ckin": 1, "xmmd.rq": 0})]
PATHS = {"dtc": DTC_PATH, "pfd_up": PFD_UP, "pfd_dn": PFD_DN, "div": DIV_PATH}
TRAN_OF = {"dtc": "dtc", "pfd_up": "pfd", "pfd_dn": "pfd", "div": "div"}
INPUTS = {"dtc": ("in",), "pfd": ("ref", "fb"), "div": ("ckin",)}
# how far before the path's last crossing its nodes cross (the DTC's ramp is the longest)
EDGE_WINDOW = {"dtc": 3e-9, "pfd_up": 1e-9, "pfd_dn": 1e-9, "div": 1.5e-9}


class BenchError(sr.SpiceError):
    pass


# measurements: pure functions of recorded values
def icp_per_code(codes, icp):
    """Least-squares unit of Icp = unit * (code + 1) over the measured codes."""
    codes, icp = np.asarray(codes, float), np.asarray(icp, float)
    if len(codes) < 2 or len(codes) != len(icp) or not np.all(np.isfinite(icp)) or np.any(icp <= 0):
        raise BenchError("icp_per_code: two or more codes, each with a positive current, are needed")
    x = codes + 1
    return float(np.sum(icp * x) / np.sum(x * x))


def net_leak(ipump, ilf):
    """Current into VCTRL from the pump, less what the filter's switches draw from it (A, signed)."""
    ipump, ilf = np.asarray(ipump, float), np.asarray(ilf, float)
    if ipump.shape != ilf.shape:
        raise BenchError("net_leak: the pump's and the filter's sweeps differ in shape")
    return ipump - ilf


def on_time(cycles, zero):
    """Each switch's on-time in a locked cycle: the mean of UPB's low pulse (the UP switch) and DN's high
    pulse (the DN switch) in the cycle whose phase lies nearest the zero."""
    if not cycles:
        raise BenchError("on_time: no cycles")
    at0 = min(cycles, key=lambda c: abs(c["phase"] - zero))
    widths = [at0["on_up"], at0["w_dn"]]
    if not all(math.isfinite(w) and w > 0 for w in widths):
        raise BenchError(f"on_time: switch pulses {widths} are not positive")
    return float(np.mean(widths))


def noise_file(path):
    """(f, S) of an ngspice wrdata of onoise_spectrum (V/sqrt(Hz), read here as A/sqrt(Hz) through a
    1 V/A transresistance): S in A^2/Hz. A short, garbled or unsorted file raises."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BenchError(f"{Path(path).name}: unreadable ({err})") from None
    if data.shape[0] < 5 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{Path(path).name}: not a noise spectrum (shape {data.shape})")
    f, a = data[:, 0], data[:, 1]
    if np.any(np.diff(f) <= 0) or f[0] <= 0 or np.any(a < 0):
        raise BenchError(f"{Path(path).name}: frequencies not rising or densities negative")
    return f, a * a


def white_level(f, s, f_floor=NOISE_FLOOR_F):
    """The median density at and above f_floor: the white part of a held source's noise."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    m = f >= f_floor
    if m.sum() < 3:
        raise BenchError(f"white_level: fewer than three points above {f_floor:.3g} Hz")
    return float(np.median(s[m]))


def node_jitter(s_white, current, slope, vdd):
    """sigma_t of one node: sqrt(S T / 2) / I with T = (VDD/2) / |slope| (see the module's docstring)."""
    values = (s_white, current, slope, vdd)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise BenchError(f"node_jitter: values that are not numbers {values}")
    if s_white < 0 or current == 0 or slope == 0 or vdd <= 0:
        raise BenchError(f"node_jitter: S {s_white:.3g}, I {current:.3g}, slope {slope:.3g} cannot give a jitter")
    ramp = vdd / 2 / abs(slope)
    return math.sqrt(s_white * ramp / 2) / abs(current)


def path_jitter(nodes):
    """Root of the sum of squares of the nodes' jitters."""
    nodes = list(nodes)
    if not nodes:
        raise BenchError("path_jitter: no nodes")
    return math.sqrt(sum(j * j for j in nodes))


def edge_slopes(t, columns, path, vdd, window):
    """{node: slope V/s} at mid-swing for each node of a path, the crossing in the node's direction that
    lies last inside `window` before the path's last node's last crossing."""
    t = np.asarray(t, float)
    slopes = {}
    last_node, last_dir, _ = path[-1]
    try:
        anchor, _ = waves.crossing_slopes(t, columns[last_node], vdd / 2, last_dir > 0)
        crossed = {node: waves.crossing_slopes(t, columns[node], vdd / 2, direction > 0) for node, direction, _ in path}
    except waves.WaveError as err:
        raise BenchError(f"edge_slopes: {err}") from None
    if not len(anchor):
        raise BenchError(f"edge_slopes: {last_node} never crosses mid-swing")
    anchor = anchor[-1]
    for node, direction, _ in path:
        times, rates = crossed[node]
        m = (times >= anchor - window) & (times <= anchor + 1e-12)
        if not m.any():
            raise BenchError(f"edge_slopes: {node} does not cross within {window * 1e9:.2f} ns before {last_node}")
        slope = rates[m][-1]
        if slope * direction <= 0:
            raise BenchError(f"edge_slopes: {node} crosses the wrong way")
        slopes[node] = float(slope)
    return slopes


def require(parts, *names):
    """The named measured parts, every one present and not None."""
    missing = [n for n in names if parts.get(n) is None]
    if missing:
        raise BenchError(f"parts missing: {', '.join(missing)}")
    return [parts[n] for n in names]


def assemble(corner, vdd, temp, parts):
    """The model's parameters from the bench's measured parts (a missing part raises)."""
    (ring_monitor, pump_part, filt, dtc, divider, pfd) = require(
        parts, "ring_monitor", "pump", "filter", "dtc", "divider", "pfd")
    for key in ("ring", "monitor"):
        if key not in ring_monitor:
            raise BenchError(f"parts missing: the ring side gave no {key}")
    return {"corner": corner, "vdd": float(vdd), "temp": float(temp), "f_ref": F_REF,
            "reference_dbc_hz": REFERENCE_DBC_HZ, "filter": filt, "pump": pump_part,
            "ring": ring_monitor["ring"], "monitor": ring_monitor["monitor"],
            "divider": divider, "pfd": pfd, "dtc": dtc}


# decks
def edge_tran(block, vdd, code):
    """A transient of one block's edge; returns the wrdata file's name and the columns' nodes."""
    if block == "dtc":
        nodes = [n for n, _, _ in DTC_PATH]
        sources = "\n".join([f"vin in 0 pulse(0 {vdd} 2n 50p 50p 10n 20n)"] + dtc_bits(DTC_CODE, vdd))
        stop, text = 8e-9, "model_edge_dtc.spice"
    elif block == "pfd":
        nodes = [n for n, _, _ in PFD_UP + PFD_DN]
        sources = "\n".join([f"ven en 0 pwl(0 0 10n 0 10.03n {vdd})",
                             f"vref ref 0 pulse(0 {vdd} 20n 30p 30p 5n 20n)",
                             f"vfb fb 0 pulse(0 {vdd} 20.05n 30p 30p 5n 20n)"])
        stop, text = 24e-9, "model_edge_pfd.spice"
    elif block == "div":
        nodes = [n for n, _, _ in DIV_PATH]
        period = 1 / F_MID
        sources = f"vck ckin 0 pulse(0 {vdd} 1n 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})"
        stop, text = 1e-9 + 2.6 * N_MID * period, "model_edge_div.spice"
    else:
        raise BenchError(f"no edge deck for {block}")
    out = f"model_edge_{block}_tran.txt"
    control = f"tran {EDGE_STEP} {stop:.6g} 0 {EDGE_STEP}\nwrdata {out} " + " ".join(f"v({n})" for n in nodes)
    values = dict(SOURCES=sources, CONTROL=control)
    if block == "pfd":
        values["BITS"] = pump.code_rails(code)
    return f"model_edge_{block}_tran", sr.template(HERE / text, **values), out, nodes, stop


def dtc_bits(code, vdd):
    return [f"vd{k} d{k} 0 {vdd if code >> k & 1 else 0}\nrd{k} d{k} 0 10k" for k in range(9)]


def edge_frozen(block, index, node, held, vdd, code):
    """A deck that holds `node` at VDD/2 and its driver's inputs at their levels; prints the held
    source's current and writes the noise of that current."""
    name = f"model_edge_{block}_{index}"
    ports = INPUTS[TRAN_OF[block]]
    missing = [port for port in ports if port not in held]
    if missing:
        raise BenchError(f"{name}: input {', '.join(missing)} has no level")
    lines = [f"vhold {node} 0 {vdd / 2:.6g}", "hs sense 0 vhold 1", "rs sense 0 1g",
             "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    for k, (other, level) in enumerate(sorted(held.items())):
        lines.append(f"v{other} {other} 0 {level * vdd:.6g}" if other in ports else f"vi{k} {other} 0 {level * vdd:.6g}")
    if block == "dtc":
        lines += dtc_bits(DTC_CODE, vdd)
        text = "model_edge_dtc.spice"
    elif block.startswith("pfd"):
        lines.append(f"ven en 0 {vdd}")
        text = "model_edge_pfd.spice"
    else:
        text = "model_edge_div.spice"
    control = (f"op\nlet ihold = i(vhold)\nprint ihold\nnoise v(sense) vnin dec 5 1k 1g\nsetplot noise1\n"
               f"wrdata {name}.txt onoise_spectrum")
    values = dict(SOURCES="\n".join(lines), CONTROL=control)
    if block.startswith("pfd"):
        values["BITS"] = pump.code_rails(code)
    return name, sr.template(HERE / text, **values)


def edge_jobs(vdd, code):
    trans = {b: edge_tran(b, vdd, code) for b in ("dtc", "pfd", "div")}
    jobs = [(name, body, ()) for name, body, _, _, _ in trans.values()]
    frozen = {}
    for path, nodes in PATHS.items():
        for k, (node, _, held) in enumerate(nodes):
            name, body = edge_frozen(path, k, node, held, vdd, code)
            frozen[(path, node)] = name
            jobs.append((name, body, ()))
    return jobs, trans, frozen


def edge_results(folder, vdd, trans, frozen, values):
    """{path: (sigma_t, [(node, S, I, slope, sigma)])} from the finished edge decks."""
    out = {}
    cache = {}
    for path, nodes in PATHS.items():
        block = TRAN_OF[path]
        if block not in cache:
            _, _, data, names, stop = trans[block]
            t, cols = pump.load(folder / data, len(names), stop=stop)
            cache[block] = (t, dict(zip(names, cols)))
        t, cols = cache[block]
        slopes = edge_slopes(t, cols, nodes, vdd, EDGE_WINDOW[path])
        rows = []
        for node, _, _ in nodes:
            name = frozen[(path, node)]
            if "ihold" not in values[name]:
                raise BenchError(f"{name}: no held current in the log")
            f, s = noise_file(folder / f"{name}.txt")
            s_w = white_level(f, s)
            sigma = node_jitter(s_w, values[name]["ihold"], slopes[node], vdd)
            rows.append((node, s_w, values[name]["ihold"], slopes[node], sigma))
        out[path] = (path_jitter(r[4] for r in rows), rows)
    return out


NOISE_CONTROL = """alter vup dc = @VDD@
alter vupb dc = 0
noise v(sense) vnin dec 10 1k 1g
setplot noise1
wrdata @OUT@_up.txt onoise_spectrum
alter vup dc = 0
alter vupb dc = @VDD@
alter vdn dc = @VDD@
alter vdnb dc = 0
noise v(sense) vnin dec 10 1k 1g
setplot noise3
wrdata @OUT@_dn.txt onoise_spectrum"""


def pump_noise_job(vdd, code, vc):
    """Two runs: PG and VD with both switches off, then the noise with them held there."""
    name = "model_pump_noise"
    deck = HERE / "model_pump_noise.spice"
    values = dict(VC=f"{vc:.4f}", CODE=pump.code_sources(code, vdd))

    def runner(_name, _body, may_fail):
        held = sr.run(f"{name}_op", sr.template(deck, HOLD="", CONTROL="op\nlet pg = v(xcp.pg)\nlet vdx = v(xcp.vd)\n"
                                                "print pg vdx", **values), may_fail)
        if "pg" not in held or "vdx" not in held:
            raise BenchError(f"{name}_op: PG or VD missing from the log")
        hold = f"vpg xcp.pg 0 {held['pg']:.10g}\nvvd xcp.vd 0 {held['vdx']:.10g}"
        control = sr.fill(NOISE_CONTROL, VDD=f"{vdd:g}", OUT=name)
        return sr.run(name, sr.template(deck, HOLD=hold, CONTROL=control, **values), may_fail)
    return (name, None, (), runner)


def pfd_early_job(vdd, code):
    """pump_pfd.spice at the loop's code: one FB edge a cycle over EARLY's phases."""
    name = "model_pump_pfd"
    phases = pump.EARLY_PHASES
    edges = [(pump.PFD_T0 + k * pump.T_REF + ph, pump.T_REF / 2) for k, ph in enumerate(phases)]
    refs = [(pump.PFD_T0 + k * pump.T_REF, pump.T_REF / 2) for k in range(len(phases))]
    body = pump.template("pump_pfd", REF=pump.pulses(refs, vdd), FB=pump.pulses(edges, vdd),
                         CODE=pump.code_sources(code, vdd), TSTOP=f"{pump.pfd_stop(phases):.4e}", STEP="10p",
                         OUT=f"{name}.txt")
    return (name, body, ())


def sample_runner(seed, folder):
    """A runner for run_many: pump_dc.py in its own folder with signoff's header for sample `seed`;
    returns its signed worst mismatch (a fraction)."""
    def runner(name, body, may_fail):
        sub = Path(folder) / name
        sub.mkdir(parents=True, exist_ok=True)
        header = sub / "header.spice"
        header.write_text(pump_dc.sample_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), seed))
        env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(sub), SIGNOFF_SEED=str(seed))
        proc = subprocess.run([sys.executable, str(HERE / "pump_dc.py")], env=env, capture_output=True, text=True,
                              timeout=600, preexec_fn=(lambda: os.nice(sr.NICE)) if sr.NICE else None)
        (sub / "pump_dc.out").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise BenchError(f"{name}: pump_dc failed: {proc.stderr.strip().splitlines()[-1:]}")
        values = sr.parse_values(proc.stdout)
        if "mismatch_signed_pct" not in values:
            raise BenchError(f"{name}: no mismatch_signed_pct")
        return values["mismatch_signed_pct"] / 100
    return runner


def loop_code(bands, f_out=F_MID):
    """The pump code that KCAL gives at f_out from the band nearest it (the model's own arithmetic)."""
    if not bands:
        raise BenchError("loop_code: no bands")
    band = min(bands, key=lambda b: abs(b["f_vref"] - f_out))
    return int(kcal.calibrate(band["f_vref"], band["f_vrefh"], f_out / F_REF, F_REF)[2]), band


def measure(vdd, corner, folder, netlist):
    import model_ring
    parts = {}
    t0 = time.time()
    sr.say(f"model bench at {corner} (vdd {vdd} V) in {folder}")
    parts["ring_monitor"] = model_ring.ring_and_monitor(vdd, netlist)
    sr.say(f"ring and monitor measured in {(time.time() - t0) / 60:.2f} min")
    code, band = loop_code(parts["ring_monitor"]["ring"]["bands"])
    code = int(code)
    sr.say(f"loop's pump code {code} (KCAL at {F_MID / 1e9:.2f} GHz, band {band['code']})")

    (folder / "pump_leak.txt").unlink(missing_ok=True)
    e_jobs, trans, frozen = edge_jobs(vdd, code)
    jobs = [("model_pump_dc", pump_dc.deck(vdd), ()), pump.leak_job(vdd), ("model_lf", sr.template(HERE / "model_lf.spice"), ()),
            ("model_filter", None, (), lambda n, b, m: blocks.measure_filter(vdd, 0.9)),
            pump_noise_job(vdd, code, 0.9), pfd_early_job(vdd, code),
            pump.zero_job(code, 0.9, vdd, corner) + (pump.run_zero,),
            ("model_dtc", None, (), lambda n, b, m: blocks.measure_dtc(vdd, F_MID)),
            ("model_div", None, (), lambda n, b, m: blocks.measure_divider(vdd, F_MID, N_MID))]
    seeds = list(range(1, SAMPLES + 1)) if corner == "tt" else []
    jobs += [(f"model_mm_{s}", None, (), sample_runner(s, folder)) for s in seeds]
    jobs += e_jobs
    results = sr.run_many(jobs, WORKERS)
    values = {job[0]: r for job, r in zip(jobs, results)}

    # pump
    points = pump_dc.read_points((folder / "model_pump_dc.log").read_text(errors="replace"))
    icp = pump_dc.icp_at(points)
    codes = sorted(icp)
    mm, (mm_code, mm_vc) = pump_dc.worst_mismatch(points)
    leak = pump.split_sweeps(np.loadtxt(folder / "pump_leak.txt", ndmin=2), len(pump.LEAK_CODES), 9)
    leak_net = waves.worst(net_leak(leak[:, :, 1], leak[:, :, 3]))
    cyc = pump.pfd_cycles(folder / "model_pump_pfd.txt", pump.EARLY_PHASES, vdd)[2:]
    ph = np.array([c["phase"] for c in cyc])
    q = np.array([c["q"] for c in cyc])
    slope, icpt = np.polyfit(ph, q, 1)
    pfd_zero = -icpt / slope
    early = pump.flip(ph, [c["early"] for c in cyc], "EARLY") - pfd_zero
    t_on = on_time(cyc, pfd_zero)
    at0 = min(cyc, key=lambda c: abs(c["phase"] - pfd_zero))
    t, (i, ref, fb, vd) = pump.load(folder / f"{pump.zero_name(code, 0.9)}.txt", 4, stop=pump.zero_stop())
    zero, q0, dvd = pump.zero_row(t, i, ref, fb, vd, 0.9, vdd)
    f_up, s_up = noise_file(folder / "model_pump_noise_up.txt")
    f_dn, s_dn = noise_file(folder / "model_pump_noise_dn.txt")
    if not np.allclose(f_up, f_dn):
        raise BenchError("the pump's UP and DN noise runs differ in frequency")
    samples = [values[f"model_mm_{s}"] for s in seeds]
    parts["pump"] = {"icp_per_code": icp_per_code(codes, [icp[c] for c in codes]), "codes": codes,
                     "icp": [icp[c] for c in codes], "mismatch": mm, "mismatch_samples": samples,
                     "leak": leak_net, "t_on": t_on, "zero": zero, "early_offset": float(early),
                     "noise": {"f": list(map(float, f_up)), "up": list(map(float, s_up)), "dn": list(map(float, s_dn))}}
    sr.say("pump: Icp at VCTRL 0.9 V " + ", ".join(f"code {c} {icp[c] * 1e6:.3f} uA" for c in codes)
           + f"; unit {parts['pump']['icp_per_code'] * 1e6:.4f} uA")
    sr.say(f"pump: worst (Iup-Idn)/Icp {mm * 100:+.3f} % at code {mm_code}, VCTRL {mm_vc} V; leakage into VCTRL "
           f"(pump less filter) {leak_net * 1e12:+.3f} pA; on-time {t_on * 1e12:.1f} ps (code {code}; UPB low "
           f"{at0['on_up'] * 1e12:.1f}, DN high {at0['w_dn'] * 1e12:.1f}, UP high {at0['w_up'] * 1e12:.1f}, DNB low "
           f"{at0['w_dnb'] * 1e12:.1f} ps); zero "
           f"{zero * 1e12:+.2f} ps at code {code}, 0.9 V (VD - VCTRL {dvd * 1e3:+.2f} mV); EARLY offset "
           f"{early * 1e12:+.2f} ps from the PFD deck's zero {pfd_zero * 1e12:+.2f} ps")
    if seeds:
        sr.say("pump: mismatch samples (seeds 1-10) " + " ".join(f"{x * 100:+.3f}" for x in samples) + " %")
    white = [white_level(f_up, s_up), white_level(f_dn, s_dn)]
    sr.say(f"pump: output current noise at code {code}, 0.9 V: UP {s_up[0]:.3g} A^2/Hz at {f_up[0]:.0f} Hz, white "
           f"{white[0]:.3g}; DN {s_dn[0]:.3g}, white {white[1]:.3g}")

    # filter and references
    lf = values["model_lf"]
    for key in ("vref_v", "vrefh_v"):
        if key not in lf:
            raise BenchError(f"model_lf: {key} missing from the log")
    r1, c1, c2 = values["model_filter"]
    parts["filter"] = {"r1": r1, "c1": c1, "c2": c2, "vref": lf["vref_v"], "vrefh": lf["vrefh_v"]}
    sr.say(f"filter: R1 {r1 / 1e3:.3f} kOhm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF; VREF {lf['vref_v']:.4f} V, "
           f"VREFH {lf['vrefh_v']:.4f} V")

    # edges
    edges = edge_results(folder, vdd, trans, frozen, values)
    for path, (sigma, rows) in edges.items():
        sr.say(f"{path} random jitter {sigma * 1e15:.1f} fs rms: " + "; ".join(
            f"{n} S {s:.3g} A^2/Hz, I {i * 1e6:.2f} uA, slope {sl / 1e9:.2f} V/ns, {j * 1e15:.1f} fs" for n, s, i, sl, j in rows))
    lsb, table = values["model_dtc"]
    parts["dtc"] = {"codes": list(range(len(table))), "delay": [float(x) for x in table], "lsb": float(lsb),
                    "jitter_rms": edges["dtc"][0]}
    parts["divider"] = {"jitter_rms": edges["div"][0], "delay": float(values["model_div"])}
    parts["pfd"] = {"jitter_rms": path_jitter([edges["pfd_up"][0], edges["pfd_dn"][0]])}
    sr.say(f"dtc: LSB {lsb * 1e12:.3f} ps (fit to {F_MID / 1e9:.2f} GHz), range {(table[-1] - table[0]) * 1e9:.4f} ns; "
           f"divider delay {parts['divider']['delay'] * 1e12:.1f} ps")
    return parts


def git_commit():
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, timeout=20)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, timeout=20).stdout.strip()
        return out.stdout.strip() + ("+" if dirty else "") if out.returncode == 0 else "unknown"
    except (OSError, subprocess.SubprocessError):
        return "unknown"


# every one a magnitude already (ps, us, MHz, degrees) or a level in dBc, printed as the model gives it
FIGURES = ["jitter_ps", "frac_spur_dbc", "ref_spur_dbc", "lock_time_us", "bw_min_mhz", "bw_max_mhz", "pm_min_deg"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(sr.CORNERS))
    parser.add_argument("--plot-dir")
    args = parser.parse_args()
    sr.lower_priority()
    if "SIGNOFF_HEADER" not in os.environ:
        sr.local_corner(args.corner, ROOT / "build" / "model_bench" / args.corner)
    folder = sr.workdir().resolve()
    vdd, corner = sr.vdd(), sr.corner()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    started = time.time()
    commit = git_commit()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = measure(vdd, corner, folder, netlist)
    params = assemble(corner, vdd, temp, parts)
    contract.check(params)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1))
    sr.say("params: " + json.dumps(params))
    result = run_model(params, args.plot_dir, f"{corner}, commit {commit}")
    for key in FIGURES:
        if key not in result:
            raise BenchError(f"the model gave no {key}")
        sr.figure(key, result[key])
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    core = use.ru_utime + use.ru_stime + own.ru_utime + own.ru_stime
    sr.say(f"model bench at {corner}: {(time.time() - started) / 60:.2f} min wall, {core / 60:.2f} core-minutes, commit {commit}")


def table_lines(result):
    """The per-frequency table and the jitter by source of each row, as log lines."""
    table, by_source = result["table"], result["jitter_by_source"]
    if not table:
        raise BenchError("the model gave an empty table")
    keys = list(table[0])
    lines = ["model per frequency and REF duty: " + " ".join(keys)]
    for row in table:
        lines.append(" ".join(f"{row[k]:.5g}" if isinstance(row[k], float) else str(row[k]) for k in keys))
    names = sorted(by_source[0])
    lines.append("jitter by source (ps rms, 10 kHz-25 MHz): f_ghz duty " + " ".join(names))
    for i, row in enumerate(table):
        lines.append(f"{row['f_ghz']:.5f} {row['duty']:.2f} " + " ".join(f"{by_source[i][n]:.3f}" for n in names))
    return lines


def run_model(params, plot_dir, title):
    """The model's figures over the frequency list, its tables in the log, and the two plots."""
    figures = importlib.import_module("model.figures")
    result = figures.evaluate(params, figures.read_cases(FREQUENCIES))
    for line in table_lines(result):
        sr.say(line)
    sr.say(f"model evaluated in {result['seconds']:.1f} s")
    if plot_dir:
        plots = importlib.import_module("model.plots")
        out = Path(plot_dir)
        out.mkdir(parents=True, exist_ok=True)
        corner = params["corner"]
        plots.phase_noise(params, F_MID, out / f"phase_noise_{corner}.png",
                          f"phase noise by source, {F_MID / 1e9:.2f} GHz, {title}")
        f_lock = F_MID + 0.3 * F_REF
        plots.lock_transient(params, f_lock, out / f"lock_transient_model_{corner}.png",
                             f"model lock from preset codes, {f_lock / 1e9:.3f} GHz, {title}")
    return result["figures"]


if __name__ == "__main__":
    try:
        main()
    except (sr.SpiceError, pump.BenchError, OSError, ValueError, KeyError, IndexError, TypeError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
