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

F_REF = 50e6
CASES = ROOT / "tests" / "cases"
EN, BYP, AUTO, LMS_EN, PRESET_EN, SEG8 = 1, 2, 4, 8, 16, 32
STATE = {0: "OFF", 1: "BIAS", 2: "SEARCH", 3: "KCAL", 4: "TRACK", 5: "LOCKED", 6: "LEARN", 7: "FAIL"}
LOCK_TIME_CYCLES = 1000          # the specification's 20 us from preset codes


def params(corner="tt"):
    return json.loads((CASES / f"logic_params_{corner}.json").read_text())


def word(f_out):
    n = f_out / F_REF
    n_int = int(n)
    frac = int(round((n - n_int) * 2 ** 24))
    if frac == 2 ** 24:
        n_int, frac = n_int + 1, 0
    return n_int, frac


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
        dtcg = int(round(g * (n_int + frac / 2 ** 24) / 16))
        self.f_out, self.n_int, self.frac = f_out, n_int, frac
        await self.write({0x01: n_int, 0x02: frac & 0xFF, 0x03: (frac >> 8) & 0xFF, 0x04: frac >> 16,
                          0x05: band, 0x06: code, 0x07: dtcg & 0xFF, 0x08: dtcg >> 8, 0x09: mu, 0x00: ctrl},
                         go=True)
        return await pll.open_until(lambda: int(dut.PEN.value) == 1, 4000)

    async def write(self, regs, go=True):
        task = cocotb.start_soon(self._spi(regs, go))
        await self.pll.open_until(lambda: task.done(), 400 * (len(regs) + 1))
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
