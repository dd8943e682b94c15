import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_ring as mr  # noqa: E402
import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases"


def true_gamma(p):
    return 0.8 * np.cos(2 * np.pi * p) + 0.3 * np.sin(4 * np.pi * p) + 0.1


def kicked_record(f0=1e9, q=3e-15, qmax=300e-15, sign=1.0):
    """Edges of a kick-free ring and of the same ring kicked: each kick moves every later edge by
    -Γ(phase) q / qmax / (2π f0), the first edge after it by half of that (the shift settles)."""
    free = 5e-9 + np.arange(260) / f0
    times, sizes = mr.kick_times(f0, 20e-9)
    centre = np.array(times) + mr.KICK_WIDTH / 2
    phase = np.mod((centre - 5e-9) * f0, 1.0)
    shift = -sign * true_gamma(phase) * q * np.array(sizes) / qmax / (2 * np.pi * f0)
    kicked = free.copy()
    for t, s in zip(times, shift):
        after = np.nonzero(free > t)[0]
        kicked[after[0]] += s / 2
        kicked[after[1:]] += s
    return free, kicked, times, sizes, phase


class Isf(unittest.TestCase):
    def test_known_gamma(self):
        free, kicked, times, sizes, phase = kicked_record()
        ph = mr.kick_phases(free, times)
        self.assertTrue(np.allclose(ph, phase, atol=1e-9))
        g = mr.isf(mr.kick_shifts(free, kicked, times), 1e9, 3e-15, 300e-15) / np.array(sizes)
        self.assertTrue(np.allclose(g, true_gamma(phase), atol=1e-6))

    def test_scale_and_sign(self):
        # 1 ps later at 1 GHz with q / qmax = 0.01: a phase lag of 2π 1e-3 rad, so Γ = -0.2π
        self.assertAlmostEqual(mr.isf([1e-12], 1e9, 1e-15, 100e-15)[0], -0.2 * math.pi, places=9)
        self.assertAlmostEqual(mr.isf([-1e-12], 1e9, 1e-15, 100e-15)[0], 0.2 * math.pi, places=9)
        free, kicked, times, sizes, phase = kicked_record(sign=-1.0)
        g = mr.isf(mr.kick_shifts(free, kicked, times), 1e9, 3e-15, 300e-15) / np.array(sizes)
        self.assertTrue(np.allclose(g, -true_gamma(phase), atol=1e-6))

    def test_runs_swapped(self):
        free, kicked, times, sizes, phase = kicked_record()
        g = mr.isf(mr.kick_shifts(kicked, free, times), 1e9, 3e-15, 300e-15) / np.array(sizes)
        self.assertTrue(np.allclose(g, -true_gamma(phase), atol=1e-6))

    def test_garbled(self):
        free, kicked, times, sizes, _ = kicked_record()
        with self.assertRaises(spicerun.SpiceError):
            mr.kick_shifts(free, kicked[:-1], times)          # an edge missing
        with self.assertRaises(spicerun.SpiceError):
            mr.kick_shifts(free, kicked + 0.4e-9, times)      # runs that do not pair
        with self.assertRaises(spicerun.SpiceError):
            mr.kick_phases(free, [1e-9])                      # a kick before the first edge
        with self.assertRaises(spicerun.SpiceError):
            mr.isf([math.nan], 1e9, 1e-15, 1e-13)
        with self.assertRaises(spicerun.SpiceError):
            mr.isf([1e-12], 1e9, 0.0, 1e-13)

    def test_capacitance(self):
        q = 3e-15 * np.array([1, 1, 2, 1])
        self.assertAlmostEqual(mr.node_capacitance(q / 170e-15, q), 170e-15, delta=1e-20)
        with self.assertRaises(spicerun.SpiceError):
            mr.node_capacitance([0.01, -0.01, 0.02], 3e-15)

    def test_periodic_shift(self):
        p = np.arange(12) / 12
        v = np.sin(2 * np.pi * p)
        self.assertTrue(np.allclose(mr.periodic(p, v, p - 1 / 3), np.sin(2 * np.pi * (p - 1 / 3)), atol=0.05))
        self.assertAlmostEqual(float(mr.periodic(p, v, [1.25])[0]), 1.0, places=9)


