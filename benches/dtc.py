"""DTC bench: the delay from IN rising to OUT rising at every code, and the code memory.

IN has the loop's DIVOUT timing at 1.0 GHz (high 8 ns, low 8 ns, the shortest precharge) and D
changes 1 ns after IN falls, as the logic does. The sweep steps the code 0..511, one a cycle; the
memory chain holds each of 0, 511, 0, 256, 255, 511, 127, 384, 0 for three cycles, with D driven
through logic cells, and compares each step's first edge with the hold's last.
Figures: range_ns, lsb_ps, inl_ps (against the end-point line, all codes), dnl_ps, memory_ps and
power_mw (at 50 MHz, over the cycles in which D steps). The log has the per-code table, the INL's
first harmonics and each step of the chain. Outside signoff: python3 benches/dtc.py [--corner CORNER].
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import waves  # noqa: E402

BITS = 9
CODES = 2 ** BITS
THIGH = 8e-9          # DIVOUT high 8 + P VCO periods: 8 ns at 1.0 GHz, P = 0
TLOW = 8e-9           # DIVOUT low 8 VCO periods: the shortest precharge, at 1.0 GHz
TCHG = 1e-9           # D changes this long after IN falls
TEDGE = 100e-12       # edges of the ideal code sources (a logic cell's stage follows)
T0 = 1e-9             # first rise of the IN source
WARMUP = 2            # edges at the first code before anything is measured
HOLD = 3              # edges a code of the memory chain is held
# steps with every line switching, every MSB bank, and half the range each way
CHAIN = [0, 511, 0, 256, 255, 511, 127, 384, 0]
RELTOL = {"sweep": "1e-4", "memory": "3e-5"}
TMAX = {"sweep": 1e-9, "memory": 0.5e-9}


def edge_times(n, t0=T0, period=THIGH + TLOW):
    """Start of each rise of the IN source."""
    return t0 + period * np.arange(n)


LOGIC_STAGE = """.subckt dtc_logic_out VDD VSS A Y
XP1 AB A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 AB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP2 Y AB VDD VDD sky130_fd_pr__pfet_01v8 W=@WP@ L=0.15 ad=@AP@ as=@AP@ pd=@PP@ ps=@PP@
XN2 Y AB VSS VSS sky130_fd_pr__nfet_01v8 W=@WN@ L=0.15 ad=@AN@ as=@AN@ pd=@PN@ ps=@PN@
.ends dtc_logic_out"""


def logic_stage(name, wn, wp):
    """Two inverters ending in an output stage of wn/wp um: a logic cell's drive."""
    sizes = {"WN": wn, "WP": wp, "AN": round(wn * 0.29, 4), "AP": round(wp * 0.29, 4),
             "PN": round(2 * (wn + 0.29), 4), "PP": round(2 * (wp + 0.29), 4)}
    return spicerun.fill(LOGIC_STAGE.replace("dtc_logic_out", name), **{k: f"{v:g}" for k, v in sizes.items()})


def in_source(vdd, t0=T0, thigh=THIGH, tlow=TLOW):
    """IN: an ideal pulse through the divider's DIVOUT stage (0.84/1.68 um)."""
    return (f"VSRC ins 0 pulse(0 {vdd} {t0:.6e} 50p 50p {thigh - 50e-12:.6e} {thigh + tlow:.6e})\n"
            + logic_stage("dtc_divout", 0.84, 1.68) + "\nXIN vdd vss ins in dtc_divout\nCWIN in 0 5f")


def code_sources(codes, vdd, t0=T0, thigh=THIGH, tlow=TLOW, tchg=TCHG, edge=TEDGE, logic=True):
    """PWL sources for D0..D8 (through a logic cell's output stage when logic): codes[n] holds at
    IN's rise n and changes tchg after IN's fall n - 1."""
    codes = [int(c) for c in codes]
    if not codes or min(codes) < 0 or max(codes) >= CODES:
        raise ValueError("codes must be 0..511")
    period = thigh + tlow
    lines = [logic_stage("dtc_bit", 0.65, 1.0)] if logic else []
    for bit in range(BITS):
        level = (codes[0] >> bit) & 1
        points = [(0.0, level)]
        for n in range(1, len(codes)):
            new = (codes[n] >> bit) & 1
            if new != level:
                at = t0 + (n - 1) * period + thigh + tchg
                points += [(at, level), (at + edge, new)]
                level = new
        text = " ".join(f"{t:.6e} {v * vdd:.4g}" for t, v in points)
        if logic:
            lines.append(f"VD{bit} ds{bit} 0 PWL({text})")
            lines.append(f"XDB{bit} vdd vss ds{bit} d{bit} dtc_bit")
        else:
            lines.append(f"VD{bit} d{bit} 0 PWL({text})")
    return "\n".join(lines)


