import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

CASES = ROOT / "tests" / "cases"
T = loop.T_REF


class PhaseErrors(unittest.TestCase):
    def test_known(self):
        refs = np.arange(5) * T
        fbs = refs + np.array([10e-12, -20e-12, 0, 30e-12, -5e-12])
        errors, slips = loop.phase_errors(refs, fbs)
        np.testing.assert_allclose(errors, [10e-12, -20e-12, 0, 30e-12, -5e-12], atol=1e-18)
        self.assertEqual(slips, [])

    def test_slip_scores_half_period_with_sign(self):
        refs = np.arange(4) * T
        fbs = np.array([0.0, T + 1e-12, 3 * T + 2e-12, 3 * T + 12e-9])   # none near edge 2
        errors, slips = loop.phase_errors(refs, fbs)
        self.assertEqual(slips, [2])
        self.assertAlmostEqual(abs(errors[2]), T / 2)

    def test_empty(self):
        with self.assertRaises(loop.Fault):
            loop.phase_errors([], [1e-9])


class PeakError(unittest.TestCase):
    def test_last_cycles_only_both_orders(self):
        early = [1e-9] * 10
        a = early + [0.0] * 62 + [-30e-12, 20e-12]
        b = early + [0.0] * 62 + [20e-12, -30e-12]
        self.assertAlmostEqual(loop.peak_error(a), 30e-12)
        self.assertAlmostEqual(loop.peak_error(b), 30e-12)

    def test_too_few(self):
        with self.assertRaises(loop.Fault):
            loop.peak_error([0.0] * 63)
        with self.assertRaises(loop.Fault):
            loop.peak_error([0.0] * 63 + [np.nan])


class RatioErrors(unittest.TestCase):
    def setUp(self):
        tv, t_div = 1.004e-9, 1.1e-9
        self.p = [3, 4, 3, 3, 4, 3]
        counted = [5 * tv]
        for p in self.p:
            counted.append(counted[-1] + (16 + p) * tv)
        self.fbck = np.arange(0, counted[-1] / tv + 5) * tv
        self.div = np.array(counted) + t_div
        self.t_div = t_div - tv / 2

    def test_right_counts(self):
        errors, counts = loop.ratio_errors(self.div, self.fbck, self.p + [3], self.t_div)
        self.assertEqual(errors, 0)
        self.assertEqual(counts, [16 + p for p in self.p])

    def test_wrong_ratio_counted(self):
        p = list(self.p)
        p[1] = 3
        errors, _ = loop.ratio_errors(self.div, self.fbck, p + [3], self.t_div)
        self.assertEqual(errors, 1)
        fbck = np.delete(self.fbck, 30)          # a lost ring edge
        errors, _ = loop.ratio_errors(self.div, fbck, self.p + [3], self.t_div)
        self.assertEqual(errors, 1)

    def test_garbled(self):
        with self.assertRaises(loop.Fault):
            loop.ratio_errors(self.div, self.fbck, self.p, self.t_div)       # one P short
        with self.assertRaises(loop.Fault):
            loop.ratio_errors(self.div, self.fbck, [3.5] * 7, self.t_div)


class Pump(unittest.TestCase):
    def test_sign(self):
        errors = [10e-12, -10e-12, 2e-12, -3e-12]
        self.assertEqual(loop.sign_errors(errors, [1e-12, -1e-12, -1e-12, 1e-12]), 0)
        self.assertEqual(loop.sign_errors(errors, [-1e-12, -1e-12, 1e-12, 1e-12]), 1)
        self.assertEqual(loop.sign_errors(errors, [-1e-12, 1e-12, 0, 0]), 2)
        self.assertEqual(loop.sign_errors(errors, [0, 0, 0, 0]), 2)

    def test_sign_garbled(self):
        with self.assertRaises(loop.Fault):
            loop.sign_errors([1e-11, 2e-11], [1.0])
        with self.assertRaises(loop.Fault):
            loop.sign_errors([1e-11], [np.nan])

    def test_code(self):
        self.assertEqual(loop.pump_code(0.083), 19)          # 62.5 uA: 75 uA x 1.0 / 1.23
        self.assertEqual(loop.pump_code(0.166), 9)
        self.assertEqual(loop.pump_code(1e-4), 63)
        self.assertEqual(loop.pump_code(10.0), 0)
        self.assertGreater(loop.pump_code(0.06), loop.pump_code(0.12))
        with self.assertRaises(loop.Fault):
            loop.pump_code(0.0)


