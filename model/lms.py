"""Sign-sign LMS of the DTC gain, and the servo of EARLY's threshold, in the logic's integer arithmetic.

The architecture's update, paired with the residue r(k) that set D(k) (design review DR1):

    G  -=  mu * s_e * sign(r - rbar)        s_e = +1 when EARLY, else -1
    rbar  +=  (r - rbar) / 2^MEAN_SHIFT

kanto_lms holds r as the RB-bit residue code and the mean as M = rbar * 2^MEAN_SHIFT, so at each
DIVOUT fall that updates:

    dev = (r << 6) - M          M += dev >>> 6          G = clamp(G - mu * s_e * sign(dev), 0, 4095)

with >>> a floor. EARLY(k) = FB(k) - REF(k) > zero + early_offset + trim * SERVO_STEP: the pump's zero,
EARLY's offset from it, and the trim that holds EARLY high half the time (second review, case 2):

    trim = clamp(trim + s_e, -127, 127)

EARLY, r and the slip reach the update through two flops, so the update at fall k acts on the sample
given at fall k - 2. A fall updates (is active) when the LMS runs, the sample did not slip and 64
slip-free samples have been counted (DR8); the trim moves only then. After a load the step is
mu * 8, 4 and 2 for 128 updates each, then mu, so that a gain preset 50 % off converges within the
lock time (DR8).

With SEG8 the logic also learns one gain per eighth of the residue range (DR5, DR29): D is piecewise
linear in r with slope G_i / 8 on segment i (b_i(r) = clamp(r - i 2^11, 0, 2^11)). Each G_i learns by
the sign of EARLY and the size of its basis's deviation from its own mean M_i, in an accumulator
A_i with 11 fraction bits (G_i = A_i >> 11):

    A_i  -=  s_e * ((dev_i >>> 6) * mu) << (2 + gear)

A sign-sign step would give a full vote to a basis that hardly moves (a segment the residue is
always above or below), and those gains walked wide. The one gain G is updated alongside and is the
one averaged.

Near an integer ratio (the fraction within 1/32 of one) G is learnt at N_INT + LEARN_FRAC, averaged
over the last 256 of 4096 updates, rescaled to the ratio and held (second review, case 3). At an
integer ratio (FRAC = 0) G is held at its load and never learnt. LEARN_FRAC
is about 0.414 (sqrt(2) - 1), whose residues spread over the whole range: at exactly 1/2 the residue
takes two values, D = round(G / 16) leaves G free by 8 LSBs, and a gain learnt there is 0.3 % off.
"""

RB = 14
G_MAX = 4095
MU = 1
MEAN_SHIFT = 6
START_AFTER = 64
SERVO_STEP = 0.5e-12
TRIM_MAX = 127
SEG_FRAC = 11
SEG_GAIN_SHIFT = 2
GEARS = ((128, 3), (256, 2), (384, 1))
SEGMENT_BITS = RB - 3
LEARN_FRAC = 0x6A09E6
LEARN_UPDATES = 4096
LEARN_AVERAGE = 256
RAIL_UPDATES = 256
FRAC_BITS = 24


def clamp(x, lo, hi):
    return max(lo, min(hi, x))


def sign(x):
    return (x > 0) - (x < 0)


def n_word(n_int, frac):
    """N in 1/2^24 units, as the sequencer divides by it."""
    return (int(n_int) << FRAC_BITS) + int(frac)


def near_integer(frac):
    """True when the fraction lies within 1/32 of an integer ratio (not on it): learnt and held."""
    frac = int(frac)
    return frac != 0 and min(frac, (1 << FRAC_BITS) - frac) < (1 << FRAC_BITS) // 32


def holds(frac):
    """True when the sequencer holds G: at an integer ratio, whose residue is zero at every fall (D is 0
    whatever G, and sign(r - rbar) would follow the mean's decay alone), and near one, once learnt."""
    return int(frac) == 0 or near_integer(frac)