def deck(codes, vdd, data, reltol="1e-4", tmax=1e-9, thigh=THIGH, tlow=TLOW, tchg=TCHG, logic=True):
    """The bench deck's body for one code a cycle (benches/dtc.spice); waveforms go to data.
    IN comes through the divider's output stage; D through logic cells' stages when logic, else
    from ideal sources (100 ps edges)."""
    period = thigh + tlow
    stop = T0 + len(codes) * period
    values = {"RELTOL": reltol, "THIGH": f"{thigh * 1e9:g}", "TLOW": f"{tlow * 1e9:g}",
              "TCHG": f"{tchg * 1e9:g}", "INSOURCE": in_source(vdd, T0, thigh, tlow),
              "DSOURCES": code_sources(codes, vdd, T0, thigh, tlow, tchg, TEDGE, logic),
              "TSTEP": "100p", "TSTOP": f"{stop:.6e}", "TMAX": f"{tmax:.6e}", "DATA": str(data)}
    return spicerun.template(Path(__file__).with_name("dtc.spice"), **values)


def pair_delays(tin, tout, count, period):
    """Delay from each of count IN edges to the first OUT edge after it, within one period."""
    tin, tout = np.asarray(tin, float), np.asarray(tout, float)
    if len(tin) != count:
        raise ValueError(f"IN gave {len(tin)} rising edges, expected {count}")
    if len(tout) != count:
        raise ValueError(f"OUT gave {len(tout)} rising edges, expected {count}")
    delay = np.empty(count)
    for n, te in enumerate(tin):
        after = tout[(tout > te) & (tout < te + period)]
        if len(after) != 1:
            raise ValueError(f"IN edge {n} has {len(after)} OUT edges within a period")
        delay[n] = after[0] - te
    return delay


def endpoint_inl(delay):
    """(lsb, inl) of a delay table indexed by code, against the line through its end points."""
    d = np.asarray(delay, float)
    if d.ndim != 1 or len(d) < 3 or not np.all(np.isfinite(d)):
        raise ValueError("endpoint_inl needs three finite delays or more")
    lsb = (d[-1] - d[0]) / (len(d) - 1)
    return lsb, d - (d[0] + lsb * np.arange(len(d)))


def harmonics(inl, count=5):
    """Amplitudes of the INL's first harmonics over the code range."""
    inl = np.asarray(inl, float)
    if len(inl) < 2 * count + 1:
        raise ValueError("too few codes for the harmonics asked")
    return np.abs(np.fft.rfft(inl) / len(inl) * 2)[1:count + 1]


def memory(codes, delay, hold=HOLD):
    """Steps of a chain of held codes: [(before, code, first - last)] for each hold after the first,
    the delay of the hold's first edge minus that of its last (held) edge."""
    codes, delay = [int(c) for c in codes], np.asarray(delay, float)
    if len(codes) != len(delay) or not np.all(np.isfinite(delay)):
        raise ValueError("memory needs one finite delay for each code")
    starts = [0] + [n for n in range(1, len(codes)) if codes[n] != codes[n - 1]]
    ends = starts[1:] + [len(codes)]
    if any(b - a < hold for a, b in zip(starts, ends)):
        raise ValueError(f"every code of the chain must be held {hold} edges")
    if len(starts) < 2:
        raise ValueError("the chain has no step")
    return [(codes[a - 1], codes[a], delay[a] - delay[b - 1]) for a, b in zip(starts[1:], ends[1:])]


def worst(steps):
    """The largest magnitude of the differences that memory() found."""
    return abs(waves.worst([s[2] for s in steps]))


def stepping_cycles(codes):
    """Cycles in which D changes: a step's change falls in the cycle before its first edge."""
    found = [n - 1 for n in range(1, len(codes)) if codes[n] != codes[n - 1]]
    if not found:
        raise ValueError("the codes never change")
    return found


def chain_codes(chain=CHAIN, hold=HOLD, warmup=WARMUP):
    return [chain[0]] * warmup + [c for c in chain for _ in range(hold)]


def simulate(name, codes, vdd, reltol="1e-4", tmax=1e-9, logic=True):
    """Run one deck of codes; returns (delay of each edge in s, energy of each cycle in J)."""
    folder = spicerun.workdir()
    data = folder / f"{name}_wave.txt"
    try:
        spicerun.run(name, deck(codes, vdd, data, reltol, tmax, logic=logic))
        raw = np.loadtxt(data)
    except (OSError, ValueError) as err:
        raise spicerun.SpiceError(f"{name}: no readable waveform ({err})")
    finally:
        if data.exists():
            data.unlink()       # waveforms are never kept
    try:
        return read_wave(raw, vdd, len(codes))
    except ValueError as err:
        raise spicerun.SpiceError(f"{name}: {err}")


