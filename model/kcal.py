"""KCAL: the pump code from two counts of DIVOUT, as the sequencer's integer arithmetic does it.

With VCTRL preset at VREF and then at VREFH, the logic counts DIVOUT over 2,048 reference cycles.
A count is 2048 * f / (N * f_ref), so its difference over the count at VREF is the ring's relative
tuning over VREFH - VREF, and

    Kvco/f = dc / (2048 * DV)        (DV = 0.2 V by design)
    Icp * Kvco/f = ICP_LSB * (code + 1) * dc / (2048 * DV)

That chord is the slope half a DV above VREF, but the band search leaves the loop anywhere within
about half a band step of VREF, and the ring's f(VCTRL) bends: its slope falls by a fraction CURVE of
itself over one DV (0.35 at tt, 0.42 at ss_hot, the model bench's three levels a band). At the loop's
own VCTRL, u DV from VREF with u = (2048 - count_vref) / dc (the count at lock is 2048), the slope is

    Kvco = chord * (1 - CURVE u) / (1 - CURVE / 2)

The code is the one whose Icp * Kvco/f there lies nearest the design value 5.1 uA/V:

    code + 1 = round(K / (dc - CURVE (2048 - count_vref))),
    K = 5.1 uA/V * 2048 * DV / ICP_LSB * (1 - CURVE / 2) = 543.13

with CURVE = 3/8. The logic holds K and the divisor in fixed point with K_BITS fraction bits (the
divisor 16 dc - 6 (2048 - count_vref), exact) and rounds by adding half the divisor. Its constants are
design values: it knows neither the corner's Icp, its VREFH - VREF nor its curve.
"""

CYCLES = 2048
DV = 0.2
ICP_LSB = 3.125e-6
DESIGN = 5.1e-6
K_BITS = 4
CURVE_NUM, CURVE_DEN = 3, 8
CURVE_FIXED = (CURVE_NUM << K_BITS) // CURVE_DEN     # 6: CURVE in K_BITS fraction bits, exact
K_FIXED = int(round(DESIGN * CYCLES * DV / ICP_LSB * (1 << K_BITS) * (1 - CURVE_NUM / (2 * CURVE_DEN))))
CODE_MAX = 63


def count(f_ring, n, f_ref, cycles=CYCLES):
    """DIVOUT edges in `cycles` reference cycles with the ring at f_ring and the divider at n."""
    return int(cycles * f_ring / (n * f_ref))


def k_fixed(cycles=CYCLES):
    """K for counts of `cycles` REF cycles, as the sequencer scales it: K_FIXED * cycles / 2048, rounded."""
    return (K_FIXED * cycles + CYCLES // 2) // CYCLES


def divisor(count_vref, count_vrefh, cycles=CYCLES):
    """16 (dc - CURVE (cycles - count_vref)): the count difference at the loop's own VCTRL."""
    dc = int(count_vrefh) - int(count_vref)
    return (dc << K_BITS) - CURVE_FIXED * (cycles - int(count_vref))


def code(count_vref, count_vrefh, cycles=CYCLES):
    """Pump code from the two integer counts: code + 1 = round(K / divisor), clamped to 0..63; 63 when
    the ring does not speed up between the counts or the divisor is not positive."""
    if int(count_vref) != count_vref or int(count_vrefh) != count_vrefh:
        raise ValueError("KCAL counts are integers")
    if int(count_vrefh) - int(count_vref) <= 0:
        return CODE_MAX
    den = divisor(count_vref, count_vrefh, cycles)
    if den <= 0:
        return CODE_MAX
    plus_one = (k_fixed(cycles) + den // 2) // den
    return max(0, min(CODE_MAX, plus_one - 1))


def calibrate(f_vref, f_vrefh, n, f_ref):
    """Both counts and the code for a ring at f_vref and f_vrefh (Hz) and a divider at n."""
    c0 = count(f_vref, n, f_ref)
    c1 = count(f_vrefh, n, f_ref)
    return c0, c1, code(c0, c1)
