"""Tests of rtl/kanto_seq.sv alone, its DIVOUT domain played by tb/seq_stub.py. Run: python3 tb/test_seq.py [test ...]"""

import sys
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

TB = Path(__file__).resolve().parent
ROOT = TB.parent
for p in (ROOT, TB):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from model import kcal  # noqa: E402
import cosim  # noqa: E402
from seq_stub import DivoutStandIn, Ring  # noqa: E402

F_REF = 50e6
T_NS = 20
CORNERS = ("tt", "ss_hot", "ff_cold")
OFF, BIAS, SEARCH, KCAL, TRACK, LOCKED, LEARN, FAIL = range(8)
BRIEF = {"BIAS_CYCLES": 512, "COUNT_SEARCH": 256, "SETTLE": 16, "COUNT_KCAL": 2048, "SETTLE_KCAL": 32,
         "TRACK_TIMEOUT": 2048, "VWIN_HOLD": 64, "VWIN_SPAN": 1024, "LEARN_FRAC": 0x6A09E6,
         "K_FIXED": kcal.K_FIXED}
V_LO, V_HI = 0.55, 1.25


def word_of(f_out):
    return cosim.word(f_out, F_REF)


def n_fix(n_int, frac):
    return n_int << 24 | frac


def g_preset(a, m, den):
    """The sequencer's rounded multiply-divide: min((a * m + den // 2) // den, 4095)."""
    return min((a * m + den // 2) // den, 4095)


def g_dtcg(dtcg, n):
    return g_preset(dtcg, 1 << 28, n)


CFG_DEFAULT = {"cfg_en": 0, "cfg_byp": 0, "cfg_auto": 0, "cfg_lms_en": 1, "cfg_preset_en": 0,
               "cfg_seg8": 0, "cfg_n_int": 18, "cfg_frac": 0, "cfg_band": 32, "cfg_icp": 23,
               "cfg_dtcg": 2400, "cfg_mu": 1}
INPUTS = ("go", "band_written", "lol_clear", "vhi", "vlo", "lock", "slip", "learn_done", "g_rail",
          "g_now", "g_avg", "cnt_done_t", "cnt_value", "dw_ack")


async def setup(dut, corner="tt"):
    cocotb.start_soon(Clock(dut.clk, T_NS, unit="ns").start())
    for name, value in CFG_DEFAULT.items():
        getattr(dut, name).value = value
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    return DivoutStandIn(dut, Ring(corner))


async def reset(dut):
    dut.rst_n.value = 0
    for name in INPUTS:
        if name not in ("cnt_done_t", "cnt_value"):
            getattr(dut, name).value = 0
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)


async def commit(dut, band_written=0, **cfg):
    """The registers' GO: the active word changes, then go (with band_written) for one cycle."""
    for name, value in cfg.items():
        getattr(dut, name).value = value
    await RisingEdge(dut.clk)
    dut.go.value = 1
    dut.band_written.value = band_written
    await RisingEdge(dut.clk)
    dut.go.value = 0
    dut.band_written.value = 0


async def pulse(dut, name):
    getattr(dut, name).value = 1
    await RisingEdge(dut.clk)
    getattr(dut, name).value = 0


def st(dut):
    return int(dut.st_state.value)


async def wait_state(dut, want, limit):
    """Waits until st_state is want, at most limit REF cycles; returns the cycles waited."""
    t0 = get_sim_time("ps")
    t_end = t0 + limit * T_NS * 1000
    while st(dut) != want:
        left = t_end - get_sim_time("ps")
        if left <= 0:
            raise AssertionError(f"state {want} not reached in {limit} cycles (state {st(dut)})")
        await First(ValueChange(dut.st_state), Timer(left, "ps"))
    waited = round((get_sim_time("ps") - t0) / T_NS / 1000)
    # the other registers of the same edge settle after st_state's change is seen
    await Timer(1, "ns")
    return waited


async def wait_word(sim, count, limit=400):
    """Waits until the stand-in has taken count words."""
    for _ in range(limit):
        if len(sim.words) >= count:
            return sim.words[count - 1]
        await RisingEdge(sim.dut.clk)
    raise AssertionError(f"word {count} not taken in {limit} cycles ({len(sim.words)} taken)")


async def hold_state(dut, want, cycles):
    """The state stays want for cycles REF cycles."""
    t_end = get_sim_time("ps") + cycles * T_NS * 1000
    while True:
        assert st(dut) == want, f"left state {want} for {st(dut)}"
        left = t_end - get_sim_time("ps")
        if left <= 0:
            return
        await First(ValueChange(dut.st_state), Timer(left, "ps"))


async def start_preset(dut, sim, f_out=915e6, band=24, icp=20, lms_en=1, auto=0, byp=0, dtcg=2400):
    """From reset to TRACK with PRESET_EN (no counts); returns the TRACK word."""
    n_int, frac = word_of(f_out)
    before = len(sim.words)
    await commit(dut, cfg_en=1, cfg_preset_en=1, cfg_n_int=n_int, cfg_frac=frac, cfg_band=band,
                 cfg_icp=icp, cfg_lms_en=lms_en, cfg_auto=auto, cfg_byp=byp, cfg_dtcg=dtcg)
    await wait_state(dut, TRACK, 700)
    w = await wait_word(sim, before + 1)
    await ClockCycles(dut.clk, 12)
    return w


async def to_locked(dut, g_now=1500):
    dut.g_now.value = g_now
    dut.lock.value = 1
    await wait_state(dut, LOCKED, 20)


@cocotb.test()
async def test_constants(dut):
    """The sequencer's constants are the brief's, K_FIXED model/kcal.py's."""
    await setup(dut)
    for name, value in BRIEF.items():
        got = int(getattr(dut, name).value)
        assert got == value, f"{name} = {got}, the brief's {value}"


@cocotb.test()
async def test_ring_tables(dut):
    """Each corner's table has consecutive codes, every band slower than the one before (the search's
    direction); a garbled table is refused."""
    import copy
    import json
    for corner in CORNERS:
        ring = Ring(corner)
        assert 0.8e9 > ring.f(ring.hi) and ring.f(ring.lo) > 1.0e9, f"{corner} does not span 0.80-1.00 GHz"
        assert ring.f(ring.lo - 1) > ring.f(ring.lo) and ring.f(ring.hi + 1) < ring.f(ring.hi)
    table = json.loads((ROOT / "tests/cases/logic_params_tt.json").read_text())
    swapped = copy.deepcopy(table)
    b = swapped["ring"]["bands"]
    b[2]["f_vref"], b[3]["f_vref"] = b[3]["f_vref"], b[2]["f_vref"]
    gap = copy.deepcopy(table)
    del gap["ring"]["bands"][4]
    short = copy.deepcopy(table)
    del short["ring"]["bands"][0]["kvco"]
    for bad, error in ((swapped, ValueError), (gap, ValueError), (short, KeyError)):
        try:
            Ring("tt", bad)
        except error:
            continue
        raise AssertionError("a garbled table was taken")
    try:
        Ring("no_such_corner")
    except FileNotFoundError:
        pass
    else:
        raise AssertionError("a missing table was taken")


@cocotb.test()
async def test_off_outputs(dut):
    """OFF: every output low except PRE; a GO with EN low stays; EN low at a GO returns to OFF, EN
    falling only after the word with run low is taken."""
    sim = await setup(dut)
    low = ("en", "fast", "preh", "pen", "byp", "b", "icp", "cnt_gate", "dw_req", "st_lol", "st_calfail",
           "st_timeout", "st_state", "dw_run", "dw_lms_run", "dw_learn", "dw_g_load")
    for _ in range(3):
        await ClockCycles(dut.clk, 7)
        assert int(dut.pre.value) == 1
        for name in low:
            assert int(getattr(dut, name).value) == 0, f"{name} high in OFF"
    await commit(dut, cfg_en=0, cfg_byp=1, cfg_band=17)
    await ClockCycles(dut.clk, 40)
    assert st(dut) == OFF and int(dut.en.value) == 0 and not sim.words
    await start_preset(dut, sim, byp=1)
    assert int(dut.en.value) == 1 and int(dut.byp.value) == 1
    n_words = len(sim.words)
    await commit(dut, cfg_en=0)
    await wait_state(dut, OFF, 20)
    w = await wait_word(sim, n_words + 1)
    assert w["run"] == 0 and w["lms"] == 0 and w["gl"] == 0
    en_fall = get_sim_time("ns")
    while int(dut.en.value):
        await RisingEdge(dut.clk)
        en_fall = get_sim_time("ns")
    assert en_fall > w["t"], "EN fell before the divout domain took the word"
    await ClockCycles(dut.clk, 5)
    assert int(dut.pre.value) == 1
    for name in low:
        if not name.startswith("dw_") and not name.startswith("st_"):
            assert int(getattr(dut, name).value) == 0, f"{name} high after OFF"


@cocotb.test()
async def test_bias_time(dut):
    """BIAS: EN and FAST for 512 REF cycles, then FAST low and SEARCH with PRE high and PEN low."""
    sim = await setup(dut)
    await commit(dut, cfg_en=1, cfg_lms_en=0, cfg_n_int=18, cfg_frac=0x4CCCCD)
    await wait_state(dut, BIAS, 3)
    t0 = get_sim_time("ns")
    assert int(dut.en.value) == 1 and int(dut.fast.value) == 1 and int(dut.pre.value) == 1
    await First(ValueChange(dut.fast), Timer(12000, "ns"))
    fast_cycles = round((get_sim_time("ns") - t0) / T_NS)
    assert int(dut.fast.value) == 0 and fast_cycles == 512, f"FAST high {fast_cycles} cycles"
    await wait_state(dut, SEARCH, 5)
    await RisingEdge(dut.cnt_gate)
    assert int(dut.pre.value) == 1 and int(dut.pen.value) == 0 and int(dut.preh.value) == 0
    assert int(dut.en.value) == 1 and int(dut.fast.value) == 0
    w = sim.words[-1]
    assert w["run"] == 0 and w["lms"] == 0 and (w["n_int"], w["frac"]) == (18, 0x4CCCCD)


def sar_trials(ring, n):
    """The band codes the binary search should try, with 256-cycle counts."""
    band, trials = 0, []
    for bit in range(5, -1, -1):
        trial = band | 1 << bit
        trials.append(trial)
        if kcal.count(ring.f(trial), n, ring.f_ref, 256) > 256:
            band = trial
    return band, trials


@cocotb.test()
async def test_search_sweep(dut):
    """DR3: every target from 0.80 to 1.00 GHz in 1 MHz steps at each corner, each from reset with
    PRESET_EN and LMS_EN off. The chosen band is the nearer of the two around the target, its VCTRL
    within 0.55-1.25 V, and KCAL's code model/kcal.py's for that band. A pick of the farther band
    passes only when the two distances differ by less than two counts of the 2048-cycle comparison,
    which no count of that length resolves; each such pick is listed."""
    sim = await setup(dut)
    misses, ties, errors = [], [], []
    t_wall = time.time()
    for corner in CORNERS:
        ring = Ring(corner)
        sim.ring = ring
        margin = (9.0, None)
        for mhz in range(800, 1001):
            f_out = mhz * 1e6
            n_int, frac = word_of(f_out)
            n = n_int + frac / 2 ** 24
            await reset(dut)
            sim.counts.clear()
            n_words = len(sim.words)
            await commit(dut, cfg_en=1, cfg_lms_en=0, cfg_preset_en=0, cfg_n_int=n_int, cfg_frac=frac,
                         cfg_dtcg=2400, cfg_band=mhz % 64)
            await wait_state(dut, TRACK, 12000)
            w = await wait_word(sim, n_words + 2)
            band, icp = int(dut.b.value), int(dut.icp.value)
            tag = f"{corner} {mhz} MHz"
            # the search's own steps
            c_star, trials = sar_trials(ring, n)
            got = [c["band"] for c in sim.counts]
            want = trials + ([c_star + 1, c_star] if c_star != 63 else [63]) + [band]
            if got != want:
                errors.append(f"{tag}: counted bands {got}, expected {want}")
            for c in sim.counts:
                long = c["cycles"] == 2048
                if c["cycles"] not in (256, 2048) or c["settle"] < (32 if long else 16):
                    errors.append(f"{tag}: a count of {c['cycles']} cycles after {c['settle']} of settling")
                if abs(c["n"] - n) > 1e-12:
                    errors.append(f"{tag}: a count at N {c['n']}")
            if [c["cycles"] for c in sim.counts[:6]] != [256] * 6 or any(c["preh"] for c in sim.counts[:-1]) \
                    or not sim.counts[-1]["preh"] or sim.counts[-1]["cycles"] != 2048:
                errors.append(f"{tag}: counts {[(c['band'], c['cycles'], c['preh']) for c in sim.counts]}")
            if c_star != 63:
                a, b = sim.counts[6]["count"], sim.counts[7]["count"]
                pick = c_star + 1 if abs(a - 2048) < abs(b - 2048) else c_star
                if band != pick:
                    errors.append(f"{tag}: band {band} from counts {b} (band {c_star}) and {a}, expected {pick}")
            # the track word
            g = g_dtcg(2400, n_fix(n_int, frac))
            if (w["run"], w["lms"], w["learn"], w["gl"], w["n_int"], w["frac"], w["g"]) != (1, 0, 0, 1, n_int, frac, g):
                errors.append(f"{tag}: track word {w}, expected g {g}")
            if int(dut.pen.value) != 1 or int(dut.pre.value) != 0:
                errors.append(f"{tag}: PEN {int(dut.pen.value)} PRE {int(dut.pre.value)} in TRACK")
            # against the ring
            fast, slow = ring.around(f_out)
            cands = [c for c in (fast, slow) if c is not None]
            nearest = min(cands, key=lambda c: abs(ring.bands[c][0] - f_out))
            if band not in ring.bands:
                misses.append(f"{tag}: band {band} is not in the corner's table (nearest {nearest})")
                continue
            v = ring.vctrl(band, f_out)
            margin = min(margin, (min(v - V_LO, V_HI - v), f"{mhz} MHz band {band} {v:.3f} V"), key=lambda x: x[0])
            if not V_LO <= v <= V_HI:
                misses.append(f"{tag}: band {band} locks at {v:.3f} V, outside {V_LO}-{V_HI} V "
                              f"(nearest band {nearest} at {ring.vctrl(nearest, f_out):.3f} V)")
            if band != nearest:
                d_pick = abs(ring.bands[band][0] - f_out)
                d_near = abs(ring.bands[nearest][0] - f_out)
                res = 2 * f_out / 2048
                line = (f"{tag}: band {band} ({d_pick / 1e6:.2f} MHz away, {v:.3f} V) for band {nearest} "
                        f"({d_near / 1e6:.2f} MHz, {ring.vctrl(nearest, f_out):.3f} V)")
                if band in (fast, slow) and d_pick - d_near < res:
                    ties.append(line + f", {(d_pick - d_near) / 1e6:.2f} MHz apart < {res / 1e6:.2f} MHz")
                else:
                    misses.append(line)
            code = kcal.calibrate(ring.f(band), ring.f(band, True), n, ring.f_ref)[2]
            if icp != code:
                errors.append(f"{tag}: KCAL code {icp}, model/kcal.py's {code}")
        dut._log.info("%s: 201 targets, least VCTRL margin %.3f V (%s)", corner, margin[0], margin[1])
    sim_us = get_sim_time("ns") / 1000
    dut._log.info("sweep: 603 targets, %.0f us simulated, %.1f s of wall time", sim_us, time.time() - t_wall)
    for line in ties:
        dut._log.info("tie within the count's resolution: %s", line)
    for line in misses:
        dut._log.error("miss: %s", line)
    for line in errors[:20]:
        dut._log.error("%s", line)
    assert not errors and not misses and not sim.errors, (len(errors), len(misses), sim.errors[:5])


@cocotb.test()
async def test_kcal_arithmetic(dut):
    """KCAL's code against model/kcal.code on synthetic rings: dc of 0 and below (code 63), 1, the
    range's ends and large dc (code 0)."""
    sim = await setup(dut)
    base = Ring("tt")
    bad = []
    for dc_target in (-40, 0, 1, 8, 10, 11, 12, 20, 33, 60, 100, 167, 168, 300, 500, 1000):
        # every band's VREFH count sits dc_target above its VREF count (at N = 18 exactly)
        ring = Ring("tt")
        for code, (f0, _, kv) in base.bands.items():
            ring.bands[code] = (f0, f0 + dc_target * 18 * F_REF / 2048 + 1.0, kv)
        sim.ring = ring
        await reset(dut)
        sim.counts.clear()
        await commit(dut, cfg_en=1, cfg_lms_en=0, cfg_n_int=18, cfg_frac=0)
        await wait_state(dut, TRACK, 12000)
        c0 = [c for c in sim.counts if c["cycles"] == 2048 and not c["preh"]]
        c1 = sim.counts[-1]["count"]
        c_vref = [c["count"] for c in c0 if c["band"] == int(dut.b.value)][-1]
        want = kcal.code(c_vref, c1)
        got = int(dut.icp.value)
        dut._log.info("dc %d: counts %d, %d -> code %d (kcal.py %d)", c1 - c_vref, c_vref, c1, got, want)
        if got != want:
            bad.append((dc_target, c_vref, c1, got, want))
    assert not bad, bad


@cocotb.test()
async def test_preset(dut):
    """PRESET_EN: after BIAS straight to TRACK with BAND's band, ICP's code and G = DTCG * 16 / N;
    no count."""
    sim = await setup(dut)
    for f_out, dtcg in ((915e6, 2400), (800e6, 4095), (1000e6, 1), (851.3e6, 3000)):
        await reset(dut)
        sim.counts.clear()
        n_words = len(sim.words)
        w = await start_preset(dut, sim, f_out=f_out, band=37, icp=9, dtcg=dtcg, lms_en=0)
        n_int, frac = word_of(f_out)
        assert not sim.counts, "PRESET_EN counted"
        assert int(dut.b.value) == 37 and int(dut.icp.value) == 9
        assert w == sim.words[n_words], "one word only, the TRACK word"
        assert (w["run"], w["gl"], w["g"]) == (1, 1, g_dtcg(dtcg, n_fix(n_int, frac))), (w, f_out)
        assert int(dut.pen.value) == 1 and int(dut.pre.value) == 0


@cocotb.test()
async def test_track_timeout(dut):
    """TRACK without LOCK for 2048 cycles: TIMEOUT and LOL; without AUTO it stays in TRACK, with AUTO
    it searches again; LOL's clear clears both."""
    sim = await setup(dut)
    for auto in (0, 1):
        await reset(dut)
        await start_preset(dut, sim, auto=auto)
        t0 = get_sim_time("ns")
        await First(RisingEdge(dut.st_timeout), Timer(2200 * T_NS, "ns"))
        waited = round((get_sim_time("ns") - t0) / T_NS)
        await RisingEdge(dut.clk)
        assert int(dut.st_timeout.value) == 1 and int(dut.st_lol.value) == 1
        assert 2030 <= waited + 12 <= 2070, f"timeout after {waited + 12} cycles in TRACK"
        await ClockCycles(dut.clk, 4)
        if auto:
            assert st(dut) == SEARCH
        else:
            await hold_state(dut, TRACK, 500)
        await pulse(dut, "lol_clear")
        await RisingEdge(dut.clk)
        assert int(dut.st_timeout.value) == 0 and int(dut.st_lol.value) == 0


@cocotb.test()
async def test_locked_slip(dut):
    """LOCKED and a slip: LOL; with AUTO a search, without it TRACK. A slip in TRACK is not counted."""
    sim = await setup(dut)
    for auto in (0, 1):
        await reset(dut)
        await start_preset(dut, sim, auto=auto)
        await ClockCycles(dut.clk, 20)
        await pulse(dut, "slip")
        await ClockCycles(dut.clk, 3)
        assert int(dut.st_lol.value) == 0 and st(dut) == TRACK, "a slip in TRACK"
        await to_locked(dut)
        # a slip comes with LOCKWIN misses: LOCK falls with it
        dut.lock.value = 0
        await pulse(dut, "slip")
        await ClockCycles(dut.clk, 3)
        assert int(dut.st_lol.value) == 1
        assert st(dut) == (SEARCH if auto else TRACK), f"AUTO {auto}: state {st(dut)}"


@cocotb.test()
async def test_lock_drop(dut):
    """DR6: a LOCKWIN miss drops LOCK; LOCKED goes to TRACK with no LOL and no search, and back to
    LOCKED when LOCK returns, with AUTO on."""
    sim = await setup(dut)
    await start_preset(dut, sim, auto=1)
    await to_locked(dut)
    dut.lock.value = 0
    await wait_state(dut, TRACK, 5)
    await hold_state(dut, TRACK, 1500)
    assert int(dut.st_lol.value) == 0 and int(dut.st_timeout.value) == 0
    dut.lock.value = 1
    await wait_state(dut, LOCKED, 5)
    await hold_state(dut, LOCKED, 3000)
    assert int(dut.st_lol.value) == 0


@cocotb.test()
async def test_vwin_steps(dut):
    """VHI held 64 cycles steps the band once (faster, band - 1), from LOCKED back to TRACK; 63 do
    nothing; held again within 1024 cycles: LOL (uncured) and with AUTO a search; after 1024 cycles a
    new step. VLO steps band + 1. At the end of the range no step, LOL."""
    sim = await setup(dut)
    await start_preset(dut, sim, band=24, auto=0)
    await to_locked(dut)
    dut.vhi.value = 1
    await ClockCycles(dut.clk, 63)
    dut.vhi.value = 0
    await ClockCycles(dut.clk, 3)
    assert int(dut.b.value) == 24 and st(dut) == LOCKED, "63 cycles stepped"
    dut.vhi.value = 1
    waited = await wait_state(dut, TRACK, 70)
    dut.lock.value = 0
    assert 63 <= waited <= 66, f"stepped after {waited} cycles"
    assert int(dut.b.value) == 23 and int(dut.st_lol.value) == 0
    await ClockCycles(dut.clk, 59)
    assert int(dut.b.value) == 23, "stepped twice"
    await ClockCycles(dut.clk, 8)
    assert int(dut.st_lol.value) == 1, "uncured VHI without LOL"
    dut.vhi.value = 0
    assert st(dut) == TRACK
    await pulse(dut, "lol_clear")
    # after the window, a new step
    await ClockCycles(dut.clk, 1100)
    band = int(dut.b.value)
    dut.vlo.value = 1
    await ClockCycles(dut.clk, 66)
    dut.vlo.value = 0
    assert int(dut.b.value) == band + 1 and int(dut.st_lol.value) == 0
    # with AUTO, uncured: a search
    await reset(dut)
    await start_preset(dut, sim, band=24, auto=1)
    dut.vlo.value = 1
    await ClockCycles(dut.clk, 66)
    assert int(dut.b.value) == 25 and st(dut) == TRACK
    await ClockCycles(dut.clk, 64)
    dut.vlo.value = 0
    await ClockCycles(dut.clk, 4)
    assert int(dut.st_lol.value) == 1 and st(dut) == SEARCH
    # the end of the range
    await reset(dut)
    await start_preset(dut, sim, band=0, auto=0)
    dut.vhi.value = 1
    await ClockCycles(dut.clk, 66)
    dut.vhi.value = 0
    assert int(dut.b.value) == 0 and int(dut.st_lol.value) == 1


@cocotb.test()
async def test_go_rules(dut):
    """GO while running: a search on a BYP change (whatever PRESET_EN), on band_written (PRESET_EN off)
    or on a move over 1 %; PRESET_EN with band_written takes BAND's band without a search; a 0.5 %
    move keeps the band and state and sends a new word with G rescaled after holding the LMS."""
    sim = await setup(dut)
    n_int, frac = word_of(915e6)
    n_old = n_fix(n_int, frac)

    async def locked():
        await reset(dut)
        await start_preset(dut, sim, f_out=915e6, band=24, icp=20)
        await to_locked(dut, g_now=1500)

    # 0.5 %: same band, state kept, hold word then the new word
    await locked()
    n_words = len(sim.words)
    n_new = n_old + n_old // 200
    await commit(dut, cfg_n_int=n_new >> 24, cfg_frac=n_new & 0xFFFFFF)
    hold = await wait_word(sim, n_words + 1)
    new = await wait_word(sim, n_words + 2, limit=600)
    assert (hold["run"], hold["lms"], hold["gl"], n_fix(hold["n_int"], hold["frac"])) == (1, 0, 0, n_old), hold
    want_g = g_preset(1500, n_old, n_new)
    assert (new["run"], new["lms"], new["gl"], n_fix(new["n_int"], new["frac"]), new["g"]) == \
        (1, 1, 1, n_new, want_g), (new, want_g)
    assert int(dut.b.value) == 24 and st(dut) == LOCKED and not sim.counts
    # exactly 1 %: no search; one unit more: a search
    for extra, want in ((0, LOCKED), (1, SEARCH)):
        await locked()
        base = n_old - n_old % 100
        await commit(dut, cfg_n_int=base >> 24, cfg_frac=base & 0xFFFFFF)
        await ClockCycles(dut.clk, 700)
        assert st(dut) == LOCKED
        moved = base + base // 100 + extra
        await commit(dut, cfg_n_int=moved >> 24, cfg_frac=moved & 0xFFFFFF)
        await ClockCycles(dut.clk, 400)
        assert st(dut) == want, f"a move of 1 % + {extra}: state {st(dut)}"
    # a larger move, band_written and a BYP change: searches
    for change, preset in ((dict(cfg_frac=frac + (1 << 22)), 0), (dict(band_written=1), 0),
                           (dict(cfg_byp=1), 0), (dict(cfg_byp=1), 1)):
        await locked()
        await commit(dut, cfg_preset_en=preset, **change)
        await ClockCycles(dut.clk, 8)
        assert st(dut) == SEARCH, f"{change} with PRESET_EN {preset}: state {st(dut)}"
    # PRESET_EN and band_written: BAND's band, no search
    await locked()
    dut.lock.value = 0
    sim.counts.clear()
    await commit(dut, band_written=1, cfg_band=30, cfg_icp=5)
    await ClockCycles(dut.clk, 400)
    assert st(dut) == TRACK and int(dut.b.value) == 30 and int(dut.icp.value) == 5 and not sim.counts
    # EN low: OFF
    await commit(dut, cfg_en=0)
    await wait_state(dut, OFF, 30)


@cocotb.test()
async def test_learn(dut):
    """Near an integer ratio with LMS_EN: SEARCH, KCAL and LEARN (state 6) at N_INT + LEARN_FRAC with
    the LMS learning; at learn_done SEARCH and KCAL at the target and TRACK with the LMS held and
    G = g_avg * N_learn / N_target."""
    sim = await setup(dut)
    n_int, frac = 17, round(0.01 * 2 ** 24)
    n_learn = n_fix(17, 0x6A09E6)
    n_tgt = n_fix(n_int, frac)
    await commit(dut, cfg_en=1, cfg_lms_en=1, cfg_n_int=n_int, cfg_frac=frac, cfg_dtcg=2400)
    await wait_state(dut, LEARN, 12000)
    w = await wait_word(sim, 2)
    assert all(abs(c["n"] - n_learn / 2 ** 24) < 1e-12 for c in sim.counts), "counts not at the learning N"
    assert (w["run"], w["lms"], w["learn"], w["gl"], n_fix(w["n_int"], w["frac"]), w["g"]) == \
        (1, 1, 1, 1, n_learn, g_dtcg(2400, n_learn)), w
    dut.lock.value = 1
    await ClockCycles(dut.clk, 300)
    assert st(dut) == LEARN, "LEARN left for LOCKED"
    sim.counts.clear()
    dut.g_avg.value = 1700
    dut.g_now.value = 1111
    dut.learn_done.value = 1
    await wait_state(dut, SEARCH, 20)
    dut.lock.value = 0
    await wait_state(dut, TRACK, 12000)
    w = await wait_word(sim, 4)
    assert all(abs(c["n"] - n_tgt / 2 ** 24) < 1e-12 for c in sim.counts), "counts not at the target"
    assert any(c["preh"] for c in sim.counts), "no KCAL at the target"
    want = g_preset(1700, n_learn, n_tgt)
    assert (w["run"], w["lms"], w["learn"], w["gl"], n_fix(w["n_int"], w["frac"]), w["g"]) == \
        (1, 0, 0, 1, n_tgt, want), (w, want)
    dut.lock.value = 1
    await wait_state(dut, LOCKED, 20)
    # saturation of the rescaled gain
    await reset(dut)
    n_words = len(sim.words)
    await commit(dut, cfg_en=1, cfg_lms_en=1, cfg_n_int=n_int, cfg_frac=frac)
    await wait_state(dut, LEARN, 12000)
    await wait_word(sim, n_words + 2)
    dut.g_avg.value = 4095
    dut.learn_done.value = 1
    await wait_state(dut, TRACK, 12000)
    w = await wait_word(sim, n_words + 4)
    assert w["g"] == 4095 == g_preset(4095, n_learn, n_tgt) and w["gl"] == 1, w


@cocotb.test()
async def test_fail(dut):
    """g_rail: FAIL and CALFAIL, the LMS held, PEN on, no LOCKED however long LOCK is high; a GO
    leaves it (a search) and clears CALFAIL."""
    sim = await setup(dut)
    await start_preset(dut, sim)
    n_words = len(sim.words)
    dut.g_rail.value = 1
    await wait_state(dut, FAIL, 5)
    w = await wait_word(sim, n_words + 1)
    assert int(dut.st_calfail.value) == 1 and int(dut.pen.value) == 1
    assert (w["run"], w["lms"], w["gl"]) == (1, 0, 0), w
    dut.lock.value = 1
    await hold_state(dut, FAIL, 3000)
    dut.lock.value = 0
    dut.g_rail.value = 0
    await commit(dut, cfg_preset_en=0)
    await wait_state(dut, SEARCH, 10)
    assert int(dut.st_calfail.value) == 0


def run_seq(tests=None, build_dir=ROOT / "build/seq/seq", rtl=ROOT / "rtl/kanto_seq.sv"):
    import run_logic
    return run_logic.run_block("test_seq", "kanto_seq", rtl, build_dir, tests)


if __name__ == "__main__":
    sys.exit(run_seq(sys.argv[1:] or None))
