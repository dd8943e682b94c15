"""The DIVOUT domain's stand-in for the sequencer's tests (tb/test_seq.py), with a corner's ring table behind it.

The stand-in takes the word three REF cycles after dw_req and acknowledges three cycles later; a count
over G REF cycles is model/kcal.py's floor(G f(band, V) / (N f_ref)). Codes outside the table continue
its end bands' ratio, which only steers the search's first trials."""

import json
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, First, RisingEdge, ValueChange
from cocotb.utils import get_sim_time

from model import kcal

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
T_NS = 20


class Ring:
    """A corner's bands: f at VREF and VREFH and kvco by code; higher codes are slower."""

    def __init__(self, corner, table=None):
        path = CASES / f"logic_params_{corner}.json"
        d = table if table is not None else json.loads(path.read_text())
        self.vref = float(d["filter"]["vref"])
        self.f_ref = float(d["f_ref"])
        self.bands = {int(b["code"]): (float(b["f_vref"]), float(b["f_vrefh"]), float(b["kvco"]))
                      for b in d["ring"]["bands"]}
        codes = sorted(self.bands)
        if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
            raise ValueError(f"{path}: the bands are not a run of consecutive codes")
        for a, b in zip(codes, codes[1:]):
            if not self.bands[b][0] < self.bands[a][0]:
                raise ValueError(f"{path}: band {b} is not slower than band {a}")
        self.lo, self.hi = codes[0], codes[-1]

    def f(self, code, high=False):
        i = 1 if high else 0
        if code in self.bands:
            return self.bands[code][i]
        if code < self.lo:
            ratio = self.bands[self.lo][i] / self.bands[self.lo + 1][i]
            return self.bands[self.lo][i] * ratio ** (self.lo - code)
        ratio = self.bands[self.hi][i] / self.bands[self.hi - 1][i]
        return self.bands[self.hi][i] * ratio ** (code - self.hi)

    def vctrl(self, code, f_out):
        f0, _, kvco = self.bands[code]
        return self.vref + (f_out - f0) / kvco

    def around(self, f_out):
        """The two measured bands around f_out: the slowest at or above it and the fastest below."""
        fast = [c for c in self.bands if self.bands[c][0] >= f_out]
        slow = [c for c in self.bands if self.bands[c][0] < f_out]
        return (max(fast) if fast else None), (min(slow) if slow else None)


class DivoutStandIn:
    """The DIVOUT domain: word handshake and counts, and a log of both."""

    def __init__(self, dut, ring):
        self.dut, self.ring = dut, ring
        self.words, self.counts, self.errors = [], [], []
        self.word = {"run": 0, "lms": 0, "learn": 0, "gl": 0, "seg8": 0, "n_int": 18, "frac": 0,
                     "g": 2400, "mu": 1}
        self.last_change = 0
        self.auto_learn_clear = True
        for coro in (self._handshake(), self._counts(), self._watch()):
            cocotb.start_soon(coro)

    @property
    def n(self):
        return self.word["n_int"] + self.word["frac"] / 2 ** 24

    async def _handshake(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.dw_req)
            await ClockCycles(dut.clk, 3)
            w = {"run": int(dut.dw_run.value), "lms": int(dut.dw_lms_run.value),
                 "learn": int(dut.dw_learn.value), "gl": int(dut.dw_g_load.value),
                 "seg8": int(dut.dw_seg8.value), "n_int": int(dut.dw_n_int.value),
                 "frac": int(dut.dw_frac.value), "g": int(dut.dw_g.value), "mu": int(dut.dw_mu.value)}
            w["t"] = get_sim_time("ns")
            w["state"] = int(dut.st_state.value)
            self.word = w
            self.words.append(w)
            if w["gl"] and self.auto_learn_clear:
                dut.learn_done.value = 0
                dut.g_rail.value = 0
            await ClockCycles(dut.clk, 3)
            dut.dw_ack.value = 1
            await RisingEdge(dut.clk)
            dut.dw_ack.value = 0

    async def _watch(self):
        dut = self.dut
        while True:
            await First(ValueChange(dut.b), ValueChange(dut.preh), ValueChange(dut.pre))
            self.last_change = get_sim_time("ns")

    async def _counts(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cnt_gate)
            t0 = get_sim_time("ns")
            band, preh, pre = int(dut.b.value), int(dut.preh.value), int(dut.pre.value)
            settle = round((t0 - self.last_change) / T_NS)
            n, en = self.n, int(dut.en.value)
            await ValueChange(dut.cnt_gate)
            t1 = get_sim_time("ns")
            cycles = round((t1 - t0) / T_NS)
            if (int(dut.b.value), int(dut.preh.value), int(dut.pre.value)) != (band, preh, pre) \
                    or self.last_change > t0:
                self.errors.append(f"band, PRE or PREH changed during the count at {t0} ns")
            if not pre or not en:
                self.errors.append(f"a count at {t0} ns without PRE or EN")
            count = kcal.count(self.ring.f(band, bool(preh)), n, self.ring.f_ref, cycles)
            self.counts.append({"t": t0, "band": band, "preh": preh, "cycles": cycles, "count": count,
                                "n": n, "settle": settle})
            await ClockCycles(dut.clk, 4)
            dut.cnt_value.value = count
            dut.cnt_done_t.value = 1 - int(dut.cnt_done_t.value)


