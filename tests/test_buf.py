import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import buf  # noqa: E402
from spicerun import SpiceError  # noqa: E402

VDD = 1.8


def clock(t, period, t0, rise, fall, high, count, delay=0.0):
    """A trapezoid clock from 0 to VDD: linear edges of the given 0-100 % times, `count` periods
    from t0 + delay, low after them."""
    v = np.zeros_like(t)
    for k in range(count):
        a = t0 + delay + k * period
        up = np.clip((t - a) / rise, 0, 1)
        down = np.clip((t - a - high) / fall, 0, 1)
        v = np.maximum(v, VDD * (up - down))
    return v


class Transitions(unittest.TestCase):
    t = np.arange(0, 5e-9, 1e-12)

    def test_rise_and_fall_not_swapped(self):
        # 0-100 % edges of 100 ps up and 50 ps down: 20-80 % times of 60 and 30 ps
        v = clock(self.t, 1e-9, 0.2e-9, 100e-12, 50e-12, 0.5e-9, 4)
        rise = buf.transitions(self.t, v, 0.2 * VDD, 0.8 * VDD, True, 0, 5e-9)
        fall = buf.transitions(self.t, v, 0.2 * VDD, 0.8 * VDD, False, 0, 5e-9)
        self.assertEqual(len(rise), 4)
        self.assertEqual(len(fall), 4)
        np.testing.assert_allclose(rise, 60e-12, atol=0.01e-12)
        np.testing.assert_allclose(fall, 30e-12, atol=0.01e-12)

    def test_window(self):
        v = clock(self.t, 1e-9, 0.2e-9, 100e-12, 50e-12, 0.5e-9, 4)
        rise = buf.transitions(self.t, v, 0.2 * VDD, 0.8 * VDD, True, 1.1e-9, 3.1e-9)
        self.assertEqual(len(rise), 2)

    def test_runt_raises(self):
        v = clock(self.t, 1e-9, 0.2e-9, 100e-12, 50e-12, 0.5e-9, 4)
        runt = (self.t > 1.2e-9) & (self.t < 2.0e-9)
        v[runt] = np.minimum(v[runt], 0.5 * VDD)       # the second edge turns back at half swing
        with self.assertRaisesRegex(SpiceError, "far level"):
            buf.transitions(self.t, v, 0.2 * VDD, 0.8 * VDD, True, 0, 5e-9)


class HeldLow(unittest.TestCase):
    def test_holds(self):
        t = np.linspace(0, 10e-9, 101)
        v = np.where(t < 5e-9, VDD, 0.01)
        self.assertAlmostEqual(buf.held_low(t, v, 5.5e-9, 0.18), 0.01)

    def test_glitch_raises(self):
        t = np.linspace(0, 10e-9, 101)
        v = np.where(t < 5e-9, VDD, 0.01)
        v[80] = 0.3
        with self.assertRaisesRegex(SpiceError, "does not hold low"):
            buf.held_low(t, v, 5.5e-9, 0.18)

    def test_no_samples(self):
        t = np.linspace(0, 10e-9, 101)
        with self.assertRaises(SpiceError):
            buf.held_low(t, np.zeros_like(t), 20e-9, 0.18)


class Measure(unittest.TestCase):
    def waves(self, count=buf.NON, stuck=False):
        t = np.arange(0, buf.T0 + (buf.NON + buf.NOFF) * buf.TPER, 1e-12)
        vin = clock(t, buf.TPER, buf.T0, 40e-12, 40e-12, 0.5e-9, count)
        vout = clock(t, buf.TPER, buf.T0, 100e-12, 50e-12, 0.5e-9, count, delay=200e-12)
        if stuck:
            vout[t > buf.T0 + (buf.NON + 2) * buf.TPER] = VDD
        idd = np.full_like(t, -0.5e-3)
        return t, vin, vout, idd

    def test_known(self):
        m = buf.measure(*self.waves(), VDD)
        self.assertAlmostEqual(m["rise_ps"], 60.0, places=2)
        self.assertAlmostEqual(m["fall_ps"], 30.0, places=2)
        self.assertAlmostEqual(m["power_mw"], 0.9, places=6)
        # half swing of a 40 ps input at 20 ps, of the output at 50 ps (rise) and 25 ps (fall)
        self.assertAlmostEqual(m["tplh_ps"], 230.0, places=1)
        self.assertAlmostEqual(m["tphl_ps"], 205.0, places=1)

    def test_slowest_edge_either_place(self):
        for cycle in (buf.SKIP + 1, buf.NON - 2):
            with self.subTest(cycle=cycle):
                t, vin, vout, idd = self.waves()
                a = buf.T0 + 200e-12 + cycle * buf.TPER
                slow = (t >= a) & (t < a + 0.5e-9)
                vout[slow] = np.clip((t[slow] - a) / 150e-12, 0, 1) * VDD     # one 90 ps rise
                m = buf.measure(t, vin, vout, idd, VDD)
                self.assertAlmostEqual(m["rise_ps"], 90.0, places=2)
                self.assertAlmostEqual(m["fall_ps"], 30.0, places=2)
                self.assertAlmostEqual(m["mean_rise_ps"], (14 * 60 + 90) / 15, places=2)

    def test_missing_edges(self):
        with self.assertRaises(SpiceError):
            buf.measure(*self.waves(count=buf.NON - 3), VDD)

    def test_out_stuck_high_with_en_low(self):
        with self.assertRaisesRegex(SpiceError, "does not hold low"):
            buf.measure(*self.waves(stuck=True), VDD)


if __name__ == "__main__":
    unittest.main()
