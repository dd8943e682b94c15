import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import monitor_line as ml  # noqa: E402
import spicerun  # noqa: E402
import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"


class CycleErrors(unittest.TestCase):
    def test_fast_and_slow(self):
        rise = np.array([0, 20, 40, 60]) * 1e-9
        fall = rise[:3] + 10e-9
        line = np.array([9.0, 31.5, 50.0]) * 1e-9  # 1 ns early, 1.5 ns late, on time
        td, err = ml.cycle_errors(rise, fall, line)
        np.testing.assert_allclose(td, [9e-9, 11.5e-9, 10e-9])
        np.testing.assert_allclose(err, [-1e-9, 1.5e-9, 0.0], atol=1e-18)

    def test_line_slower_than_a_period(self):
        rise = np.array([0, 20, 40]) * 1e-9
        td, err = ml.cycle_errors(rise, rise[:2] + 10e-9, [])
        self.assertTrue(np.all(np.isnan(err)))

    def test_garbled(self):
        rise = np.array([0, 20, 40]) * 1e-9
        with self.assertRaises(spicerun.SpiceError):
            ml.cycle_errors(rise[:1], [], [])
        with self.assertRaises(spicerun.SpiceError):  # a cycle with no REF fall
            ml.cycle_errors(rise, [10e-9], [9e-9, 29e-9])
        with self.assertRaises(spicerun.SpiceError):  # two line edges in one cycle
            ml.cycle_errors(rise, rise[:2] + 10e-9, [5e-9, 9e-9, 29e-9])


class Gain(unittest.TestCase):
    @staticmethod
    def decay(g, final=-100e-12, first=-300e-12, n=12, lead=4):
        a = (first - final) * (1 - g) ** np.arange(n)
        return np.concatenate([np.full(lead, final), final + a])

    def test_known_gains(self):
        for g in (0.15, 0.5, 1.0, 1.4):
            with self.subTest(g=g):
                err = self.decay(g)
                self.assertAlmostEqual(ml.per_cycle_gain(err, 4, 6, -100e-12), g, places=6)

    def test_final_level_matters(self):
        err = self.decay(0.5)
        self.assertNotAlmostEqual(ml.per_cycle_gain(err, 4, 6, 0.0), 0.5, places=2)

    def test_garbled(self):
        err = self.decay(0.5)
        with self.assertRaises(spicerun.SpiceError):
            ml.per_cycle_gain(err, 10, 6, -100e-12)  # runs off the end
        bad = err.copy()
        bad[6] = np.nan
        with self.assertRaises(spicerun.SpiceError):
            ml.per_cycle_gain(bad, 4, 6, -100e-12)
        with self.assertRaises(spicerun.SpiceError):
            ml.per_cycle_gain(np.full(12, -1e-10), 4, 6, -1e-10)  # no response

    def test_final_level(self):
        self.assertAlmostEqual(ml.final_level([5, 1, 2, 3], count=3), 2.0)
        with self.assertRaises(spicerun.SpiceError):
            ml.final_level([1, np.nan, 2], count=2)
        with self.assertRaises(spicerun.SpiceError):
            ml.final_level([1], count=2)


class Settle(unittest.TestCase):
    def test_first_settled_cycle(self):
        err = np.array([-5, -3, 0.5, -2, 0.2, 0.1, 0.0, 0.1]) * 1e-9
        self.assertEqual(ml.settle_cycle(err, 0.0, 1e-9), 4)
        self.assertEqual(ml.settle_cycle(err, 0.0, 10e-9), 0)

    def test_missing_is_unsettled(self):
        err = np.array([np.nan, 0.0, 0.0])
        self.assertEqual(ml.settle_cycle(err, 0.0, 1e-12), 1)

    def test_never_settled(self):
        with self.assertRaises(spicerun.SpiceError):
            ml.settle_cycle([0.0, 0.0, 1.0], 0.0, 0.1)


class XForDelay(unittest.TestCase):
    def test_inverse_law(self):
        xs = np.array([1.0, 0.8, 0.5, 0.25])
        td = 5e-9 / xs  # log-log exact
        self.assertAlmostEqual(ml.x_for_delay(xs, td, 10e-9), 0.5, places=9)
        self.assertAlmostEqual(ml.x_for_delay(xs, td, 12.5e-9), 0.4, places=9)
        self.assertAlmostEqual(ml.x_for_delay(xs[::-1], td[::-1], 12.5e-9), 0.4, places=9)

    def test_outside_or_garbled(self):
        xs = np.array([1.0, 0.5])
        with self.assertRaises(spicerun.SpiceError):
            ml.x_for_delay(xs, 5e-9 / xs, 4e-9)
        with self.assertRaises(spicerun.SpiceError):
            ml.x_for_delay(xs, [10e-9, 5e-9], 7e-9)  # delay rising with x
        with self.assertRaises(spicerun.SpiceError):
            ml.x_for_delay(xs, [np.nan, 5e-9], 7e-9)


class Ripple(unittest.TestCase):
    def test_window(self):
        t = np.arange(10.0)
        x = np.array([0, 0, 0.5, 0.51, 0.49, 0.5, 0.5, 0.5, 0.52, 0.3])
        self.assertAlmostEqual(ml.ripple(t, x, 3, 8), 0.03)
        self.assertAlmostEqual(ml.ripple(t, x, 0, 9), 0.52)

    def test_garbled(self):
        with self.assertRaises(spicerun.SpiceError):
            ml.ripple([0, 1], [0, 1], 0.2, 0.8)
        with self.assertRaises(spicerun.SpiceError):
            ml.ripple([0, 1, 2], [0, np.nan, 1], 0, 2)


class RefPwl(unittest.TestCase):
    def test_duty_and_step(self):
        words = ml.ref_pwl(1.8, 0.45, 61e-9, t_step=40e-9, dk=200e-12).split()
        t = np.array(words[0::2], float)
        v = np.array(words[1::2], float)
        rise = waves.rises(t, v, 0.9)
        fall = waves.falls(t, v, 0.9)
        np.testing.assert_allclose(np.diff(rise), 20e-9, rtol=1e-9)
        np.testing.assert_allclose(fall - rise, [9e-9, 9e-9, 9.2e-9, 9.2e-9][:rise.size], atol=1e-15)


class Servo(unittest.TestCase):
    def test_case_file(self):
        starts, td, err, x, _ = ml.servo_result(CASES / "monitor_servo.txt", 1.8, stop=70e-9)
        np.testing.assert_allclose(td, [6e-9, 9e-9, 10.5e-9], atol=1e-12)
        np.testing.assert_allclose(err, [-4e-9, -1e-9, 0.5e-9], atol=1e-12)
        np.testing.assert_allclose(x, [1.0, 0.6, 0.5], atol=1e-9)

    def test_garbled_file(self):
        with self.assertRaises((spicerun.SpiceError, ValueError)):
            ml.servo_result(CASES / "monitor_servo_garbled.txt", 1.8)

    def test_short_run(self):
        with self.assertRaisesRegex(spicerun.SpiceError, "short of its stop"):
            ml.servo_result(CASES / "monitor_servo.txt", 1.8)


if __name__ == "__main__":
    unittest.main()