class Oscillator(unittest.TestCase):
    def test_fbpath_log_at_one_ghz(self):
        # d_osc at a fixed VCTRL whose table gives 1.000 GHz, 6 us, through tb/kanto_fbpath_cosim.sv
        rows = np.loadtxt(CASES / "loop_fbpath_1ghz.txt")
        self.assertLess(abs(loop.fbpath_period(rows) * 1e9 - 1), 1e-6)
        self.assertLess(loop.path_ratio_errors(rows, 19, 15468838), 1 / len(rows))

    def test_fbpath_known(self):
        ratios = [19, 20, 20, 19, 20]
        edges = np.cumsum([0] + ratios[:-1]) * 1003.0
        rows = np.column_stack([np.arange(5), edges, ratios, np.zeros(5), np.zeros(5)])
        self.assertAlmostEqual(loop.fbpath_period(rows), 1003e-12, delta=1e-18)

    def test_fbpath_garbled(self):
        rows = np.column_stack([[0, 1, 3], [0, 19e3, 40e3], [19, 20, 20]])
        with self.assertRaises(loop.Fault):
            loop.fbpath_period(rows)
        with self.assertRaises(loop.Fault):
            loop.fbpath_period(np.zeros((2, 5)))

    def test_lost_edges(self):
        ratios = [19, 20, 20, 19, 20, 20, 20, 19, 20, 20]
        edges = np.cumsum([0] + ratios[:-1]) * 1003.0
        rows = np.column_stack([np.arange(10), edges, ratios])
        self.assertEqual(loop.lost_edges(rows), [])
        rows[5:, 1] += 4 * 1003.0                 # four edges lost before cycle 5
        self.assertEqual(loop.lost_edges(rows), [4])
        rows = np.column_stack([np.arange(10), edges, ratios])
        rows[3:, 1] -= 1003.0                     # one counted twice before cycle 3
        self.assertEqual(loop.lost_edges(rows), [2])
        with self.assertRaises(loop.Fault):
            loop.lost_edges(rows[:4])

    def test_table_line(self):
        volts, freqs = loop.osc_table(1e9, 0.9, 70e6)
        v = [float(x) for x in volts.split()]
        f = [2 * float(x) for x in freqs.split()]
        self.assertAlmostEqual(np.interp(0.9, v, f), 1e9, delta=1)
        self.assertAlmostEqual((f[1] - f[0]) / (v[1] - v[0]), 70e6, delta=1)

    def test_reversals(self):
        spans = loop.reversals((CASES / "loop_reversal.log").read_text())
        self.assertEqual(len(spans), 3)
        self.assertAlmostEqual(spans[0][0], 2.0754248e-08)
        edges = np.array([20.750e-9, 30e-9, 80.98e-9, 81.01e-9])
        self.assertEqual(loop.reversal_hits(spans, edges), [0, 2])
        with self.assertRaises(loop.Fault):
            loop.reversal_hits([(1e-9, 2e-9)], edges)