class FrozenNoise(unittest.TestCase):
    def test_spectrum(self):
        f, s = mr.spectrum_file(CASES / "model_ring_frozen_noise.txt")
        self.assertEqual(f[0], 1e3)
        self.assertAlmostEqual(s[0] / (2.1e-11) ** 2, 1.0, places=9)       # A^2/Hz, not A/sqrt(Hz)
        self.assertAlmostEqual(s[-1] / (2e-11 * math.sqrt(1e-5) + 1e-12) ** 2, 1.0, places=9)

    def test_garbled_or_missing(self):
        with self.assertRaises(spicerun.SpiceError):
            mr.spectrum_file(CASES / "model_ring_frozen_garbled.txt")
        with self.assertRaises(spicerun.SpiceError):
            mr.spectrum_file(CASES / "no_such_file.txt")
        with tempfile.TemporaryDirectory() as folder:
            one = Path(folder) / "one.txt"
            one.write_text(" 1e3 1e-11\n")
            with self.assertRaises(spicerun.SpiceError):
                mr.spectrum_file(one)

    def test_paths(self):
        vectors = mr.ascii_raw((CASES / "model_ring_bias_raw.txt").read_text())
        devices = mr.device_noise(vectors)
        self.assertEqual(set(devices), {"xmon.xskr.msky130_fd_pr__nfet_01v8", "xring.xmns.msky130_fd_pr__nfet_01v8",
                                        "xring.xs1.xn.msky130_fd_pr__nfet_01v8", "xbias.xrs.r1"})
        paths, monitor = mr.path_noise(devices)
        f = vectors["frequency"]
        self.assertTrue(np.allclose(paths["mirror"], 9e-14 * 1e3 / f, rtol=1e-9))
        self.assertTrue(np.allclose(paths["bias"], 1e-14, rtol=1e-9))
        self.assertTrue(np.allclose(monitor, 4e-14 * 1e4 / f, rtol=1e-9))
        self.assertTrue(np.all(paths["vi"] == 0) and np.all(paths["icomp"] == 0))

    def test_nan_part(self):
        # a part of one device printed as nan, its total finite: the paths read as before
        paths, monitor = mr.path_noise(mr.device_noise(mr.ascii_raw((CASES / "model_ring_bias_nanpart_raw.txt").read_text())))
        self.assertTrue(np.allclose(paths["bias"], 1e-14, rtol=1e-9))

    def test_paths_garbled(self):
        for name in ("model_ring_bias_nantotal_raw.txt", "model_ring_bias_unsummed_raw.txt", "model_ring_bias_unlisted_raw.txt", "model_ring_bias_truncated_raw.txt"):
            with self.subTest(name=name), self.assertRaises(spicerun.SpiceError):
                mr.path_noise(mr.device_noise(mr.ascii_raw((CASES / name).read_text())))
        with self.assertRaises(spicerun.SpiceError):
            mr.ascii_raw("not a rawfile")


class Ripple(unittest.TestCase):
    def test_alternating_both_orders(self):
        for first in (1, -1):
            f = 1e9 * (1 + first * 5e-4 * (-1.0) ** np.arange(10))
            pp, period, drift = mr.ripple(f)
            self.assertAlmostEqual(pp, 1e-3, delta=2e-5)
            self.assertEqual(period, 2)

    def test_constant_and_drift(self):
        pp, period, _ = mr.ripple(np.full(9, 0.9e9))
        self.assertLess(pp, 1e-12)
        self.assertEqual(period, 1)
        f = 0.9e9 * (1 + 1e-4 * np.arange(9))
        pp, period, drift = mr.ripple(f)
        self.assertLess(pp, 1e-8)
        self.assertEqual(period, 1)
        self.assertAlmostEqual(drift, 1e-4, delta=1e-6)
        f = f * (1 + 2e-4 * (-1.0) ** np.arange(9))
        pp, period, _ = mr.ripple(f)
        self.assertEqual(period, 2)

    def test_short_or_garbled(self):
        for f in (np.full(7, 1e9), [1e9] * 8 + [math.nan], [1e9] * 8 + [-1e9], [1e9] * 7 + ["x"]):
            with self.subTest(f=f), self.assertRaises(spicerun.SpiceError):
                mr.ripple(f)

    def test_synchronous(self):
        # ring at 0.9 GHz with a sine FM of +-3e-4 at REF (and a drift): the folded pattern's peak to
        # peak is 6e-4 less a few % of the bins' and periods' averaging; without FM it is nil
        t = np.linspace(0, 300e-9, 600001)
        for a, want in ((3e-4, 5.82e-4), (0.0, 0.0)):
            f = 0.9e9 * (1 + a * np.sin(2 * np.pi * (t - 1e-9) / 20e-9) + 1e-7 * t / 1e-9)
            phase = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
            edges = np.interp(np.arange(1, int(phase[-1])), phase, t)
            ref = 1e-9 + 20e-9 * np.arange(15)
            self.assertAlmostEqual(mr.synchronous_ripple(edges, ref), want, delta=1.5e-5)
        with self.assertRaises(spicerun.SpiceError):
            mr.synchronous_ripple(edges, ref[:5])          # too few cycles
        with self.assertRaises(spicerun.SpiceError):
            mr.synchronous_ripple(edges[::40], ref)        # a phase of the cycle with no period

    def test_cycle_frequencies(self):
        edges = 0.3e-9 + np.arange(100) / 1.2e9
        ref = 1e-9 + 20e-9 * np.arange(4)
        self.assertTrue(np.allclose(mr.cycle_frequencies(edges, ref), 1.2e9, rtol=1e-12))
        self.assertAlmostEqual(mr.window_frequency(edges, 3.1e-9, 40e-9) / 1.2e9, 1.0, places=12)
        with self.assertRaises(spicerun.SpiceError):
            mr.window_frequency(edges, 50e-9, 40e-9)          # runs past the last edge


