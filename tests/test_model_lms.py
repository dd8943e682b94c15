import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import lms, loop  # noqa: E402

F_REF = 50e6
LSB = 3.6e-12
MID = 1 << 13


def point(frac=0.3, g_scale=1.0, early_offset=0.0, inl=0.0):
    n_int = 18
    fw = int(round(frac * 2 ** 24))
    f_out = (n_int + fw / 2 ** 24) * F_REF
    codes = np.arange(512)
    delay = 1e-9 + codes * LSB + inl * np.sin(np.pi * codes / 511)
    g = int(round(8 / (f_out * LSB) * g_scale))
    op = loop.point(F_REF, n_int, fw, g, 17e3, 47e-12, 3.6e-12, 40e-6, 0.12 * f_out, f_out, 0.9,
                    codes, delay, mismatch=0.006, t_on=200e-12, zero=15e-12,
                    early_offset=early_offset, div_delay=0.5e-9)
    return op, 8 / (f_out * LSB)


def start(op):
    return {"vctrl": 0.9, "vc1": 0.9, "phase_error": op["zero"], "acc": 0}


def primed(g, early=False, r=MID, spent=True, **kw):
    """An LMS after 63 slip-free falls of one sample: the next fall is its first update."""
    gain = lms.Lms(g, **kw)
    if spent:
        # gears spent: the step is mu
        gain.geared = lms.GEARS[-1][0]
    for _ in range(63):
        assert not gain.fall(early, r, False)
    return gain


def falls(gain, early, r, n, slip=False):
    for _ in range(n):
        gain.fall(early, r, slip)


class Traced(lms.Lms):
    """The LMS with its gain and trim after each update."""

    def __init__(self, *args, **kw):
        super().__init__(*args, **kw)
        self.g_trace, self.trims = [], []

    def fall(self, early, r_code, slip):
        active = super().fall(early, r_code, slip)
        if active:
            self.g_trace.append(self.g)
            self.trims.append(self.trim)
        return active


class Flipped(lms.Lms):
    """The update with EARLY's sign reversed: G moves the wrong way."""

    def fall(self, early, r_code, slip):
        return super().fall(not early, r_code, slip)