class Reference(unittest.TestCase):
    def run_maker(self, **params):
        import subprocess
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            vvp = folder / "tb.vvp"
            subprocess.run(["iverilog", "-g2012", "-s", "loop_run_tb", "-o", str(vvp), '-Ploop_run_tb.LOG="ref.txt"']
                           + [f"-Ploop_run_tb.{k}={v}" for k, v in params.items()]
                           + [str(CASES / "loop_run_tb.sv"), str(ROOT / "tb/kanto_run_cosim.sv"),
                              str(ROOT / "tb/kanto_dsm_cosim.sv"), str(ROOT / "rtl/kanto_dsm.sv")], check=True, cwd=folder)
            out = subprocess.run(["vvp", "-n", str(vvp)], check=True, cwd=folder, capture_output=True, text=True).stdout
            rows = np.loadtxt(folder / "ref.txt", ndmin=2)
        ref = np.array([float(x.split()[1]) for x in out.splitlines() if x.startswith("ref ")])
        pen = [float(x.split()[1]) for x in out.splitlines() if x.startswith("pen ")]
        return rows, ref, pen

    def test_fixed_phase_and_step(self):
        # REF at 13 ns + k 20 ns from the start, never moved but by the step; the first rise after 50 ns
        # (53 ns) is aligned rise 0, PEN 2 ns before it; REF 200 ps later from aligned rise 3
        rows, ref, pen = self.run_maker()
        lead = 26.0
        np.testing.assert_allclose(ref[:6] + lead, [13000.0, 33000.0, 53000.0, 73000.0, 93000.0, 113200.0], atol=1e-3)
        np.testing.assert_allclose(rows[:5, 1], [53000.0, 73000.0, 93000.0, 113200.0, 133200.0], atol=1e-3)
        np.testing.assert_array_equal(rows[:5, 0], np.arange(5))
        self.assertEqual(len(pen), 1)
        self.assertAlmostEqual(pen[0], 51000.0, delta=1e-3)
        self.assertAlmostEqual(loop.aligned_first(rows), 53e-9, delta=1e-15)

    def test_accumulator_carried(self):
        # carried at the DIVOUT rise at 7 ns; falls at 15, 35 ns... add FRAC: aligned rise n holds ACC0 + (n + 2) FRAC
        frac, acc0 = 15468838, 16000000
        rows, _, _ = self.run_maker(ACC0=acc0)
        expected = [(acc0 + (n + 2) * frac) % 2 ** 24 for n in range(5)]
        np.testing.assert_array_equal(rows[:5, 2], expected)
        rows, _, _ = self.run_maker()            # none carried: the reset's FRAC, then FRAC a fall
        np.testing.assert_array_equal(rows[:5, 2], [(frac + (n + 2) * frac) % 2 ** 24 for n in range(5)])

    def test_first_in_the_second_period(self):
        rows, ref, pen = self.run_maker(FIRST=41000.0)
        np.testing.assert_allclose(rows[:2, 1], [61000.0, 81000.0], atol=1e-3)
        self.assertAlmostEqual(pen[0], 59000.0, delta=1e-3)

    def test_aligned_first_garbled(self):
        with self.assertRaises(loop.Fault):
            loop.aligned_first(np.zeros((0, 2)))
        with self.assertRaises(loop.Fault):
            loop.aligned_first(np.array([[1, 5e4], [2, 7e4]]))
        with self.assertRaises(loop.Fault):
            loop.aligned_first(np.array([[0, 5e4], [1, 4e4]]))

    def test_phase(self):
        delay = loop.ref_phase(55e-9)
        self.assertAlmostEqual(delay + loop.REF_EDGE / 2 + 2 * T, 55e-9, delta=1e-15)


class MeteredTop(unittest.TestCase):
    CP = ["VDD", "VSS", "UP", "UPB", "DN", "DNB", "IB", "ICP0", "ICP1", "ICP2", "ICP3", "ICP4", "ICP5", "VCTRL"]

    def test_product_top_holds_cells_alone(self):
        ports, body = loop.subckt_text((ROOT / "pll/kanto_pll.spice").read_text(), "kanto_pll")
        devices = [line.split()[0] for line in body.split("\n") if line.strip() and not line.startswith("*")]
        self.assertTrue(devices)
        self.assertEqual([d for d in devices if not d.lower().startswith("x")], [])

    def test_meter_between_pump_and_vctrl(self):
        text = loop.metered_top((ROOT / "pll/kanto_pll.spice").read_text(), self.CP)
        ports, body = loop.subckt_text(text, loop.METERED)
        lines = [line.split() for line in body.split("\n") if line.strip()]
        cp = [w for w in lines if w[-1] == "cp"]
        self.assertEqual(len(cp), 1)
        self.assertEqual(cp[0][1 + self.CP.index("VCTRL")], "ncp")
        self.assertIn(["vcpo", "ncp", "VCTRL", "0"], lines)
        lf = [w for w in lines if w[-1] == "lf"][0]
        self.assertIn("VCTRL", lf)
        self.assertNotIn("kanto_pll\n", text)

    def test_two_pumps_or_none(self):
        top = ".subckt kanto_pll A VCTRL\nxcp1 {n} cp\nxcp2 {n} cp\n.ends kanto_pll\n".format(n=" ".join(["a"] * 13 + ["VCTRL"]))
        with self.assertRaises(loop.Fault):
            loop.metered_top(top, self.CP)
        with self.assertRaises(loop.Fault):
            loop.metered_top(".subckt kanto_pll A\nxlf a lf\n.ends kanto_pll\n", self.CP)
        with self.assertRaises(loop.Fault):
            loop.metered_top(".subckt kanto_pll A\nxcp a b cp\n.ends kanto_pll\n", self.CP)


