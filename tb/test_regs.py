"""Tests of rtl/kanto_regs.sv alone, through its SPI port. Run: python3 tb/test_regs.py [build_dir]"""

import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer, ValueChange

TB = Path(__file__).resolve().parent
ROOT = TB.parent
if str(TB) not in sys.path:
    sys.path.insert(0, str(TB))

from spi import GO, T_REF_PS, SpiMaster  # noqa: E402

# name: (address, writable bits, reset)
REGS = {
    "CTRL": (0x00, 0x3F, 0x08),
    "NINT": (0x01, 0x1F, 18),
    "FRAC0": (0x02, 0xFF, 0x00),
    "FRAC1": (0x03, 0xFF, 0x00),
    "FRAC2": (0x04, 0xFF, 0x00),
    "BAND": (0x05, 0x3F, 32),
    "ICP": (0x06, 0x3F, 23),
    "DTCG0": (0x07, 0xFF, 0x60),
    "DTCG1": (0x08, 0x0F, 0x09),
    "MU": (0x09, 0x0F, 1),
}
STATUS, STATE, BANDNOW, ICPNOW, GNOW0, GNOW1, ETRIMNOW = range(0x10, 0x17)
CFG = ("cfg_en", "cfg_byp", "cfg_auto", "cfg_lms_en", "cfg_preset_en", "cfg_seg8", "cfg_n_int",
       "cfg_frac", "cfg_band", "cfg_icp", "cfg_dtcg", "cfg_mu")
ST = ("st_lock", "st_lol", "st_calfail", "st_timeout", "st_state", "st_band", "st_icp", "st_g", "st_etrim")


def clamp_n(n):
    return min(max(n, 16), 20)


def word(shadow):
    """The active word that a GO makes of shadow register values."""
    ctrl = shadow["CTRL"]
    return {
        "cfg_en": ctrl & 1, "cfg_byp": ctrl >> 1 & 1, "cfg_auto": ctrl >> 2 & 1,
        "cfg_lms_en": ctrl >> 3 & 1, "cfg_preset_en": ctrl >> 4 & 1, "cfg_seg8": ctrl >> 5 & 1,
        "cfg_n_int": clamp_n(shadow["NINT"]),
        "cfg_frac": shadow["FRAC2"] << 16 | shadow["FRAC1"] << 8 | shadow["FRAC0"],
        "cfg_band": shadow["BAND"], "cfg_icp": shadow["ICP"],
        "cfg_dtcg": shadow["DTCG1"] << 8 | shadow["DTCG0"], "cfg_mu": shadow["MU"],
    }


RESET_SHADOW = {name: reset for name, (_, _, reset) in REGS.items()}
RESET_WORD = word(RESET_SHADOW)


def active(dut):
    return {name: int(getattr(dut, name).value) for name in CFG}


def set_status(dut, **values):
    for name in ST:
        getattr(dut, name).value = values.get(name, 0)


async def reset(dut, cycles=4):
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, cycles)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)


async def setup(dut, period_ps=4 * T_REF_PS):
    cocotb.start_soon(Clock(dut.clk, T_REF_PS, "ps").start())
    set_status(dut)
    spi = SpiMaster(dut.sclk, dut.csb, dut.mosi, dut.miso, period_ps)
    await reset(dut)
    return spi


class Monitor:
    """Samples outputs at every falling REF edge (mid-cycle)."""

    def __init__(self, dut, names):
        self.dut, self.names, self.samples = dut, names, []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await FallingEdge(self.dut.clk)
            self.samples.append({n: str(getattr(self.dut, n).value) for n in self.names})

    def column(self, name):
        return [int(s[name], 2) for s in self.samples]


def pulses(values):
    """(start index, length) of each run of ones."""
    runs, start = [], None
    for i, v in enumerate(values + [0]):
        if v and start is None:
            start = i
        elif not v and start is not None:
            runs.append((start, i - start))
            start = None
    return runs


@cocotb.test()
async def test_reset_values(dut):
    spi = await setup(dut)
    assert active(dut) == RESET_WORD, active(dut)
    assert int(dut.go.value) == 0 and int(dut.band_written.value) == 0 and int(dut.lol_clear.value) == 0
    for name, (addr, _, reset_value) in REGS.items():
        got = await spi.read(addr)
        assert got == reset_value, f"{name} reads 0x{got:02x}, reset 0x{reset_value:02x}"
    assert await spi.read(GO) == 0
    for name, (addr, mask, _) in REGS.items():
        await spi.write(addr, 0xA5 & mask ^ mask)
    await spi.go()
    assert active(dut) != RESET_WORD
    await reset(dut)
    assert active(dut) == RESET_WORD, active(dut)
    for name, (addr, _, reset_value) in REGS.items():
        got = await spi.read(addr)
        assert got == reset_value, f"{name} after a second reset reads 0x{got:02x}, reset 0x{reset_value:02x}"


