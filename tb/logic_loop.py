"""kanto_logic's pins driven from the model's loop (model.loop.run): the ring open while PEN is low, the loop
closed while it is high. Simulator times are integer picoseconds."""

import math
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402

PS = 1e-12
LOCKWIN_S = 0.5e-9
PFD_DELAY_S = 100e-12
TRIM_STEP_S = 0.5e-12
VHI_V, VLO_V = 1.25, 0.55     # the window comparator's thresholds


def ps(t):
    return int(round(t / PS))


def signed8(v):
    v = int(v) & 0xFF
    return v - 256 if v & 0x80 else v


class Ring:
    """The ring from the model bench's band table: f = f_vref + kvco (V - VREF)."""

    def __init__(self, params, scale=1.0):
        self.vref = params["filter"]["vref"]
        self.vrefh = params["filter"]["vrefh"]
        measured = {b["code"]: b for b in params["ring"]["bands"]}
        self.measured = sorted(measured)
        self.bands = {code: measured.get(code) or self._extrapolated(measured, code) for code in range(64)}
        self.scale = scale

    @staticmethod
    def _extrapolated(measured, code):
        # bands outside the bench's table (beyond 0.78-1.03 GHz): a period linear in the code, fitted to it
        codes = np.array(sorted(measured), float)
        out = {"code": code}
        for key in ("f_vref", "f_vrefh"):
            inv = np.array([1 / measured[c][key] for c in sorted(measured)])
            slope, icpt = np.polyfit(codes, inv, 1)
            out[key] = 1 / (icpt + slope * code)
        ratio = np.mean([measured[c]["kvco"] / measured[c]["f_vref"] for c in measured])
        out["kvco"] = ratio * out["f_vref"]
        return out

    def has(self, code):
        return 0 <= code < 64

    def f(self, code, v):
        b = self.bands[code]
        return self.scale * (b["f_vref"] + b["kvco"] * (v - self.vref))

    def open_f(self, code, preh):
        b = self.bands[code]
        return self.scale * (b["f_vrefh"] if preh else b["f_vref"])

    def line(self, code):
        b = self.bands[code]
        return (self.scale * b["f_vref"], self.scale * b["kvco"], self.vref)


