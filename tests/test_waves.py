import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402
import waves  # noqa: E402

GARBLED = [
    ([], []),                              # empty
    ([0.0], [1.0]),                        # one sample
    ([0, 1, 2], [0, 1]),                   # unequal lengths
    ([0, 1, 2], [0, np.nan, 1]),           # not finite
    ([0, np.inf, 2], [0, 1, 2]),
    ([0, 2, 1], [0, 1, 2]),                # time runs back
    ([1, 1], [0, 1]),                      # one instant only
    ([[0, 1], [2, 3]], [[0, 1], [2, 3]]),  # not 1-d
    (["a", "b"], [0, 1]),
]


class Crossings(unittest.TestCase):
    def test_slope_known_answer(self):
        # v = 2 t crosses 1 at t = 0.5, not 1 or 0.25
        self.assertAlmostEqual(waves.rises([0, 1], [0, 2], 1.0)[0], 0.5)
        self.assertAlmostEqual(waves.falls([0, 1], [2, 0], 1.5)[0], 0.25)

    def test_edges_not_swapped(self):
        t = [0, 1, 2, 3, 4, 5]
        v = [0, 0, 1, 1, 0, 0]      # rises 1..2, falls 3..4
        self.assertEqual(waves.rises(t, v, 0.25).tolist(), [1.25])
        self.assertEqual(waves.falls(t, v, 0.25).tolist(), [3.75])
        self.assertEqual(waves.crossings(t, v, 0.25, rising=True).tolist(), [1.25])
        self.assertEqual(waves.crossings(t, v, 0.25, rising=False).tolist(), [3.75])

    def test_several_edges(self):
        t = np.linspace(0, 4.2, 421)
        v = np.sin(2 * np.pi * t)
        np.testing.assert_allclose(waves.rises(t, v, 0.0), [1, 2, 3, 4], atol=1e-12)
        np.testing.assert_allclose(waves.falls(t, v, 0.0), [0.5, 1.5, 2.5, 3.5], atol=1e-12)

    def test_repeated_instant_keeps_last(self):
        # ngspice prints a breakpoint twice: the last sample of the instant is kept
        self.assertAlmostEqual(waves.rises([0, 1, 1, 2], [0, 0.2, 0.4, 1.4], 0.9)[0], 1.5)
        self.assertAlmostEqual(waves.rises([0, 1, 1, 2], [0, 0.4, 0.2, 1.4], 0.9)[0], 1 + 0.7 / 1.2)

    def test_sample_at_level_counts_above(self):
        self.assertEqual(waves.rises([0, 1, 2], [0, 0.5, 1], 0.5).tolist(), [1.0])
        self.assertEqual(waves.falls([0, 1, 2], [1, 0.5, 0], 0.5).tolist(), [1.0])
        # touching from below: a rise and a fall at one instant; from above: nothing
        self.assertEqual(waves.rises([0, 1, 2], [0, 0.5, 0], 0.5).tolist(), [1.0])
        self.assertEqual(waves.falls([0, 1, 2], [0, 0.5, 0], 0.5).tolist(), [1.0])
        self.assertEqual(waves.rises([0, 1, 2], [1, 0.5, 1], 0.5).tolist(), [])
        self.assertEqual(waves.falls([0, 1, 2], [1, 0.5, 1], 0.5).tolist(), [])

    def test_rises_and_falls_alternate(self):
        rng = np.random.default_rng(7)
        v = np.round(rng.uniform(0, 1, 500), 1)       # many samples exactly at the level
        t = np.arange(500.0)
        r, f = waves.rises(t, v, 0.5), waves.falls(t, v, 0.5)
        merged = sorted([(x, 0) for x in r] + [(x, 1) for x in f])
        kinds = [k for _, k in merged]
        self.assertTrue(all(a != b for a, b in zip(kinds, kinds[1:])))

    def test_no_crossing_is_empty(self):
        self.assertEqual(waves.rises([0, 1], [0, 0.4], 0.5).size, 0)

    def test_garbled(self):
        for t, v in GARBLED:
            with self.subTest(t=t, v=v), self.assertRaises(waves.WaveError):
                waves.crossings(t, v, 0.5)
        for level in (float("nan"), None, "0.5"):
            with self.subTest(level=level), self.assertRaises(waves.WaveError):
                waves.crossings([0, 1], [0, 1], level)

    def test_error_is_a_spice_error(self):
        with self.assertRaises(spicerun.SpiceError):
            waves.rises([], [], 0.5)
        with self.assertRaises(ValueError):
            waves.rises([], [], 0.5)


