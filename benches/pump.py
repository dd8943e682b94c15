"""Pump bench: PFD, charge pump, loop filter and window comparator at one corner.

Prints (stdout, `name = value`):
  up_ua, dn_ua          pump currents at VCTRL = 0.9 V (charge of a 3 ns pulse minus a 1 ns one, over 2 ns)
  mismatch_pct          worst |Iup - Idn| / I over VCTRL = 0.5..1.3 V (UP and DN on together: no dummy disturbance)
  icp_span_pct          spread of (Iup + Idn)/2 over the same range, of its value at 0.9 V
  leak_na               worst |I(VCTRL)| with both switches off over 0.5..1.3 V, at the corner's temperature
  lf_leak_na            the loop filter's PRE gates off, worst over the same range
  pump_offset_ps        static phase offset of the pump's zero (net charge per cycle = 0), FB minus REF
  pfd_reset_ps          shortest of the UP and DN port pulses at the pump's zero (50 % of VDD)
  up_on_ps, dn_on_ps    main-switch gate pulses at the pump's zero (UPB low, DN high)
  pfd_gain_ua           slope of net charge per cycle against phase near zero (the pump current the loop sees)
  early_offset_ps       phase at which EARLY flips, relative to the pump's zero
  lockwin_ps            OR(UP, DN) pulse width at which LOCKWIN flips (mean of the two signs)
  lockwin_phase_ps      the phase error at that flip (mean of the two signs)
  vwin_hi_v, vwin_lo_v  window comparator thresholds (VHI rises, VLO falls; slow DC sweep)
  vwin_uw               window comparator power with EN = 1
  lf_r1_kohm            R1 from the real part of VCTRL's admittance at 10 MHz
  lf_pre_us_20k, lf_pre_us_50k  PRE: C1 (nc1) from 0 V to within 10 mV of VREF = 0.9 V, VREF's source 20 / 50 kOhm

Runs inside signoff (SIGNOFF_HEADER/NETLIST/DIR set) or alone: `python3 benches/pump.py [corner [folder]]`.
Exits non-zero when a simulation fails or a check cannot be made.
"""

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicerun as sr  # noqa: E402

T_REF = 20e-9
EDGE = 30e-12


def template(name, **values):
    text = (HERE / f"{name}.spice").read_text()
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    if "{{" in text:
        raise sr.SpiceError(f"{name}: unfilled placeholder")
    return text


def pwl(points):
    return " ".join(f"{t * 1e9:.5f}n {v:.4g}" for t, v in points)


def pulses(edges, vdd, invert=False):
    """PWL of high pulses (start, width); invert gives the complement with the same edge times."""
    lo, hi = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, lo)]
    for start, width in edges:
        points += [(start, lo), (start + EDGE, hi), (start + width, hi), (start + width + EDGE, lo)]
    return pwl(points)


def values(folder, name):
    """`name = number` lines of a deck's log, read line by line (spicerun's pattern can skip every
    second line of a block of them)."""
    out = {}
    for line in (folder / f"{name}.log").read_text(errors="replace").split("\n"):
        m = sr.VALUE.fullmatch(line.strip())
        if m:
            out[m[1].lower()] = float(m[2])
    return out


def load(folder, name, columns):
    data = np.loadtxt(folder / name)
    if data.ndim != 2 or data.shape[0] < 2:
        raise sr.SpiceError(f"{name}: no data")
    t = data[:, 0]
    return t, [data[:, 2 * k + 1] for k in range(columns)]


def integral(t, y, a, b):
    m = (t >= a) & (t <= b)
    tm, ym = t[m], y[m]
    return float(np.sum(0.5 * (ym[1:] + ym[:-1]) * np.diff(tm)))


def crossings(t, y, level, rising):
    s = y - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def width(t, y, level, a, b, high=True):
    """Width of the first high (or low) pulse of y inside [a, b]."""
    m = (t >= a) & (t <= b)
    up = crossings(t[m], y[m], level, rising=high)
    down = crossings(t[m], y[m], level, rising=not high)
    if not len(up):
        return 0.0
    down = down[down > up[0]]
    if not len(down):
        raise sr.SpiceError("pulse without an end inside its window")
    return down[0] - up[0]