class Converges(unittest.TestCase):
    def run_lms(self, g_scale, cycles, cls=lms.Lms, **kw):
        op, g_ideal = point(g_scale=g_scale, **kw)
        gain = cls(op["g"], servo_step=0.0 if cls is Flipped else lms.SERVO_STEP)
        out = loop.simulate(op, cycles, start(op), lms=gain)
        return out["g"], g_ideal

    def test_ten_percent_either_side(self):
        for scale in [0.9, 1.1]:
            g, ideal = self.run_lms(scale, 1200)
            self.assertLess(abs(np.mean(g[-200:]) / ideal - 1), 0.01, scale)

    def test_fifty_percent_either_side(self):
        for scale in [0.5, 1.5]:
            g, ideal = self.run_lms(scale, 3500)
            self.assertLess(abs(np.mean(g[-200:]) / ideal - 1), 0.01, scale)
            # each update moves G towards the answer
            self.assertEqual(np.sign(g[800] - g[0]), np.sign(ideal - g[0]))

    def test_flipped_sign_runs_away(self):
        g, ideal = self.run_lms(1.02, 1500, cls=Flipped)
        self.assertGreater(abs(g[-1] / ideal - 1), 0.2)

    def test_biased_early_with_its_servo(self):
        # 40 ps of EARLY offset: the trim ahead of EARLY brings it back to the pump's zero
        op, ideal = point(g_scale=1.1, early_offset=40e-12)
        gain = Traced(op["g"])
        out = loop.simulate(op, 2500, start(op), lms=gain)
        self.assertLess(abs(np.mean(out["g"][-200:]) / ideal - 1), 0.01)
        self.assertAlmostEqual(np.mean(gain.trims[-200:]), -80, delta=1)
        # without the trim EARLY hardly changes and G stays wrong (second review, case 2)
        op, ideal = point(g_scale=1.1, early_offset=40e-12)
        out = loop.simulate(op, 2500, start(op), lms=lms.Lms(op["g"], servo_step=0.0))
        self.assertGreater(np.mean(out["g"][-200:]) / ideal - 1, 0.03)

    def test_biased_early_inside_the_trim(self):
        # 30 ps of EARLY offset needs 60 of the trim's 127 codes; it dithers about -60
        op, ideal = point(g_scale=1.1, early_offset=30e-12)
        gain = Traced(op["g"])
        out = loop.simulate(op, 2500, start(op), lms=gain)
        self.assertLess(abs(np.mean(out["g"][-200:]) / ideal - 1), 0.01)
        self.assertAlmostEqual(np.mean(gain.trims[-200:]), -60, delta=1)
        self.assertEqual(gain.trim, -59)

    def test_fifty_percent_sooner_with_the_gears(self):
        for scale in [0.5, 1.5]:
            updates = []
            for spent in [False, True]:
                op, ideal = point(g_scale=scale)
                gain = Traced(op["g"])
                if spent:
                    gain.geared = lms.GEARS[-1][0]
                loop.simulate(op, 3500, start(op), lms=gain)
                off = np.abs(np.array(gain.g_trace) / ideal - 1) >= 0.01
                self.assertFalse(off[-1], (scale, spent))
                updates.append(int(np.nonzero(off)[0][-1]) + 1)
            self.assertLess(updates[0], lms.GEARS[-1][0], scale)
            self.assertLess(updates[0], updates[1], scale)

    def test_first_update_at_fall_64(self):
        op, _ = point(g_scale=1.2)
        out = loop.simulate(op, 80, start(op), lms=lms.Lms(op["g"]))
        # pair 63's fall updates; the gain it leaves sets D from edge 65 (D of 64 was made at rise 63)
        np.testing.assert_array_equal(out["g"][:65], op["g"])
        self.assertNotEqual(out["g"][65], op["g"])
        self.assertLess(out["g"][-1], op["g"])


class Mean(unittest.TestCase):
    def test_known_answers(self):
        gain = primed(2000, r=10000)
        gain.fall(False, 10000, False)
        # dev = 640000 - 524288 = 115712, >>> 6 = 1808
        self.assertEqual(gain.mean, 524288 + 1808)
        gain = primed(2000, r=0)
        gain.fall(False, 0, False)
        self.assertEqual(gain.mean, 524288 - 8192)

    def test_floor_of_a_negative_deviation(self):
        gain = primed(2000, r=0)
        gain.mean = 100
        gain.fall(False, 0, False)
        # dev = -100: the floor is -2, where a truncation would give -1
        self.assertEqual(gain.mean, 98)
        gain.mean = 100
        gain.delayed = [(False, 3, False)] * 2
        gain.fall(False, 3, False)
        # dev = 192 - 100 = 92: +1
        self.assertEqual(gain.mean, 101)

    def test_a_constant_residue_is_approached_from_below_and_not_reached(self):
        gain = primed(2000, r=16000)
        falls(gain, False, 16000, 2000)
        self.assertEqual((16000 << 6) - gain.mean, 63)


class Sign(unittest.TestCase):
    def test_gain_too_large_falls(self):
        # G too large: FB late (EARLY) above the mean, early below it; either way G falls
        for early, r in [(True, 12000), (False, 3000)]:
            gain = primed(2000, early, r)
            falls(gain, early, r, 10)
            self.assertEqual(gain.g, 1990, (early, r))

    def test_flipped_sign_rises(self):
        for early, r in [(False, 12000), (True, 3000)]:
            gain = primed(2000, early, r)
            falls(gain, early, r, 10)
            self.assertEqual(gain.g, 2010, (early, r))

    def test_mu_and_no_move_on_the_mean(self):
        gain = primed(2000, True, 12000, mu=5)
        falls(gain, True, 12000, 3)
        self.assertEqual(gain.g, 1985)
        gain = primed(2000, True, MID)
        falls(gain, True, MID, 3)
        self.assertEqual(gain.g, 2000)