class PartsDeck(unittest.TestCase):
    WHOLE = "\n".join([
        "* whole", "Vsup vdd 0 {vdd}",
        "xpll vdd 0 ref en fast pen pre preh byp b0 b1 b2 b3 b4 b5 icp0 icp1 icp2 icp3 icp4 icp5 p0 p1 p2 p3 "
        "d0 d1 d2 d3 d4 d5 d6 d7 d8 divout early lockwin vhi vlo ckout vctrl fb kanto_pll",
        "adsm [divout_dsm] [p3_dsm] kanto_dsm_vlog", ".model kanto_dsm_vlog d_cosim simulation=\"ivlng\"",
        ".ic v(vctrl)=0.9 v(xpll.xlf.nc1)=0.9 v(xpll.xmon.vi)=0.8 v(xpll.xring.n1)=0",
        ".nodeset v(xpll.vref)=0.9", ".control", "tran 20p 1n", ".endc"])

    def test_ring_side_out_and_starts_kept(self):
        text, inside = loop.parts_body(self.WHOLE)
        lines = text.split("\n")
        self.assertFalse(any(l.startswith(("xring", "xmon", "xpll", "adsm", ".nodeset")) for l in lines))
        self.assertIn(".ic v(vctrl)=0.9 v(xlf.nc1)=0.9", lines)
        self.assertIn("xpfd vdd 0 pen ref fb up upb dn dnb early lockwin pfd", lines)
        self.assertIn("Vfbck fbck 0 0", lines)
        self.assertIn("tran 20p 40p", lines)
        self.assertIn("vrefh", inside)
        self.assertNotIn("vctrl", inside)

    def test_no_top(self):
        with self.assertRaises(loop.Fault):
            loop.parts_body("* nothing\n.control\ntran 1p 2p\n.endc")


class FittedVctrl(unittest.TestCase):
    def test_fast_probe_moves_down(self):
        # tt, 2026-12-21: probe 1.001073 GHz at 0.8851 V, Kvco 142.77 MHz/V, target 0.9961 GHz
        v = loop.fitted_vctrl(0.8851, 1.001073e9, 0.9961e9, 142.77e6)
        self.assertAlmostEqual(v, 0.8851 - 4.973e6 / 142.77e6, places=6)
        self.assertLess(v, 0.8851)

    def test_slow_probe_moves_up(self):
        self.assertAlmostEqual(loop.fitted_vctrl(0.8, 0.99e9, 1.0e9, 100e6), 0.9)

    def test_garbled(self):
        with self.assertRaises(loop.Fault):
            loop.fitted_vctrl(0.8, 1e9, 1e9, 0.0)
        with self.assertRaises(loop.Fault):
            loop.fitted_vctrl(float("nan"), 1e9, 1e9, 1e8)