@cocotb.test()
async def test_shadow_readback(dut):
    spi = await setup(dut)
    for pattern in (0xFF, 0x00, 0xA5, 0x5A):
        for name, (addr, mask, _) in REGS.items():
            await spi.write(addr, pattern)
        for name, (addr, mask, _) in REGS.items():
            got = await spi.read(addr)
            assert got == pattern & mask, f"{name} wrote 0x{pattern:02x}, reads 0x{got:02x}"
        assert active(dut) == RESET_WORD, "a shadow write reached the active word without GO"
    for name, (addr, mask, _) in REGS.items():
        await spi.write(addr, (addr * 37 + 11) & 0xFF)
    for name, (addr, mask, _) in REGS.items():
        got = await spi.read(addr)
        assert got == (addr * 37 + 11) & mask, f"{name} reads 0x{got:02x}"


async def commit_checked(dut, spi, writes, old, new):
    """Writes (address, value) in separate frames, then GO; the active word goes from old to new in one cycle."""
    mon = Monitor(dut, CFG + ("go", "band_written"))
    for addr, value in writes:
        await spi.write(addr, value)
        assert active(dut) == old, f"active word changed before GO, after writing 0x{addr:02x}"
    await spi.go()
    await ClockCycles(dut.clk, 4)
    mon.task.cancel()
    words = [{n: int(s[n], 2) for n in CFG} for s in mon.samples]
    go = mon.column("go")
    changes = [i for i in range(1, len(words)) if words[i] != words[i - 1]]
    assert len(changes) == 1, f"the active word changed in {len(changes)} cycles"
    i = changes[0]
    assert words[i - 1] == old and words[i] == new, (words[i - 1], words[i], new)
    assert all(w == old for w in words[:i]) and all(w == new for w in words[i:])
    assert pulses(go) == [(i, 1)], f"go {pulses(go)}, word changed at sample {i}"
    return mon.samples[i]["band_written"]


@cocotb.test()
async def test_go_commits_together(dut):
    spi = await setup(dut)
    shadow = dict(RESET_SHADOW)
    # 16.99 at band 40 with BYP, in separate frames
    steps = {"NINT": 16, "FRAC0": 0xA4, "FRAC1": 0x70, "FRAC2": 0xFD, "BAND": 40, "CTRL": 0x0B,
             "ICP": 41, "DTCG0": 0x34, "DTCG1": 0x0C, "MU": 7}
    shadow.update(steps)
    old, new = RESET_WORD, word(shadow)
    assert new["cfg_n_int"] == 16 and new["cfg_frac"] == 0xFD70A4 and new["cfg_byp"] == 1
    await commit_checked(dut, spi, [(REGS[n][0], v) for n, v in steps.items()], old, new)
    # 16.99 -> 17.01, N_INT and FRAC in separate frames, then BAND and BYP
    steps = {"NINT": 17, "FRAC0": 0x5C, "FRAC1": 0x8F, "FRAC2": 0x02, "BAND": 12, "CTRL": 0x09}
    shadow.update(steps)
    old, new = new, word(shadow)
    await commit_checked(dut, spi, [(REGS[n][0], v) for n, v in steps.items()], old, new)
    assert active(dut)["cfg_frac"] == 0x028F5C and active(dut)["cfg_n_int"] == 17 and active(dut)["cfg_byp"] == 0


@cocotb.test()
async def test_n_int_clamp(dut):
    spi = await setup(dut)
    for n in (3, 25, 0, 15, 16, 17, 18, 19, 20, 21, 31):
        await spi.write(REGS["NINT"][0], n)
        await spi.go()
        got = int(dut.cfg_n_int.value)
        assert got == clamp_n(n), f"N_INT {n}: active {got}, expected {clamp_n(n)}"
        assert await spi.read(REGS["NINT"][0]) == n, "the shadow must keep the written value"
    await spi.write(REGS["NINT"][0], 3)
    await spi.go()
    assert int(dut.cfg_n_int.value) == 16
    await spi.write(REGS["NINT"][0], 25)
    await spi.go()
    assert int(dut.cfg_n_int.value) == 20


