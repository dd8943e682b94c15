"""The model's figures over a list of output frequencies, at REF duty 45, 50 and 55 %.

For each frequency and duty the logic's choices are made as the logic makes them: the band whose
VCTRL for the target lies nearest VREF, the pump code from KCAL's counts, G preset from the DTCG
register, the DTC's codes in half a REF period (G = DTCG * 16 / N). Then:

    bandwidth, margin   the linear loop at that band's Kvco and the code's Icp (model.loop)
    jitter              the random rss by source (model.noise), plus the deterministic residue of
                        the modulator after the DTC and the LMS: the rms of the settled output
                        phase in 10 kHz-25 MHz, added in power
    frac_spur           the largest tone of the settled output phase other than the reference's
                        harmonics (model.spectrum), after the LMS has run; near an integer ratio
                        with G learnt at N_INT + LEARN_FRAC over 4,096 updates, rescaled and held
    ref_spur            the pump's locked current waveform (UP and DN pulses with the mismatch,
                        the pump's zero as a charge at the pulses' end, the leakage) through Z and
                        the loop to VCTRL, as FM through Kvco at f_ref and its first harmonics
                        (the worst tone), plus the monitor's ripple:
                        an FM at f_ref / 2 when it alternates, else at f_ref (taken as a square
                        wave, whose fundamental bounds any shape of that peak-to-peak)
    lock_time           from preset codes (VCTRL and C1 at VREF) and each start phase of the
                        divider, the time at which |FB - REF| <= 100 ps has held for 64 cycles

The output phase is sampled once a reference cycle (at REF's edges): tones above f_ref / 2 fold,
and the reference's harmonics fall on DC. Each figure is the worst over frequencies and duties.
"""

import math
import time

import numpy as np

from model import kcal, lms as lmsmod, loop, noise, params as contract, spectrum

DUTIES = ["0.45", "0.50", "0.55"]
LOCK_WINDOW = 100e-12
LOCK_HOLD = 64
LOCK_CYCLES = 1500
START_PHASES = [j / 8 for j in (-7, -5, -3, -1, 0, 1, 3, 5, 7)]
SETTLE = 600
LEARN = 2500
LEARN_SPARE = 500
MIN_RECORD = 2048
MAX_RECORD = 16384
TONE_BINS = 12
V_RANGE = (0.5, 1.3)
HARMONICS = 5


class ModelError(RuntimeError):
    pass


def read_cases(path):
    """Output frequencies (Hz) from a file of one frequency in GHz a line; '#' starts a comment."""
    freqs = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                value = float(text)
            except ValueError:
                raise ModelError(f"{path}:{number}: not a frequency: {line.strip()!r}") from None
            if not (math.isfinite(value) and 0.5 < value < 2.0):
                raise ModelError(f"{path}:{number}: {value} GHz is outside 0.5-2 GHz")
            freqs.append(value * 1e9)
    if not freqs:
        raise ModelError(f"{path} lists no frequency")
    return freqs


def word(f_out, f_ref):
    """N_INT and FRAC (24 bits) for an output frequency, as the registers take it."""
    n = f_out / f_ref
    n_int = int(n)
    frac = int(round((n - n_int) * 2 ** 24))
    if frac == 2 ** 24:
        n_int, frac = n_int + 1, 0
    if not 16 <= n_int <= 20 or (n_int == 20 and frac):
        raise ModelError(f"{f_out / 1e9:.6f} GHz needs N = {n:.6f}, outside 16-20")
    return n_int, frac


def duty_shift(params, duty):
    return 0.0 if duty == "0.50" else float(params["ring"]["duty"][duty])


def operating_point(band, f_out, vref, dv, scale=1.0):
    """(VCTRL, Kvco there) at which a band gives f_out, on the parabola through its three measured
    levels VREF - dv, VREF and VREF + dv (scaled by the duty's shift): the loop's own slope, not the
    chord that KCAL counts. The root nearer VREF; a band that never reaches f_out raises."""
    f_l, f_0, f_h = (band[k] * scale for k in ("f_vrefl", "f_vref", "f_vrefh"))
    a = (f_h - f_l) / (2 * dv)
    b = (f_h + f_l - 2 * f_0) / (2 * dv * dv)
    c = f_0 - f_out
    if abs(b) * dv < 1e-9 * abs(a):
        u = -c / a
    else:
        disc = a * a - 4 * b * c
        if disc < 0:
            raise ModelError(f"band {band['code']} does not reach {f_out / 1e9:.5f} GHz on its parabola")
        roots = [(-a + sign * math.sqrt(disc)) / (2 * b) for sign in (1, -1)]
        u = min(roots, key=abs)
    slope = a + 2 * b * u
    if slope <= 0:
        raise ModelError(f"band {band['code']}: the ring slows with VCTRL at {vref + u:.3f} V")
    return vref + u, slope