# ---------------------------------------------------------------- charge pump alone
CP_EVENTS = [("both", 1e-9), ("both", 3e-9), ("up", 1e-9), ("up", 3e-9), ("dn", 1e-9), ("dn", 3e-9)]
CP_T0, CP_DT = 100e-9, 40e-9
VCTRLS = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]


def cp_jobs(vdd):
    ups = [(CP_T0 + k * CP_DT, w) for k, (kind, w) in enumerate(CP_EVENTS) if kind in ("both", "up")]
    dns = [(CP_T0 + k * CP_DT, w) for k, (kind, w) in enumerate(CP_EVENTS) if kind in ("both", "dn")]
    tstop = CP_T0 + len(CP_EVENTS) * CP_DT
    jobs = []
    for vc in VCTRLS:
        name = f"pump_cp_{int(round(vc * 1000))}"
        body = template("pump_cp", VC=vc, UP=pulses(ups, vdd), UPB=pulses(ups, vdd, True), DN=pulses(dns, vdd),
                        DNB=pulses(dns, vdd, True), TSTOP=f"{tstop:.4e}", OUT=f"{name}.txt")
        jobs.append((name, body, ()))
    return jobs


def cp_results(folder):
    rows = []
    for vc in VCTRLS:
        t, (i,) = load(folder, f"pump_cp_{int(round(vc * 1000))}.txt", 1)
        q = {}
        for k, (kind, w) in enumerate(CP_EVENTS):
            t0 = CP_T0 + k * CP_DT
            base = integral(t, i, t0 - 4e-9, t0 - 1e-9) / 3e-9  # leakage and any slow residue
            q[(kind, w)] = integral(t, i, t0 - 0.5e-9, t0 + w + 8e-9) - base * (w + 8.5e-9)
        up = (q[("up", 3e-9)] - q[("up", 1e-9)]) / 2e-9
        dn = -(q[("dn", 3e-9)] - q[("dn", 1e-9)]) / 2e-9
        net = (q[("both", 3e-9)] - q[("both", 1e-9)]) / 2e-9
        rows.append((vc, up, dn, net, q[("both", 1e-9)] - net * 1e-9))
    return rows


# ---------------------------------------------------------------- PFD with the pump
PFD_T0 = 20e-9
# no phase is exactly 0: a perfectly symmetric mutual-exclusion element has no solution to converge to
EARLY_PHASES = [50e-12] * 3 + [p * 1e-12 for p in range(-38, 39, 4)]
LOCK_PHASES = [50e-12] * 2 + [s * p * 1e-12 for s in (1, -1) for p in range(100, 451, 20)]


def pfd_job(name, phases, vdd, maxstep):
    edges = [(PFD_T0 + k * T_REF + ph, T_REF / 2) for k, ph in enumerate(phases)]
    refs = [(PFD_T0 + k * T_REF, T_REF / 2) for k in range(len(phases))]
    tstop = PFD_T0 + len(phases) * T_REF
    body = template("pump_pfd", REF=pulses(refs, vdd), FB=pulses(edges, vdd), TSTOP=f"{tstop:.4e}", OUT=f"{name}.txt")
    body = body.replace("tran 5p", f"tran {maxstep}")
    return (name, body.replace(" 0 10p", f" 0 {maxstep}"), ())