class Pipeline(unittest.TestCase):
    def test_early_acts_two_falls_later(self):
        # r above the mean throughout: G rises without EARLY; the one EARLY, at fall 3, turns it at 5
        gain = primed(2000, False, 12000)
        g = []
        for k in range(10):
            gain.fall(k == 3, 12000, False)
            g.append(gain.g)
        self.assertEqual(g, [2001, 2002, 2003, 2004, 2005, 2004, 2005, 2006, 2007, 2008])

    def test_starts_after_64_slip_free_falls(self):
        gain = lms.Lms(2000)
        active = [gain.fall(False, MID, False) for _ in range(70)]
        self.assertEqual(active.index(True), 63)
        self.assertTrue(all(active[63:]))

    def test_a_slip_counts_again_two_falls_later(self):
        gain = primed(2000)
        active = []
        for k in range(140):
            active.append(gain.fall(False, MID, k == 10))
        # the slip of fall 10 is seen at fall 12: no update there, and 64 more falls to count
        self.assertEqual([k for k, a in enumerate(active) if not a], list(range(12, 12 + 64)))

    def test_held_never_updates_nor_trims(self):
        gain = primed(2000, True, 12000, enabled=False)
        falls(gain, True, 12000, 200)
        self.assertEqual((gain.g, gain.trim, gain.cnt, gain.ran), (2000, 0, 0, False))
        gain.enabled = True
        active = [gain.fall(True, 12000, False) for _ in range(64)]
        self.assertEqual(active.index(True), 63)


class Gears(unittest.TestCase):
    def steps(self, gain, n, r=16383, slip=False):
        """|dG| of the next n updates, r above the mean and EARLY holding G near 2000."""
        out = []
        while len(out) < n:
            before = gain.g
            if gain.fall(gain.g > 2000, r, slip):
                out.append(abs(gain.g - before))
            slip = False
        return out

    def geared(self, mu, n):
        return [mu << 3] * 128 + [mu << 2] * 128 + [mu << 1] * 128 + [mu] * (n - 384)

    def test_steps_after_a_load(self):
        for mu in [1, 3]:
            gain = primed(2000, r=16383, spent=False, mu=mu)
            steps = self.steps(gain, 600)
            self.assertEqual([steps[u] for u in [0, 127, 128, 255, 256, 383, 384]],
                             [8 * mu, 8 * mu, 4 * mu, 4 * mu, 2 * mu, 2 * mu, mu])
            self.assertEqual(steps, self.geared(mu, 600))
            self.assertEqual(gain.geared, 384)
            gain.load(2000)
            self.assertEqual(gain.geared, 0)
            for _ in range(63):
                self.assertFalse(gain.fall(False, 16383, False))
            self.assertEqual(self.steps(gain, 129), [8 * mu] * 128 + [4 * mu])

    def test_widest_step(self):
        # mu 15 << 3 = 120, the RTL's 7-bit step
        gain = primed(2000, r=16383, spent=False, mu=15)
        self.assertEqual(self.steps(gain, 1), [120])

    def test_counts_updates_not_falls(self):
        gain = primed(2000, r=16383, spent=False)
        steps = self.steps(gain, 100)
        # the slip's fall and the next still update (the flops), then 64 falls without
        steps += self.steps(gain, 2, slip=True)
        self.assertFalse(any(gain.fall(False, 16383, False) for _ in range(64)))
        gain.enabled = False
        falls(gain, False, 16383, 50)
        gain.enabled = True
        steps += self.steps(gain, 298)
        self.assertEqual(len(steps), 400)
        self.assertEqual(steps, self.geared(1, 400))

    def test_eight_gains_take_the_geared_step(self):
        gain = primed(2000, True, 5000, spent=False, segments=8)
        gain.fall(True, 5000, False)
        # Segments.test_one_update_by_hand with eight times the step: A_i -= 32 (dev_i >>> 6)
        self.assertEqual(gain.gains, [1984, 1984, 2001] + [2016] * 5)
        self.assertEqual(gain.g, 2008)


