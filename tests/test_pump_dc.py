import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pump_dc  # noqa: E402

CASES = ROOT / "tests" / "cases"
CODES, VCTRL = (5, 10), (0.5, 0.9)


def log(name):
    return (CASES / f"model_bench_{name}.log").read_text()


class ReadPoints(unittest.TestCase):
    def test_known_log(self):
        points = pump_dc.read_points(log("pump_dc"), CODES, VCTRL)
        self.assertEqual(len(points), 4)
        self.assertEqual(points[(5, 0.5)], (1.9e-5, 1.8e-5))
        self.assertEqual(points[(10, 0.9)], (3.44e-5, 3.46e-5))

    def test_line_split_by_a_note_fails(self):
        with self.assertRaises(pump_dc.BenchError):
            pump_dc.read_points(log("pump_dc_garbled"), CODES, VCTRL)

    def test_missing_point_fails(self):
        with self.assertRaises(pump_dc.BenchError):
            pump_dc.read_points(log("pump_dc"), CODES, (0.5, 0.9, 1.3))

    def test_repeated_point_fails(self):
        text = log("pump_dc") + "pumpdc 5 0.5 1.9E-05 1.8E-05 1.22 0.50\n"
        with self.assertRaises(pump_dc.BenchError):
            pump_dc.read_points(text, CODES, VCTRL)

    def test_current_not_positive_fails(self):
        text = log("pump_dc").replace("pumpdc 5 0.9 1.875E-05 1.875E-05", "pumpdc 5 0.9 1.875E-05 -1.875E-05")
        with self.assertRaises(pump_dc.BenchError):
            pump_dc.read_points(text, CODES, VCTRL)

    def test_empty_log_fails(self):
        with self.assertRaises(pump_dc.BenchError):
            pump_dc.read_points("No. of Data Rows : 1\n", CODES, VCTRL)


class Mismatch(unittest.TestCase):
    def test_worst_of_the_known_log(self):
        mm, point = pump_dc.worst_mismatch(pump_dc.read_points(log("pump_dc"), CODES, VCTRL))
        self.assertAlmostEqual(mm, 1 / 18.5, places=6)      # (19 - 18) / 18.5 at code 5, 0.5 V
        self.assertEqual(point, (5, 0.5))

    def test_worst_keeps_its_sign_in_both_orders(self):
        small_up, big_dn = (1.0e-5, 1.01e-5), (1.0e-5, 1.04e-5)
        for first, second in ((small_up, big_dn), (big_dn, small_up)):
            mm, point = pump_dc.worst_mismatch({(5, 0.5): first, (10, 0.5): second})
            self.assertAlmostEqual(mm, -0.04e-5 / 1.02e-5, places=6)
            self.assertEqual({(5, 0.5): first, (10, 0.5): second}[point], big_dn)

    def test_icp_at_vref(self):
        icp = pump_dc.icp_at(pump_dc.read_points(log("pump_dc"), CODES, VCTRL))
        self.assertAlmostEqual(icp[5], 1.875e-5, places=12)
        self.assertAlmostEqual(icp[10], 3.45e-5, places=12)
        with self.assertRaises(pump_dc.BenchError):
            pump_dc.icp_at({(5, 0.5): (1e-5, 1e-5)})


class Deck(unittest.TestCase):
    def test_every_point_echoed_after_every_analysis(self):
        body = pump_dc.deck(1.8, (5, 47), (0.5, 1.3))
        lines = body.split("\n")
        echoes = [k for k, line in enumerate(lines) if line.startswith("echo pumpdc")]
        ops = [k for k, line in enumerate(lines) if line == "op"]
        self.assertEqual(len(echoes), 4)
        self.assertEqual(len(ops), 12)
        self.assertGreater(min(echoes), max(ops))
        self.assertIn("alter vb5 dc = 1.8", body)      # code 47 has bit 5
        self.assertNotIn("@", body)


class SampleHeader(unittest.TestCase):
    def test_switch_and_seed(self):
        text = pump_dc.sample_header((CASES / "model_bench_header.spice").read_text(), 7)
        self.assertIn(".param MC_MM_SWITCH=1\n", text)
        self.assertIn(".option seed=7", text)
        self.assertNotIn("MC_MM_SWITCH=0", text)
        self.assertNotIn("seed=1 ", text)
        self.assertIn(".param MC_PR_SWITCH=0", text)

    def test_header_without_the_switch_fails(self):
        with self.assertRaises(pump_dc.BenchError):
            pump_dc.sample_header(".option seed=1\n.temp 27\n", 3)
        with self.assertRaises(pump_dc.BenchError):
            pump_dc.sample_header(".param MC_MM_SWITCH=0\n.temp 27\n", 3)


if __name__ == "__main__":
    unittest.main()