class CrossingSlopes(unittest.TestCase):
    def setUp(self):
        # rises 0 -> 1.8 V over 0.1 ns from 1 ns, falls back over 0.2 ns from 2 ns
        self.t = np.linspace(0, 3e-9, 3001)
        self.v = np.interp(self.t, [0, 1e-9, 1.1e-9, 2e-9, 2.2e-9, 3e-9], [0, 0, 1.8, 1.8, 0, 0])

    def test_known_times_and_slopes(self):
        times, slopes = waves.crossing_slopes(self.t, self.v, 0.9, True)
        self.assertEqual(len(times), 1)
        self.assertAlmostEqual(times[0] / 1.05e-9, 1.0, places=9)
        self.assertAlmostEqual(slopes[0] / 18e9, 1.0, places=9)
        times, slopes = waves.crossing_slopes(self.t, self.v, 0.9, False)
        self.assertAlmostEqual(times[0] / 2.1e-9, 1.0, places=9)
        self.assertAlmostEqual(slopes[0] / -9e9, 1.0, places=9)

    def test_times_agree_with_crossings(self):
        for rising in (True, False):
            times, _ = waves.crossing_slopes(self.t, self.v, 0.9, rising)
            np.testing.assert_allclose(times, waves.crossings(self.t, self.v, 0.9, rising), rtol=1e-12)

    def test_garbled_fails(self):
        with self.assertRaises(waves.WaveError):
            waves.crossing_slopes(self.t, np.where(self.t > 2e-9, np.nan, self.v), 0.9)
        with self.assertRaises(waves.WaveError):
            waves.crossing_slopes(self.t[::-1], self.v, 0.9)


class PeriodFrequency(unittest.TestCase):
    def test_known_answer(self):
        e = [1e-9, 2e-9, 3e-9, 4e-9]
        self.assertAlmostEqual(waves.frequency(e) / 1e9, 1.0, places=9)
        np.testing.assert_allclose(waves.periods(e), [1e-9] * 3, rtol=1e-9)

    def test_uneven(self):
        self.assertAlmostEqual(waves.frequency([0.0, 1.0, 4.0]), 0.5)
        self.assertEqual(waves.periods([0.0, 1.0, 4.0]).tolist(), [1.0, 3.0])

    def test_from_a_wave(self):
        t = np.linspace(0, 10e-9, 2001)
        v = 0.9 + 0.9 * np.sin(2 * np.pi * 0.8e9 * t)
        self.assertAlmostEqual(waves.frequency(waves.rises(t, v, 0.9)) / 0.8e9, 1.0, places=6)

    def test_garbled(self):
        for e in ([], [1.0], [2.0, 1.0], [1.0, 1.0], [0, np.nan, 2], [[0, 1], [2, 3]], ["x", "y"]):
            with self.subTest(e=e):
                with self.assertRaises(waves.WaveError):
                    waves.frequency(e)
                with self.assertRaises(waves.WaveError):
                    waves.periods(e)


class Charge(unittest.TestCase):
    def test_constant(self):
        t = np.linspace(0, 2e-9, 21)
        self.assertAlmostEqual(waves.charge(t, np.full_like(t, 2e-3), 0, 1e-9) / 2e-12, 1.0, places=9)

    def test_window_off_the_samples(self):
        t = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(waves.charge(t, t, 0.5, 2.5), 3.0)      # (2.5^2 - 0.5^2) / 2
        self.assertAlmostEqual(waves.charge(t, t, 0.2, 0.7), 0.225)    # inside one interval

    def test_window_at_the_printed_end(self):
        t = [0.0, 1e-9, 4.9e-08]
        self.assertAlmostEqual(waves.charge(t, [1.0] * 3, 1e-9, 1e-9 + 16e-9 * 3) / 48e-9, 1.0, places=9)
        with self.assertRaises(waves.WaveError):
            waves.charge(t, [1.0] * 3, 1e-9, 4.9001e-08)

    def test_sign(self):
        t = [0.0, 1.0]
        self.assertAlmostEqual(waves.charge(t, [-1.0, -1.0], 0, 1), -1.0)

    def test_repeated_instant(self):
        self.assertAlmostEqual(waves.charge([0, 1, 1, 2], [0, 5, 1, 1], 0, 2), 1.0 + 0.5)

    def test_garbled(self):
        t = [0.0, 1.0, 2.0]
        for start, stop in ((-0.1, 1), (1, 2.5), (1, 1), (2, 1), (float("nan"), 1), (0, None)):
            with self.subTest(window=(start, stop)), self.assertRaises(waves.WaveError):
                waves.charge(t, t, start, stop)
        for tt, v in GARBLED:
            with self.subTest(t=tt, v=v), self.assertRaises(waves.WaveError):
                waves.charge(tt, v, 0, 1)


