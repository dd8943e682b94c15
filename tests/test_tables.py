import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import tables  # noqa: E402
from spicerun import SpiceError  # noqa: E402


class Names(unittest.TestCase):
    def test_file_names(self):
        self.assertEqual(tables.name_of("nfet_01v8", 0.15), "nfet_01v8_L0p15")
        self.assertEqual(tables.name_of("pfet_01v8_lvt", 1.0), "pfet_01v8_lvt_L1")
        self.assertEqual(tables.lengths("pfet_01v8_lvt")[0], 0.35)

    def test_areas(self):
        self.assertEqual(tables.areas(2), "ad=0.58 as=0.58 pd=4.58 ps=4.58")
        self.assertEqual(tables.areas("wn"), "ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}")

    def test_every_device_of_the_decks_has_areas(self):
        header = Path("/nonexistent/header.spice")
        decks = [tables.gmid_deck(header, 1.8), tables.delay_deck(header, 1.8)[0]]
        devices = [line for deck in decks for line in deck.split("\n") if "sky130_fd_pr__" in line
                   and not line.startswith(("save", "wrdata", "@"))]
        self.assertGreater(len(devices), 20)
        for line in devices:
            with self.subTest(line=line):
                for key in ("ad=", "as=", "pd=", "ps="):
                    self.assertIn(key, line)


class GmId(unittest.TestCase):
    def test_known_row(self):
        # gm 20 uS at 1 uA: gm/ID 20; 0.2 uA/um on 5 um; ft = 20u / (2 pi 10f) = 318.3 MHz
        row = tables.gmid_table([0.5], [20e-6], [1e-6], [1e-6], [10e-15], [0.45], [0.1])[0]
        vgs, id_ua, gm_id, id_w, gm_gds, ft, cgg_w, vth, vdsat, gm_us = row
        self.assertEqual((vgs, vth, vdsat), (0.5, 0.45, 0.1))
        self.assertAlmostEqual(id_ua, 1.0)
        self.assertAlmostEqual(gm_id, 20.0)
        self.assertAlmostEqual(id_w, 0.2)
        self.assertAlmostEqual(gm_gds, 20.0)
        self.assertAlmostEqual(ft, 0.31831, places=5)
        self.assertAlmostEqual(cgg_w, 2.0)
        self.assertAlmostEqual(gm_us, 20.0)

    def test_pfet_signs_are_magnitudes(self):
        row = tables.gmid_table([0.5], [20e-6], [-1e-6], [1e-6], [10e-15], [-0.45], [-0.1])[0]
        self.assertAlmostEqual(row[2], 20.0)
        self.assertEqual((row[7], row[8]), (0.45, 0.1))

    def test_rows_without_current_dropped(self):
        table = tables.gmid_table([0.1, 0.2, 0.3], [1e-12, 1e-9, 1e-6], [1e-11, 5e-11, 1e-7],
                                  [1e-9] * 3, [1e-14] * 3, [0.4] * 3, [0.1] * 3)
        self.assertEqual(list(table[:, 0]), [0.3])
        with self.assertRaises(SpiceError):
            tables.gmid_table([0.1], [1e-12], [1e-12], [1e-9], [1e-14], [0.4], [0.1])


class Delay(unittest.TestCase):
    ROWS = [("fo1", 0.5, 1.0, "", "f1_0"), ("starved", 1.0, 2.0, 10, "s1_10")]

    def test_lines(self):
        values = {"lh_f1_0": 80e-12, "hl_f1_0": 50e-12, "lh_s1_10": 900e-12, "hl_s1_10": 500e-12}
        lines = tables.delay_lines(values, self.ROWS)
        self.assertEqual(lines[0], "fo1,0.5,1,0.3,,80.00,50.00,65.00")
        self.assertEqual(lines[1], "starved,1,2,0.3,10,900.00,500.00,700.00")

    def test_missing_or_wrong(self):
        values = {"lh_f1_0": 80e-12, "hl_f1_0": 50e-12, "lh_s1_10": 900e-12}
        with self.assertRaisesRegex(SpiceError, "s1_10"):
            tables.delay_lines(values, self.ROWS)
        with self.assertRaises(SpiceError):
            tables.delay_lines({"lh_f1_0": -1e-12, "hl_f1_0": 50e-12}, self.ROWS[:1])


if __name__ == "__main__":
    unittest.main()
