"""blocks: the block measurements that the loop and model benches share, at one corner: the DTC's
per-code table and LSB, the divider's delay, the monitor's held nodes and settled level, the ring's
band and Kvco at the target."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402
import waves  # noqa: E402
from waves import crossings  # noqa: E402,F401

F_REF = 50e6
T_REF = 1 / F_REF
V_LO, V_HI = 0.5, 1.3                   # the pump's linear range
REF_EDGE = 50e-12                       # REF's rise and fall in every deck
DTC_CODES = list(range(0, 512, 32)) + [511]
DTC_SPAN = 1.15                         # the LSB is fitted over codes up to 1.15 VCO periods
MON_SETTLE = 0.6e-6                     # the servo settles from a guess at mid-supply; the search runs carry on from it
SEARCH_STOP = 80e-9                     # a band-search run (the held levels carry from the run before): it only ranks bands
KVCO_SPAN = 0.2                         # the chord's ends either side of VREF


class Fault(spicerun.SpiceError):
    """A measurement's input is missing or garbled."""


def dtc_table(codes, delays):
    """Delay at every code 0..511, linear between the measured codes."""
    codes, delays = np.asarray(codes, float), np.asarray(delays, float)
    if len(codes) < 2 or len(codes) != len(delays) or codes[0] != 0 or codes[-1] != 511:
        raise Fault("dtc_table: codes must run from 0 to 511 with one delay each")
    if np.any(np.diff(codes) <= 0) or not np.all(np.isfinite(delays)):
        raise Fault("dtc_table: codes not rising or delays not finite")
    return np.interp(np.arange(512), codes, delays)


def divider_delays(fbck_rises, div_rises, span=3e-9):
    """Candidates for the FBCK-to-DIVOUT delay: from the last DIVOUT rise back to each FBCK rise
    within `span` before it, nearest first (one of them is the edge that raised it)."""
    fbck_rises, div_rises = np.asarray(fbck_rises, float), np.asarray(div_rises, float)
    if len(div_rises) == 0 or len(fbck_rises) == 0:
        raise Fault("divider_delays: no edges")
    delays = div_rises[-1] - fbck_rises
    delays = np.sort(delays[(delays > 0) & (delays < span)])
    if len(delays) == 0:
        raise Fault("divider_delays: no FBCK edge before DIVOUT's rise")
    return delays


def divider_delay(first, second):
    """The delay that two runs at different clock periods agree on (their candidates differ by
    whole periods, the delay itself hardly moves)."""
    pairs = [(abs(a - b), a) for a in first for b in second]
    if not pairs:
        raise Fault("divider_delay: no candidates")
    return min(pairs)[1]



def template(name, **values):
    return spicerun.template(ROOT / "benches" / name, **values)


def subckt_text(text, name):
    """The body of `.subckt name` in a netlist, with its port list (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not found:
        raise Fault(f"no .subckt {name} in the netlist")
    ports = [word for word in found[1].split() if "=" not in word]
    return ports, found[2]


def instance(label, cell, ports, nets):
    """An instance line, each port wired to nets[PORT] or else to the net of its own name (lower
    case): a port added to a cell meets its partner of the same name without a change here."""
    return f"x{label} " + " ".join(nets.get(port.upper(), port.lower()) for port in ports) + f" {cell}"


def netlist_text():
    return Path(os.environ["SIGNOFF_NETLIST"]).read_text()


SUPPLY = {"VDD": "vdd", "VSS": "0"}

RING_CELLS = [("bias", "bias", {}), ("ring", "ring", {"IB": "ib_ring"}), ("mon", "monitor", {"IB": "ib_mon"})]
MON_CELLS = [("bias", "bias", {}), ("mon", "monitor", {"IB": "ib_mon"})]


def cell_lines(netlist, cells):
    """Instance lines of (label, cell, port renames), each wired by port name."""
    lines = []
    for label, cell, renames in cells:
        ports, _ = subckt_text(netlist, cell)
        lines.append(instance(label, cell, ports, {**SUPPLY, **renames}))
    return "\n".join(lines)


def ring_ic(netlist, prefix=""):
    """The ring's start kick on its first stage node, where the ring has one named N1."""
    _, ring = subckt_text(netlist, "ring")
    return f"v({prefix}xring.n1)=0" if re.search(r"\sN1(\s|$)", ring, re.I | re.M) else ""


