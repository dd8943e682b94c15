import contextlib
import io
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
import waves  # noqa: E402
from spicerun import SpiceError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def square(t, rises, high):
    """0/VDD wave with 20 ps linear edges, high for `high` after each rise."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - r) / 20e-12 + 0.5, 0, 1)
        down = np.clip((t - r - high) / 20e-12 + 0.5, 0, 1)
        v = np.maximum(v, VDD * (up - down))
    return v


class Runts(unittest.TestCase):
    def test_full_swings(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        v = np.array([0.0, 1.0, 0.0, 1.0])
        self.assertEqual(waves.falls(t, v, 0.25).tolist(), [1.75])

    def test_garbled(self):
        for t, v in [([0, 1], [0, 1, 2]), ([0, 1, 1], [0, 1, 0]), ([0, 1, 2], [0, np.nan, 1]), ([0], [0])]:
            with self.subTest(t=t, v=v), self.assertRaises(SpiceError):
                divider.crossings(np.array(t, dtype=float), np.array(v, dtype=float), 0.5)


class Counting(unittest.TestCase):
    def test_edge_index(self):
        clock = np.array([0.0, 1.0, 3.0, 4.0])
        np.testing.assert_allclose(divider.edge_index(clock, [0.5, 2.0, 3.25]), [0.5, 1.5, 2.25])
        for times in ([-0.1], [4.0], [np.nan]):
            with self.subTest(times=times), self.assertRaises(SpiceError):
                divider.edge_index(clock, times)
        with self.assertRaises(SpiceError):
            divider.edge_index(np.array([0.0, 2.0, 1.0]), [0.5])

    def test_known_counts(self):
        clock = np.arange(200) * 1e-9
        rises = 0.3e-9 + np.cumsum([0, 16, 21, 17, 20]) * 1e-9
        whole, residue = divider.cycle_lengths(clock, rises)
        self.assertEqual(whole.tolist(), [16, 21, 17, 20])
        np.testing.assert_allclose(residue, 0, atol=1e-9)

    def test_delay_near_a_period(self):
        # DIVOUT 0.97 period after its edge with +-0.05 period of jitter, on a clock whose period
        # drifts by 3 %: edges counted between rises would give 17/15 pairs, fractional index does not
        period = 1e-9 * (1 - 0.03 * np.linspace(0, 1, 400))
        clock = np.concatenate([[0.0], np.cumsum(period)])
        edges = np.cumsum([0, 16, 16, 17, 16, 21, 18])
        jitter = np.array([0.05, -0.05, 0.04, -0.04, 0.05, -0.05, 0.0])
        rises = np.array([clock[e] + (0.97 + j) * (clock[e + 1] - clock[e]) for e, j in zip(edges, jitter)])
        old = [int(np.sum((clock > a) & (clock <= b))) for a, b in zip(rises[:-1], rises[1:])]
        self.assertNotEqual(old, [16, 16, 17, 16, 21, 18])
        whole, residue = divider.cycle_lengths(clock, rises)
        self.assertEqual(whole.tolist(), [16, 16, 17, 16, 21, 18])
        self.assertLess(np.abs(residue).max(), 0.11)

    def test_too_few(self):
        with self.assertRaises(SpiceError):
            divider.cycle_lengths(np.arange(10.0), [2.5])

    def test_miscounted(self):
        self.assertEqual(divider.miscounted([16, 17, 18], [0, 0, 0], [16, 18, 18]), 1)
        self.assertEqual(divider.miscounted([16, 18, 18], [0, 0, 0], [16, 17, 18]), 1)
        self.assertEqual(divider.miscounted([16, 17], [0.3, -0.3], [16, 17]), 2)
        self.assertEqual(divider.miscounted([16, 17], [0.2, -0.2], [16, 17]), 0)
        for args in (([16], [0, 0], [16]), ([], [], [])):
            with self.subTest(args=args), self.assertRaises(SpiceError):
                divider.miscounted(*args)

    def test_phase_spread_wraps(self):
        lo, hi = divider.phase_spread([0.98, 0.02, 0.99, 0.01])
        self.assertAlmostEqual(hi - lo, 0.04, places=9)
        lo, hi = divider.phase_spread([0.40, 0.50])
        self.assertAlmostEqual(lo, 0.40, places=9)
        self.assertAlmostEqual(hi, 0.50, places=9)


class Runts(unittest.TestCase):
    def test_one_runt(self):
        t = np.arange(0, 10e-9, 1e-12)
        v = square(t, [1e-9, 3e-9, 5e-9], 1e-9)
        self.assertEqual(divider.runts(t, v, VDD), 0)
        dip = (t > 6.5e-9) & (t < 6.7e-9)
        v[dip] = 0.6 * VDD          # crosses VDD/2 up and down without reaching 0.8 VDD
        v[(t > 6.2e-9) & (t <= 6.5e-9)] = 0.1 * VDD
        self.assertEqual(divider.runts(t, v, VDD), 1)


class Judge(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 200e-9, 5e-12)
        self.clock = np.arange(0, 200e-9, 1e-9) + 0.5e-9
        lengths = [16, 21, 17, 20, 18, 19, 16]
        self.rises = self.clock[np.cumsum([2] + lengths)] + 0.8e-9
        self.sequence = [5, 1, 4, 2, 3, 0]    # P latched at the fall inside cycle k sets cycle k+1
        self.p = np.zeros_like(self.t)
        for k, value in enumerate(self.sequence):
            self.p[self.t > self.rises[k] + 8.5e-9] = value
        self.bits = [((self.p.astype(int) >> b) & 1) * VDD for b in range(4)]
        self.v = square(self.t, self.rises, 8e-9)

    def test_counts_and_expected(self):
        rises = waves.rises(self.t, self.v, VDD / 2)
        falls = waves.falls(self.t, self.v, VDD / 2)
        counted, residue, expected, high, phase = divider.judge(self.clock, rises, falls, self.t, self.bits,
                                                                VDD, 10e-9)
        self.assertEqual(counted.tolist(), [21, 17, 20, 18, 19, 16])
        self.assertEqual(expected.tolist(), [21, 17, 20, 18, 19, 16])
        self.assertEqual(divider.miscounted(counted, residue, expected), 0)
        np.testing.assert_allclose(high, 8e-9, atol=2e-12)
        np.testing.assert_allclose(phase, 0.8, atol=0.01)

    def test_wrong_ratio_caught(self):
        late = self.rises.copy()
        late[3] += 1e-9             # one DIVOUT edge a period late: cycle 2 long, cycle 3 short
        v = square(self.t, late, 8e-9)
        rises = waves.rises(self.t, v, VDD / 2)
        falls = waves.falls(self.t, v, VDD / 2)
        counted, residue, expected, _, _ = divider.judge(self.clock, rises, falls, self.t, self.bits, VDD, 10e-9)
        self.assertEqual(counted.tolist()[1:3], [18, 19])
        self.assertEqual(divider.miscounted(counted, residue, expected), 2)

    def test_missing_edge(self):
        v = square(self.t, self.rises, 8e-9)
        v[(self.t > self.rises[3]) & (self.t < self.rises[4] + 1e-9)] = VDD    # one output edge lost
        rises = waves.rises(self.t, v, VDD / 2)
        falls = waves.falls(self.t, v, VDD / 2)
        counted, residue, expected, _, _ = divider.judge(self.clock, rises, falls, self.t, self.bits, VDD, 10e-9)
        self.assertIn(38, counted.tolist())
        self.assertGreaterEqual(divider.miscounted(counted, residue, expected), 1)
        with self.assertRaises(SpiceError):         # no falling edge at all: no input
            divider.judge(self.clock, rises, np.array([]), self.t, self.bits, VDD, 10e-9)

    def test_first_rise_from_power_up_skipped(self):
        v = square(self.t, self.rises, 8e-9)
        v[self.t < self.rises[1]] = 0.0         # no fall before the first rise that is judged
        rises = waves.rises(self.t, v, VDD / 2)
        falls = waves.falls(self.t, v, VDD / 2)
        counted, residue, expected, _, _ = divider.judge(self.clock, rises, falls, self.t, self.bits, VDD, 0.0)
        self.assertEqual(counted.tolist(), [17, 20, 18, 19, 16])
        self.assertEqual(expected.tolist(), [17, 20, 18, 19, 16])

    def test_analyse_known_answer(self):
        ck = square(self.t, self.clock, 0.5e-9)
        idd = np.where(self.t < 10e-9, -4e-3, -1e-3)        # a start of 4 mA, then 1 mA: 1.8 mW after tskip
        columns = [ck, self.v] + self.bits + [idd]
        with contextlib.redirect_stderr(io.StringIO()):
            bad, power, f, high = divider.analyse_wave("known", self.t, columns, VDD, 10e-9, 1)
        self.assertEqual(bad, 0)
        self.assertAlmostEqual(power / 1.8e-3, 1.0, places=6)
        self.assertAlmostEqual(f / 1e9, 1.0, places=6)
        self.assertAlmostEqual(high / 8e-9, 1.0, places=3)
        late = self.rises.copy()
        late[3] += 1e-9
        columns[1] = square(self.t, late, 8e-9)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(divider.analyse_wave("late", self.t, columns, VDD, 10e-9, 1)[0], 2)

    def test_analyse_garbled_power(self):
        ck = square(self.t, self.clock, 0.5e-9)
        for idd in (np.full_like(self.t, 1e-3), np.full_like(self.t, np.nan)):
            with self.subTest(idd=idd[0]), self.assertRaises(SpiceError), contextlib.redirect_stderr(io.StringIO()):
                divider.analyse_wave("bad", self.t, [ck, self.v] + self.bits + [idd], VDD, 10e-9, 1)

    def test_p_word(self):
        self.assertEqual(divider.p_word(self.t, self.bits, [self.rises[2] + 9e-9], VDD / 2).tolist(), [4])
        with self.assertRaises(SpiceError):
            divider.p_word(self.t, self.bits[:3], [1e-9], VDD / 2)
        with self.assertRaises(SpiceError):
            divider.p_word(self.t, self.bits, [300e-9], VDD / 2)


class Decks(unittest.TestCase):
    def test_sequencer(self):
        text = divider.p_sequencer(16, (0, 5, 1, 4, 2, 3))
        self.assertIn("AOR0 [dq1 dq2 dq5] dp0", text)
        self.assertIn("AOR2 [dq1 dq3] dp2", text)
        self.assertNotIn("1n ", text.split("d_dff")[1].split("\n")[0])   # no 1 ns XSPICE default
        self.assertIn("ADONE [dc16] [done]", text)
        self.assertIn("AC16 dc15 ddivb", text)
        self.assertNotIn("AC17", text)
        with self.assertRaises(SpiceError):
            divider.p_sequencer(16, (0, 1, 2, 3, 4, 4))
        with self.assertRaises(SpiceError):
            divider.p_sequencer(0)

    def test_garbled_data(self):
        with self.assertRaises(SpiceError):
            divider.analyse("garbled", CASES / "divider_garbled.txt", VDD, 0.0, 2)


if __name__ == "__main__":
    unittest.main()
