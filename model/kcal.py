"""KCAL: the pump code from two counts of DIVOUT, as the sequencer's integer arithmetic does it.

With VCTRL preset at VREF and then at VREFH, the logic counts DIVOUT over 2,048 reference cycles.
A count is 2048 * f / (N * f_ref), so its difference over the count at VREF is the ring's relative
tuning over VREFH - VREF, and

    Kvco/f = dc / (2048 * DV)        (DV = 0.2 V by design)
    Icp * Kvco/f = ICP_LSB * (code + 1) * dc / (2048 * DV)

The code is the one whose Icp * Kvco/f lies nearest the design value 5.1 uA/V:

    code + 1 = round(K / dc),  K = 5.1 uA/V * 2048 * DV / ICP_LSB = 668.47

The logic holds K in fixed point with K_BITS fraction bits and rounds by adding half the divisor.
Its constants are design values: it knows neither the corner's Icp nor its VREFH - VREF.
"""

CYCLES = 2048
DV = 0.2
ICP_LSB = 3.125e-6
DESIGN = 5.1e-6
K_BITS = 4
K_FIXED = int(round(DESIGN * CYCLES * DV / ICP_LSB * (1 << K_BITS)))
CODE_MAX = 63


def count(f_ring, n, f_ref, cycles=CYCLES):
    """DIVOUT edges in `cycles` reference cycles with the ring at f_ring and the divider at n."""
    return int(cycles * f_ring / (n * f_ref))


def k_fixed(cycles=CYCLES):
    """K for counts of `cycles` REF cycles, as the sequencer scales it: K_FIXED * cycles / 2048, rounded."""
    return (K_FIXED * cycles + CYCLES // 2) // CYCLES


def code(count_vref, count_vrefh, cycles=CYCLES):
    """Pump code from the two integer counts: code + 1 = round(K / dc), clamped to 0..63."""
    if int(count_vref) != count_vref or int(count_vrefh) != count_vrefh:
        raise ValueError("KCAL counts are integers")
    dc = int(count_vrefh) - int(count_vref)
    if dc <= 0:
        return CODE_MAX
    plus_one = (k_fixed(cycles) + (dc << (K_BITS - 1))) // (dc << K_BITS)
    return max(0, min(CODE_MAX, plus_one - 1))


def calibrate(f_vref, f_vrefh, n, f_ref):
    """Both counts and the code for a ring at f_vref and f_vrefh (Hz) and a divider at n."""
    c0 = count(f_vref, n, f_ref)
    c1 = count(f_vrefh, n, f_ref)
    return c0, c1, code(c0, c1)
