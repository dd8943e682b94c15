import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dtc  # noqa: E402
from spicerun import SpiceError  # noqa: E402

CASES = ROOT / "tests" / "cases"


class PairDelays(unittest.TestCase):
    def test_known(self):
        got = dtc.pair_delays([1e-9, 17e-9], [2e-9, 19.5e-9], 2, 16e-9)
        np.testing.assert_allclose(got, [1e-9, 2.5e-9], atol=1e-18)

    def test_missing_or_extra_edge(self):
        with self.assertRaises(ValueError):
            dtc.pair_delays([1e-9, 17e-9], [2e-9], 2, 16e-9)
        with self.assertRaises(ValueError):
            dtc.pair_delays([1e-9], [2e-9], 2, 16e-9)
        # OUT's first edge before IN's: the second IN edge would own two OUT edges
        with self.assertRaises(ValueError):
            dtc.pair_delays([1e-9, 17e-9], [0.5e-9, 18e-9], 2, 16e-9)


class ReadWave(unittest.TestCase):
    def test_case_file(self):
        raw = np.loadtxt(CASES / "dtc_wave3.txt")
        delay, energy = dtc.read_wave(raw, 1.8, 3, t0=1e-9, period=16e-9)
        np.testing.assert_allclose(delay, [1e-9, 2e-9, 1.5e-9], atol=1e-15)
        np.testing.assert_allclose(energy, 1e-3 * 1.8 * 16e-9, rtol=1e-9)

    def test_energy_by_cycle(self):
        raw = np.loadtxt(CASES / "dtc_wave3.txt")
        k = 1e5                                             # a current falling as -k*t (A/s)
        raw[:, 5] = -k * raw[:, 0]
        _, energy = dtc.read_wave(raw, 1.8, 3, t0=1e-9, period=16e-9)
        ends = 1e-9 + 16e-9 * np.arange(4)
        np.testing.assert_allclose(energy, 1.8 * k * (ends[1:] ** 2 - ends[:-1] ** 2) / 2, rtol=1e-9)

    def test_wrong_count_or_columns(self):
        raw = np.loadtxt(CASES / "dtc_wave3.txt")
        with self.assertRaises(ValueError):
            dtc.read_wave(raw, 1.8, 4, t0=1e-9, period=16e-9)
        with self.assertRaises(ValueError):
            dtc.read_wave(raw[:, :4], 1.8, 3, t0=1e-9, period=16e-9)
        with self.assertRaises((ValueError, SpiceError)):
            dtc.read_wave(raw[: len(raw) // 2], 1.8, 3, t0=1e-9, period=16e-9)


class EndpointInl(unittest.TestCase):
    def test_line_with_bow(self):
        codes = np.arange(512)
        bow = 4.0 * np.sin(np.pi * codes / 511)            # +4 ps in the middle, 0 at the ends
        lsb, inl = dtc.endpoint_inl(1000.0 + 3.5 * codes + bow)
        self.assertAlmostEqual(lsb, 3.5, places=9)
        self.assertAlmostEqual(inl.max(), 4.0, delta=1e-4)
        self.assertGreater(inl[255], 3.99)                  # sign: a late middle is positive
        self.assertAlmostEqual(inl[0], 0.0)
        self.assertAlmostEqual(inl[-1], 0.0)

    def test_range_is_end_minus_start(self):
        lsb, _ = dtc.endpoint_inl([900.0, 950.0, 1000.0, 2900.0])
        self.assertAlmostEqual(lsb * 3, 2000.0)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            dtc.endpoint_inl([1.0, 2.0])
        with self.assertRaises(ValueError):
            dtc.endpoint_inl([1.0, np.nan, 3.0, 4.0])


class Figures(unittest.TestCase):
    def test_range_and_lsb(self):
        codes = np.arange(512)
        bow = 2.0 * np.sin(np.pi * codes / 511)
        f = dtc.delay_figures(100.0 + 3.5 * codes + bow)
        self.assertAlmostEqual(f["range_ns"], 511 * 3.5e-3, places=12)     # 1.7885 ns, not ps
        self.assertAlmostEqual(f["lsb_ps"], 3.5, places=12)
        self.assertAlmostEqual(f["inl_ps"], 2.0, delta=1e-4)
        self.assertLess(f["dnl_ps"], 0.03)

    def test_range_sign(self):
        f = dtc.delay_figures([300.0, 200.0, 100.0])         # delay falling with code: a negative range
        self.assertAlmostEqual(f["range_ns"], -0.2)
        self.assertAlmostEqual(f["lsb_ps"], -100.0)

    def test_power_over_the_stepping_cycles(self):
        energy = [9e-12, 6e-12, 1e-12, 1e-12, 8e-12, 1e-12]    # J a cycle
        self.assertAlmostEqual(dtc.power_mw(energy, [1, 4]), 7e-12 * 50e6 * 1e3, places=12)   # 0.35 mW
        self.assertAlmostEqual(dtc.power_mw(energy, [2, 3, 5]), 0.05, places=12)
        self.assertAlmostEqual(dtc.power_mw(energy, [1], f_ref=100e6), 0.6, places=12)

    def test_power_garbled(self):
        for energy, cycles in (([1e-12], []), ([1e-12], [1]), ([1e-12], [-1]), ([np.nan, 1e-12], [0])):
            with self.subTest(energy=energy, cycles=cycles), self.assertRaises(ValueError):
                dtc.power_mw(energy, cycles)


class Harmonics(unittest.TestCase):
    def test_second(self):
        n = np.arange(512)
        h = dtc.harmonics(1.5 * np.cos(2 * np.pi * 2 * n / 512) + 0.5 * np.sin(2 * np.pi * n / 512))
        self.assertAlmostEqual(h[1], 1.5, places=9)
        self.assertAlmostEqual(h[0], 0.5, places=9)
        self.assertAlmostEqual(h[2], 0.0, places=9)


class Memory(unittest.TestCase):
    def test_steps(self):
        codes = [0] * 4 + [511] * 4 + [0] * 4
        delay = [1.0] * 4 + [2997.0, 3000.0, 3000.0, 3000.0] + [1002.5, 1000.0, 1000.0, 1000.0]
        steps = dtc.memory(codes, delay)
        self.assertEqual([(a, b) for a, b, _ in steps], [(0, 511), (511, 0)])
        self.assertAlmostEqual(steps[0][2], -3.0)           # early after 0 -> 511
        self.assertAlmostEqual(steps[1][2], 2.5)            # late after 511 -> 0
        self.assertAlmostEqual(dtc.worst(steps), 3.0)

    def test_worst_either_order(self):
        self.assertEqual(dtc.worst([(0, 1, -3.0), (1, 0, 2.0)]), 3.0)
        self.assertEqual(dtc.worst([(1, 0, 2.0), (0, 1, -3.0)]), 3.0)
        self.assertEqual(dtc.worst([(0, 1, 1.0), (1, 0, -0.5)]), 1.0)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            dtc.memory([0, 0, 0, 0, 5, 5], [1.0] * 6)        # a hold of two edges
        with self.assertRaises(ValueError):
            dtc.memory([0] * 4 + [5] * 4, [1.0] * 7)
        with self.assertRaises(ValueError):
            dtc.memory([0] * 8, [1.0] * 8)                    # no step
        with self.assertRaises(ValueError):
            dtc.worst([])

    def test_stepping_cycles(self):
        self.assertEqual(dtc.stepping_cycles([0, 0, 0, 511, 511, 511, 0, 0]), [2, 5])
        with self.assertRaises(ValueError):
            dtc.stepping_cycles([7, 7, 7])

    def test_chain_has_full_steps(self):
        chain = dtc.chain_codes()
        pairs = {(a, b) for a, b in zip(chain, chain[1:]) if a != b}
        self.assertIn((0, 511), pairs)
        self.assertIn((511, 0), pairs)
        self.assertIn((256, 255), pairs)


class CodeSources(unittest.TestCase):
    def test_change_time(self):
        text = dtc.code_sources([0, 0, 3], 1.8, t0=1e-9, thigh=8e-9, tlow=8e-9, tchg=1e-9, edge=1e-10)
        lines = {line.split()[0]: line for line in text.split("\n")}
        # code 3 holds at the third rise (33 ns): D0 and D1 change 1 ns after the second fall (26 ns)
        self.assertIn("2.600000e-08 0 2.610000e-08 1.8", lines["VD0"])
        self.assertIn("2.600000e-08 0 2.610000e-08 1.8", lines["VD1"])
        self.assertNotIn("e-08", lines["VD2"])

    def test_out_of_range(self):
        with self.assertRaises(ValueError):
            dtc.code_sources([0, 512], 1.8)
        with self.assertRaises(ValueError):
            dtc.code_sources([], 1.8)


if __name__ == "__main__":
    unittest.main()
