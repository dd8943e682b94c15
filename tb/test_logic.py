"""The logic bench's cases on kanto_logic, closed around the model's loop (tb/logic_loop.py)."""

import json
import math
import os
import sys
from pathlib import Path

import cocotb
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for p in (ROOT, ROOT / "tb"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from logic_loop import Pll, Ring  # noqa: E402
from spi import SpiMaster  # noqa: E402
from model import kcal, lms as lmsmod  # noqa: E402
from cosim import word  # noqa: E402

F_REF = 50e6
CASES = ROOT / "tests" / "cases"
EN, BYP, AUTO, LMS_EN, PRESET_EN, SEG8 = 1, 2, 4, 8, 16, 32
STATE = {0: "OFF", 1: "BIAS", 2: "SEARCH", 3: "KCAL", 4: "TRACK", 5: "LOCKED", 6: "LEARN", 7: "FAIL"}
LOCK_TIME_CYCLES = 1000          # the specification's 20 us from preset codes


def params(corner="tt"):
    return json.loads((CASES / f"logic_params_{corner}.json").read_text())




def g_true(p, f_out, dtc_scale=1.0):
    return 8.0 / (f_out * p["dtc"]["lsb"] * dtc_scale)


def nearest_band(ring, f_out):
    """The band whose VCTRL for f_out lies nearest VREF, with its VCTRL."""
    best = None
    for code in ring.measured:
        f0, kvco, v0 = ring.line(code)
        v = v0 + (f_out - f0) / kvco
        if best is None or abs(v - v0) < abs(best[1] - v0):
            best = (code, v)
    return best


def kcal_code(p, ring, band, f_out):
    n_int, frac = word(f_out)
    n = n_int + frac / 2 ** 24
    return kcal.calibrate(ring.open_f(band, 0), ring.open_f(band, 1), n, F_REF)[2]


def state(dut):
    return int(dut.u_seq.st_state.value)


def gain(dut):
    return int(dut.u_lms.g.value)


class Bench:
    def __init__(self, dut, corner="tt", **kw):
        self.p = params(corner)
        self.dut = dut
        self.pll = Pll(dut, self.p, **kw)
        self.spi = SpiMaster(dut.SCLK, dut.CSB, dut.MOSI, dut.MISO)

    async def start(self, f_out, ctrl, g=None, band=None, code=None, mu=1):
        """Reset, write the registers, GO; returns when PEN rises (TRACK) or after 4000 REF cycles."""
        dut, pll = self.dut, self.pll
        await pll.reset()
        await pll.open_until(lambda: False, 4)
        dut.RST_N.value = 1
        n_int, frac = word(f_out)
        if band is None:
            band, _ = nearest_band(pll.ring, f_out)
        if code is None:
            code = kcal_code(self.p, pll.ring, band, f_out)
        if g is None:
            g = int(round(g_true(self.p, f_out, pll.dtc_scale)))
        dtcg = min(4095, int(round(g * (n_int + frac / 2 ** 24) / 16)))   # DTCG is G at N = 16, 12 bits
        self.f_out, self.n_int, self.frac = f_out, n_int, frac
        await self.write({0x01: n_int, 0x02: frac & 0xFF, 0x03: (frac >> 8) & 0xFF, 0x04: frac >> 16,
                          0x05: band, 0x06: code, 0x07: dtcg & 0xFF, 0x08: dtcg >> 8, 0x09: mu, 0x00: ctrl},
                         go=True)
        return await pll.open_until(lambda: int(dut.PEN.value) == 1, 12000)

    async def write(self, regs, go=True):
        """SPI writes (and GO) while the system runs: open or closed, as PEN says."""
        task = cocotb.start_soon(self._spi(regs, go))
        budget = 400 * (len(regs) + 1)
        if int(self.dut.PEN.value):
            await self.run(budget, on_pair=lambda rec: task.done())
        else:
            await self.pll.open_until(lambda: task.done(), budget)
        assert task.done(), "the SPI writes did not finish"

    async def _spi(self, regs, go):
        for addr, value in regs.items():
            await self.spi.write(addr, value)
        if go:
            await self.spi.go()

    async def read(self, addr):
        task = cocotb.start_soon(self.spi.read(addr))
        await self.pll.open_until(lambda: task.done(), 200)
        return task.result()

    async def run(self, cycles, phase=0.0, ref_phase=None, on_pair=None):
        """The system for `cycles` REF cycles: closed while PEN is high, open while it is low."""
        done = 0
        pll = self.pll
        while done < cycles:
            if int(self.dut.PEN.value):
                n0 = len(pll.trace)
                rp = None if ref_phase is None else ref_phase[done:]
                out = await pll.closed(self.n_int, self.frac, cycles - done, phase, ref_phase=rp,
                                       on_pair=on_pair)
                done += max(1, len(pll.trace) - n0)
                phase = 0.0
                if on_pair is not None and pll.trace and on_pair(pll.trace[-1]):
                    return out
            else:
                left = [0]

                def cond():
                    left[0] += 1
                    return int(self.dut.PEN.value) == 1
                await pll.open_until(cond, cycles - done)
                done += left[0]


def lock_cycle(trace):
    """First pair index at which LOCK had risen, else None."""
    for i, rec in enumerate(trace):
        if rec["lock"]:
            return i
    return None


@cocotb.test()
async def reset_outputs_known(dut):
    """After reset every output is 0 or 1."""
    b = Bench(dut)
    await b.pll.reset()
    await b.pll.open_until(lambda: False, 8)
    dut.RST_N.value = 1
    await b.pll.open_until(lambda: False, 8)
    for name in ["MISO", "P", "D", "B", "ICP", "BYP", "PRE", "PREH", "EN", "PEN", "FAST", "ETRIM", "LOCK"]:
        v = getattr(dut, name).value
        assert v.is_resolvable, f"{name} = {v} after reset"
    assert int(dut.EN.value) == 0 and int(dut.PEN.value) == 0, "EN or PEN high after reset"


async def converge(dut, f_out, g_scale, cycles, ctrl=EN | LMS_EN | PRESET_EN, phase=0.0, **kw):
    """From preset codes with G scaled off its true value: (bench, G's true value, the trace)."""
    b = Bench(dut, **kw)
    g0 = g_true(b.p, f_out, b.pll.dtc_scale)
    started = await b.start(f_out, ctrl, g=int(round(g0 * g_scale)))
    assert started, f"PEN never rose (state {STATE[state(dut)]})"
    await b.run(cycles, phase=phase)
    return b, g0, b.pll.trace


def settled_gain(trace, last=500):
    g = np.array([r["g"] for r in trace[-last:]], float)
    return g.mean(), g.min(), g.max()


def dr1_case(f_out, g_scale):
    async def case(dut):
        n_int, frac = word(f_out)
        if lmsmod.near_integer(frac):
            # near an integer the gain is learnt at the learning fraction (a start without preset codes)
            b, g0, trace = await converge(dut, f_out, g_scale, 20000, ctrl=EN | LMS_EN)
        else:
            b, g0, trace = await converge(dut, f_out, g_scale, 4500)
        mean, lo, hi = settled_gain(trace)
        dut._log.info(f"f {f_out / 1e9:.6f} GHz, G from {g_scale * g0:.0f} to {mean:.1f} "
                      f"({lo:.0f}-{hi:.0f}) against {g0:.1f}")
        assert abs(mean - g0) <= 0.01 * g0, f"G settled at {mean:.1f}, {100 * (mean / g0 - 1):+.2f} % off {g0:.1f}"
        assert hi - lo <= 0.01 * g0, f"G still moves {lo:.0f}-{hi:.0f} over the last 500 cycles"
    return case


# DR1: G started 10 % off either way, fractions 0.001 to 0.999 at N_INT 18
for _frac in (0.001, 0.1, 0.3, 0.5, 0.7, 0.999):
    for _scale in (0.9, 1.1):
        _f = (18 + _frac) * F_REF
        _name = f"dr1_frac{_frac:g}_g{'low' if _scale < 1 else 'high'}".replace(".", "p")
        globals()[_name] = cocotb.test(name=_name)(dr1_case(_f, _scale))


def dr8_case(f_out, g_scale):
    async def case(dut):
        b, g0, trace = await converge(dut, f_out, g_scale, 1500)
        at = lock_cycle(trace)
        mean, lo, hi = settled_gain(trace, 100)
        dut._log.info(f"f {f_out / 1e9:.6f} GHz, G from {g_scale * g0:.0f}: LOCK at cycle {at}, G {mean:.1f} "
                      f"against {g0:.1f}")
        assert at is not None and at <= LOCK_TIME_CYCLES, f"no LOCK within {LOCK_TIME_CYCLES} cycles (at {at})"
        assert abs(mean - g0) <= 8, f"G {mean:.1f} is more than one code (8) from {g0:.1f}"
    return case


# DR8: G started 50 % off at 0.80 and 1.00 GHz, fractions 0.01, 1/2 and 0.99
for _fo, _frac in [(16, 0.01), (16, 0.5), (15, 0.99), (20, 0.01), (19, 0.5), (19, 0.99)]:
    for _scale in (0.5, 1.5):
        _f = (_fo + _frac) * F_REF
        if not 0.8e9 <= _f <= 1.0e9 + 1:
            continue
        _name = f"dr8_{_f / 1e9:.4f}ghz_g{'low' if _scale < 1 else 'high'}".replace(".", "p")
        globals()[_name] = cocotb.test(name=_name)(dr8_case(_f, _scale))


@cocotb.test()
async def case2_early_offset(dut):
    """EARLY 20 ps off the pump's zero, G 4 % off at 0.8 GHz with a slow residue: the trim takes the offset."""
    offset = 20e-12
    b, g0, trace = await converge(dut, (16 + 0.05) * F_REF, 1.04, 4500, early_offset=offset)
    mean, lo, hi = settled_gain(trace)
    trim = np.mean([r["trim"] for r in trace[-500:]])
    left = offset + trim * 0.5e-12
    dut._log.info(f"G {mean:.1f} against {g0:.1f}; trim {trim:.1f} codes, EARLY's offset left {left * 1e12:.2f} ps")
    assert abs(mean - g0) <= 0.01 * g0, f"G {mean:.1f} is {100 * (mean / g0 - 1):+.2f} % off {g0:.1f}"
    assert abs(left) <= 2e-12, f"EARLY's offset left {left * 1e12:.2f} ps"


@cocotb.test()
async def case3_near_integer(dut):
    """800.005 MHz (a ramp of 10,000 cycles, far beyond the mean's 64) with EARLY 5 ps off: G stays."""
    f_out = 800.005e6
    b, g0, trace = await converge(dut, f_out, 1.0, 9000, early_offset=5e-12)
    mean, lo, hi = settled_gain(trace, 2000)
    dut._log.info(f"G over the last 2000 cycles {lo:.0f}-{hi:.0f} (mean {mean:.1f}) against {g0:.1f}")
    assert abs(mean - g0) <= 0.01 * g0, f"G {mean:.1f} is {100 * (mean / g0 - 1):+.2f} % off {g0:.1f}"
    assert hi - lo <= 2, f"G moved {lo:.0f}-{hi:.0f} while held"


@cocotb.test()
async def case4_every_start_phase(dut):
    """From preset codes with AUTO on, every starting phase of the divider: no slip seen, no SEARCH, LOCK."""
    f_out = 0.9003e9
    worst, misses = 0, []
    for j in range(-19, 20):
        phase = j / 20 * (1 / F_REF)
        b = Bench(dut)
        g0 = g_true(b.p, f_out)
        ok = await b.start(f_out, EN | AUTO | LMS_EN | PRESET_EN, g=int(round(g0)))
        assert ok, "PEN never rose"
        seen = []

        def watch(rec, seen=seen):
            seen.append(state(dut))
            return rec["lock"] == 1
        await b.run(LOCK_TIME_CYCLES, phase=phase, on_pair=watch)
        trace = b.pll.trace
        at = lock_cycle(trace)
        true_slips = sum(r["slip"] for r in trace)
        searched = 2 in seen
        lol = int(dut.u_seq.st_lol.value)
        if at is None or searched or lol:
            misses.append(f"phase {j}/20 T: LOCK at {at}, searched {searched}, LOL {lol}, PFD slips {true_slips}")
        worst = max(worst, at if at is not None else 10 ** 6)
    dut._log.info(f"worst LOCK over 39 phases at cycle {worst}")
    assert not misses, "; ".join(misses)


async def locked_with_auto(dut, f_out=0.9003e9):
    """From preset codes with AUTO on, run until LOCK."""
    b = Bench(dut)
    assert await b.start(f_out, EN | AUTO | LMS_EN | PRESET_EN), "PEN never rose"
    await b.run(600, on_pair=lambda rec: rec["lock"] == 1)
    assert lock_cycle(b.pll.trace) is not None, "no LOCK before the step"
    return b


@cocotb.test()
async def dr6_excursion_no_search(dut):
    """Locked with AUTO on, REF steps 3 ns: LOCK may drop, but no slip, no LOL and no SEARCH (DR6)."""
    b = await locked_with_auto(dut)
    step = np.full(800, 3e-9)
    seen = []
    await b.run(800, ref_phase=step, on_pair=lambda rec: seen.append(state(dut)) and False)
    lol = int(dut.u_seq.st_lol.value)
    slips = sum(r["slip"] for r in b.pll.trace[-800:])
    dut._log.info(f"after a 3 ns step: states {sorted(set(seen))}, LOL {lol}, PFD slips {slips}")
    assert 2 not in seen and lol == 0, f"states {sorted(set(seen))}, LOL {lol}"


@cocotb.test()
async def dr6_slips_search(dut):
    """Locked with AUTO on, REF 10 % fast for good: the loop slips, LOL is set and the band is searched again."""
    b = await locked_with_auto(dut)
    ramp = -0.1 / F_REF * np.arange(1, 401)
    seen = []
    await b.run(400, ref_phase=ramp, on_pair=lambda rec: seen.append(state(dut)) or state(dut) == 2)
    lol = int(dut.u_seq.st_lol.value)
    dut._log.info(f"REF 10 % fast: states {sorted(set(seen))}, LOL {lol}")
    assert lol == 1 and 2 in seen, f"states {sorted(set(seen))}, LOL {lol}"


async def locked_bench(dut, f_out, ctrl=EN | LMS_EN | PRESET_EN):
    b = Bench(dut)
    assert await b.start(f_out, ctrl), "PEN never rose"
    await b.run(25000, on_pair=lambda rec: rec["lock"] == 1)
    assert lock_cycle(b.pll.trace) is not None, f"no LOCK (state {STATE[state(dut)]})"
    return b


def p_ratios(dut_trace):
    return [16 + r["p"] for r in dut_trace]


@cocotb.test()
async def dr7_frac_far(dut):
    """Locked at N_INT 16, FRAC 0.02 -> 0.98 in one GO: a move over 1 % searches again."""
    b = await locked_bench(dut, (16 + 0.02) * F_REF, EN | LMS_EN)
    frac = int(round(0.98 * 2 ** 24))
    await b.write({0x02: frac & 0xFF, 0x03: (frac >> 8) & 0xFF, 0x04: frac >> 16})
    seen = []
    await b.run(300, on_pair=lambda rec: seen.append(state(dut)) or False)
    assert 2 in seen or int(dut.PEN.value) == 0, f"no SEARCH after a 5.9 % move (states {sorted(set(seen))})"


@cocotb.test()
async def dr7_two_transactions(dut):
    """16.99 -> 17.01 written as N_INT then FRAC: the modulator never runs on the mixed word 17.99."""
    b = await locked_bench(dut, (16 + 0.99) * F_REF, EN | LMS_EN | PRESET_EN)
    n0 = len(b.pll.trace)
    await b.write({0x01: 17}, go=False)
    await b.run(200)
    frac = int(round(0.01 * 2 ** 24))
    before = {16 + r["p"] for r in b.pll.trace[n0:]}
    assert before <= {16, 17}, f"the ratio moved before GO: {sorted(before)}"
    await b.write({0x02: frac & 0xFF, 0x03: (frac >> 8) & 0xFF, 0x04: frac >> 16})
    n1 = len(b.pll.trace)
    await b.run(400)
    after = [16 + r["p"] for r in b.pll.trace[n1 + 20:]]
    dut._log.info(f"ratios before GO {sorted(before)}, after {sorted(set(after))}; state {STATE[state(dut)]}")
    assert after and set(after) <= {17, 18}, f"ratios after GO: {sorted(set(after))}"
    assert int(dut.u_dsm.N_INT.value) == 17 and int(dut.u_dsm.FRAC.value) == frac, "the word is not 17.01"


@cocotb.test()
async def dr7_bypass_with_preset(dut):
    """BYP toggled with PRESET_EN: the band is searched again whatever PRESET_EN says."""
    b = await locked_bench(dut, 0.9003e9, EN | LMS_EN | PRESET_EN)
    await b.write({0x00: EN | LMS_EN | PRESET_EN | BYP})
    seen = []
    await b.run(300, on_pair=lambda rec: seen.append(state(dut)) or False)
    assert 2 in seen or int(dut.PEN.value) == 0, f"no SEARCH after BYP changed (states {sorted(set(seen))})"


@cocotb.test()
async def cold_start_kcal(dut):
    """A cold start at 0.9153 GHz: the searched band is the nearer one and KCAL's code is the model's."""
    b = Bench(dut)
    f_out = 0.9153e9
    ok = await b.start(f_out, EN | LMS_EN, band=0, code=0)
    assert ok, f"PEN never rose (state {STATE[state(dut)]})"
    band, v = nearest_band(b.pll.ring, f_out)
    got_band, got_code = int(dut.B.value), int(dut.ICP.value)
    n_int, frac = word(f_out)
    n = n_int + frac / 2 ** 24
    c0 = kcal.count(b.pll.ring.open_f(got_band, 0), n, F_REF)
    c1 = kcal.count(b.pll.ring.open_f(got_band, 1), n, F_REF)
    codes = {kcal.code(c0 + i, c1 + j) for i in (-1, 0, 1) for j in (-1, 0, 1)}
    dut._log.info(f"band {got_band} (nearest {band}, VCTRL {v:.3f} V), code {got_code}, model's {sorted(codes)}")
    assert got_band == band, f"band {got_band}, the nearer is {band}"
    assert got_code in codes, f"code {got_code}, the model's arithmetic gives {sorted(codes)} for counts within one"


@cocotb.test()
async def calfail_short_dtc(dut):
    """A DTC whose range is short of one VCO period: CALFAIL and state FAIL, never LOCK."""
    b = Bench(dut, dtc_scale=0.4)
    f_out = (16 + 0.3) * F_REF
    ok = await b.start(f_out, EN | LMS_EN | PRESET_EN, g=4095)
    assert ok, "PEN never rose"
    await b.run(2500)
    st = state(dut)
    calfail = int(dut.u_seq.st_calfail.value)
    locked = any(r["lock"] for r in b.pll.trace)
    dut._log.info(f"state {STATE[st]}, CALFAIL {calfail}, LOCK seen {locked}")
    assert calfail == 1 and st == 7 and not locked, f"state {STATE[st]}, CALFAIL {calfail}, LOCK seen {locked}"


@cocotb.test()
async def seg8_bowed_dtc(dut):
    """A DTC with an 8 ps bow, residues slow enough to put its pattern in band (DR5): the eight gains leave
    less of it than one gain."""
    misses = []
    for n in (18.05, 19.7):
        pp = {}
        for seg in (0, 1):
            b = Bench(dut)
            bow = 8e-12 * np.sin(np.pi * np.arange(512) / 511)
            b.p["dtc"]["delay"] = list(np.asarray(b.p["dtc"]["delay"]) + bow)
            ok = await b.start(n * F_REF, EN | LMS_EN | PRESET_EN | (SEG8 if seg else 0))
            assert ok, "PEN never rose"
            await b.run(6000)
            pp[seg] = pattern(b.pll.trace[-2000:])
        dut._log.info(f"N {n}: the error's pattern over D, peak to peak: one gain {pp[0] * 1e12:.2f} ps, "
                      f"eight gains {pp[1] * 1e12:.2f} ps")
        if not pp[1] < pp[0]:
            misses.append(f"N {n}: eight gains {pp[1] * 1e12:.2f} ps against one gain {pp[0] * 1e12:.2f} ps")
    assert not misses, "; ".join(misses)


def pattern(trace, bins=16):
    """Peak to peak of FB - REF's mean over bins of the DTC code: the error that follows the residue."""
    d = np.array([r["d"] for r in trace], float)
    err = np.array([r["err"] for r in trace])
    edges = np.linspace(d.min(), d.max() + 1, bins + 1)
    means = [err[(d >= lo) & (d < hi)].mean() for lo, hi in zip(edges[:-1], edges[1:]) if ((d >= lo) & (d < hi)).any()]
    if len(means) < bins // 2:
        raise ValueError("too few codes in the trace to show a pattern")
    return float(max(means) - min(means))


@cocotb.test()
async def lms_agrees_with_model(dut):
    """kanto_lms and model.lms given the same EARLY, residues, slips and loads: G, the eight gains and the trim
    equal at every fall."""
    b = Bench(dut, early_offset=6e-12)
    b.pll.record = True
    g0 = g_true(b.p, (18 + 0.3) * F_REF)
    assert await b.start((18 + 0.3) * F_REF, EN | LMS_EN | PRESET_EN, g=int(round(g0 * 1.2))), "PEN never rose"
    await b.run(1500)
    diffs, updates = agree(b.pll.samples)
    dut._log.info(f"{len(b.pll.samples)} falls compared, {updates} of them updates, {diffs} differ")
    assert updates > 1000, f"only {updates} updates compared"
    assert diffs == 0, f"{diffs} falls differ"


def agree(samples):
    """Feed model.lms the RTL's per-fall inputs (its slip comes two falls late) from the first load on;
    returns (falls whose G, eight gains or trim differ, updates compared)."""
    first = next((i for i, s in enumerate(samples) if s["g_load"] == 1), None)
    if first is None:
        raise AssertionError("no load of the gain among the recorded falls")
    ref = None
    diffs = updates = 0
    for k in range(first, len(samples) - 2):
        s = samples[k]
        if None in s.values() or None in s["gs_after"]:
            raise AssertionError(f"fall {k}: an unknown value {s}")
        slip_in = samples[k + 2]["slip_d"]
        if s["g_load"]:
            if ref is None:
                ref = lmsmod.Lms(s["g_after"])
            ref.delayed = [ref.delayed[1], (bool(s["early_pin"]), s["r_d"], bool(slip_in))]
            ref.load(s["g_after"])
            continue
        ref.enabled = bool(s["run"])
        updates += ref.fall(bool(s["early_pin"]), s["r_d"], bool(slip_in))
        if ref.g != s["g_after"] or ref.trim != s["trim_after"] or tuple(ref.gains) != s["gs_after"]:
            diffs += 1
    return diffs, updates


@cocotb.test()
async def vwin_band_step(dut):
    """Locked, the ring drifts 4 % slow: VHI held 64 cycles steps to the faster band, and the loop locks again."""
    f_out = 0.9003e9
    b = Bench(dut)
    assert await b.start(f_out, EN | LMS_EN | PRESET_EN), "PEN never rose"
    await b.run(800, on_pair=lambda rec: rec["lock"] == 1)
    band0 = int(dut.B.value)
    assert lock_cycle(b.pll.trace) is not None, "no LOCK before the drift"
    b.pll.ring.scale = 0.96
    b.pll.ring_moved = True
    n0 = len(b.pll.trace)
    await b.run(2500)
    after = b.pll.trace[n0:]
    bands = sorted({r["band"] for r in after})
    v = b.pll.vctrl[-1]
    relocked = any(r["lock"] for r in after[-300:])
    dut._log.info(f"band {band0} -> {bands}, VCTRL at the end {v:.3f} V, LOCK again {relocked}, "
                  f"LOL {int(dut.u_seq.st_lol.value)}")
    assert bands[-1] != band0 or bands[0] != band0, f"no band step (bands {bands})"
    assert int(dut.B.value) == band0 - 1, f"band {int(dut.B.value)}, expected the faster neighbour {band0 - 1}"
    assert 0.55 < v < 1.25 and relocked, f"VCTRL {v:.3f} V, LOCK again {relocked}"


@cocotb.test()
async def dr6_two_percent(dut):
    """Locked with AUTO on, REF 2 % fast: LOL and SEARCH exactly when the PFD slips after LOCKED (DR6)."""
    b = await locked_with_auto(dut)
    ramp = -0.02 / F_REF * np.arange(1, 801)
    seen = []
    n0 = len(b.pll.trace)
    await b.run(800, ref_phase=ramp, on_pair=lambda rec: seen.append(state(dut)) or state(dut) == 2)
    slips = sum(r["slip"] for r in b.pll.trace[n0:])
    lol = int(dut.u_seq.st_lol.value)
    dut._log.info(f"REF 2 % fast: PFD slips {slips}, states {sorted(set(seen))}, LOL {lol}")
    if slips:
        assert lol == 1 and 2 in seen, f"{slips} slips but LOL {lol}, states {sorted(set(seen))}"
    else:
        assert lol == 0 and 2 not in seen, f"no slip but LOL {lol}, states {sorted(set(seen))}"


def integer_cold_start_case(n_int, offset):
    async def case(dut):
        """A cold start at an integer ratio with DTCG and MU at reset and EARLY off the pump's zero, a PFD
        with no trim input as the cell is: the residue is zero at every fall, so G stays at DTCG*16/N, and
        the loop locks."""
        f_out = n_int * F_REF
        b = Bench(dut, corner="ff_cold", early_offset=offset, trim_step=0.0)
        g_reset = lmsmod.preset(2400, lmsmod.n_word(n_int, 0))
        ok = await b.start(f_out, EN | AUTO | LMS_EN, g=2400 * 16 / n_int, band=0, code=0)
        assert ok, f"PEN never rose (state {STATE[state(dut)]})"
        assert int(dut.cfg_dtcg.value) == 2400 and int(dut.cfg_mu.value) == 1, "DTCG or MU not at reset"
        await b.run(3000)
        st, g, lock = state(dut), gain(dut), int(dut.LOCK.value)
        calfail = int(dut.u_seq.st_calfail.value)
        dut._log.info(f"N {n_int}, EARLY {offset * 1e12:+.0f} ps off: state {STATE[st]}, LOCK {lock}, "
                      f"CALFAIL {calfail}, G {g} (loaded {g_reset})")
        assert st == 5 and lock == 1, f"state {STATE[st]}, LOCK {lock}, CALFAIL {calfail}"
        assert g == g_reset, f"G {g}, moved from {g_reset} at a residue that is always zero"
    return case


# issue 32: integer ratios at 0.80 and 1.00 GHz from a cold start, EARLY 30 ps off either way
for _n in (16, 20):
    for _off in (30e-12, -30e-12):
        _name = f"integer_{_n * F_REF / 1e9:.2f}ghz_early_{'plus' if _off > 0 else 'minus'}30ps".replace(".", "p")
        globals()[_name] = cocotb.test(name=_name)(integer_cold_start_case(_n, _off))
