import copy
import json
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results_table as rt  # noqa: E402

CASES = ROOT / "tests" / "cases"
ABOUT = {"band_low": ("Lowest band", "GHz", "at most 0.78", False), "lock": ("Settling run", "ps", "at most 50", False)}


def report():
    return json.loads((CASES / "results_report.json").read_text())


def rows():
    return rt.rows_about(CASES / "results_rows.toml")


class Table(unittest.TestCase):
    def setUp(self):
        self.lines = rt.table(report(), rows()).split("\n")
        self.by_row = {line.split(" | ")[0][2:]: line for line in self.lines[2:]}

    def test_rows_of_the_specification_alone(self):
        self.assertEqual(list(self.by_row), ["Lowest band", "Pump's zero", "Transistor run", "Divider power",
                                             "Jitter", "Stretch: jitter", "Bypassed", "With mismatch"])
        self.assertNotIn("pending/", "\n".join(self.lines))

    def test_met_and_missed(self):
        self.assertEqual(self.by_row["Lowest band"], "| Lowest band | at most 0.78 | 0.65127 | GHz | ff_cold | 0.36355 | "
                         "0.65127 | met on the schematic |")
        self.assertEqual(self.by_row["Pump's zero"], "| Pump's zero | at least -2.5, at most 2.5 | 19.163 | ps | ss_hot | "
                         "11.642 | 19.163 | missed on the schematic (pending) |")
        self.assertEqual(self.by_row["With mismatch"], "| With mismatch | at most 0.25 | 1.0183 | %/% | tt sample 3 | "
                         "0.96227 | 1.0183 | missed on the schematic (pending) |")

    def test_errors_read_as_errors(self):
        crashed = self.by_row["Transistor run"]
        self.assertTrue(crashed.endswith("| error: 3 of 3 runs gave no value: at tt, the command of bench loop printed: "
                                         "ngspice failed |"), crashed)
        silent = self.by_row["Divider power"]
        self.assertIn("| error: 1 of 3 runs gave no value", silent)
        self.assertNotIn("not measured", crashed + silent)
        self.assertNotIn("command.log", crashed + silent)

    def test_not_built_reads_not_measured(self):
        self.assertEqual(self.by_row["Jitter"], "| Jitter | at most 15 |  | ps |  |  |  | not measured (pending) |")

    def test_stretch_beside_its_bound(self):
        self.assertEqual(self.by_row["Stretch: jitter"],
                         "| Stretch: jitter | at most 12 (stretch) |  | ps |  |  |  | not measured (stretch) |")
        self.assertEqual(self.by_row["Bypassed"], "| Bypassed | no limit (stretch) | 1.3576 | %/% | ss_hot | 1.1202 | "
                         "1.3576 | measured on the schematic (stretch) |")

    def test_a_row_missing_from_the_report_raises(self):
        broken = report()
        broken["checks"]["spec"]["items"] = [i for i in broken["checks"]["spec"]["items"] if i["name"] != "jitter"]
        with self.assertRaisesRegex(ValueError, "jitter"):
            rt.table(broken, rows())
        broken = report()
        broken["checks"]["spec"]["notes"] = []
        with self.assertRaisesRegex(ValueError, "stretch row jitter_stretch"):
            rt.table(broken, rows())

    def test_garbled_report_raises(self):
        for broken in ({}, {"checks": {}}, {"checks": {"spec": {"items": []}}}, {"checks": {"spec": None}}):
            with self.subTest(report=broken), self.assertRaises(ValueError):
                rt.table(broken, rows())
        bad = report()
        bad["checks"]["spec"]["items"][0]["text"] = "0.65127 GHz (at most 0.78) at ff_cold and more"
        with self.assertRaisesRegex(ValueError, "does not read"):
            rt.table(bad, rows())
        bad = report()
        bad["checks"]["spec"]["items"][0]["status"] = "open"
        with self.assertRaisesRegex(ValueError, "unknown status"):
            rt.table(bad, rows())

    def test_schematic_item_preferred(self):
        two = report()
        items = two["checks"]["spec"]["items"]
        first = copy.deepcopy(items[0])
        items[0] = {"name": "band_low", "status": "fail", "text": "ring has no layout yet; met on the schematic"}
        items.append(dict(first, name="band_low/schematic"))
        self.assertIn("| 0.65127 | GHz | ff_cold |", rt.table(two, rows()).split("\n")[2])


class Line(unittest.TestCase):
    def test_one_corner(self):
        result = rt.judged("pass", "13.797 ps (at most 50) at tt")
        self.assertEqual(rt.line("lock", ABOUT["lock"], result),
                         "| Settling run | at most 50 | 13.797 | ps | tt | 13.797 | 13.797 | met on the schematic |")

    def test_exponent_and_sign(self):
        self.assertEqual(rt.read("-3.2e-05 A (at least -1e-4) at ss_hot; 3 values from -3.2e-05 to 2e-06"),
                         ("-3.2e-05", "ss_hot", "-3.2e-05", "2e-06"))

    def test_pending_only_when_not_met(self):
        met = rt.judged("pass", "13.797 ps (at most 50) at tt")
        self.assertTrue(rt.line("lock", ABOUT["lock"], met, "why").endswith("| met on the schematic |"))
        missed = rt.judged("fail", "69.9 ps (at most 50) at tt sample 3; 5 values from 12.5 to 69.9, 1 outside")
        self.assertTrue(rt.line("lock", ABOUT["lock"], missed, "why").endswith("| missed on the schematic (pending) |"))

    def test_timeout_is_an_error(self):
        words = rt.judged("error", "1 of 3 runs gave no value: at ss_hot, the command of bench ring ran past 90 minutes")[1]
        self.assertEqual(words, "error: 1 of 3 runs gave no value: at ss_hot, the command of bench ring ran past 90 minutes")

    def test_not_built_only_for_the_exact_words(self):
        self.assertEqual(rt.judged("fail", "the row names no figure yet")[1], "not measured")
        self.assertTrue(rt.judged("fail", "x: there is no [[bench]] named model yet")[1].startswith("error"))

    def test_rows_about_reads_the_configuration(self):
        about = rt.rows_about(ROOT / "signoff/kanto.limits.toml", ROOT / "signoff/kanto.toml")
        self.assertEqual(about["band_low"][1:], ("GHz", "at most 0.78", False))
        self.assertEqual(about["pump_zero"][2], "at least -2.5, at most 2.5")
        self.assertTrue(about["jitter_stretch"][3])
        self.assertIn("dtc_inl", about)
        self.assertLess(list(about).index("band_low"), list(about).index("dtc_inl"))


if __name__ == "__main__":
    unittest.main()