def pfd_cycles(folder, name, phases, vdd):
    t, (i, up, upb, dn, dnb, early, lockwin, wor, uqb, dqb) = load(folder, f"{name}.txt", 10)
    out = []
    for k, ph in enumerate(phases):
        t0 = PFD_T0 + k * T_REF
        a, b = t0 - 3e-9, t0 + 7e-9
        sample = np.argmin(abs(t - (t0 + 8e-9)))
        out.append(dict(phase=ph, q=integral(t, i, a, b), early=early[sample] > vdd / 2,
                        lockwin=lockwin[sample] > vdd / 2, w_or=width(t, wor, vdd / 2, a, b),
                        w_up=width(t, up, vdd / 2, a, b), w_dn=width(t, dn, vdd / 2, a, b),
                        on_up=width(t, upb, vdd / 2, a, b, high=False), on_dn=width(t, dn, vdd / 2, a, b)))
    return out


def flip(xs, flags, name):
    """The x where the flags change, from a sweep in which they should change once."""
    xs, flags = np.asarray(xs), np.asarray(flags)
    order = np.argsort(xs)
    xs, flags = xs[order], flags[order]
    changes = np.where(flags[1:] != flags[:-1])[0]
    if not len(changes):
        raise sr.SpiceError(f"{name} never flips over the sweep")
    if len(changes) > 1:
        sr.say(f"warning: {name} flips {len(changes)} times over the sweep")
    k = changes[0]
    return 0.5 * (xs[k] + xs[k + 1])


