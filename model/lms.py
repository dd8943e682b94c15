"""Sign-sign LMS of the DTC gain, and the EARLY servo ahead of it.

The architecture's update, paired with the residue r(k) that set D(k) (design review DR1):

    G  -=  mu * sign(EARLY(k)) * sign(r(k) - rbar)
    rbar +=  (r(k) - rbar) / 2^MEAN_SHIFT

EARLY(k) = FB(k) - REF(k) > zero + early_offset + s(k): the pump's zero, EARLY's measured offset
from it, and the servo s that holds EARLY high half the time (second review, case 2):

    s  +=  SERVO_STEP * sign(EARLY(k))

With SEGMENTS = 8 the logic keeps one gain per eighth of the residue range (DR5, DR29): D is a
piecewise-linear function of r with slope G_i / 8 on segment i, and each gain is updated on its own
basis b_i(r) = clip(8 r - i, 0, 1) in place of r. With one segment b_0(r) = r and the update above.
G is an integer in eighths of a DTC code (12 bits, saturating); the residue is the accumulator's
top RB bits, as rtl/kanto_dsm.sv forms the code.

The update runs from TRACK after START_AFTER slip-free cycles and skips a cycle that slipped (DR8).
Near an integer ratio (fraction within HOLD_NEAR of an integer) the gain is learnt at a mid-range
fraction and held (second review, case 3): see `near_integer`. That fraction is LEARN_FRAC (about
0.414, sqrt(2) - 1), whose residues spread over the whole range: at exactly 1/2 the residue takes two
values, D = round(G / 16) leaves G free by 8 LSBs, and a gain learnt there is 0.3 % off.
"""

RB = 14
G_MAX = 4095
MU = 1
MEAN_SHIFT = 6
START_AFTER = 64
SERVO_STEP = 0.5e-12
HOLD_NEAR = 1.0 / 32
LEARN_FRAC = 0x6A09E6


def near_integer(frac_word):
    """True when the fraction lies within HOLD_NEAR of an integer ratio, where G is held."""
    alpha = frac_word / float(1 << 24)
    return min(alpha, 1.0 - alpha) < HOLD_NEAR


def rescale(g, n_old, n_new):
    """G for a new ratio: codes per VCO period scale as the period, G * N_old / N_new."""
    return max(0, min(G_MAX, int(round(g * n_old / n_new))))


class Lms:
    """State of the DTC-gain LMS and of the EARLY servo; `code(acc)` gives D, `update` learns."""

    def __init__(self, g, segments=1, mu=MU, mean_shift=MEAN_SHIFT, servo_step=SERVO_STEP,
                 start_after=START_AFTER, enabled=True):
        if segments not in (1, 8):
            raise ValueError("the LMS keeps one gain or one per eighth of the residue")
        self.gains = [int(g)] * segments
        self.means = [0.5 if segments == 1 else 0.5] * segments
        self.segments = segments
        self.mu = int(mu)
        self.mean_shift = mean_shift
        self.servo_step = servo_step
        self.start_after = start_after
        self.enabled = enabled
        self.servo = 0.0
        self.updates = 0

    @property
    def g(self):
        return self.gains[0] if self.segments == 1 else sum(self.gains) / self.segments

    def basis(self, r_code):
        """b_i(r) in units of the RB-bit residue code (full scale 2^RB)."""
        if self.segments == 1:
            return [r_code]
        eighth = 1 << (RB - 3)
        return [min(max(r_code - i * eighth, 0), eighth) for i in range(8)]

    def code(self, acc):
        """D = min(round(sum_i G_i b_i / 8), 511) from the 24-bit accumulator, as the logic forms it."""
        r_code = acc >> (24 - RB)
        if self.segments == 1:
            total = self.gains[0] * r_code
        else:
            total = sum(gi * bi for gi, bi in zip(self.gains, self.basis(r_code)))
        return min((total + (1 << (RB + 2))) >> (RB + 3), 511), r_code

    def early(self, error, threshold):
        """EARLY of one edge pair: FB - REF beyond the pump's zero, EARLY's offset and the servo."""
        return error > threshold + self.servo

    def update(self, early, r_code, active):
        """One cycle: the servo always runs; the gains only when active (after START_AFTER, no slip)."""
        sign_e = 1 if early else -1
        self.servo += self.servo_step * sign_e
        if not (self.enabled and active):
            return
        full = float(1 << RB)
        for i, b in enumerate(self.basis(r_code)):
            x = b / (full if self.segments == 1 else full / 8)
            dev = x - self.means[i]
            self.means[i] += dev / (1 << self.mean_shift)
            if dev != 0:
                step = self.mu * sign_e * (1 if dev > 0 else -1)
                self.gains[i] = max(0, min(G_MAX, self.gains[i] - step))
        self.updates += 1
