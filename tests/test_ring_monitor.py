import math
import re
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring_monitor as rm  # noqa: E402
import spicerun  # noqa: E402
import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"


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
    def test_period_interpolation(self):
        codes = (0, 16, 32, 48, 63)
        f = [1 / (0.66 + 0.02 * c) for c in codes]   # period 0.66 ns and 20 ps more a code
        self.assertEqual(rm.band_guess(codes, f, 1 / (0.66 + 0.02 * 11)), 11)
        self.assertEqual(rm.band_guess(codes, f, 1 / (0.66 + 0.02 * 29.4)), 29)
        self.assertEqual(rm.band_guess(codes, f, 1 / (0.66 + 0.02 * 29.6)), 30)
        self.assertEqual(rm.band_guess(codes, f, 5.0), 0)
        self.assertEqual(rm.band_guess(codes, f, 0.1), 63)
        # interpolating the frequency would miss by a code: 1/f is what is linear
        self.assertNotEqual(int(round(np.interp(-1 / (0.66 + 0.02 * 40), [-x for x in f], codes))), 40)
        self.assertEqual(rm.band_guess(codes, f, 1 / (0.66 + 0.02 * 40)), 40)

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

    def test_one_side(self):
        # the bench passes the two levels on the target's side
        v, inside = rm.vctrl_for(0.95, (0.5, 0.9), (0.90, 1.00))
        self.assertTrue(inside)
        self.assertAlmostEqual(v, 0.7)
        self.assertEqual(rm.vctrl_for(0.85, (0.5, 0.9), (0.90, 1.00)), (0.5, False))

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


def clock():
    """The case's trapezoid clock: 1.25 ns period, rising through 0.9 V at 0.3 + 1.25 k ns, k = 0..19."""
    data = np.loadtxt(CASES / "ring_monitor_ck.txt", ndmin=2)
    t, v = spicerun.wrdata_columns(data, 1)
    return t, v[0]


class Rises(unittest.TestCase):
    def test_known(self):
        t, v = clock()
        edges = waves.rises(t, v, 0.9)
        self.assertEqual(edges.size, 20)
        np.testing.assert_allclose(edges, 0.3e-9 + 1.25e-9 * np.arange(20), rtol=0, atol=1e-15)

    def test_rising_only_and_level(self):
        # a falling edge is not a rise; a sloped edge crosses where the level says
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        v = np.array([0.0, 2.0, 2.0, 0.0, 2.0])
        np.testing.assert_allclose(waves.rises(t, v, 0.5), [0.25, 3.25])
        np.testing.assert_allclose(waves.rises(t, v, 1.5), [0.75, 3.75])

    def test_one_instant_twice(self):
        # ngspice's tiny steps at a breakpoint print at one instant: the last sample there stands
        t = np.array([0.0, 1.0, 1.0, 1.0, 2.0, 3.0])
        v = np.array([0.0, 0.2, 0.4, 0.6, 1.0, 0.0])
        np.testing.assert_allclose(waves.rises(t, v, 0.8), [1.5])
        np.testing.assert_allclose(waves.rises(t, v, 0.5), [0.5 / 0.6])     # from (0, 0) to (1, 0.6)

    def test_garbled(self):
        t, v = clock()
        for tt, vv in ((t[::-1], v), (t, v[:-1]), (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.0, 1.0, 0.0, 1.0])),
                       (np.zeros(3), np.arange(3.0)), (t[:1], v[:1]), (np.where(t > 5e-9, np.nan, t), v),
                       (t, np.where(t > 5e-9, np.inf, v)), (np.ones((2, 3)), np.ones((2, 3)))):
            with self.assertRaises(spicerun.SpiceError):
                waves.rises(tt, vv, 0.9)