# ---------------------------------------------------------------- main
def main():
    sr.lower_priority()      # the whole-loop runs keep their cores (benches/spicerun.py)
    if "SIGNOFF_HEADER" not in os.environ:
        sr.local_corner(sys.argv[1] if len(sys.argv) > 1 else "tt", sys.argv[2] if len(sys.argv) > 2 else None)
    folder = sr.workdir()
    vdd = sr.vdd()
    workers = int(os.environ.get("KANTO_JOBS", "1"))
    sr.say(f"pump bench at {sr.corner()} (vdd {vdd} V), {workers} worker(s), in {folder}")

    jobs = cp_jobs(vdd)
    jobs.append(("pump_leak", template("pump_leak", OUT="pump_leak.txt"), ()))
    jobs.append(pfd_job("pump_pfd_early", EARLY_PHASES, vdd, "4p"))
    jobs.append(pfd_job("pump_pfd_lock", LOCK_PHASES, vdd, "10p"))
    jobs.append(("pump_vwin", template("pump_vwin", HALF=f"{vdd / 2:.4f}"), ()))
    jobs.append(("pump_r1", template("pump_r1"), ()))
    for rsrc in ("20k", "50k"):
        jobs.append((f"pump_lf_{rsrc}", template("pump_lf", RSRC=rsrc, TSTOP="20u", OUT=f"pump_lf_{rsrc}.txt"),
                     ()))
    sr.run_many(jobs, workers)

    # charge pump
    rows = cp_results(folder)
    sr.say("VCTRL   Iup uA   Idn uA   (Iup-Idn) uA   mismatch %   switching charge fC")
    for vc, up, dn, net, qsw in rows:
        sr.say(f"{vc:5.2f} {up * 1e6:8.3f} {dn * 1e6:8.3f} {net * 1e6:12.4f} {100 * net / ((up + dn) / 2):10.3f}"
               f" {qsw * 1e15:14.3f}")
    mid = [r for r in rows if abs(r[0] - 0.9) < 1e-6][0]
    sr.figure("up_ua", mid[1] * 1e6)
    sr.figure("dn_ua", mid[2] * 1e6)
    sr.figure("mismatch_pct", max(abs(100 * net / ((up + dn) / 2)) for _, up, dn, net, _ in rows))
    avg = np.array([(up + dn) / 2 for _, up, dn, _, _ in rows])
    sr.figure("icp_span_pct", 100 * (avg.max() - avg.min()) / ((mid[1] + mid[2]) / 2))

    leak = np.loadtxt(folder / "pump_leak.txt")
    if leak.ndim != 2 or leak.shape[0] != 9:
        raise sr.SpiceError("pump_leak: expected 9 points")
    sr.say("leakage (pA) over VCTRL 0.5..1.3 V: pump " + " ".join(f"{x * 1e12:.2f}" for x in leak[:, 1])
           + "; loop filter " + " ".join(f"{x * 1e12:.2f}" for x in leak[:, 3]))
    sr.figure("leak_na", np.abs(leak[:, 1]).max() * 1e9)
    sr.figure("lf_leak_na", np.abs(leak[:, 3]).max() * 1e9)

    # PFD: pump zero, reset pulse, EARLY
    cyc = pfd_cycles(folder, "pump_pfd_early", EARLY_PHASES, vdd)[3:]
    ph = np.array([c["phase"] for c in cyc])
    q = np.array([c["q"] for c in cyc])
    slope, icpt = np.polyfit(ph, q, 1)
    zero = -icpt / slope
    sr.say("phase ps  net charge fC  EARLY  LOCKWIN  UP ps  DN ps")
    for c in cyc:
        sr.say(f"{c['phase'] * 1e12:7.1f} {c['q'] * 1e15:12.3f} {int(c['early']):6d} {int(c['lockwin']):8d}"
               f" {c['w_up'] * 1e12:6.0f} {c['w_dn'] * 1e12:6.0f}")
    at0 = min(cyc, key=lambda c: abs(c["phase"] - zero))  # the cycle nearest the pump's zero
    sr.figure("pump_offset_ps", zero * 1e12)
    sr.figure("pfd_reset_ps", min(at0["w_up"], at0["w_dn"]) * 1e12)
    sr.figure("up_on_ps", at0["on_up"] * 1e12)
    sr.figure("dn_on_ps", at0["on_dn"] * 1e12)
    sr.figure("pfd_gain_ua", slope * 1e6)
    sr.figure("early_offset_ps", (flip(ph, [c["early"] for c in cyc], "EARLY") - zero) * 1e12)

    # LOCKWIN
    cyc = pfd_cycles(folder, "pump_pfd_lock", LOCK_PHASES, vdd)[2:]
    widths, phases = [], []
    for sign in (1, -1):
        side = [c for c in cyc if c["phase"] * sign > 0]
        mag = [abs(c["phase"]) for c in side]
        p = flip(mag, [c["lockwin"] for c in side], f"LOCKWIN ({'REF' if sign > 0 else 'FB'} first)")
        phases.append(p)
        widths.append(np.interp(p, mag, [c["w_or"] for c in side]))
        sr.say(f"LOCKWIN flips at |phase| {p * 1e12:.0f} ps ({'REF' if sign > 0 else 'FB'} first), "
               f"OR pulse {widths[-1] * 1e12:.0f} ps")
    sr.figure("lockwin_ps", np.mean(widths) * 1e12)
    sr.figure("lockwin_phase_ps", np.mean(phases) * 1e12)

    # window comparator
    v = values(folder, "pump_vwin")
    if v["vhi_off"] > 0.1 * vdd or v["vlo_off"] > 0.1 * vdd:
        raise sr.SpiceError("vwin: EN = 0 does not hold both outputs low")
    sr.say(f"vwin: EN = 0 supply current {v['iq_off'] * 1e9:.3f} nA")
    sr.figure("vwin_hi_v", v["thr_hi"])
    sr.figure("vwin_lo_v", v["thr_lo"])
    sr.figure("vwin_uw", v["iq"] * vdd * 1e6)

    # loop filter
    sr.figure("lf_r1_kohm", values(folder, "pump_r1")["r1_kohm"])
    for rsrc in ("20k", "50k"):
        t, (nc1, _) = load(folder, f"pump_lf_{rsrc}.txt", 2)
        off = np.where(np.abs(nc1 - 0.9) > 0.01)[0]
        if off[-1] == len(t) - 1:
            raise sr.SpiceError(f"lf: C1 not within 10 mV of VREF after {t[-1] * 1e6:.0f} us ({rsrc})")
        sr.figure(f"lf_pre_us_{rsrc}", (t[off[-1] + 1] - 10.1e-9) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (sr.SpiceError, OSError, ValueError, IndexError, KeyError) as err:
        print(f"pump bench failed: {err}", file=sys.stderr)
        sys.exit(1)
