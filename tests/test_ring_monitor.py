import math
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring_monitor as rm  # noqa: E402
import spicerun  # noqa: E402


class Sensitivity(unittest.TestCase):
    def test_known(self):
        # +1 % of supply moves f by +1 %: 1 %/%; and a quarter of it
        self.assertAlmostEqual(rm.sensitivity(0.99, 1.01), 1.0, places=9)
        self.assertAlmostEqual(rm.sensitivity(0.9975, 1.0025), 0.25, places=9)

    def test_sign_and_order(self):
        # a ring that slows with supply is as bad as one that speeds up
        self.assertAlmostEqual(rm.sensitivity(1.01, 0.99), 1.0, places=9)
        self.assertAlmostEqual(rm.sensitivity(0.99, 1.01, dv=0.02), 0.5, places=9)

    def test_garbled(self):
        for lo, hi in [(0.0, 1.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, math.inf), (None, 1.0), ("1", 1.0)]:
            with self.subTest(lo=lo, hi=hi), self.assertRaises(spicerun.SpiceError):
                rm.sensitivity(lo, hi)
        with self.assertRaises(spicerun.SpiceError):
            rm.sensitivity(0.99, 1.01, dv=0.0)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(rm.worst({"a": 0.1, "b": 0.3}), ("b", 0.3))
        self.assertEqual(rm.worst({"b": 0.3, "a": 0.1}), ("b", 0.3))

    def test_garbled(self):
        with self.assertRaises(spicerun.SpiceError):
            rm.worst({})
        with self.assertRaises(spicerun.SpiceError):
            rm.worst({"a": 0.1, "b": math.nan})
        with self.assertRaises(spicerun.SpiceError):
            rm.worst({"a": None})


class Bands(unittest.TestCase):
    def test_nearest(self):
        f = [1.2, 1.1, 1.0, 0.9, 0.8, 0.7]
        self.assertEqual(rm.nearest_band(f, 0.92), 3)
        self.assertEqual(rm.nearest_band(f, 0.88), 3)
        self.assertEqual(rm.nearest_band(f, 2.0), 0)

    def test_missing(self):
        with self.assertRaises(spicerun.SpiceError):
            rm.nearest_band([1.0, math.nan], 0.9)
        with self.assertRaises(spicerun.SpiceError):
            rm.nearest_band([], 0.9)


class BandGuess(unittest.TestCase):
    def test_log_interpolation(self):
        codes = (0, 8, 16, 24)
        f = [1.2 * 0.98 ** c for c in codes]   # 2 % a code
        self.assertEqual(rm.band_guess(codes, f, 1.2 * 0.98 ** 11), 11)
        self.assertEqual(rm.band_guess(codes, f, 1.2 * 0.98 ** 19.4), 19)
        self.assertEqual(rm.band_guess(codes, f, 5.0), 0)
        self.assertEqual(rm.band_guess(codes, f, 0.1), 24)

    def test_garbled(self):
        with self.assertRaises(spicerun.SpiceError):
            rm.band_guess((0, 8), (0.9, 1.0), 0.95)   # f rising with code
        with self.assertRaises(spicerun.SpiceError):
            rm.band_guess((0, 8), (1.0, math.nan), 0.95)
        with self.assertRaises(spicerun.SpiceError):
            rm.band_guess((8, 0), (1.0, 0.9), 0.95)


class Vctrl(unittest.TestCase):
    def test_interpolates(self):
        v, inside = rm.vctrl_for(0.95, (0.5, 0.9, 1.3), (0.90, 1.00, 1.10))
        self.assertTrue(inside)
        self.assertAlmostEqual(v, 0.7)
        v, inside = rm.vctrl_for(1.05, (0.5, 0.9, 1.3), (0.90, 1.00, 1.10))
        self.assertAlmostEqual(v, 1.1)

    def test_outside_gives_end(self):
        self.assertEqual(rm.vctrl_for(1.2, (0.5, 0.9, 1.3), (0.90, 1.00, 1.10)), (1.3, False))
        self.assertEqual(rm.vctrl_for(0.8, (0.5, 0.9, 1.3), (0.90, 1.00, 1.10)), (0.5, False))

    def test_garbled(self):
        with self.assertRaises(spicerun.SpiceError):
            rm.vctrl_for(1.0, (0.5, 0.9, 1.3), (1.1, 1.0, 0.9))  # falling with VCTRL
        with self.assertRaises(spicerun.SpiceError):
            rm.vctrl_for(1.0, (0.5, 0.9, 1.3), (0.9, math.nan, 1.1))
        with self.assertRaises(spicerun.SpiceError):
            rm.vctrl_for(1.0, (0.5, 0.9), (0.9, 1.0, 1.1))


class Frequency(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(rm.frequency(36, 40e-9), 0.9e9)

    def test_garbled(self):
        for count, span in [(0, 1e-9), (2, 0.0), (2, -1e-9), (2, math.nan)]:
            with self.subTest(count=count, span=span), self.assertRaises(spicerun.SpiceError):
                rm.frequency(count, span)


class Deck(unittest.TestCase):
    def test_steps_and_fill(self):
        text = rm.deck(1.8, 0.45, False, 0.9, [(0.0, 5, 0.5), (100e-9, 6, 1.3)], 0, 200e-9, [".meas tran a find v(ck) at=1n"])
        self.assertNotIn("{", text)
        self.assertIn("pulse(0 1.8 1n 50p 50p 8.95000e-09 20n)", text)
        b0 = re.search(r"^VB0 B0 0 pwl\((.*)\)$", text, re.M)[1].split()
        self.assertEqual(b0[:2], ["0.00000e+00", "1.8"])   # code 5: bit 0 on
        self.assertEqual(b0[-2:], ["1.00300e-07", "0"])    # code 6: bit 0 off after the step
        vc = re.search(r"^VCTRL VC 0 pwl\((.*)\)$", text, re.M)[1].split()
        self.assertEqual(vc[-1], "1.3")
        self.assertIn("v(xmon.vh)=0.90000", text)


if __name__ == "__main__":
    unittest.main()