def choose(params, f_out, duty="0.50"):
    """The logic's choices at one frequency and duty, and the loop's operating point."""
    f_ref = params["f_ref"]
    filt, pump, dtc = params["filter"], params["pump"], params["dtc"]
    vref = filt["vref"]
    dv = filt["vrefh"] - vref
    scale = 1 + duty_shift(params, duty)
    best = None
    for band in params["ring"]["bands"]:
        try:
            v, kvco = operating_point(band, f_out, vref, dv, scale)
        except ModelError:
            continue
        if best is None or abs(v - vref) < abs(best[1] - vref):
            best = (band, v, kvco)
    if best is None:
        raise ModelError(f"no band reaches {f_out / 1e9:.5f} GHz")
    band, v_target, kvco = best
    if not V_RANGE[0] <= v_target <= V_RANGE[1]:
        raise ModelError(f"no band reaches {f_out / 1e9:.5f} GHz at duty {duty} within "
                         f"{V_RANGE[0]}-{V_RANGE[1]} V (nearest: code {band['code']} at {v_target:.3f} V)")
    n_int, frac = word(f_out, f_ref)
    n = n_int + frac / 2 ** 24
    count_lo, count_hi, code = kcal.calibrate(band["f_vref"] * scale, band["f_vrefh"] * scale, n, f_ref)
    icp = pump["icp_per_code"] * (code + 1)
    dtcg = max(0, min(lmsmod.G_MAX, int(round(1 / (2 * f_ref * dtc["lsb"])))))
    g = lmsmod.preset(dtcg, lmsmod.n_word(n_int, frac))
    op = loop.point(f_ref, n_int, frac, g, filt["r1"], filt["c1"], filt["c2"], icp, kvco,
                    f_out, v_target, dtc["codes"], dtc["delay"],
                    mismatch=pump["mismatch"], leak=pump["leak"], t_on=pump["t_on"],
                    zero=pump["zero"], early_offset=pump["early_offset"],
                    div_delay=params["divider"]["delay"])
    choice = {"f_out": f_out, "duty": duty, "band": band["code"], "vctrl": v_target, "n": n,
              "word": lmsmod.n_word(n_int, frac), "counts": (count_lo, count_hi), "code": code,
              "icp": icp, "kvco": kvco, "dtcg": dtcg, "g_preset": g, "op": op, "learn": None}
    if lmsmod.near_integer(frac):
        # the gain is learnt at N_INT + LEARN_FRAC, a frequency of its own band and code
        choice["learn"] = choose(params, (n_int + lmsmod.LEARN_FRAC / 2 ** 24) * f_ref, duty)
    return choice


def output_phase(run, f_out):
    """The output's phase (rad) at each REF edge against an ideal clock at f_out."""
    return 2 * math.pi * (run["cycles"] - f_out * run["t_ref"])


def record_length(frac):
    alpha = frac / 2 ** 24
    near = min(alpha, 1 - alpha)
    need = MAX_RECORD if near * MAX_RECORD < TONE_BINS else max(MIN_RECORD, TONE_BINS / near)
    return int(min(MAX_RECORD, 2 ** math.ceil(math.log2(need))))


def locked_start(choice):
    v = choice["vctrl"]
    return {"vctrl": v, "vc1": v, "phase_error": choice["op"]["zero"], "acc": 0}


def drifting(g_trace):
    """True when G's mean over the second half of a trace moved more than 4 steps from the first's."""
    half = len(g_trace) // 2
    return abs(np.mean(g_trace[half:]) - np.mean(g_trace[:half])) > 4 * lmsmod.MU


def learn_gain(choice, segments=1):
    """Near an integer ratio: (G learnt at N_INT + LEARN_FRAC and rescaled to N, the LMS, whether its
    4,096 updates were made), else None. The learn starts from G preset at the learning ratio."""
    if choice["learn"] is None:
        return None
    mid = choice["learn"]
    gain = lmsmod.Lms(mid["op"]["g"], segments=segments, learn=True)
    # start, the two flops and a few slips past the updates
    cycles = lmsmod.LEARN_UPDATES + lmsmod.START_AFTER + 2 + LEARN_SPARE
    loop.simulate(mid["op"], cycles, locked_start(mid), lms=gain, stop=lambda k, err: gain.learn_done)
    return lmsmod.rescale(gain.g_avg, mid["word"], choice["word"]), gain, gain.learn_done


