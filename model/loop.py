"""The loop: its linear gain, bandwidth and margin, and a cycle-by-cycle nonlinear simulation.

Linear model (phase of the output over phase of the reference, Kvco in Hz/V):

    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    L(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / (N s) = Icp Z(s) Kvco / (N s)
    H(s) = N L / (1 + L)          the output's response to the reference's phase

The bandwidth is the frequency where |H| / N falls through 1/sqrt(2) above its peak; the margin is
180 deg + arg L at |L| = 1. The linear model is continuous-time: it leaves out the pump's sampling,
which adds a few degrees of lag near f_ref / 10 and no more.

The simulation follows every edge: the tri-state PFD with its reset after t_on, the pump (UP and DN
currents with their mismatch, the leakage, and the pump's zero as an offset in time of the FB edge
that the pump sees), the filter's exact state over each interval of constant current, the ring as
f(V) = f0 + Kvco (V - v0), the divider's count, and the feedback edge delayed by the divider and by
the DTC's measured delay at code D. It is noise-free. `run` is that loop as a generator whose driver
supplies each cycle's count and D, so the same loop closes around the Python logic or the RTL;
`simulate` drives it with the first-order modulator and the LMS of model.lms.
"""

import math

import numpy as np
from scipy.optimize import brentq

from model import lms as lmsmod


def impedance(f, r1, c1, c2):
    """Z of R1 in series with C1, C2 across (ohm), at frequencies f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    ct = c1 + c2
    return (1 + s * r1 * c1) / (s * ct * (1 + s * r1 * c1 * c2 / ct))


def open_loop(f, icp, kvco, n, r1, c1, c2):
    """L(j 2 pi f) = Icp Z Kvco / (N s)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * impedance(f, r1, c1, c2) * kvco / (n * s)


def closed_loop(f, icp, kvco, n, r1, c1, c2):
    """H / N = L / (1 + L): the input-side transfer, 1 at low frequency."""
    g = open_loop(f, icp, kvco, n, r1, c1, c2)
    return g / (1 + g)


def crossover(icp, kvco, n, r1, c1, c2):
    """Frequency (Hz) where |L| = 1; |L| falls monotonically, so the root is unique."""
    def excess(logf):
        return math.log(abs(open_loop(math.exp(logf), icp, kvco, n, r1, c1, c2)))
    return math.exp(brentq(excess, math.log(1.0), math.log(1e12), xtol=1e-12))


def phase_margin(icp, kvco, n, r1, c1, c2):
    """180 deg + arg L at the crossover (deg)."""
    fc = crossover(icp, kvco, n, r1, c1, c2)
    return 180.0 + math.degrees(np.angle(open_loop(fc, icp, kvco, n, r1, c1, c2)))