class Clamps(unittest.TestCase):
    def test_gain_at_both_rails(self):
        for g0, mu, early, expect in [(4090, 15, False, 4095), (4095, 1, False, 4095),
                                      (5, 15, True, 0), (0, 1, True, 0)]:
            gain = primed(g0, early, 12000, mu=mu)
            falls(gain, early, 12000, 3)
            self.assertEqual(gain.g, expect, (g0, mu, early))

    def test_eight_gains_at_both_rails(self):
        # r = 12000: b = 2048 on 0-4, 1760 on 5, 0 on 6-7; dev >>> 6 = 1024, 736, -1024; mu 15: A_i moves
        # 61440, 44160 and 61440 the other way
        for early, start, expect in [(True, 10, [0] * 6 + [40] * 2), (False, 4090, [4095] * 6 + [4060] * 2)]:
            gain = primed(2000, early, 12000, segments=8, mu=15)
            gain.gains = [start] * 8
            gain.accs = [start << lms.SEG_FRAC] * 8
            gain.delayed = [(early, 12000, False)] * 2
            gain.fall(early, 12000, False)
            self.assertEqual(gain.gains, expect, early)

    def test_trim_both_ways(self):
        gain = primed(2000, True, MID)
        falls(gain, True, MID, 300)
        self.assertEqual(gain.trim, 127)
        falls(gain, False, MID, 2)
        self.assertEqual(gain.trim, 127)      # the two flops still hold EARLY
        falls(gain, False, MID, 10)
        self.assertEqual(gain.trim, 117)
        falls(gain, False, MID, 300)
        self.assertEqual(gain.trim, -127)
        falls(gain, True, MID, 5)
        self.assertEqual(gain.trim, -124)

    def test_trim_moves_the_threshold(self):
        gain = lms.Lms(2000)
        gain.trim = -4
        self.assertTrue(gain.early(9.1e-12, 11e-12))      # threshold 11 - 2 ps
        self.assertFalse(gain.early(8.9e-12, 11e-12))
        gain.trim = 127
        self.assertTrue(gain.early(63.6e-12, 0.0))        # the trim's reach, 63.5 ps
        self.assertFalse(gain.early(63.4e-12, 0.0))


class Segments(unittest.TestCase):
    def test_one_update_by_hand(self):
        gain = primed(2000, True, 5000, segments=8)
        gain.fall(True, 5000, False)
        # b = 2048, 2048, 904, 0...: dev_i >>> 6 = +1024, +1024, -120, -1024...; A_i -= 4 (dev_i >>> 6)
        # from 2000 << 11: 4091904, 4091904, 4096480, 4100096..., G_i = A_i >> 11
        self.assertEqual(gain.gains, [1998, 1998, 2000] + [2002] * 5)
        self.assertEqual(gain.accs, [4091904, 4091904, 4096480] + [4100096] * 5)
        self.assertEqual(gain.means, [66560, 66560, 65416] + [64512] * 5)
        # the one gain alongside: dev = 320000 - 524288
        self.assertEqual((gain.g, gain.mean), (2001, 524288 - 3192))

    def test_code_matches_the_modulator(self):
        # D = round(r G / 8) from the top 14 bits of the residue, saturated at 511
        gain = lms.Lms(2000)
        acc = int(0.3 * 2 ** 24)
        d, r_code = gain.code(acc)
        self.assertEqual(r_code, acc >> 10)
        self.assertEqual(d, int(r_code * 2000 / 2 ** 17 + 0.5))
        self.assertEqual(lms.Lms(4095).code((1 << 24) - 1)[0], 511)

    def test_eight_segments_equal_gains_match_one(self):
        one, eight = lms.Lms(2400), lms.Lms(2400, segments=8)
        for acc in range(0, 1 << 24, 99991):
            self.assertEqual(one.code(acc)[0], eight.code(acc)[0])

    def test_load_keeps_trim_and_flops(self):
        gain = primed(2000, True, 12000, segments=8)
        falls(gain, True, 12000, 20)
        trim, delayed = gain.trim, list(gain.delayed)
        gain.load(1500)
        self.assertEqual((gain.g, gain.gains, gain.mean, gain.means, gain.cnt, gain.geared),
                         (1500, [1500] * 8, 1 << 19, [1 << 16] * 8, 0, 0))
        self.assertEqual((gain.trim, gain.delayed), (trim, delayed))
        with self.assertRaises(ValueError):
            gain.load(4096)