def bits(code, width):
    return [(code >> i) & 1 for i in range(width)]


def code_sources(prefix, code, width, vdd):
    return "\n".join(f"V{prefix}{i} {prefix}{i} 0 {b * vdd:g}\nRl{prefix}{i} {prefix}{i} 0 10k"
                     for i, b in enumerate(bits(code, width)))


def pwl_bits(codes, window, width, vdd, edge=50e-12, name="d"):
    """PWL sources that step a bus through codes, one code a window (bit 0 first)."""
    lines = []
    for bit in range(width):
        points, level = [(0.0, ((codes[0] >> bit) & 1) * vdd)], ((codes[0] >> bit) & 1) * vdd
        for k, code in enumerate(codes[1:], start=1):
            new = ((code >> bit) & 1) * vdd
            if new != level:
                points += [(k * window, level), (k * window + edge, new)]
                level = new
        text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        lines.append(f"V{name}{bit} {name}{bit} 0 PWL({text})")
    return "\n".join(lines)


def load(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < columns or len(data) < 10:
        raise spicerun.SpiceError(f"{path.name}: the run wrote no usable waveforms")
    return data



def measure_dtc(vdd, f_target):
    """The DTC's delay at 17 codes with the loop's DIVOUT timing; the delay at every code by
    interpolation (the INL is a smooth bow); the LSB over the codes in use (0 to one VCO period)."""
    window = 20e-9
    body = template("loop_dtc.spice", DBITS=pwl_bits(DTC_CODES, window, 9, vdd, name="d"),
                    STOP=f"{len(DTC_CODES) * window:.6g}",
                    MEAS="\n".join(f".meas tran dly{k} trig v(in) val={{vdd/2}} rise={k + 1} "
                                   f"targ v(out) val={{vdd/2}} rise={k + 1}" for k in range(len(DTC_CODES))))
    values = spicerun.run("loop_dtc", body)
    delays = np.array([values[f"dly{k}"] for k in range(len(DTC_CODES))])
    return dtc_lsb(DTC_CODES, delays, f_target), dtc_table(DTC_CODES, delays)


def dtc_lsb(codes, delays, f_target):
    """The DTC's step: a line through the codes in use (0 to DTC_SPAN VCO periods by a first fit
    over all codes)."""
    codes, delays = np.asarray(codes, float), np.asarray(delays, float)
    if len(codes) < 3 or len(codes) != len(delays) or not np.all(np.isfinite(delays)) or not f_target > 0:
        raise Fault("dtc_lsb: three or more codes with one finite delay each and a positive frequency needed")
    first = np.polyfit(codes, delays, 1)[0]
    if not first > 0:
        raise Fault("dtc_lsb: the DTC's delay does not grow with its code")
    in_use = codes <= min(511, DTC_SPAN / (f_target * first))
    if np.count_nonzero(in_use) < 2:
        raise Fault("dtc_lsb: fewer than two codes in use")
    lsb = np.polyfit(codes[in_use], delays[in_use], 1)[0]
    if not lsb > 0:
        raise Fault("dtc_lsb: the DTC's delay does not grow with its code")
    return float(lsb)


def divider_run(vdd, f_clock, n_int, name):
    period = 1 / f_clock
    body = template("loop_div.spice", WIDTH=f"{period / 2 - 40e-12:.6g}", PERIOD=f"{period:.6g}",
                    PBITS="\n".join(f"Vp{i} p{i} 0 {b * vdd:g}" for i, b in enumerate(bits(n_int - 16, 4))),
                    STOP=f"{1e-9 + 2.6 * n_int * period:.6g}", DATA=f"{name}.txt")
    spicerun.run(name, body)
    data = load(spicerun.workdir() / f"{name}.txt", 3)
    fbck = crossings(data[:, 0], data[:, 1], vdd / 2)
    div = crossings(data[:, 0], data[:, 2], vdd / 2)
    if len(div) < 2:
        raise spicerun.SpiceError(f"{name}: the divider gave {len(div)} rises in 2.6 cycles")
    count = np.count_nonzero((fbck > div[-2] - 0.5 * period) & (fbck <= div[-1] - 0.5 * period))
    if count != n_int:
        raise spicerun.SpiceError(f"{name}: the divider counted {count}, not {n_int}")
    return divider_delays(fbck, div)


def measure_divider(vdd, f_target, n_int):
    """FBCK rise to DIVOUT rise at the target frequency; a second run at 0.85 of it picks the edge."""
    return divider_delay(divider_run(vdd, f_target, n_int, "loop_div"),
                         divider_run(vdd, 0.85 * f_target, n_int, "loop_div2"))


def monitor_nodes(netlist):
    """The monitor's held nodes, named on a '* held nodes:' line of cells/monitor.spice (the netlist
    that signoff hands over has no comments), else the first cut's; those in the netlist's monitor."""
    _, body = subckt_text(netlist, "monitor")
    text = (ROOT / "cells/monitor.spice").read_text()
    named = re.search(r"^\*\s*held nodes?:\s*(.+)$", text, re.M | re.I)
    names = named[1].replace(",", " ").split() if named else ["INT", "HOLD", "VRS", "VR"]
    names = [n.lower() for n in names if re.search(rf"\s{re.escape(n)}(\s|$)", body, re.I | re.M)]
    return [n for n in names if n not in monitor_latches()]


def monitor_latches():
    """Latches that the monitor's file asks a deck to start at 0 ('... latches A and B at 0')."""
    found = re.search(r"latches\s+(.+?)\s+at\s+0", (ROOT / "cells/monitor.spice").read_text().replace("\n*", " "), re.I)
    return [w.lower() for w in re.findall(r"\b[A-Z][A-Z0-9_]*\b", found[1])] if found else []


def monitor_ic(held, prefix):
    return " ".join([f"v({prefix}xmon.{node})={volts:.5f}" for node, volts in held.items()]
                    + [f"v({prefix}xmon.{node})=0" for node in monitor_latches()])


def monitor_start(held, prefix):
    """The whole deck's start of the monitor: its held nodes and latches by .ic, as its file asks."""
    return monitor_ic(held, prefix), ""


RING_RUNS = []


def ring_frequency(name, band, vctrl, vdd, held, nodes, stop=200e-9, skip=150e-9):
    """f of the ring, monitor on, over the last 50 ns of the run; the monitor's levels at its end."""
    meas = "\n".join(f"meas tran {n}_end find v(xmon.{n}) at={stop - 1e-9:.6g}" for n in nodes)

    def body(tmax):
        return template("loop_ring.spice", BBITS="\n".join(f"Vb{i} b{i} 0 {b * vdd:g}" for i, b in enumerate(bits(band, 6))),
                        VCTRL=f"{vctrl:.4f}", STOP=f"{stop:.6g}", DATA=f"{name}.txt", CELLS=cell_lines(netlist_text(), RING_CELLS),
                        IC=ring_ic(netlist_text()) + " " + monitor_ic(held, ""), TMAX=tmax, MEAS=meas,
                        TEND=f"{stop - 1e-9:.6g}")
    try:
        values = spicerun.run(name, body("17p"))
    except spicerun.SpiceError as error:
        if "Timestep too small" not in str(error):
            raise
        spicerun.say(f"loop: {name}: {error}; again with a 13 ps step ceiling")
        values = spicerun.run(name, body("13p"))
    data = load(spicerun.workdir() / f"{name}.txt", 2)
    rises = crossings(data[:, 0], data[:, 1], vdd / 2)
    rises = rises[rises > skip]
    if len(rises) < 4:
        raise spicerun.SpiceError(f"{name}: the ring does not oscillate at band {band}")
    RING_RUNS.append(name)
    held = {n: values[f"{n}_end"] for n in nodes}
    if not all(0 < level < vdd for level in held.values()):
        raise spicerun.SpiceError(f"{name}: the monitor's held levels left the rails ({held})")
    return waves.frequency(rises), held, values["vref_v"]


def monitor_settle(vdd, nodes, stop=MON_SETTLE):
    """The monitor and the bias cell alone from a guess at 0.6 VDD: the servo's held levels and VREF."""
    name = "loop_mon"
    meas = "\n".join(f"meas tran {n}_end find v(xmon.{n}) at={stop - 1e-9:.6g}" for n in nodes)
    start = {n: 0.6 * vdd for n in nodes}
    values = spicerun.run(name, template("loop_mon.spice", CELLS=cell_lines(netlist_text(), MON_CELLS),
                                         IC=monitor_ic(start, ""), STOP=f"{stop:.6g}", MEAS=meas,
                                         TEND=f"{stop - 1e-9:.6g}"))
    held = {n: values[f"{n}_end"] for n in nodes}
    if not all(0 < level < vdd for level in held.values()):
        raise spicerun.SpiceError(f"{name}: the monitor's held levels left the rails ({held})")
    return held, values["vref_v"]


def measure_ring(f_target, vdd, nodes):
    """The monitor settled alone; then a binary search of the band at VCTRL = VREF (code 0 the
    fastest; short runs, as it only ranks bands), then the nearer of the band found and its neighbour;
    then that band 0.2 V either side of VREF, whose chord gives Kvco and the VCTRL of the target. The
    monitor's held levels carry from run to run."""
    low, high, seen = 0, 63, {}
    held, vmid = monitor_settle(vdd, nodes)
    spicerun.say(f"loop: monitor settled alone over {MON_SETTLE * 1e6:.1f} us: "
                 + ", ".join(f"{n} {v:.4f} V" for n, v in held.items()) + f"; VREF {vmid:.4f} V")

    def search(code):
        return ring_frequency(f"loop_ring_b{code}", code, vmid, vdd, held, nodes, stop=SEARCH_STOP,
                              skip=SEARCH_STOP - 40e-9)
    while high - low > 1:
        mid = (low + high) // 2
        seen[mid], held, _ = search(mid)
        low, high = (mid, high) if seen[mid] > f_target else (low, mid)
    for code in (low, high):
        if code not in seen:
            seen[code], held, _ = search(code)
    band = min((low, high), key=lambda code: abs(seen[code] - f_target))
    ends = []
    for volt in (vmid - KVCO_SPAN, vmid + KVCO_SPAN):
        f, held, _ = ring_frequency(f"loop_ring_b{band}_v{int(round(volt * 1000))}", band, volt, vdd, held, nodes,
                                    stop=SEARCH_STOP, skip=SEARCH_STOP - 40e-9)
        ends.append(f)
    try:
        slope, vctrl = kvco_chord(vmid, *ends, f_target)
    except Fault as error:
        raise spicerun.SpiceError(f"band {band}: {error}") from None
    if not V_LO <= vctrl <= V_HI:
        raise spicerun.SpiceError(f"band {band} needs VCTRL = {vctrl:.3f} V for {f_target / 1e9:.4f} GHz, outside V_LO-V_HI")
    return band, vctrl, slope, seen, held, vmid


def kvco_chord(vmid, f_low, f_high, f_target, span=KVCO_SPAN):
    """Kvco from the band's frequencies span below and above vmid, and the VCTRL of the target on that
    chord (through its midpoint)."""
    if not all(math.isfinite(x) for x in (vmid, f_low, f_high, f_target)) or not span > 0:
        raise Fault("kvco_chord: non-finite input")
    slope = (f_high - f_low) / (2 * span)
    if not slope > 0:
        raise Fault(f"kvco_chord: the ring does not speed up with VCTRL ({f_low:.6g}, {f_high:.6g} Hz)")
    return slope, vmid + (f_target - (f_low + f_high) / 2) / slope



def measure_pump(vdd, code, vctrl, netlist):
    """The pump's UP and DN currents at its code and VCTRL, its bias current from the bias cell.
    Returns (i_up, i_dn, ib_cp)."""
    ports, _ = subckt_text(netlist, "bias")
    bits_text = " ".join(f"icp{i}" for i in range(6))
    values = spicerun.run("loop_icp", template("loop_icp.spice", BIAS=instance("bias", "bias", ports, SUPPLY),
                                               VCTRL=f"{vctrl:.5f}", CODE=code_sources("icp", code, 6, vdd),
                                               BITS=bits_text))
    return pump_currents(values["i_b"], values["i_c"], values["ib_cp"])


def pump_currents(i_both, i_dn_alone, ib_cp):
    """UP and DN from the DC deck's branch currents: with both on VCTRL gives Idn - Iup, with DN alone Idn."""
    if not all(math.isfinite(x) for x in (i_both, i_dn_alone, ib_cp)):
        raise Fault("pump_currents: a branch current is missing or not finite")
    i_dn = i_dn_alone
    i_up = i_dn_alone - i_both
    if not (i_up > 0 and i_dn > 0 and ib_cp > 0):
        raise Fault(f"pump_currents: a current of the wrong sign (up {i_up:.4g}, dn {i_dn:.4g}, bias {ib_cp:.4g} A)")
    return i_up, i_dn, ib_cp


FILTER_F = (20e3, 200e3, 2e6)          # Hz: about the filter's zero and a decade either side


def measure_filter(vdd, vctrl):
    """R1, C1 and C2 of the filter at the corner, from its admittance at VCTRL (PRE off)."""
    lines = []
    for k, f in enumerate(FILTER_F):
        lines += [f"ac lin 1 {f:g} {f:g}", f"let y{k}_re = real(-i(vc))", f"let y{k}_im = imag(-i(vc))",
                  f"print y{k}_re y{k}_im"]
    values = spicerun.run("loop_lf", template("loop_lf.spice", VCTRL=f"{vctrl:.5f}", AC="\n".join(lines)))
    return filter_fit(FILTER_F, [complex(values[f"y{k}_re"], values[f"y{k}_im"]) for k in range(len(FILTER_F))])


def filter_fit(freqs, admittances):
    """R1, C1, C2 of Y = jwC2 + jwC1/(1 + jw R1 C1) by least squares: for each time constant R1 C1,
    Y/jw is linear in C2 and C1; the time constant is the one that leaves the least residue."""
    f = np.asarray(freqs, float)
    y = np.asarray(admittances, complex)
    if len(f) < 2 or len(f) != len(y) or not np.all(np.isfinite(f)) or not np.all(np.isfinite(y)) or np.any(f <= 0):
        raise Fault("filter_fit: two or more finite admittances at positive frequencies needed")
    w = 2 * np.pi * f
    x = y / (1j * w)

    def solve(tau):
        h = 1 / (1 + 1j * w * tau)
        a = np.vstack([np.concatenate([np.ones(len(w)), np.zeros(len(w))]), np.concatenate([h.real, h.imag])]).T
        b = np.concatenate([x.real, x.imag])
        coef, *_ = np.linalg.lstsq(a, b, rcond=None)
        return coef, float(np.sum((a @ coef - b) ** 2))
    grid = np.geomspace(0.01 / w.max(), 100 / w.min(), 400)
    k = int(np.argmin([solve(tau)[1] for tau in grid]))
    lo, hi = math.log(grid[max(k - 1, 0)]), math.log(grid[min(k + 1, len(grid) - 1)])
    for _ in range(100):
        m1, m2 = lo + (hi - lo) * 0.382, lo + (hi - lo) * 0.618
        lo, hi = (lo, m2) if solve(math.exp(m1))[1] < solve(math.exp(m2))[1] else (m1, hi)
    tau = math.exp((lo + hi) / 2)
    (c2, c1), _ = solve(tau)
    if not (c1 > 0 and c2 > 0):
        raise Fault(f"filter_fit: C1 {c1:.4g}, C2 {c2:.4g} F not both positive")
    return tau / c1, float(c1), float(c2)