class MeanPower(unittest.TestCase):
    def test_known_answer(self):
        t = np.linspace(0, 10e-9, 101)
        i = np.where(np.arange(101) % 2, -2e-3, 0.0)      # ngspice's current: negative while delivering
        self.assertAlmostEqual(waves.mean_power(t, i, 1.8, 1e-9, 9e-9) / 1.8e-3, 1.0, places=9)

    def test_half_window(self):
        t = [0.0, 1.0, 2.0]
        self.assertAlmostEqual(waves.mean_power(t, [-1.0, -1.0, -3.0], 1.0, 0, 2), 1.5)
        self.assertAlmostEqual(waves.mean_power(t, [-1.0, -1.0, -3.0], 1.0, 1, 2), 2.0)

    def test_wrong_sign_or_none(self):
        t = [0.0, 1.0]
        for i in ([1e-3, 1e-3], [0.0, 0.0]):
            with self.subTest(i=i), self.assertRaises(waves.WaveError):
                waves.mean_power(t, i, 1.8, 0, 1)

    def test_garbled(self):
        with self.assertRaises(waves.WaveError):
            waves.mean_power([0.0, 1.0], [-1.0, -1.0], float("nan"), 0, 1)
        with self.assertRaises(waves.WaveError):
            waves.mean_power([0.0, 1.0], [-1.0, -1.0], 1.8, 0, 2)
        for t, v in GARBLED:
            with self.subTest(t=t, v=v), self.assertRaises(waves.WaveError):
                waves.mean_power(t, v, 1.8, 0, 1)


class WorstOf(unittest.TestCase):
    def test_signed_worst_both_orders(self):
        self.assertEqual(waves.worst([0.5, -1.5, 1.0]), -1.5)
        self.assertEqual(waves.worst([1.0, -1.5, 0.5]), -1.5)
        self.assertEqual(waves.worst([-1.0, 2.5]), 2.5)
        self.assertEqual(waves.worst([2.5, -1.0]), 2.5)
        self.assertEqual(waves.worst([[1.0, -3.0], [2.0, 0.0]]), -3.0)

    def test_tie_is_positive_either_order(self):
        self.assertEqual(waves.worst([-2.0, 2.0]), 2.0)
        self.assertEqual(waves.worst([2.0, -2.0]), 2.0)

    def test_extremes_both_orders(self):
        self.assertEqual(waves.extremes([3.0, -1.0, 2.0]), (-1.0, 3.0))
        self.assertEqual(waves.extremes([2.0, -1.0, 3.0]), (-1.0, 3.0))
        self.assertEqual(waves.extremes([4.0]), (4.0, 4.0))

    def test_greatest_both_orders(self):
        self.assertEqual(waves.greatest({"a": 0.1, "b": 0.3}), ("b", 0.3))
        self.assertEqual(waves.greatest({"b": 0.3, "a": 0.1}), ("b", 0.3))
        self.assertEqual(waves.greatest({"b": 0.3, "a": 0.3}), ("a", 0.3))
        self.assertEqual(waves.greatest({("x", 1.0): -2.0, ("y", 0.8): -1.0}), (("y", 0.8), -1.0))

    def test_garbled(self):
        for items in ([], [1.0, float("nan")], [float("inf")], ["a"], None):
            with self.subTest(items=items):
                with self.assertRaises(waves.WaveError):
                    waves.worst(items)
                with self.assertRaises(waves.WaveError):
                    waves.extremes(items)
        for mapping in ({}, {"a": float("nan")}, {"a": None}, [1.0]):
            with self.subTest(mapping=mapping), self.assertRaises(waves.WaveError):
                waves.greatest(mapping)


if __name__ == "__main__":
    unittest.main()