def fractional(choice, segments=1):
    """Settled run with the LMS: (frac_spur dBc, its offset Hz, resolution Hz, deterministic jitter s,
    G at the end, whether G had settled)."""
    op = choice["op"]
    f_out = choice["f_out"]
    if op["frac"] == 0:
        return {"spur_dbc": -math.inf, "spur_hz": 0.0, "resolution_hz": 0.0, "det_s": 0.0,
                "g": op["g"], "settled": True}
    held = learn_gain(choice, segments)
    n_rec = record_length(op["frac"])
    if held is None:
        # a gain still drifting at the end of its learning gets a run twice, then four times, as long
        for scale in (1, 2, 4):
            learn = LEARN * scale
            gain = lmsmod.Lms(op["g"], segments=segments)
            run = loop.simulate(op, SETTLE + learn + n_rec, locked_start(choice), lms=gain)
            settled = not drifting(run["g"][SETTLE + learn // 2:SETTLE + learn])
            if settled:
                break
    else:
        # g_load with G held: every gain of the eight takes it too
        g_hold, _, settled = held
        gain = lmsmod.Lms(g_hold, segments=segments, enabled=False)
        run = loop.simulate(dict(op, g=g_hold), SETTLE + n_rec, locked_start(choice), lms=gain)
    phase = output_phase(run, f_out)[-n_rec:]
    dbc, f_spur, res = spectrum.spur(phase, op["f_ref"])
    det = spectrum.band_rms(phase, op["f_ref"], noise.F_LO, noise.F_HI) / (2 * math.pi * f_out)
    return {"spur_dbc": dbc, "spur_hz": f_spur, "resolution_hz": res, "det_s": det,
            "g": gain.g, "settled": bool(settled)}


def lock_time(choice, phases=START_PHASES, cycles=LOCK_CYCLES, keep=False):
    """Worst lock time (s) from preset codes over the start phases; math.inf if one never locks."""
    op = choice["op"]
    T = 1 / op["f_ref"]
    vref = op["v0"]
    worst, runs = 0.0, {}
    for p in phases:
        inside = [0]

        def held(k, err):
            inside[0] = inside[0] + 1 if abs(err) <= LOCK_WINDOW else 0
            return inside[0] >= LOCK_HOLD
        gain = lmsmod.Lms(op["g"], enabled=not lmsmod.holds(op["frac"]))
        start = {"vctrl": vref, "vc1": vref, "phase_error": p * T, "acc": 0}
        run = loop.simulate(op, cycles, start, lms=gain, stop=held)
        t = run["t_ref"][-1] if inside[0] >= LOCK_HOLD else math.inf
        worst = max(worst, t)
        if keep:
            runs[p] = run
    return (worst, runs) if keep else worst


def ref_spur(params, choice, harmonics=HARMONICS):
    """Worst spur (dBc) at f_ref and its harmonics from the pump's locked waveform, worst over the
    nominal mismatch and each mismatch sample, with the monitor's ripple added at its own tone."""
    pump, filt, mon = params["pump"], params["filter"], params["monitor"]
    f_ref, f_out = params["f_ref"], choice["f_out"]
    T = 1 / f_ref
    icp, kvco, t_on = choice["icp"], choice["kvco"], pump["t_on"]
    n = np.arange(1, harmonics + 1)
    f = n * f_ref
    w = 2 * np.pi * f
    g = loop.open_loop(f, icp, kvco, choice["n"], filt["r1"], filt["c1"], filt["c2"])
    to_vctrl = np.abs(loop.impedance(f, filt["r1"], filt["c1"], filt["c2"]) / (1 + g))

    def pulse(a, width):
        return (np.exp(-1j * w * a) - np.exp(-1j * w * (a + width))) / (1j * w)

    # the ripple as a square wave of frequency at f_ref / ripple_period: its fundamental's FM index
    beta_mon = 4 / math.pi * mon["ripple"] / 2 * f_out / (f_ref / mon["ripple_period"])
    worst = -math.inf
    for m in [pump["mismatch"]] + list(pump["mismatch_samples"]):
        i_up, i_dn = icp * (1 + m / 2), icp * (1 - m / 2)
        z_x = pump["zero"] + m * t_on / (1 - abs(m) / 2)
        # the error the pump sees where the pulses and the leakage cancel over a cycle
        e = (i_dn * t_on - i_up * t_on - pump["leak"] * T) / i_up
        if e < 0:
            e = (i_dn * t_on - i_up * t_on - pump["leak"] * T) / i_dn
        e_real = e + z_x
        end = max(0.0, e_real) + t_on
        q_inj = -(i_up * end - i_dn * (end - e_real) + pump["leak"] * T)
        c_n = 2 / T * (i_up * pulse(0.0, end) - i_dn * pulse(e_real, end - e_real)
                       + q_inj * np.exp(-1j * w * end))
        beta = kvco * np.abs(c_n) * to_vctrl / f
        if mon["ripple_period"] == 1:
            beta[0] += beta_mon
        peak = float(np.max(beta))
        worst = max(worst, 20 * math.log10(peak / 2) if peak > 0 else -math.inf)
    if mon["ripple_period"] == 2 and beta_mon > 0:
        worst = max(worst, 20 * math.log10(beta_mon / 2))
    return worst


def evaluate(params, cases, duties=DUTIES, segments=1, lock_phases=START_PHASES):
    """The seven figures, worst over the frequencies (Hz) in cases and the duties, with a table.

    Returns {"figures": {jitter_ps, frac_spur_dbc, ref_spur_dbc, lock_time_us, bw_min_mhz,
    bw_max_mhz, pm_min_deg}, "table": [one row per frequency and duty], "jitter_by_source":
    {row index: {source: ps}}, "seconds": run time}.
    """
    contract.check(params)
    contract.covers(params, noise.F_LO, noise.F_HI)
    cases = [float(f) for f in cases]
    if not cases:
        raise ModelError("no frequency to evaluate")
    began = time.perf_counter()
    table, by_source = [], {}
    for f_out in cases:
        for duty in duties:
            choice = choose(params, f_out, duty)
            filt = params["filter"]
            lp = (choice["icp"], choice["kvco"], choice["n"], filt["r1"], filt["c1"], filt["c2"])
            rand = noise.jitter(params, f_out, choice["icp"], choice["kvco"])
            frac = fractional(choice, segments)
            total = math.sqrt(rand["total"] ** 2 + frac["det_s"] ** 2)
            row = {
                "f_ghz": f_out / 1e9, "duty": float(duty), "band": choice["band"],
                "vctrl": choice["vctrl"], "code": choice["code"], "icp_ua": choice["icp"] * 1e6,
                "kvco_rel": choice["kvco"] / f_out, "bw_mhz": loop.bandwidth(*lp) / 1e6,
                "pm_deg": loop.phase_margin(*lp), "random_ps": rand["total"] * 1e12,
                "det_ps": frac["det_s"] * 1e12, "jitter_ps": total * 1e12,
                "frac_spur_dbc": frac["spur_dbc"], "frac_spur_mhz": frac["spur_hz"] / 1e6,
                "resolution_khz": frac["resolution_hz"] / 1e3, "g_preset": choice["g_preset"],
                "g": frac["g"], "lms_settled": frac["settled"],
                "ref_spur_dbc": ref_spur(params, choice),
                "lock_time_us": lock_time(choice, lock_phases) * 1e6,
            }
            by_source[len(table)] = {k: v * 1e12 for k, v in rand.items()}
            table.append(row)
    if not all(row["lms_settled"] for row in table):
        unsettled = [f"{r['f_ghz']:.5f}" for r in table if not r["lms_settled"]]
        raise ModelError(f"the LMS had not settled at {', '.join(unsettled)} GHz")
    figures = {
        "jitter_ps": worst(table, "jitter_ps", max),
        "frac_spur_dbc": worst(table, "frac_spur_dbc", max),
        "ref_spur_dbc": worst(table, "ref_spur_dbc", max),
        "lock_time_us": worst(table, "lock_time_us", max),
        "bw_min_mhz": worst(table, "bw_mhz", min),
        "bw_max_mhz": worst(table, "bw_mhz", max),
        "pm_min_deg": worst(table, "pm_deg", min),
    }
    return {"figures": figures, "table": table, "jitter_by_source": by_source,
            "seconds": time.perf_counter() - began}


def worst(table, key, pick):
    """The worst of one column; a NaN or a missing value raises."""
    values = []
    for row in table:
        value = row.get(key)
        if value is None or (isinstance(value, float) and math.isnan(value)):
            raise ModelError(f"{key} is missing at {row.get('f_ghz')} GHz")
        values.append(value)
    if not values:
        raise ModelError(f"no value of {key}")
    return pick(values)