class DtcTable(unittest.TestCase):
    def test_hex_femtoseconds(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            name = loop.cosim.dtc_table(folder, "t", [1.2015e-9 + k * 3.5e-12 for k in range(512)])
            lines = (Path(folder) / name).read_text().split()
        self.assertEqual(name, "t_dtc.hex")
        self.assertEqual(len(lines), 512)
        self.assertEqual(int(lines[0], 16), 1201500)
        self.assertEqual(int(lines[2], 16), 1208500)

    def test_wrong_length_or_sign(self):
        with self.assertRaises(ValueError):
            loop.cosim.dtc_table("/nonexistent", "t", [1e-9] * 511)
        with self.assertRaises(ValueError):
            loop.cosim.dtc_table("/nonexistent", "t", [-1e-12] + [1e-9] * 511)


class Handoff(unittest.TestCase):
    def test_ref_first(self):
        fb = 41.3e-9 + np.arange(4) * T                  # FB rises at 41.3, 61.3, 81.3, 101.3 ns
        # FB 12 ps late in lock: REF 12 ps before FB; only rises after 50 ns are read
        self.assertAlmostEqual(loop.ref_first(fb, 12e-12, 50e-9), 1.3e-9 - 12e-12 + T, delta=1e-16)
        self.assertAlmostEqual(loop.ref_first(fb, -12e-12, 50e-9), 1.3e-9 + 12e-12 + T, delta=1e-16)
        self.assertAlmostEqual(loop.ref_first(fb + 5e-9, 12e-12, 50e-9), 6.3e-9 - 12e-12, delta=1e-16)

    def test_ref_first_garbled(self):
        with self.assertRaises(loop.Fault):
            loop.ref_first([61.3e-9], 0.0, 50e-9)                      # one rise
        with self.assertRaises(loop.Fault):
            loop.ref_first([61.3e-9, 71.3e-9, 81.3e-9], 0.0, 50e-9)    # not a period apart
        with self.assertRaises(loop.Fault):
            loop.ref_first([61.3e-9, 81.3e-9], float("nan"), 50e-9)

    def test_handoff_error(self):
        self.assertAlmostEqual(loop.handoff_error(1.0002e9, 1e9), 2e-4, places=12)
        self.assertAlmostEqual(loop.handoff_error(0.9998e9, 1e9), -2e-4, places=12)
        with self.assertRaises(loop.Fault):
            loop.handoff_error(0.0, 1e9)
        with self.assertRaises(loop.Fault):
            loop.handoff_error(1e9, float("nan"))

    def test_fit_line(self):
        self.assertAlmostEqual(loop.f_fit_at(1e9, 0.9, 150e6, 0.92), 1.003e9, delta=1)
        self.assertAlmostEqual(loop.f_fit_at(1e9, 0.9, 150e6, 0.88), 0.997e9, delta=1)

    def test_mean_error_last_cycles(self):
        errors = [1e-9] * 10 + [10e-12, 14e-12] * 32
        self.assertAlmostEqual(loop.mean_error(errors), 12e-12, delta=1e-18)
        with self.assertRaises(loop.Fault):
            loop.mean_error([0.0] * 63)
        with self.assertRaises(loop.Fault):
            loop.mean_error([0.0] * 63 + [np.nan])

    def test_path_accumulator(self):
        rows = np.loadtxt(CASES / "loop_fbpath_acc.txt", ndmin=2)
        self.assertEqual(loop.path_accumulator(rows), (1234567 + 7 * 15468838) % 2 ** 24)
        with self.assertRaises(loop.Fault):
            loop.path_accumulator(rows[:, :6])
        bad = rows.copy()
        bad[-1, 6] = 2 ** 24
        with self.assertRaises(loop.Fault):
            loop.path_accumulator(bad)

    def test_drift(self):
        errors = 5e-12 - 3e-12 * np.arange(10)
        self.assertAlmostEqual(loop.drift(errors), -3e-12, delta=1e-18)
        self.assertAlmostEqual(loop.drift(errors[::-1]), 3e-12, delta=1e-18)
        with self.assertRaises(loop.Fault):
            loop.drift([1e-12, 2e-12])


class ResponseWindow(unittest.TestCase):
    def test_whole(self):
        self.assertAlmostEqual(loop.response_window(900e-9, 270e-9, 600e-9), 630e-9)

    def test_cut(self):
        with self.assertRaises(loop.spicerun.SpiceError):
            loop.response_window(860e-9, 270e-9, 600e-9)

    def test_garbled(self):
        with self.assertRaises(loop.spicerun.SpiceError):
            loop.response_window(float("nan"), 270e-9, 600e-9)


class OperatingPoint(unittest.TestCase):
    def test_probe_holds(self):
        self.assertIsNone(loop.op_fault({"vctrl": 0.85035, "xpll.ncp": 0.85035, "xpll.xcp.vd": 0.8542}))

    def test_probe_broken(self):
        # the ss_hot start of the sign-off run of 56f45d5
        wrong = loop.op_fault({"vctrl": 0.798, "xpll.ncp": 4.87e-42, "xpll.xcp.vd": 0.1785})
        self.assertIn("0 V pump probe", wrong)

    def test_small_offsets_either_side(self):
        self.assertIsNone(loop.op_fault({"vctrl": 0.8, "xpll.ncp": 0.8005}))
        self.assertIsNotNone(loop.op_fault({"vctrl": 0.8, "xpll.ncp": 0.802}))
        self.assertIsNotNone(loop.op_fault({"vctrl": 0.802, "xpll.ncp": 0.8}))

    def test_missing(self):
        self.assertIn("no operating point", loop.op_fault({}))
        self.assertIn("xpll.ncp", loop.op_fault({"vctrl": 0.8}))

    def test_nodeset_leaves_tied_nodes(self):
        lines = loop.nodeset_lines({"xpll.ncp": 0.842, "vctrl": 0.842, "xpll.xcp.vd": 0.85, "xpll.xcp.pg": 1.18})
        self.assertEqual(lines, ".nodeset v(xpll.xcp.pg)=1.18")

    def test_vd_start(self):
        text = loop.template("loop_settle.spice", REFDELAY=1, PENAT=1, ICP="", CELLS="", VLIST="", FLIST="", VVP="v",
                             STOP=1, TMAX=1, TLAST=1, NC1="xlf.nc1", VD=loop.PUMP_VD, DATA="d")
        self.assertIn("meas tran vd_end find v(xcp.vd)", text)


class Starts(unittest.TestCase):
    def setUp(self):
        self.saved = loop.spicerun.run, loop.spicerun.initial_solution, loop.spicerun.say
        self.ran = []

        def run(name, body, timeout=None, abandon_slow_op=False, op_check=None):
            self.ran.append(body)
            if body != "good":
                raise loop.spicerun.NoOperatingPoint("no operating point")
        loop.spicerun.run = run
        loop.spicerun.initial_solution = lambda path: {"node": 1.0}
        loop.spicerun.say = lambda text: None

    def tearDown(self):
        loop.spicerun.run, loop.spicerun.initial_solution, loop.spicerun.say = self.saved

    def test_late_start_made_only_when_reached(self):
        made = []
        starts = ["good", lambda: made.append(1) or "good"]
        self.assertEqual(loop.whole_deck("d", lambda nodes: nodes, starts, 1), {"node": 1.0})
        self.assertEqual(made, [])
        self.assertEqual(self.ran, ["good"])

    def test_none_from_a_late_start_is_skipped(self):
        starts = ["bad", lambda: None, lambda: "good"]
        self.assertEqual(loop.whole_deck("d", lambda nodes: nodes, starts, 1), {"node": 1.0})
        self.assertEqual(self.ran, ["bad", "good"])

    def test_no_start_converges(self):
        with self.assertRaises(loop.spicerun.SpiceError):
            loop.whole_deck("d", lambda nodes: nodes, ["bad", lambda: None], 1)


class FeedbackPathGuard(unittest.TestCase):
    """tb/kanto_fbpath_cosim.sv keeps its outputs 1 ps clear of a predicted FBCK edge."""

    def run_path(self, delay_ps):
        import subprocess
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "dtc.hex").write_text(f"{int(round(delay_ps * 1000)):x}\n" * 512)
            vvp = folder / "tb.vvp"
            subprocess.run(["iverilog", "-g2012", "-s", "kanto_fbpath_tb", "-o", str(vvp),
                            '-Pkanto_fbpath_tb.TABLE="dtc.hex"', '-Pkanto_fbpath_tb.LOG="path.txt"',
                            str(ROOT / "tb/kanto_fbpath_tb.sv"), str(ROOT / "tb/kanto_fbpath_cosim.sv"),
                            str(ROOT / "rtl/kanto_dsm.sv")], check=True, cwd=folder)
            out = subprocess.run(["vvp", "-n", str(vvp)], check=True, cwd=folder, capture_output=True, text=True).stdout
            rows = np.loadtxt(folder / "path.txt", ndmin=2)
        fb = np.array([float(line.split()[1]) for line in out.splitlines() if line.startswith("fb ")])
        return rows, fb

    def test_clear_of_an_edge(self):
        # FB due 0.3 ps before the edge two half periods on (500 + 1499.7 = 1999.7 ps): moved to 2001 ps
        rows, fb = self.run_path(1499.7)
        later = rows[1:]
        np.testing.assert_allclose(later[:, 4], 2001.0, atol=1e-3)
        self.assertGreaterEqual(loop.moved_outputs(rows), 2)
        edges = later[:len(fb) - 1, 1]
        np.testing.assert_allclose(fb[1:len(edges) + 1] - edges, 2001.0, atol=1e-3)

    def test_far_from_an_edge(self):
        rows, fb = self.run_path(1497.0)
        np.testing.assert_allclose(rows[1:, 4], 1997.0, atol=1e-3)
        self.assertEqual(loop.moved_outputs(rows), 0)

    def test_moved_outputs_garbled(self):
        with self.assertRaises(loop.Fault):
            loop.moved_outputs(np.zeros((3, 5)))
        self.assertEqual(loop.moved_outputs(np.array([[0, 0, 16, 0, 1.0, 0], [1, 1, 16, 0, 1.0, 3]])), 3)


if __name__ == "__main__":
    unittest.main()