class Pll:
    """One logic instance and the loop around it."""

    def __init__(self, dut, params, ring=None, duty=0.5, dtc_scale=1.0, early_offset=None,
                 zero=None, trim_step=TRIM_STEP_S):
        self.dut = dut
        self.params = params
        self.ring = ring or Ring(params)
        self.f_ref = params["f_ref"]
        self.T = 1.0 / self.f_ref
        self.duty = duty
        pump = params["pump"]
        self.zero = pump["zero"] if zero is None else zero
        self.early_offset = pump["early_offset"] if early_offset is None else early_offset
        self.dtc_scale = dtc_scale
        self.trim_step = trim_step     # 0: a PFD that takes no trim, as cells/pfd.spice is now
        self.t_ref = None          # last REF rise, simulator ps
        self.trace = []            # one dict a pair while the loop is closed
        self.samples = []          # the lms's inputs and gain at each fall, when record is set
        self.record = False
        self.ring_moved = False    # set after changing ring.scale: the loop takes it at the next rise
        self.vctrl = []            # VCTRL at each REF edge of the closed loop
        self.falls = 0

    # pins
    def pin(self, name, unknown=None):
        v = getattr(self.dut, name).value
        if unknown is not None and not v.is_resolvable:
            return unknown
        return int(v)

    async def _later(self, t_ps, name, value):
        now = cocotb.utils.get_sim_time("ps")
        if t_ps > now:
            await Timer(t_ps - now, "ps")
        getattr(self.dut, name).value = value

    async def reset(self):
        d = self.dut
        d.RST_N.value = 1
        await Timer(100, "ps")
        for name, value in [("RST_N", 0), ("REF", 0), ("DIVOUT", 0), ("EARLY", 0), ("LOCKWIN", 0),
                            ("VHI", 0), ("VLO", 0), ("SCLK", 0), ("CSB", 1), ("MOSI", 0)]:
            getattr(d, name).value = value
        await Timer(1000, "ps")
        self.t_ref = cocotb.utils.get_sim_time("ps")

    async def ref_cycles(self, n, release_reset_after=None):
        """Free-running REF for n cycles (DIVOUT driven separately)."""
        T = ps(self.T)
        for j in range(n):
            t = self.t_ref + T
            await self._later(t, "REF", 1)
            self.t_ref = t
            if release_reset_after is not None and j == release_reset_after:
                self.dut.RST_N.value = 1
            cocotb.start_soon(self._later(t + ps(self.duty * self.T), "REF", 0))

    # open loop
    async def open_divout(self, stop):
        """DIVOUT of the open ring until stop() is true at a fall; returns the time of that fall."""
        while True:
            code = self.pin("B", unknown=self.ring.measured[0])
            preh = self.pin("PREH", unknown=0)
            f = self.ring.open_f(code, preh)
            n = 16 + self.pin("P", unknown=0)
            period = n / f
            await Timer(ps(8 / f), "ps")
            await self._falling()
            if stop():
                return cocotb.utils.get_sim_time("ps")
            await Timer(ps(period - 8 / f), "ps")
            self.dut.DIVOUT.value = 1

    async def open_until(self, cond, max_cycles):
        """REF and the open ring run until cond() holds at a REF edge (or max_cycles pass)."""
        done = [False]
        T = ps(self.T)

        def stop():
            return done[0]
        div = cocotb.start_soon(self.open_divout(stop))
        for _ in range(max_cycles):
            t = self.t_ref + T
            await self._later(t, "REF", 1)
            self.t_ref = t
            cocotb.start_soon(self._later(t + ps(self.duty * self.T), "REF", 0))
            if cond():
                break
        done[0] = True
        await div
        return cond()

    # closed loop
    def op(self, n_int, frac, vctrl=None):
        p = self.params
        filt, pump, dtc = p["filter"], p["pump"], p["dtc"]
        code = self.pin("B")
        f0, kvco, v0 = self.ring.line(code)
        icp = pump["icp_per_code"] * (self.pin("ICP") + 1)
        delay = [x * self.dtc_scale for x in dtc["delay"]]
        return loop.point(self.f_ref, n_int, frac, 0, filt["r1"], filt["c1"], filt["c2"], icp, kvco, f0, v0,
                          dtc["codes"], delay, mismatch=pump["mismatch"], leak=pump["leak"],
                          t_on=pump["t_on"], zero=self.zero, early_offset=self.early_offset,
                          div_delay=p["divider"]["delay"])

    async def closed(self, n_int, frac, n_cycles, phase, ref_phase=None, vctrl=None, on_pair=None):
        """The closed loop from the last REF edge for n_cycles, the divider's edge `phase` (s) off REF.

        Ends early when PEN falls or on_pair(record) returns True. Returns the model's arrays."""
        op = self.op(n_int, frac)
        v = self.ring.vref if vctrl is None else vctrl
        start = {"vctrl": v, "vc1": v, "phase_error": phase, "acc": 0}
        t_off = self.t_ref
        band = self.pin("B")
        gen = loop.run(op, n_cycles, start, ref_phase)
        ev = next(gen)
        reply = {"len": 16 + self.pin("P"), "d_prev": self.pin("D")}
        stop = False
        try:
            while True:
                ev = gen.send(reply)
                reply = None
                kind = ev[0]
                t = t_off + ps(ev[2])
                now = cocotb.utils.get_sim_time("ps")
                if t > now:
                    await Timer(t - now, "ps")
                if kind == "ref":
                    v = ev[3]
                    self.dut.VHI.value = int(v > VHI_V)
                    self.dut.VLO.value = int(v < VLO_V)
                    self.vctrl.append(v)
                    self.dut.REF.value = 1
                    self.t_ref = t
                    cocotb.start_soon(self._later(t + ps(self.duty * self.T), "REF", 0))
                elif kind == "rise":
                    self.dut.DIVOUT.value = 1
                    n = 16 + self.pin("P")
                    f_now = n * self.f_ref
                    cocotb.start_soon(self._fall(t + ps(8 / f_now)))
                    reply = {"d": self.pin("D"), "len": n}
                    code = self.pin("B")
                    if (code != band or self.ring_moved) and self.ring.has(code):
                        band = code
                        self.ring_moved = False
                        reply["ring"] = self.ring.line(code)
                elif kind == "pair":
                    k, err, slip = ev[1], ev[3], ev[4]
                    trim = signed8(self.pin("ETRIM"))
                    early = err > self.zero + self.early_offset + trim * self.trim_step
                    win = abs(err) < LOCKWIN_S
                    cocotb.start_soon(self._pfd(t + ps(PFD_DELAY_S), early, win))
                    rec = {"k": k, "err": err, "slip": bool(slip), "early": early, "lockwin": win,
                           "trim": trim, "d": self.pin("D"), "p": self.pin("P"), "band": band,
                           "lock": self.pin("LOCK"), "g": int(self.dut.u_lms.g.value)}
                    self.trace.append(rec)
                    if stop or self.pin("PEN") == 0 or (on_pair is not None and on_pair(rec)):
                        stop = True
                        reply = {"stop": True}
        except StopIteration as done:
            return done.value

    async def _fall(self, t):
        now = cocotb.utils.get_sim_time("ps")
        if t > now:
            await Timer(t - now, "ps")
        await self._falling()

    async def _falling(self):
        """DIVOUT falls; the lms's inputs before the edge and its gain and trim after it are kept."""
        d, lms = self.dut, self.dut.u_lms
        sample = None
        if self.record:
            sample = {"early_pin": self.pin("EARLY", 0), "r_d": self.pin_of(lms.r_d), "slip_d": self.pin_of(lms.slip_s),
                      "run": self.pin_of(lms.lms_run), "g_load": self.pin_of(lms.g_load)}
        d.DIVOUT.value = 0
        self.falls += 1
        if sample is not None:
            await Timer(1, "ps")
            sample["g_after"] = self.pin_of(lms.g)
            trim = self.pin_of(lms.trim)
            sample["trim_after"] = None if trim is None else signed8(trim)
            sample["gs_after"] = tuple(self.pin_of(lms.gs[i]) for i in range(8))
            self.samples.append(sample)

    @staticmethod
    def pin_of(handle):
        v = handle.value
        return int(v) if v.is_resolvable else None

    async def _pfd(self, t, early, win):
        now = cocotb.utils.get_sim_time("ps")
        if t > now:
            await Timer(t - now, "ps")
        self.dut.EARLY.value = int(early)
        self.dut.LOCKWIN.value = int(win)