@cocotb.test()
async def test_band_written(dut):
    spi = await setup(dut)
    mon = Monitor(dut, ("go", "band_written"))
    band = REGS["BAND"][0]
    expected = []

    async def go_expect(flag):
        await spi.go()
        expected.append(flag)

    await go_expect(0)
    await spi.write(band, 40)
    await go_expect(1)
    await go_expect(0)
    await spi.write(band, 40)
    await go_expect(1)
    await spi.write(REGS["NINT"][0], 19)
    await go_expect(0)
    for name, value in (("ICP", 10), ("MU", 11), ("FRAC0", band), ("CTRL", band << 1)):
        await spi.write(REGS[name][0], value)
    await go_expect(0)
    await spi.frame(band << 8 | 7, nbits=9)
    await spi.frame(band << 8 | 7, nbits=15)
    await go_expect(0)
    await spi.read(band)
    await go_expect(0)
    await spi.write(band, 3)
    await spi.write(REGS["ICP"][0], 9)
    await go_expect(1)
    await ClockCycles(dut.clk, 2)
    mon.task.cancel()
    go = mon.column("go")
    runs = pulses(go)
    assert [n for _, n in runs] == [1] * len(expected), f"go pulses {runs}"
    flags = [int(mon.samples[i]["band_written"], 2) for i, _ in runs]
    assert flags == expected, f"band_written at the GOs {flags}, expected {expected}"
    assert int(dut.cfg_band.value) == 3


@cocotb.test()
async def test_cut_frame_dropped(dut):
    spi = await setup(dut)
    mon = Monitor(dut, ("go", "lol_clear"))
    nint = REGS["NINT"][0]
    await spi.write(nint, 20)
    await spi.frame(nint << 8 | 17, nbits=9)
    assert await spi.read(nint) == 20
    await spi.frame(nint << 8 | 17, nbits=15)
    assert await spi.read(nint) == 20
    await spi.frame(GO << 8, nbits=15)
    await spi.frame(STATUS << 8 | 0x02, nbits=15)
    await ClockCycles(dut.clk, 2)
    assert sum(mon.column("go")) == 0 and sum(mon.column("lol_clear")) == 0
    assert active(dut) == RESET_WORD
    # the next full frame is aligned
    await spi.write(nint, 19)
    assert await spi.read(nint) == 19
    await spi.go()
    assert int(dut.cfg_n_int.value) == 19
    mon.task.cancel()


@cocotb.test()
async def test_status_read(dut):
    spi = await setup(dut)
    cases = [
        (dict(st_lock=1, st_lol=0, st_calfail=1, st_timeout=0, st_state=5, st_band=0x2A, st_icp=0x15,
              st_g=0xABC, st_etrim=0x5A),
         {STATUS: 0x05, STATE: 5, BANDNOW: 0x2A, ICPNOW: 0x15, GNOW0: 0xBC, GNOW1: 0x0A, ETRIMNOW: 0x5A}),
        (dict(st_lock=0, st_lol=1, st_calfail=0, st_timeout=1, st_state=2, st_band=0x15, st_icp=0x2A,
              st_g=0x543, st_etrim=0x25),
         {STATUS: 0x0A, STATE: 2, BANDNOW: 0x15, ICPNOW: 0x2A, GNOW0: 0x43, GNOW1: 0x05, ETRIMNOW: 0x25}),
        (dict(st_lock=1, st_lol=1, st_calfail=1, st_timeout=1, st_state=7, st_band=63, st_icp=63,
              st_g=4095, st_etrim=127),
         {STATUS: 0x0F, STATE: 7, BANDNOW: 63, ICPNOW: 63, GNOW0: 0xFF, GNOW1: 0x0F, ETRIMNOW: 0x7F}),
    ]
    for values, expected in cases:
        set_status(dut, **values)
        for addr, value in expected.items():
            got = await spi.read(addr)
            assert got == value, f"0x{addr:02x} reads 0x{got:02x}, expected 0x{value:02x}"
        for addr in [GO] + list(range(0x0A, 0x0F)) + [0x17, 0x20, 0x40, 0x7F]:
            got = await spi.read(addr)
            assert got == 0, f"unused 0x{addr:02x} reads 0x{got:02x}"


@cocotb.test()
async def test_lol_clear(dut):
    spi = await setup(dut)
    set_status(dut, st_lol=1, st_timeout=1)
    mon = Monitor(dut, ("lol_clear", "go"))
    await spi.write(STATUS, 0x02)
    first = pulses(mon.column("lol_clear"))
    assert [n for _, n in first] == [1], f"lol_clear after writing 0x02: {first}"
    for value in (0x00, 0xFD, 0x01):
        await spi.write(STATUS, value)
    await spi.read(STATUS)
    await spi.go()
    assert len(pulses(mon.column("lol_clear"))) == 1, "lol_clear without a 1 in STATUS bit 1"
    await spi.write(STATUS, 0xFF)
    await ClockCycles(dut.clk, 2)
    mon.task.cancel()
    runs = pulses(mon.column("lol_clear"))
    assert [n for _, n in runs] == [1, 1], f"lol_clear {runs}"
    assert sum(mon.column("go")) == 1
    assert active(dut) == RESET_WORD
    for name, (addr, _, reset_value) in REGS.items():
        assert await spi.read(addr) == reset_value, f"{name} changed by a STATUS write"