class Servo(unittest.TestCase):
    def test_gain(self):
        for g in (0.4, 1.3):
            v = 0.95 + 0.02 * (1 - g) ** np.arange(12)
            self.assertAlmostEqual(mr.update_gain(v), g, places=9)
        with self.assertRaises(spicerun.SpiceError):
            mr.update_gain(np.full(8, 0.9))

    def test_settled(self):
        self.assertAlmostEqual(mr.settled([0.9, 0.9004, 0.9006]), 0.9006)
        self.assertAlmostEqual(mr.settled([0.9, 0.901, 0.9]), 0.9 + 0.001 / 3)
        for v in ([0.9, 0.905, 0.91], [0.9, 0.9005, 0.9009], [0.9, 0.902, 0.9]):
            with self.subTest(v=v), self.assertRaises(spicerun.SpiceError):
                mr.settled(v)

    def test_log_slope(self):
        self.assertAlmostEqual(mr.log_slope(1.0, 2 ** 0.3, 1.0, 2.0), 0.3, places=12)
        self.assertAlmostEqual(mr.log_slope(2 ** 0.3, 1.0, 2.0, 1.0), 0.3, places=12)
        with self.assertRaises(spicerun.SpiceError):
            mr.log_slope(1.0, 2.0, 1.0, 1.0)

    def test_held_noise(self):
        # kT C_int / (C_held (C_held + C_int)) at 27 °C with 50 and 250 fF: about 263 uV
        self.assertAlmostEqual(mr.held_noise(50e-15, 250e-15, 27.0), 2.6281e-4, delta=2e-8)
        with self.assertRaises(spicerun.SpiceError):
            mr.held_noise(0.0, 250e-15, 27.0)

    def test_highpass(self):
        f = np.array([1e3, 12.5e6, 25e6])
        h = mr.servo_highpass(f, 0.5)
        self.assertAlmostEqual(h[0] / (2 * math.pi * 1e3 / 50e6 / 0.5) ** 2, 1.0, places=4)
        self.assertAlmostEqual(h[2], (2 / 1.5) ** 2, places=9)
        self.assertAlmostEqual(float(mr.servo_highpass([12.5e6], 1.0)[0]), 2.0, places=9)
        with self.assertRaises(spicerun.SpiceError):
            mr.servo_highpass(f, 2.0)

    def test_kappa(self):
        # κ² = Γrms² S / (2 q_max² ω0²): 0.5, 1e-22 A²/Hz, 0.1 pC, 1 GHz
        self.assertAlmostEqual(mr.kappa([0.5], 1e-13, [1e-22], 1e9) / 7.9577e-9, 1.0, places=4)
        self.assertAlmostEqual(mr.kappa([0.5, 0.5], 1e-13, [1e-22, 1e-22], 1e9) / 7.9577e-9, math.sqrt(2), places=4)

    def test_header_temp(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "h.spice"
            header.write_text(".param vdd=1.71\n.temp 105\n")
            old = os.environ.get("SIGNOFF_HEADER")
            os.environ["SIGNOFF_HEADER"] = str(header)
            try:
                self.assertEqual(mr.header_temp(), 105.0)
                header.write_text(".param vdd=1.71\n")
                with self.assertRaises(spicerun.SpiceError):
                    mr.header_temp()
            finally:
                if old is None:
                    del os.environ["SIGNOFF_HEADER"]
                else:
                    os.environ["SIGNOFF_HEADER"] = old


if __name__ == "__main__":
    unittest.main()
