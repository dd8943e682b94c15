"""SPI master for the register port of kanto_regs and kanto_logic (mode 0, 16-bit frames)."""

from cocotb.triggers import Timer

T_REF_PS = 20000
GO = 0x0F


class SpiError(Exception):
    pass


class SpiMaster:
    """Drives SCLK, CSB and MOSI; samples MISO on SCLK's rising edge.

    period_ps is SCLK's period (REF/4 = 80 ns by default; the slave allows no faster).
    gap_ps is CSB's high time between frames; the slave needs at least two REF cycles of it.
    """

    def __init__(self, sclk, csb, mosi, miso, period_ps=4 * T_REF_PS, gap_ps=None):
        if period_ps < 4 * T_REF_PS or period_ps % 2:
            raise ValueError("SCLK period must be an even number of ps, at least REF/4")
        self.sclk, self.csb, self.mosi, self.miso = sclk, csb, mosi, miso
        self.period_ps = period_ps
        self.gap_ps = period_ps if gap_ps is None else gap_ps
        self.rises = []
        self.idle()

    def idle(self):
        self.sclk.value = 0
        self.csb.value = 1
        self.mosi.value = 0

    async def frame(self, word, nbits=16):
        """Shifts out the top nbits of a 16-bit word; nbits < 16 cuts the frame short.

        Returns the MISO bits sampled at the rising edges, MSB first, as a string of '0', '1', 'x', 'z'.
        """
        half = self.period_ps // 2
        seen = []
        self.csb.value = 0
        for i in range(nbits):
            self.mosi.value = (word >> (15 - i)) & 1
            await Timer(half, "ps")
            self.sclk.value = 1
            seen.append(str(self.miso.value).lower())
            self.rises.append(_now_ps())
            await Timer(half, "ps")
            self.sclk.value = 0
        self.mosi.value = 0
        await Timer(half, "ps")
        self.csb.value = 1
        await Timer(self.gap_ps, "ps")
        return "".join(seen)

    async def write(self, addr, value):
        _check(addr, value)
        await self.frame((addr << 8) | value)

    async def read(self, addr):
        _check(addr, 0)
        bits = await self.frame(0x8000 | (addr << 8))
        if any(b not in "01" for b in bits[8:]):
            raise SpiError(f"MISO unresolved while reading 0x{addr:02x}: {bits[8:]}")
        return int(bits[8:], 2)

    async def go(self):
        await self.write(GO, 0)


def _check(addr, value):
    if not 0 <= addr < 128 or not 0 <= value < 256:
        raise ValueError(f"address 0x{addr:x} or value 0x{value:x} out of range")


def _now_ps():
    from cocotb.utils import get_sim_time
    return get_sim_time("ps")
