import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import dsm_check  # noqa: E402

# N = 16.25 with G = 32 (one D code is a quarter VCO period): the carry comes every fourth cycle and
# D counts the quarter periods that the feedback edge is early, so every edge lands on its reference.
N, FRAC, G = 16, 1 << 22, 32
P_IDEAL = [0, 0, 0, 1, 0]
D_IDEAL = [0, 1, 2, 3, 0]


def dump(edges, tb="tb: 5 passed, 0 failed", ahead=1, case=1):
    lines = [f"edge {case} {N} {FRAC} {G} {ahead} {k} {p} {d}" for k, (p, d) in enumerate(edges)]
    return "\n".join(lines + ([tb] if tb else [])) + "\n"


class EdgeErrors(unittest.TestCase):
    def test_ideal_pairing_is_zero(self):
        e = dsm_check.edge_errors(P_IDEAL, D_IDEAL, N, 0.25, G, 1)
        np.testing.assert_allclose(e, 0.0, atol=1e-12)

    def test_early_edges_are_negative(self):
        e = dsm_check.edge_errors([0, 0, 0, 0], [0, 0, 0, 0], N, 0.25, G, 1)
        np.testing.assert_allclose(e, [0, -1, -2, -3])

    def test_d_one_edge_late(self):
        e = dsm_check.edge_errors(P_IDEAL, [0, 0, 1, 2, 3], N, 0.25, G, 1)
        np.testing.assert_allclose(e, [0, -1, -1, -1, 3])

    def test_other_convention(self):
        # P_AHEAD = 0: the P presented during a cycle sets that cycle, so P moves one edge later
        e = dsm_check.edge_errors([9] + P_IDEAL, D_IDEAL + [0], N, 0.25, G, 0)
        np.testing.assert_allclose(e, 0.0, atol=1e-12)
        self.assertEqual(len(e), 5)
        wrong = dsm_check.edge_errors([9] + P_IDEAL, D_IDEAL + [0], N, 0.25, G, 1)
        np.testing.assert_allclose(wrong, [0, 36, 36, 36, 32, 35])    # 9 periods late from edge 1

    def test_lsb_scale(self):
        # G twice as large: an LSB is half as long, so the same early edges are twice the codes
        e = dsm_check.edge_errors([0, 0], [0, 0], N, 0.25, 2 * G, 1)
        np.testing.assert_allclose(e, [0, -2])

    def test_garbled(self):
        for p, d, g in [([0, 0], [0], G), ([0], [0], G), ([0, 0], [0, 0], 0)]:
            with self.subTest(p=p, d=d, g=g), self.assertRaises(dsm_check.DumpError):
                dsm_check.edge_errors(p, d, N, 0.25, g, 1)


class Worst(unittest.TestCase):
    def test_both_orders_and_signs(self):
        self.assertEqual(dsm_check.worst([-3.0, 1.0]), 3.0)
        self.assertEqual(dsm_check.worst([1.0, -3.0]), 3.0)
        self.assertEqual(dsm_check.worst([3.0, -1.0]), 3.0)
        self.assertEqual(dsm_check.worst([-1.0, 3.0]), 3.0)

    def test_empty_or_nan(self):
        for e in [[], [np.nan, 1.0]]:
            with self.subTest(e=e), self.assertRaises(dsm_check.DumpError):
                dsm_check.worst(e)


class Judge(unittest.TestCase):
    def case(self, d, p=P_IDEAL, g=G, frac=FRAC):
        return {"n": N, "frac": frac, "g": g, "k": list(range(len(d))), "p": list(p), "d": list(d)}

    def test_ideal_passes(self):
        r = dsm_check.judge(self.case(D_IDEAL), 1)
        self.assertTrue(r["ok"])
        self.assertAlmostEqual(r["worst"], 0.0)

    def test_one_code_off_fails_either_sign(self):
        for d in ([0, 1, 3, 3, 0], [0, 1, 1, 3, 0]):
            with self.subTest(d=d):
                r = dsm_check.judge(self.case(d), 1)
                self.assertFalse(r["ok"])
                self.assertAlmostEqual(r["worst_free"], 1.0)

    def test_saturation_allowance(self):
        # G = 8 * 512: a residue of 0.999 wants code 511.5; D = 511 is short by 0.5 and allowed
        g = 4096
        c = self.case([0, 511], p=[0, 0], g=g, frac=int(0.999 * 2 ** 24))
        r = dsm_check.judge(c, 1)
        self.assertEqual(r["saturated"], 1)
        self.assertTrue(r["ok"], r)

    def test_teeth(self):
        late, other = dsm_check.wrong_pairings(self.case(D_IDEAL), 1)
        self.assertAlmostEqual(late, 3.0)
        self.assertAlmostEqual(other, 3.0)


class Dump(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "dump.txt"

    def tearDown(self):
        self.folder.cleanup()

    def run_main(self, text):
        self.path.write_text(text)
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = dsm_check.main(self.path)
        return status, out.getvalue().strip().split("\n")[-1]

    def test_read(self):
        self.path.write_text(dump(zip(P_IDEAL, D_IDEAL)))
        cases, tb = dsm_check.read_dump(self.path)
        self.assertEqual(tb, "tb: 5 passed, 0 failed")
        self.assertEqual(cases[(1, 1)]["d"], D_IDEAL)
        self.assertEqual(cases[(1, 1)]["g"], G)

    def test_main_passes_ideal(self):
        self.assertEqual(self.run_main(dump(zip(P_IDEAL, D_IDEAL))), (0, "7 passed, 0 failed"))

    def test_main_fails_wrong_code(self):
        self.assertEqual(self.run_main(dump(zip(P_IDEAL, [0, 1, 2, 1, 0])))[0], 1)

    def test_main_counts_bench_failures(self):
        self.assertEqual(self.run_main(dump(zip(P_IDEAL, D_IDEAL), tb="tb: 4 passed, 1 failed")),
                         (1, "6 passed, 1 failed"))

    def test_garbled(self):
        good = dump(zip(P_IDEAL, D_IDEAL))
        bad = [good.replace(f"{G} 1 2 0 2", f"{G} 1 2 0 x2"),          # not a number
               good.replace(f"{G} 1 2 0 2", f"{G} 1 2 0"),             # a field missing
               good.replace(f"{G} 1 2 0 2", f"{G} 1 2 0 600"),         # D beyond 511
               good.replace(f"{N} {FRAC} {G} 1 3", f"{N} {FRAC} 33 1 3"),   # G changes in a case
               good.replace("tb: 5 passed, 0 failed", "tb: 5 passed")]
        for text in bad:
            with self.subTest(text=text):
                self.assertNotEqual(text, good)
                self.path.write_text(text)
                with self.assertRaises(dsm_check.DumpError):
                    dsm_check.read_dump(self.path)
                self.assertEqual(self.run_main(text), (1, "0 passed, 1 failed"))

    def test_missing(self):
        self.assertEqual(self.run_main(dump(zip(P_IDEAL, D_IDEAL), tb=None)), (1, "0 passed, 1 failed"))
        self.assertEqual(self.run_main(""), (1, "0 passed, 1 failed"))
        self.folder.cleanup()
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(dsm_check.main(self.path), 1)


if __name__ == "__main__":
    unittest.main()