def divide(num, den):
    """The sequencer's rounded quotient (num + den / 2) / den, clamped to 12 bits."""
    return clamp((num + den // 2) // den, 0, G_MAX)


def rescale(g, word_old, word_new):
    """G for a new ratio: codes per VCO period scale as the period, G * N_old / N_new."""
    return divide(int(g) * word_old, word_new)


def preset(dtcg, word):
    """G from the DTCG register (DTC codes per half a REF period): DTCG * 16 / N."""
    return divide(int(dtcg) * 16 << FRAC_BITS, word)


def basis(r_code):
    """b_i(r) of the eight segments, in residue codes (full scale 2^11 each)."""
    eighth = 1 << SEGMENT_BITS
    return [clamp(r_code - i * eighth, 0, eighth) for i in range(8)]


class Lms:
    """kanto_lms's state: `code(acc)` gives D, `early` decides EARLY, `fall` is one DIVOUT fall."""

    def __init__(self, g, segments=1, mu=MU, enabled=True, learn=False, servo_step=SERVO_STEP):
        if segments not in (1, 8):
            raise ValueError("the LMS keeps one gain or one per eighth of the residue")
        if not 0 <= int(mu) <= 15:
            raise ValueError("mu is a 4-bit register")
        self.segments = segments
        self.mu = int(mu)
        self.enabled = enabled
        self.learn = learn
        self.servo_step = servo_step
        self.trim = 0
        self.delayed = [(False, 0, False), (False, 0, False)]
        self.g_avg = 0
        self.load(g)

    def load(self, g):
        """g_load: every gain to g and the means to mid-range; the trim and the two flops kept."""
        g = int(g)
        if not 0 <= g <= G_MAX:
            raise ValueError(f"G {g} is not a 12-bit code")
        self.g = g
        self.gains = [g] * 8
        self.accs = [g << SEG_FRAC] * 8
        self.mean = (1 << (RB - 1)) << MEAN_SHIFT
        self.means = [(1 << (SEGMENT_BITS - 1)) << MEAN_SHIFT] * 8
        self.cnt = 0
        self.geared = 0
        self.ran = False
        self.updates = 0
        self.g_sum = 0
        self.learn_done = False
        self.rail_cnt = 0
        self.g_rail = False

    def code(self, acc):
        """(D, r): D = min(round(r G / 8), 511) from the accumulator's top RB bits; with eight gains
        D = min((sum_i G_i b_i(r) + 2^16) >> 17, 511)."""
        r_code = int(acc) >> (FRAC_BITS - RB)
        if self.segments == 1:
            total = self.g * r_code
        else:
            total = sum(gi * bi for gi, bi in zip(self.gains, basis(r_code)))
        return min((total + (1 << (RB + 2))) >> (RB + 3), 511), r_code

    def early(self, error, threshold):
        """EARLY of one edge pair: FB - REF beyond the pump's zero, EARLY's offset and the trim."""
        return error > threshold + self.trim * self.servo_step

    def fall(self, early, r_code, slip):
        """One DIVOUT fall with this pair's EARLY, residue and slip; returns whether it updated."""
        early_s, r_s, slip_s = self.delayed[0]
        self.delayed = [self.delayed[1], (bool(early), int(r_code), bool(slip))]
        cnt_next = 0 if slip_s else min(self.cnt + 1, START_AFTER)
        active = self.enabled and not slip_s and cnt_next >= START_AFTER
        self.cnt = cnt_next if self.enabled else 0
        if active:
            self.update(early_s, r_s)
        return active

    def update(self, early_s, r_s):
        s_e = 1 if early_s else -1
        self.ran = True
        # the average and the rail see the gains before this update
        if self.learn and not self.learn_done:
            if self.updates >= LEARN_UPDATES - LEARN_AVERAGE:
                self.g_sum += self.g
            if self.updates == LEARN_UPDATES - 1:
                self.g_avg = (self.g_sum + 128) >> 8
                self.learn_done = True
            self.updates += 1
        watched = [self.g] + (self.gains if self.segments == 8 else [])
        if any(g in (0, G_MAX) for g in watched):
            if self.rail_cnt == RAIL_UPDATES - 1:
                self.g_rail = True
            else:
                self.rail_cnt += 1
        else:
            self.rail_cnt = 0
        self.trim = clamp(self.trim + s_e, -TRIM_MAX, TRIM_MAX)
        step = self.step()
        dev = (r_s << MEAN_SHIFT) - self.mean
        self.mean += dev >> MEAN_SHIFT
        self.g = clamp(self.g - step * s_e * sign(dev), 0, G_MAX)
        shift = self.gear_shift()
        for i, b in enumerate(basis(r_s)):
            dev = (b << MEAN_SHIFT) - self.means[i]
            self.means[i] += dev >> MEAN_SHIFT
            delta = ((dev >> MEAN_SHIFT) * self.mu) << (SEG_GAIN_SHIFT + shift)
            self.accs[i] = clamp(self.accs[i] - s_e * delta, 0, G_MAX << SEG_FRAC)
            self.gains[i] = self.accs[i] >> SEG_FRAC
        self.geared = min(self.geared + 1, GEARS[-1][0])

    def gear_shift(self):
        """How far the step is shifted up while the updates since the load are few."""
        for end, shift in GEARS:
            if self.geared < end:
                return shift
        return 0

    def step(self):
        return self.mu << self.gear_shift()
