import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402


class Divider(unittest.TestCase):
    def test_delay_picks_the_agreeing_edge(self):
        for true in (0.3e-9, 1.1e-9, 2.05e-9):
            sets = []
            for period in (1.004e-9, 1.18e-9):
                fbck = np.arange(40) * period
                div = np.array([fbck[20] + true])
                sets.append(blocks.divider_delays(fbck, div))
            self.assertAlmostEqual(blocks.divider_delay(*sets), true, delta=1e-15)

    def test_no_edges(self):
        with self.assertRaises(blocks.Fault):
            blocks.divider_delays([], [1e-9])


class Tables(unittest.TestCase):
    def test_dtc_table(self):
        codes = list(range(0, 512, 32)) + [511]
        delays = [1e-9 + 3.5e-12 * c for c in codes]
        table = blocks.dtc_table(codes, delays)
        self.assertEqual(len(table), 512)
        self.assertAlmostEqual(table[100], 1e-9 + 350e-12, delta=1e-18)
        with self.assertRaises(blocks.Fault):
            blocks.dtc_table(codes[1:], delays[1:])
        with self.assertRaises(blocks.Fault):
            blocks.dtc_table(codes[::-1], delays)


class Netlist(unittest.TestCase):
    TEXT = ".subckt cp VDD VSS UP UPB DN DNB IB\n+ ICP0 VCTRL\nM1 a b c d n\n.ends cp\n"

    def test_instance_by_name(self):
        ports, body = blocks.subckt_text(self.TEXT, "cp")
        self.assertEqual(ports, ["VDD", "VSS", "UP", "UPB", "DN", "DNB", "IB", "ICP0", "VCTRL"])
        line = blocks.instance("cp", "cp", ports, {"VDD": "vdd", "VSS": "0", "IB": "ib_cp"})
        self.assertEqual(line, "xcp vdd 0 up upb dn dnb ib_cp icp0 vctrl cp")

    def test_missing(self):
        with self.assertRaises(blocks.Fault):
            blocks.subckt_text(self.TEXT, "lf")


class DtcLsb(unittest.TestCase):
    def test_line(self):
        codes = blocks.DTC_CODES
        delays = [1.2e-9 + 3.5e-12 * c for c in codes]
        self.assertAlmostEqual(blocks.dtc_lsb(codes, delays, 1e9), 3.5e-12, delta=1e-18)

    def test_codes_in_use_only(self):
        # 3 ps a code up to code 384 (1.15 ns at 1 GHz), then a steep tail that a fit over all would take in
        codes = np.array(blocks.DTC_CODES, float)
        delays = 1e-9 + 3e-12 * codes + np.where(codes > 400, 2e-12 * (codes - 400), 0)
        self.assertAlmostEqual(blocks.dtc_lsb(codes, delays, 1e9), 3e-12, delta=1e-17)
        self.assertGreater(np.polyfit(codes, delays, 1)[0], 3.1e-12)

    def test_garbled(self):
        codes = blocks.DTC_CODES
        with self.assertRaises(blocks.Fault):
            blocks.dtc_lsb(codes, [1e-9 - 3e-12 * c for c in codes], 1e9)
        with self.assertRaises(blocks.Fault):
            blocks.dtc_lsb(codes[:-1], [1e-9 + 3e-12 * c for c in codes], 1e9)
        with self.assertRaises(blocks.Fault):
            blocks.dtc_lsb(codes, [np.nan] * len(codes), 1e9)


class KvcoChord(unittest.TestCase):
    def test_known(self):
        # 0.96 GHz at 0.7 V and 1.02 GHz at 1.1 V: 150 MHz/V; 0.99 GHz lies at the midpoint
        slope, v = blocks.kvco_chord(0.9, 0.96e9, 1.02e9, 0.99e9)
        self.assertAlmostEqual(slope, 150e6, delta=1)
        self.assertAlmostEqual(v, 0.9, places=9)
        _, v = blocks.kvco_chord(0.9, 0.96e9, 1.02e9, 1.005e9)
        self.assertAlmostEqual(v, 1.0, places=9)
        _, v = blocks.kvco_chord(0.9, 0.96e9, 1.02e9, 0.975e9)
        self.assertAlmostEqual(v, 0.8, places=9)

    def test_falling_or_garbled(self):
        with self.assertRaises(blocks.Fault):
            blocks.kvco_chord(0.9, 1.02e9, 0.96e9, 0.99e9)
        with self.assertRaises(blocks.Fault):
            blocks.kvco_chord(0.9, 1e9, 1e9, 0.99e9)
        with self.assertRaises(blocks.Fault):
            blocks.kvco_chord(0.9, float("nan"), 1e9, 0.99e9)


class Filter(unittest.TestCase):
    @staticmethod
    def admittance(f, r1, c1, c2):
        w = 2 * math.pi * f
        return 1j * w * c2 + 1 / (r1 + 1 / (1j * w * c1))

    def test_known(self):
        for r1, c1, c2 in ((17e3, 47e-12, 3.6e-12), (8.5e3, 94e-12, 1.8e-12)):
            y = [self.admittance(f, r1, c1, c2) for f in blocks.FILTER_F]
            fit = blocks.filter_fit(blocks.FILTER_F, y)
            np.testing.assert_allclose(fit, (r1, c1, c2), rtol=1e-6)

    def test_c1_and_c2_not_swapped(self):
        y = [self.admittance(f, 17e3, 3.6e-12, 47e-12) for f in blocks.FILTER_F]
        np.testing.assert_allclose(blocks.filter_fit(blocks.FILTER_F, y), (17e3, 3.6e-12, 47e-12), rtol=1e-6)

    def test_garbled(self):
        y = [self.admittance(f, 17e3, 47e-12, 3.6e-12) for f in blocks.FILTER_F]
        with self.assertRaises(blocks.Fault):
            blocks.filter_fit(blocks.FILTER_F, y[:2])
        with self.assertRaises(blocks.Fault):
            blocks.filter_fit(blocks.FILTER_F, [complex(np.nan, 1)] + y[1:])
        with self.assertRaises(blocks.Fault):
            blocks.filter_fit(blocks.FILTER_F, [-v for v in y])       # a negative capacitance


class PumpCurrents(unittest.TestCase):
    def test_known(self):
        # both on: VCTRL gives Idn - Iup = 0.3 uA; DN alone 46.9 uA
        up, dn, ib = blocks.pump_currents(0.3e-6, 46.9e-6, 15e-6)
        self.assertAlmostEqual(up, 46.6e-6, delta=1e-12)
        self.assertAlmostEqual(dn, 46.9e-6, delta=1e-12)
        up, dn, _ = blocks.pump_currents(-0.3e-6, 46.9e-6, 15e-6)
        self.assertAlmostEqual(up, 47.2e-6, delta=1e-12)

    def test_wrong_sign_or_missing(self):
        with self.assertRaises(blocks.Fault):
            blocks.pump_currents(0.3e-6, -46.9e-6, 15e-6)
        with self.assertRaises(blocks.Fault):
            blocks.pump_currents(50e-6, 46.9e-6, 15e-6)
        with self.assertRaises(blocks.Fault):
            blocks.pump_currents(float("nan"), 46.9e-6, 15e-6)


if __name__ == "__main__":
    unittest.main()
