import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import lms, loop  # noqa: E402

F_REF = 50e6
LSB = 3.6e-12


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


class Flipped(lms.Lms):
    """The update with EARLY's sign reversed: G moves the wrong way."""

    def update(self, early, r_code, active):
        super().update(not early, r_code, active)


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
        # 40 ps of EARLY offset: the servo ahead of EARLY brings it back to the pump's zero
        g, ideal = self.run_lms(1.1, 2500, early_offset=40e-12)
        self.assertLess(abs(np.mean(g[-200:]) / ideal - 1), 0.01)
        # without the servo EARLY hardly changes and G stays wrong (second review, case 2)
        op, ideal = point(g_scale=1.1, early_offset=40e-12)
        out = loop.simulate(op, 2500, start(op), lms=lms.Lms(op["g"], servo_step=0.0))
        self.assertGreater(np.mean(out["g"][-200:]) / ideal - 1, 0.03)

    def test_starts_after_slip_free_cycles(self):
        op, _ = point(g_scale=1.2)
        gain = lms.Lms(op["g"], start_after=64)
        out = loop.simulate(op, 80, start(op), lms=gain)
        np.testing.assert_array_equal(out["g"][:64], op["g"])
        self.assertLess(out["g"][-1], op["g"])


class Logic(unittest.TestCase):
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
            self.assertAlmostEqual(one.code(acc)[0], eight.code(acc)[0], delta=0)

    def test_near_integer_and_rescale(self):
        self.assertTrue(lms.near_integer(int(0.001 * 2 ** 24)))
        self.assertTrue(lms.near_integer(int(0.999 * 2 ** 24)))
        self.assertFalse(lms.near_integer(int(0.5 * 2 ** 24)))
        self.assertEqual(lms.rescale(2000, 16.5, 16.001), round(2000 * 16.5 / 16.001))
        self.assertEqual(lms.rescale(4000, 20, 16), 4095)


if __name__ == "__main__":
    unittest.main()