class Learn(unittest.TestCase):
    def learn(self, g0, early):
        # r above the mean throughout: G moves one step each update, down with EARLY, up without
        gain = primed(g0, early, 16383, learn=True)
        g_before = []
        for _ in range(lms.LEARN_UPDATES):
            self.assertFalse(gain.learn_done)
            g_before.append(gain.g)
            self.assertTrue(gain.fall(early, 16383, False))
        self.assertTrue(gain.learn_done)
        return gain, g_before

    def test_falling_ramp(self):
        gain, g_before = self.learn(4095, True)
        self.assertEqual(g_before[3840:], list(range(255, -1, -1)))
        # sum 32640 over 256: 127.5 rounds up
        self.assertEqual(gain.g_avg, 128)

    def test_rising_ramp(self):
        gain, g_before = self.learn(0, False)
        self.assertEqual(g_before[3840:], list(range(3840, 4096)))
        self.assertEqual(gain.g_avg, 3968)

    def test_done_holds_until_load(self):
        gain, _ = self.learn(4095, True)
        falls(gain, True, 16383, 300)
        self.assertEqual((gain.learn_done, gain.g_avg, gain.updates), (True, 128, 4096))
        gain.load(2000)
        self.assertFalse(gain.learn_done)
        self.assertEqual(gain.updates, 0)

    def test_not_learning_keeps_no_average(self):
        gain = primed(4095, True, 16383)
        falls(gain, True, 16383, 5000)
        self.assertEqual((gain.learn_done, gain.g_avg), (False, 0))


class Rail(unittest.TestCase):
    def test_256_updates_at_either_rail(self):
        for g0, early in [(0, True), (4095, False)]:
            gain = primed(g0, early, 16383)
            falls(gain, early, 16383, 255)
            self.assertFalse(gain.g_rail, g0)
            gain.fall(early, 16383, False)
            self.assertTrue(gain.g_rail, g0)

    def test_leaving_the_rail_counts_again(self):
        gain = primed(0, True, 16383)
        falls(gain, True, 16383, 200)
        # one EARLY low: G leaves 0 for one update and comes back
        falls(gain, False, 16383, 1)
        falls(gain, True, 16383, 3)
        self.assertEqual(gain.g, 0)
        falls(gain, True, 16383, 250)
        self.assertFalse(gain.g_rail)
        falls(gain, True, 16383, 10)
        self.assertTrue(gain.g_rail)

    def test_slips_neither_count_nor_break(self):
        gain = primed(0, True, 16383)
        falls(gain, True, 16383, 100)
        falls(gain, True, 16383, 1, slip=True)
        # the slip's fall and the next still update (the flops), the one after does not, then 63
        # falls count to 64 without updating: 102 updates, and 153 more make 255
        falls(gain, True, 16383, 2 + 63 + 153)
        self.assertFalse(gain.g_rail)
        falls(gain, True, 16383, 1)
        self.assertTrue(gain.g_rail)

    def test_an_eighth_at_a_rail_only_with_eight_gains(self):
        for segments, expect in [(1, False), (8, True)]:
            gain = primed(2000, True, 16383, segments=segments)
            gain.gains[3], gain.accs[3] = 0, 0
            falls(gain, True, 16383, 300)
            self.assertGreater(gain.g, 0)
            self.assertEqual(gain.g_rail, expect, segments)