@cocotb.test()
async def test_miso_idle_zero(dut):
    cocotb.start_soon(Clock(dut.clk, T_REF_PS, "ps").start())
    set_status(dut, st_lock=1, st_lol=1, st_calfail=1, st_timeout=1, st_state=7, st_band=63, st_icp=63,
               st_g=4095, st_etrim=127)
    spi = SpiMaster(dut.sclk, dut.csb, dut.mosi, dut.miso)
    dut.rst_n.value = 0
    await RisingEdge(dut.clk)
    state = {"reading": False}
    seen = []

    async def watch():
        while True:
            await FallingEdge(dut.clk)
            seen.append((str(dut.miso.value), state["reading"]))

    task = cocotb.start_soon(watch())
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)
    for name, (addr, _, _) in REGS.items():
        await spi.write(addr, 0xFF)
    await spi.go()
    for addr in [a for a, _, _ in REGS.values()] + [STATUS, STATE, BANDNOW, ICPNOW, GNOW0, GNOW1, ETRIMNOW]:
        state["reading"] = True
        bits = await spi.frame(0x8000 | addr << 8)
        state["reading"] = False
        assert bits[:8] == "0" * 8, f"MISO during the address bits of a read: {bits[:8]}"
        assert bits[8:] != "0" * 8, f"0x{addr:02x} read all zeros; the case needs ones on MISO"
        await ClockCycles(dut.clk, 8)
    await spi.write(STATUS, 0x02)
    await ClockCycles(dut.clk, 8)
    task.cancel()
    idle = [v for v, reading in seen if not reading]
    busy = [v for v, reading in seen if reading]
    assert len(idle) > 100 and set(idle) == {"0"}, f"MISO outside reads: {sorted(set(idle))}"
    assert set(busy) <= {"0", "1"}, f"MISO during reads: {sorted(set(busy))}"


async def timed_reads(dut, spi, patterns):
    """Writes and reads back patterns; returns (setup, hold) in ps of every MISO change around SCLK's rises."""
    changes = []

    async def watch():
        while True:
            await ValueChange(dut.miso)
            changes.append(_now_ps())

    task = cocotb.start_soon(watch())
    spi.rises.clear()
    for addr, value in patterns:
        await spi.write(addr, value)
        got = await spi.read(addr)
        assert got == value, f"SCLK {spi.period_ps} ps: 0x{addr:02x} wrote 0x{value:02x}, read 0x{got:02x}"
    task.cancel()
    rises = spi.rises
    assert changes, "MISO never moved"
    setup = min(min((r - t for r in rises if r > t), default=10**12) for t in changes)
    hold = min(min((t - r for r in rises if r <= t), default=10**12) for t in changes)
    return setup, hold


def _now_ps():
    from cocotb.utils import get_sim_time
    return get_sim_time("ps")


@cocotb.test()
async def test_sclk_ref4_every_phase(dut):
    spi = await setup(dut)
    patterns = [(REGS["FRAC0"][0], 0xA5), (REGS["FRAC1"][0], 0x5A), (REGS["DTCG0"][0], 0xFF),
                (REGS["FRAC2"][0], 0x81)]
    for offset in (0, 1, 5000, 10000, 15000, 19999):
        await RisingEdge(dut.clk)
        await Timer(offset + T_REF_PS, "ps")
        setup_ps, hold_ps = await timed_reads(dut, spi, patterns)
        dut._log.info("REF/4, SCLK %d ps after REF: MISO setup %d ps, hold %d ps", offset, setup_ps, hold_ps)
        assert setup_ps >= T_REF_PS, f"offset {offset}: MISO changed {setup_ps} ps before a rising SCLK"
        assert hold_ps >= 2 * T_REF_PS, f"offset {offset}: MISO changed {hold_ps} ps after a rising SCLK"


@cocotb.test()
async def test_sclk_slower(dut):
    spi = await setup(dut)
    patterns = [(REGS["FRAC0"][0], 0xC3), (REGS["BAND"][0], 0x2D), (REGS["FRAC2"][0], 0x7E)]
    for period_ps in (90000, 200000, 1000000):
        slow = SpiMaster(dut.sclk, dut.csb, dut.mosi, dut.miso, period_ps)
        await Timer(3333, "ps")
        setup_ps, hold_ps = await timed_reads(dut, slow, patterns)
        dut._log.info("SCLK %d ps: MISO setup %d ps, hold %d ps", period_ps, setup_ps, hold_ps)
        assert setup_ps >= T_REF_PS and hold_ps >= 2 * T_REF_PS
    assert await spi.read(REGS["BAND"][0]) == 0x2D


def run_regs(build_dir=ROOT / "build/regs", rtl=ROOT / "rtl/kanto_regs.sv"):
    import run_logic
    return run_logic.run_block("test_regs", "kanto_regs", rtl, build_dir)


if __name__ == "__main__":
    sys.exit(run_regs(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/regs"))
