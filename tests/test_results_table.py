import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results_table as rt  # noqa: E402

ABOUT = {"band_low": ("Lowest band", "GHz", "at most 0.78"), "lock": ("Settling run", "ps", "at most 50")}


class Line(unittest.TestCase):
    def test_met(self):
        item = {"name": "band_low", "status": "pass",
                "text": "0.584131 GHz (at most 0.78) at ff_cold; 3 values from 0.35626 to 0.58413"}
        self.assertEqual(rt.line(item, ABOUT),
                         "| Lowest band | at most 0.78 | 0.584131 | GHz | ff_cold | 0.35626 | 0.58413 | met on the schematic |")

    def test_missed_sample_and_pending(self):
        item = {"name": "lock", "status": "fail", "pending": "why",
                "text": "69.9 ps (at most 50) at tt sample 3; 5 values from 12.5 to 69.9, 1 outside"}
        self.assertEqual(rt.line(item, ABOUT),
                         "| Settling run | at most 50 | 69.9 | ps | tt sample 3 | 12.5 | 69.9 | missed on the schematic (pending) |")

    def test_one_corner(self):
        item = {"name": "lock", "status": "pass", "text": "13.797 ps (at most 50) at tt"}
        self.assertEqual(rt.line(item, ABOUT),
                         "| Settling run | at most 50 | 13.797 | ps | tt | 13.797 | 13.797 | met on the schematic |")

    def test_two_bounds(self):
        item = {"name": "lock", "status": "fail", "pending": "why",
                "text": "19.163 ps (at least -2.5, at most 2.5) at ss_hot; 3 values from 11.642 to 19.163, 3 outside"}
        self.assertEqual(rt.line(item, ABOUT), "| Settling run | at least -2.5, at most 2.5 | 19.163 | ps | ss_hot | "
                         "11.642 | 19.163 | missed on the schematic (pending) |")

    def test_trailing_words_not_read(self):
        item = {"name": "lock", "status": "pass", "text": "13.797 ps (at most 50) at tt and more"}
        self.assertEqual(rt.line(item, ABOUT), "| Settling run | at most 50 |  | ps |  |  |  | pass |")

    def test_no_value(self):
        item = {"name": "lock", "status": "fail", "pending": "why", "text": "3 of 3 runs gave no value: at ff_cold"}
        self.assertEqual(rt.line(item, ABOUT), "| Settling run | at most 50 |  | ps |  |  |  | not measured (pending) |")

    def test_garbled(self):
        with self.assertRaises(KeyError):
            rt.line({"name": "lock", "text": "x"}, ABOUT)
        with self.assertRaises(ValueError):
            rt.table({"checks": {"spec": {"items": []}}}, ABOUT)

    def test_rows_about_reads_the_configuration(self):
        about = rt.rows_about(ROOT / "signoff/kanto.limits.toml", ROOT / "signoff/kanto.toml")
        self.assertEqual(about["band_low"][1:], ("GHz", "at most 0.78"))
        self.assertIn("dtc_inl", about)


if __name__ == "__main__":
    unittest.main()