def read_wave(raw, vdd, count, t0=T0, period=THIGH + TLOW):
    """(delay of each IN edge in s, supply energy of each cycle in J) from the deck's wrdata
    columns: t, v(in), t, v(out), t, i(vdut)."""
    raw = np.asarray(raw, float)
    if raw.ndim != 2 or raw.shape[1] != 6:
        raise ValueError("the waveform needs the six columns t v(in) t v(out) t i(vdut)")
    t, vin, vout, idd = raw[:, 0], raw[:, 1], raw[:, 3], raw[:, 5]
    delay = pair_delays(waves.rises(t, vin, vdd / 2), waves.rises(t, vout, vdd / 2), count, period)
    spicerun.reached(t, t0 + count * period, "the DTC's waveform")
    bounds = edge_times(count + 1, t0, period)
    return delay, -vdd * np.array([waves.charge(t, idd, a, b) for a, b in zip(bounds[:-1], bounds[1:])])


def measure_delays(codes, name="dtc_codes", vdd=None):
    """Delay (s) of each code at the run's corner, one code a cycle after two warm-up edges.
    D comes from ideal sources here (faster to simulate); the memory chain drives it
    through logic cells and shows that the code before does not matter."""
    vdd = vdd or spicerun.vdd()
    codes = [int(c) for c in codes]
    delay, _ = simulate(name, [codes[0]] * WARMUP + codes, vdd, RELTOL["sweep"], TMAX["sweep"], logic=False)
    return delay[WARMUP:]


def delay_figures(d):
    """range_ns, lsb_ps, inl_ps and dnl_ps of a delay table in ps indexed by code (the INL and DNL
    against the end-point line, as magnitudes)."""
    lsb, inl = endpoint_inl(d)
    dnl = np.diff(np.asarray(d, float)) - lsb
    return {"range_ns": (d[-1] - d[0]) * 1e-3, "lsb_ps": lsb, "inl_ps": float(np.max(np.abs(inl))),
            "dnl_ps": float(np.max(np.abs(dnl)))}


def power_mw(energy, cycles, f_ref=50e6):
    """Mean supply power in mW at f_ref over the given cycles of a table of energy per cycle (J)."""
    energy = np.asarray(energy, float)
    if not len(cycles) or min(cycles) < 0 or max(cycles) >= len(energy):
        raise ValueError("power_mw: no cycles, or a cycle outside the run")
    return float(np.mean(waves.values(energy[list(cycles)], "power_mw"))) * f_ref * 1e3


def main():
    args = spicerun.corner_option("DTC bench at one corner").parse_args()
    spicerun.lower_priority()      # the whole-loop runs keep their cores (benches/spicerun.py)
    spicerun.use_corner(args.corner, lambda name: spicerun.ROOT / "build" / f"dtc_{name}")
    vdd = spicerun.vdd()
    spicerun.say(f"dtc: corner {spicerun.corner()}, vdd {vdd} V, IN high {THIGH * 1e9:g} ns, "
                 f"low {TLOW * 1e9:g} ns, D changes {TCHG * 1e9:g} ns after IN falls")
    chain = chain_codes()
    md, energy = simulate("dtc_memory", chain, vdd, RELTOL["memory"], TMAX["memory"])
    steps = memory(chain[WARMUP:], md[WARMUP:] * 1e12)
    spicerun.say("memory: step  delay after the step minus held (ps)")
    for before, code, diff in steps:
        spicerun.say(f"  {before:3d} -> {code:3d}  {diff:+8.3f}")
    d = measure_delays(range(CODES), "dtc_sweep", vdd) * 1e12
    lsb, inl = endpoint_inl(d)
    figures = delay_figures(d)
    spicerun.say("code  delay_ps   inl_ps")
    for k in range(CODES):
        spicerun.say(f"{k:4d} {d[k]:9.2f} {inl[k]:8.3f}")
    spicerun.say("INL harmonics over the code range (ps, amplitude): "
                 + "  ".join(f"h{h + 1}={a:.3f}" for h, a in enumerate(harmonics(inl))))
    for top in (127, 255, 383):
        _, sub = endpoint_inl(d[:top + 1])
        spicerun.say(f"INL over codes 0..{top} (own end points): {np.max(np.abs(sub)):.3f} ps")
    spicerun.say(f"delay at code 0 = {d[0]:.1f} ps, at code 511 = {d[-1]:.1f} ps")
    for key in ("range_ns", "lsb_ps", "inl_ps", "dnl_ps"):
        spicerun.figure(key, figures[key])
    spicerun.figure("memory_ps", worst(steps))
    stepping = stepping_cycles(chain)
    spicerun.say(f"power at 50 MHz: {power_mw(energy, range(WARMUP, len(energy))):.3f} mW over the chain, "
                 f"{power_mw(energy, stepping):.3f} mW in its stepping cycles")
    spicerun.figure("power_mw", power_mw(energy, stepping))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as err:
        spicerun.say(f"dtc bench failed: {err}")
        sys.exit(1)