class Windows(unittest.TestCase):
    def setUp(self):
        t, v = clock()
        self.edges = waves.rises(t, v, 0.9)

    def test_known(self):
        # 8 periods of 1.25 ns: 0.8 GHz, from the first rise after 2 ns (2.8 ns) to 12.8 ns
        self.assertAlmostEqual(rm.window_frequency(self.edges, 2e-9, 12.8e-9, 8) * 1e-9, 0.8, places=9)
        self.assertAlmostEqual(rm.window_frequency(self.edges, 0.0, 25e-9, 16) * 1e-9, 0.8, places=9)

    def test_short_window_raises(self):
        with self.assertRaises(spicerun.SpiceError):
            rm.window_frequency(self.edges, 2e-9, 12.7e-9, 8)
        with self.assertRaises(spicerun.SpiceError):
            rm.window_frequency(self.edges, 20e-9, 40e-9, 8)    # the waveform ends first
        for count, t1 in ((0, 10e-9), (2, 1e-9)):
            with self.subTest(count=count, t1=t1), self.assertRaises(spicerun.SpiceError):
                rm.window_frequency(self.edges, 2e-9, t1, count)

    def test_floor(self):
        self.assertAlmostEqual(rm.floor_frequency(self.edges, 2e-9, 6e-9, 2, 0.5e9) * 1e-9, 0.8, places=9)
        self.assertIsNone(rm.floor_frequency(self.edges, 2e-9, 5e-9, 2, 0.5e9))
        self.assertIsNone(rm.floor_frequency([], 2e-9, 8e-9, 2, 0.5e9))       # a ring that never started
        # two periods that fit but lie under the floor read as the floor's "slower", wherever the edge fell
        self.assertIsNone(rm.floor_frequency(self.edges, 2e-9, 6e-9, 2, 0.9e9))
        for bad in ((2e-9, 1e-9, 2, 0.5e9), (2e-9, 6e-9, 0, 0.5e9), (2e-9, 6e-9, 2, 0.0)):
            with self.subTest(bad=bad), self.assertRaises(spicerun.SpiceError):
                rm.floor_frequency(self.edges, *bad)


class Measured(unittest.TestCase):
    def test_known(self):
        codes, freqs = rm.measured((0, 8, 16, 24), [1.2, 1.0, None, None])
        self.assertEqual((codes, freqs), ([0, 8], [1.2, 1.0]))
        self.assertEqual(rm.measured((0, 8, 16), [1.2, 1.0, 0.9]), ([0, 8, 16], [1.2, 1.0, 0.9]))

    def test_garbled(self):
        for freqs in ([1.2, None, 0.9], [None, None, None], [1.2, None, None], [1.0, 1.2, 0.9],
                      [1.2, 0.0, None], [1.2, math.nan, None], [1.2, 1.0]):
            with self.subTest(freqs=freqs), self.assertRaises(spicerun.SpiceError):
                rm.measured((0, 8, 16), freqs)

    def test_period_at(self):
        # periods 1 and 2 ns at codes 0 and 8: linear in the code
        self.assertAlmostEqual(rm.period_at([0, 8], [1e9, 0.5e9], 2), 1.25e-9, places=18)
        self.assertAlmostEqual(rm.period_at([0, 8], [1e9, 0.5e9], 8), 2e-9, places=18)
        for code in (-1, 9):
            with self.assertRaises(spicerun.SpiceError):
                rm.period_at([0, 8], [1e9, 0.5e9], code)


class Settled(unittest.TestCase):
    def test_settled(self):
        # still moving one way: the last; turned: the mean
        self.assertEqual(rm.settled_level(0.8, 0.8004, 0.8008), 0.8008)
        self.assertEqual(rm.settled_level(0.8008, 0.8004, 0.8), 0.8)
        self.assertEqual(rm.settled_level(0.8, 0.8, 0.8), 0.8)
        self.assertAlmostEqual(rm.settled_level(0.9950, 0.9940, 0.9954), 0.9948, places=9)
        self.assertAlmostEqual(rm.settled_level(0.9940, 0.9954, 0.9945), 0.99463333333, places=9)

    def test_not_settled(self):
        # a spread over 1.5 mV, one way or turning, in either order
        for v in ((0.8, 0.8008, 0.8016), (0.8016, 0.8008, 0.8), (0.8, 0.8002, 0.8017), (0.8, 0.8017, 0.8),
                  (0.8, 0.799, 0.8008)):
            with self.subTest(v=v), self.assertRaises(spicerun.SpiceError):
                rm.settled_level(*v)

    def test_garbled(self):
        for v in ((0.8, math.nan, 0.8), (None, 0.8, 0.8), (0.8, 0.8, "0.8")):
            with self.subTest(v=v), self.assertRaises(spicerun.SpiceError):
                rm.settled_level(*v)

    def test_read_times(self):
        # 4 ns after REF's rises, which come at 1 ns + k 20 ns, and inside the run
        for settle in (0.3e-6, 0.5e-6, 0.8e-6, 0.8055e-6):
            times = rm.read_times(settle)
            with self.subTest(settle=settle):
                self.assertLessEqual(times[-1], settle)
                self.assertGreater(times[-1], settle - rm.T_REF)
                for a, b in zip(times, times[1:]):
                    self.assertAlmostEqual(b - a, rm.T_REF, places=18)
                for t in times:
                    k = (t - rm.REF_DELAY - rm.READ_AT) / rm.T_REF
                    self.assertAlmostEqual(k, round(k), places=6)