class Ratios(unittest.TestCase):
    def test_near_integer(self):
        self.assertTrue(lms.near_integer(1))
        self.assertTrue(lms.near_integer((1 << 19) - 1))
        self.assertFalse(lms.near_integer(1 << 19))
        self.assertTrue(lms.near_integer((1 << 24) - (1 << 19) + 1))
        self.assertFalse(lms.near_integer((1 << 24) - (1 << 19)))
        self.assertFalse(lms.near_integer(0))
        self.assertFalse(lms.near_integer(1 << 23))

    def test_held_at_and_near_an_integer(self):
        self.assertTrue(lms.holds(0))
        self.assertTrue(lms.holds(1))
        self.assertTrue(lms.holds((1 << 24) - 1))
        self.assertFalse(lms.holds(1 << 19))
        self.assertFalse(lms.holds(1 << 23))

    def test_zero_residue_walks_g_by_early_alone(self):
        # the cause of holding G at FRAC = 0: r = 0 against a mean decaying from mid-range gives
        # sign(dev) = -1 at every update, so G follows EARLY's sign with the geared steps
        # (mu 8, 4, 2 for 128 updates each is 1,792 codes; then mu until the mean reaches 0, about 640
        # updates in all)
        for early, g0, rail in [(True, 2400, lms.G_MAX), (False, 1920, 0)]:
            gain = lms.Lms(g0)
            falls(gain, early, 0, 63 + 1000)
            self.assertEqual(gain.g, rail, (early, g0))
        gain = lms.Lms(2400)
        falls(gain, True, 0, 63 + 128)
        self.assertEqual(gain.g, 2400 + 8 * 128)
        gain = lms.Lms(2400)
        falls(gain, False, 0, 63 + 1000)
        self.assertTrue(2400 - 2100 < gain.g < 2400 - 1792, gain.g)
        g_end = gain.g
        falls(gain, False, 0, 500)
        self.assertEqual(gain.g, g_end)
        gain = lms.Lms(2400, enabled=not lms.holds(0))
        falls(gain, True, 0, 2000)
        self.assertEqual(gain.g, 2400)

    def test_rescale_rounds_half_up(self):
        self.assertEqual(lms.rescale(5, 1, 2), 3)        # 2.5
        self.assertEqual(lms.rescale(1, 5, 4), 1)        # 1.25
        self.assertEqual(lms.rescale(1, 7, 4), 2)        # 1.75

    def test_rescale_both_ways_and_clamped(self):
        w16, w165 = lms.n_word(16, 0), lms.n_word(16, 1 << 23)
        self.assertEqual(w165, 0x10800000)
        self.assertEqual(lms.rescale(2000, w165, w16), 2063)    # 2062.5 rounds up
        self.assertEqual(lms.rescale(2063, w16, w165), 2000)    # 2000.24
        self.assertEqual(lms.rescale(4000, lms.n_word(20, 0), w16), 4095)
        self.assertEqual(lms.rescale(3000, w16, lms.n_word(20, 0)), 2400)
        # the learning ratio to 16.001: 16.414214 / 16.001 of 2708
        learn, target = lms.n_word(16, lms.LEARN_FRAC), lms.n_word(16, 16777)
        self.assertEqual(lms.rescale(2708, learn, target), (2708 * learn + target // 2) // target)
        self.assertEqual(lms.rescale(2708, learn, target), 2778)

    def test_preset(self):
        self.assertEqual(lms.preset(2400, lms.n_word(18, 0)), 2133)       # 2133.33
        self.assertEqual(lms.preset(2400, lms.n_word(16, 0)), 2400)
        self.assertEqual(lms.preset(2778, lms.n_word(16, 1 << 23)), 2694)  # 2693.8
        self.assertEqual(lms.preset(4095, lms.n_word(16, 0)), 4095)
        self.assertEqual(lms.preset(0, lms.n_word(20, 0)), 0)


if __name__ == "__main__":
    unittest.main()