def bandwidth(icp, kvco, n, r1, c1, c2):
    """Closed-loop -3 dB frequency (Hz): where |H/N| falls through 1/sqrt(2) above its peak."""
    fc = crossover(icp, kvco, n, r1, c1, c2)
    grid = np.geomspace(fc / 100, fc * 100, 2001)
    mag = np.abs(closed_loop(grid, icp, kvco, n, r1, c1, c2))
    above = np.nonzero(mag >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise ValueError("the closed loop has no -3 dB point in fc/100..100 fc")
    lo, hi = grid[above[-1]], grid[above[-1] + 1]

    def excess(logf):
        return abs(closed_loop(math.exp(logf), icp, kvco, n, r1, c1, c2)) - 1 / math.sqrt(2)
    return math.exp(brentq(excess, math.log(lo), math.log(hi), xtol=1e-12))


def point(f_ref, n_int, frac, g, r1, c1, c2, icp, kvco, f0, v0, dtc_codes, dtc_delay,
          mismatch=0.0, leak=0.0, t_on=0.0, zero=0.0, early_offset=0.0, div_delay=0.0):
    """The operating point that `simulate` runs, from plain measured numbers.

    frac is the 24-bit fractional word, g the 12-bit DTC gain (eighths of a code); icp the pump's
    current at its code, mismatch (I_UP - I_DN) / Icp; f0 the ring's frequency at v0 in its band and
    kvco its slope (Hz/V); dtc_codes and dtc_delay the DTC's measured table (linear between codes,
    held beyond the ends); zero and early_offset as the contract defines them.
    """
    # the pump's zero as a time offset of the FB edge it sees: the equilibrium of the pulses with
    # mismatch m alone lies at -m t_on / (1 - |m|/2); the offset supplies the rest of the zero
    z_x = zero + mismatch * t_on / (1.0 - abs(mismatch) / 2.0)
    codes = np.arange(512)
    table = np.interp(codes, np.asarray(dtc_codes, float), np.asarray(dtc_delay, float))
    return {
        "f_ref": float(f_ref), "n_int": int(n_int), "frac": int(frac), "g": int(g),
        "r1": float(r1), "c1": float(c1), "c2": float(c2),
        "icp": float(icp), "icp_up": icp * (1 + mismatch / 2), "icp_dn": icp * (1 - mismatch / 2),
        "leak": float(leak), "t_on": float(t_on), "zero": float(zero), "z_x": z_x,
        "early_offset": float(early_offset), "kvco": float(kvco), "f0": float(f0), "v0": float(v0),
        "div_delay": float(div_delay), "dtc": table.tolist(),
    }


def n_ratio(op):
    return op["n_int"] + op["frac"] / float(1 << 24)


def vctrl_for(op, f_out):
    """VCTRL (V) at which the ring runs at f_out."""
    return op["v0"] + (f_out - op["f0"]) / op["kvco"]


def run(op, n_cycles, start, ref_phase=None):
    """The loop's edges as a generator that a driver steps; noise-free.

    The loop holds the analog part (PFD, pump, filter, ring, divider's delay, DTC's table); the driver
    holds the logic (the modulator's ratio and D, the LMS, EARLY's decision). Each event and its reply:

        ("start", t)                {"len": ring cycles of cycle 0, "d_prev": D of FB edge -1}
        ("rise", k, t)              {"d": D of FB edge k, "len": ring cycles of cycle k + 1,
                                     optional "ring": (f0, kvco, v0) from this edge of the ring on}
        ("ref", k, t, vctrl)        None (VCTRL at REF edge k)
        ("pair", k, t, err, slip)   None, or {"stop": True} to end the run after pair k

    Times are from REF edge -1: at "start" FB edge -1 (start["phase_error"]), at "rise" DIVOUT's rise
    k (the ring's edge plus the divider's delay), at "pair" the later of REF k and FB k. Cycle k ends
    at the ring's edge k; err = FB(k) - REF(k); slip: one input of the PFD had two edges with none of
    the other since the previous pair. A ring change keeps the filter's state and the ring's phase.

    op, start and ref_phase as in `simulate`. Returns (as StopIteration.value) a dict of per-cycle
    arrays: error, vctrl (at REF), p (len - 16 of the cycle that ended at edge k), d, slip, t_ref,
    cycles (the ring's cycles since the start at each REF edge), and n (the cycles run).
    """
    f_ref = op["f_ref"]
    T = 1.0 / f_ref
    r1, c1, c2 = op["r1"], op["c1"], op["c2"]
    ct = c1 + c2
    tau2 = r1 * c1 * c2 / ct
    k_v = op["kvco"]
    a_f = op["f0"] - k_v * op["v0"]
    i_up, i_dn, leak, t_on = op["icp_up"], op["icp_dn"], op["leak"], op["t_on"]
    dtc = op["dtc"]
    div_delay, z_x = op["div_delay"], op["z_x"]
    if ref_phase is None:
        ref_phase = np.zeros(n_cycles)
    ref_phase = np.asarray(ref_phase, dtype=float)
    if len(ref_phase) < n_cycles:
        raise ValueError("ref_phase needs one value a cycle")

    v2 = float(start["vctrl"])
    v1 = float(start["vc1"])
    q = c1 * v1 + c2 * v2
    dd = v2 - v1
    t_start = float(start["phase_error"])
    reply = yield ("start", t_start)
    t = t_start - div_delay - dtc[reply["d_prev"]]
    length = target = reply["len"]
    phi = 0.0

    def advance(q, dd, i, tau, tau2=tau2, c1=c1, c2=c2, ct=ct, expm1=math.expm1):
        em = -expm1(-tau / tau2)
        k = i * tau2 / c2
        ind = dd * tau2 * em + k * (tau - tau2 * em)
        intv = (q * tau + 0.5 * i * tau * tau + c1 * ind) / ct
        return q + i * tau, dd * (1 - em) + k * em, intv

    def crossing(q, dd, i, target, tau):
        """Time after now at which the ring has run `target` more cycles under current i."""
        for _ in range(30):
            q1, d1, intv = advance(q, dd, i, tau)
            f1 = a_f + k_v * (q1 + c1 * d1) / ct
            step = (a_f * tau + k_v * intv - target) / f1
            tau -= step
            if abs(step) * f1 < 1e-10:
                return tau
        raise RuntimeError("the ring's crossing did not converge")

    out = {key: np.zeros(n_cycles) for key in ["error", "vctrl", "p", "d", "slip", "t_ref", "cycles"]}
    up = dn = False
    t_reset = math.inf
    k_ref = k_fb = 0
    t_ref_next = T + ref_phase[0]
    t_fb = math.inf
    pending = []
    slipped = False
    stopped = False
    ref_t = {}
    fb_t = {}
    n_done = n_cycles
    inf = math.inf

    while True:
        i = (i_up if up else 0.0) - (i_dn if dn else 0.0) + leak
        t_next = min(t_ref_next, t_fb, t_reset)
        if t_fb == inf and k_fb < n_cycles:
            if t_next == inf:
                f_now = a_f + k_v * (q + c1 * dd) / ct
                cross = crossing(q, dd, i, target - phi, (target - phi) / f_now)
            else:
                q1, d1, intv = advance(q, dd, i, t_next - t)
                phi1 = phi + a_f * (t_next - t) + k_v * intv
                if phi1 < target:
                    cross = None
                else:
                    guess = (t_next - t) * (target - phi) / (phi1 - phi)
                    cross = crossing(q, dd, i, target - phi, guess)
            if cross is not None:
                q, dd, _ = advance(q, dd, i, cross)
                t += cross
                phi = target
                div_rise = t + div_delay
                reply = yield ("rise", k_fb, div_rise)
                d = reply["d"]
                fb_real = div_rise + dtc[d]
                t_fb = max(fb_real - z_x, t)
                out["p"][k_fb] = length - 16
                out["d"][k_fb] = d
                fb_t[k_fb] = fb_real
                if "ring" in reply:
                    f0, k_v, v0 = (float(x) for x in reply["ring"])
                    a_f = f0 - k_v * v0
                length = reply["len"]
                target = phi + length
                continue
            q, dd, phi = q1, d1, phi1
        elif t_next == inf:
            break
        else:
            q, dd, intv = advance(q, dd, i, t_next - t)
            phi += a_f * (t_next - t) + k_v * intv
        t = t_next
        if t_next == t_reset:
            up = dn = False
            t_reset = inf
        elif t_next == t_ref_next:
            k = k_ref
            if up and not dn:
                slipped = True
            up = True
            ref_t[k] = t
            out["t_ref"][k] = t
            out["vctrl"][k] = (q + c1 * dd) / ct
            out["cycles"][k] = phi
            k_ref += 1
            t_ref_next = (k_ref + 1) * T + ref_phase[k_ref] if k_ref < n_cycles else inf
            pending.append(k)
            yield ("ref", k, t, out["vctrl"][k])
        else:
            if dn and not up:
                slipped = True
            dn = True
            t_fb = inf
            k_fb += 1
        if up and dn and t_reset == inf:
            t_reset = t + t_on
        # a pair is complete once REF k and FB k have both arrived
        while pending and pending[0] in fb_t:
            k = pending.pop(0)
            err = fb_t[k] - ref_t[k]
            out["error"][k] = err
            out["slip"][k] = slipped
            reply = yield ("pair", k, max(fb_t[k], ref_t[k]), err, slipped)
            slipped = False
            del fb_t[k], ref_t[k]
            if reply is not None and reply.get("stop"):
                n_done = k + 1
                stopped = True
                break
        if stopped:
            break
        if k_ref >= n_cycles and k_fb >= n_cycles and not up and not dn and not pending:
            break
    for key in out:
        out[key] = out[key][:n_done]
    out["n"] = n_done
    return out


def simulate(op, n_cycles, start, ref_phase=None, lms=None, stop=None):
    """Run the loop for n_cycles reference cycles from a given state, with the first-order modulator
    and the LMS of model.lms as its logic; noise-free.

    op: from `point`. start: {"vctrl": V, "vc1": V, "phase_error": s, "acc": int}: VCTRL and C1's
    voltage, FB - REF of the cycle before the first (its pump pulse over), and the modulator's 24-bit
    accumulator after the addition that chose that cycle's ratio. The state is taken at that cycle's
    DIVOUT edge; the first REF edge counted is one period after that cycle's REF edge.
    ref_phase: None, or n_cycles REF phase offsets (s, positive = later). lms: None for a fixed
    G = op["g"], or a model.lms.Lms (updated in place, one fall a pair). stop: None, or a function
    (k, error) that returns True to end the run after cycle k.

    Returns `run`'s arrays and two more: g (the gain that set d) and early (0/1).
    """
    gain = lms if lms is not None else lmsmod.Lms(op["g"], enabled=False, servo_step=0.0)
    threshold = op["zero"] + op["early_offset"]
    n_int, frac = op["n_int"], op["frac"]
    mask = (1 << 24) - 1
    acc = int(start["acc"]) & mask
    d_prev, _ = gain.code(acc)
    g_out, early_out = np.zeros(n_cycles), np.zeros(n_cycles)
    residue = {}

    def modulator(acc):
        s = acc + frac
        carry, acc = s >> 24, s & mask
        d, r_code = gain.code(acc)
        return acc, n_int + carry, d, r_code, gain.g

    acc, length, d, r_code, g = modulator(acc)
    gen = run(op, n_cycles, start, ref_phase)
    event = next(gen)
    reply = {"len": length, "d_prev": d_prev}
    try:
        while True:
            event = gen.send(reply)
            reply = None
            if event[0] == "rise":
                k = event[1]
                g_out[k] = g
                residue[k] = r_code
                reply = {"d": d}
                acc, reply["len"], d, r_code, g = modulator(acc)
            elif event[0] == "pair":
                _, k, _, err, slipped = event
                early = gain.early(err, threshold)
                early_out[k] = early
                gain.fall(early, residue.pop(k), slipped)
                if stop is not None and stop(k, err):
                    reply = {"stop": True}
    except StopIteration as end:
        out = end.value
    out["g"] = g_out[:out["n"]]
    out["early"] = early_out[:out["n"]]
    return out