class Deck(unittest.TestCase):
    def test_steps_and_fill(self):
        text = rm.deck(1.8, 0.45, False, 0.9, [(0.0, 5, 0.5), (100e-9, 6, 1.3)], 200e-9, "ck.txt")
        self.assertNotIn("{", text)
        self.assertIn("pulse(0 1.8 1n 50p 50p 8.95000e-09 20n)", text)
        b0 = re.search(r"^VB0 B0 0 pwl\((.*)\)$", text, re.M)[1].split()
        self.assertEqual(b0[:2], ["0.00000e+00", "1.8"])   # code 5: bit 0 on
        self.assertEqual(b0[-2:], ["1.00300e-07", "0"])    # code 6: bit 0 off after the step
        vc = re.search(r"^VCTRL VC 0 pwl\((.*)\)$", text, re.M)[1].split()
        self.assertEqual(vc[-1], "1.3")
        self.assertIn("v(xmon.vh)=0.90000", text)
        self.assertIn("wrdata ck.txt v(ck)", text)
        self.assertIn("tran 20p 2.00000e-07 0 20p", text)
        self.assertIn(f"meas tran vh_end find v(xmon.vh) at={rm.read_times(200e-9)[-1]:.5e}", text)

    def test_stop_as_printed(self):
        # a run's stop from its windows has more digits than the deck prints; the run ends at the printed one
        t = 97.448003e-9
        text = rm.deck(1.8, 0.5, False, 0.9, [(0.0, 5, 0.5)], t, "ck.txt")
        printed = float(re.search(r"^tran 20p (\S+) 0 20p$", text, re.M)[1])
        self.assertEqual(printed, float(rm.stop_text(t)))
        self.assertLess(printed, t * (1 - spicerun.STOP_TOL))
        self.assertEqual(spicerun.reached([0.0, printed], float(rm.stop_text(t))), printed)

    def test_bypassed(self):
        text = rm.deck(1.8, 0.5, True, 0.0, [(0.0, 5, 0.5)], 50e-9, "ck.txt")
        self.assertIn("VBYP BYP 0 1.8", text)
        self.assertIn("v(xmon.vh)=0.00000", text)
        self.assertIn("VBYP BYP 0 0", rm.deck(1.8, 0.5, False, 0.9, [(0.0, 5, 0.5)], 50e-9, "ck.txt"))

    def test_cells_first(self):
        # a mismatch sample draws its devices in instance order: bias, ring and monitor come first and in
        # the same order in every deck, the bench's own kit devices after them
        for text in (rm.deck(1.8, 0.5, False, 0.9, [(0.0, 5, 0.5)], 50e-9, "ck.txt"),
                     rm.deck(1.8, 0.5, True, 0.0, [(0.0, 5, 0.5)], 50e-9, "ck.txt"),
                     rm.servo_deck(1.8, 0.5, 0.0, 0.8e-6)):
            lines = [[w for w in line.split() if "=" not in w][-1] for line in text.split("\n")
                     if line.startswith(("X", "x"))]
            cells = [w for w in lines if not w.startswith("sky130")]
            with self.subTest(deck=text.split("\n")[0]):
                self.assertEqual(cells, ["bias", "monitor", "ring"][:len(cells)])
                self.assertGreaterEqual(len(cells), 2)
                self.assertTrue(all(w.startswith("sky130") for w in lines[len(cells):]))

    def test_servo_reads(self):
        text = rm.servo_deck(1.71, 0.55, 0.5, 0.5e-6)
        self.assertNotIn("{", text)
        times = rm.read_times(0.5e-6)
        for k, t in enumerate(times, 1):
            self.assertIn(f".meas tran vh_{k} find v(xmon.vh) at={t:.5e}", text)
        stop = float(re.search(r"^\.tran 50p (\S+) 0 100p$", text, re.M)[1])
        self.assertGreater(stop, times[-1])
        self.assertIn(".ic v(xmon.vi)=0.50000 v(xmon.vh)=0.50000", text)
        self.assertIn(f".meas tran vi_3 find v(xmon.vi) at={times[-1]:.5e}", text)
        # a run that goes on starts VI where the run before left it
        text = rm.servo_deck(1.71, 0.55, 0.5, 0.25e-6, 0.5123)
        self.assertIn(".ic v(xmon.vi)=0.51230 v(xmon.vh)=0.50000", text)


if __name__ == "__main__":
    unittest.main()
