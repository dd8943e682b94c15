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

    def test_code_by_kcal(self):
        # 1 GHz at VREF and Kvco/f 0.11/V: 2,056 and 2,101 DIVOUT edges at N 19.922, dc 45,
        # 8690 / (16 * 45 + 6 * 8) = 11.3
        counts = loop.pump_code(1e9, 1e9 * (1 + 0.11 * 0.2), 0.9961e9)
        self.assertEqual(counts, (2056, 2101, 10))
        # half the tuning: about twice the current (dc 22, 8690 / 400 = 21.7)
        self.assertEqual(loop.pump_code(1e9, 1e9 * (1 + 0.055 * 0.2), 0.9961e9)[2], 21)
        with self.assertRaises(loop.Fault):
            loop.pump_code(0.0, 1e9, 0.9961e9)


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
            subprocess.run(["vvp", "-n", str(vvp)], check=True, cwd=folder, capture_output=True, text=True)
            return np.loadtxt(folder / "ref.txt", ndmin=2)

    def test_logged_rises_and_step(self):
        # REF at 13 ns + k 20 ns; the first rise after 50 ns (53 ns) is aligned rise 0; 200 ps later from rise 3
        rows = self.run_maker()
        np.testing.assert_allclose(rows[:5, 1], [53000.0, 73000.0, 93000.0, 113200.0, 133200.0], atol=1e-3)
        np.testing.assert_array_equal(rows[:5, 0], np.arange(5))
        self.assertAlmostEqual(loop.aligned_first(rows), 53e-9, delta=1e-15)

    def test_accumulator_carried(self):
        # carried at the DIVOUT rise at 7 ns; falls at 15, 35 ns... add FRAC: aligned rise n holds ACC0 + (n + 2) FRAC
        frac, acc0 = 15468593, 16000000
        rows = self.run_maker(ACC0=acc0)
        np.testing.assert_array_equal(rows[:5, 2], [(acc0 + (n + 2) * frac) % 2 ** 24 for n in range(5)])
        rows = self.run_maker()                    # none carried: the reset's FRAC, then FRAC a fall
        np.testing.assert_array_equal(rows[:5, 2], [(frac + (n + 2) * frac) % 2 ** 24 for n in range(5)])

    def test_deck_sources_match_the_log(self):
        # the deck's REF and PEN from the same numbers: mid-swing rises on the logged ones, PEN 2 ns early
        text = loop.run_sources(13e-9, 300e-9, 3, 1.8)
        ref, pen = text.split("\n")
        pts = np.array(ref.split("PWL(")[1].rstrip(")").split(), float).reshape(-1, 2)
        rises = loop.waves.rises(pts[:, 0], pts[:, 1], 0.9)
        falls = loop.waves.falls(pts[:, 0], pts[:, 1], 0.9)
        aligned = rises[rises > loop.RUN_PRE]
        self.assertGreater(len(aligned), 5)
        first = 13e-9 + np.ceil((loop.RUN_PRE - 13e-9) / T) * T
        expected = first + np.arange(len(aligned)) * T + np.where(np.arange(len(aligned)) >= 3, loop.STEP, 0)
        np.testing.assert_allclose(aligned, expected, atol=1e-15)
        np.testing.assert_allclose(falls[:len(rises)] - rises[:len(falls)], T / 2, atol=1e-15)
        pen_pts = np.array(pen.split("PWL(")[1].rstrip(")").split(), float).reshape(-1, 2)
        self.assertAlmostEqual(loop.waves.rises(pen_pts[:, 0], pen_pts[:, 1], 0.9)[0], first - 1.95e-9, delta=1e-15)
        self.assertEqual(loop.run_sources(13e-9, 300e-9, 3, 1.8, pen_on=False).split("\n")[1], loop.PEN_OFF)
        with self.assertRaises(loop.Fault):
            loop.run_sources(0.0, 300e-9, 3, 1.8)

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


def pwl_wave(t, rises, falls, vdd=1.8, ramp=10e-12):
    """A logic wave on the grid t whose mid-swing crossings are exactly the given rises and falls."""
    points = [(0.0, 0.0)]
    for when, level in sorted([(r, 1) for r in rises] + [(f, 0) for f in falls]):
        points += [(when - ramp, (1 - level) * vdd), (when + ramp, level * vdd)]
    points.append((t[-1], points[-1][1]))
    pt, pv = np.array(points).T
    return np.interp(t, pt, pv)


class RunRecord:
    """A transistor run's record with known answers: N 19 (P 3), the ring at 19 f_ref, FB - REF given
    a cycle, one net pump charge of the wrong sign, one cycle over the hold limit before the step."""

    def __init__(self, errors, wrong_sign=(), lost=None, first=60e-9, vdd=1.8, t_div=0.55e-9, tv=T / 19):
        self.first, self.t_div, self.vdd = first, t_div, vdd
        self.cycles = len(errors)
        self.t_step = first + loop.RUN_CYCLES * T
        self.stop = self.t_step + 1.5 * T + loop.RESPONSE
        ref = first + np.arange(self.cycles) * T + np.where(np.arange(self.cycles) >= loop.RUN_CYCLES, loop.STEP, 0)
        fb = ref + np.asarray(errors)
        div = fb - 1.2e-9
        counted = np.append(div - t_div, div[-1] - t_div + T)            # the ring edges that raise DIVOUT
        ring = np.concatenate([a + np.arange(19) * (b - a) / 19 for a, b in zip(counted[:-1], counted[1:])])
        ring = np.concatenate([counted[0] - np.arange(40, 0, -1) * tv, ring, counted[-1] + np.arange(40) * tv])
        if lost is not None:                                             # a ring edge lost in cycle `lost`
            ring = np.delete(ring, 40 + 19 * lost + 10)
        falls = ring + np.diff(np.append(ring, ring[-1] + tv)) / 2
        self.errors = fb - ref
        edges = np.concatenate([ref, fb, div, ring, falls, ref + T / 2, fb + 8e-9, div + 8e-9])
        t = np.union1d(np.arange(0, self.stop + 1e-12, 20e-12), np.concatenate([edges - 10e-12, edges + 10e-12]))
        t = t[(t >= 0) & (t <= self.stop)]
        net = np.sign(self.errors) * 10e-15
        for k in wrong_sign:
            net[k] = -net[k]
        ipump = np.zeros_like(t)
        for r, q in zip(ref, net):
            ipump += np.where((t >= r) & (t < r + 1e-9), q / 1e-9, 0.0)
        columns = [t, pwl_wave(t, ref, ref + T / 2), pwl_wave(t, fb, fb + 8e-9), pwl_wave(t, div, div + 8e-9),
                   np.zeros_like(t), np.full_like(t, 0.85), np.full_like(t, -3e-3), pwl_wave(t, ring, falls),
                   np.full_like(t, 3.0), ipump, np.full_like(t, 0.85), np.full_like(t, 0.96)]
        self.data = np.column_stack(columns)
        self.ref, self.net = ref, net

    def analyse(self, data=None, stop=None):
        return loop.analyse_run(self.data if data is None else data, self.vdd, self.first, self.t_step,
                                self.stop if stop is None else stop, self.t_div)


class AnalyseRun(unittest.TestCase):
    def errors(self):
        n = loop.RUN_CYCLES + int(round(loop.RESPONSE / T)) + 1
        e = np.full(n, 12e-12)
        e[3] = 150e-12                                   # over the hold limit before the step
        e[loop.RUN_CYCLES:] = -190e-12 * np.exp(-np.arange(n - loop.RUN_CYCLES) / 6.0)
        return e

    def test_known_answers(self):
        run = RunRecord(self.errors(), wrong_sign=(5, loop.RUN_CYCLES + 2))
        r = run.analyse()
        np.testing.assert_allclose(r["errors"], run.errors, atol=1e-15)
        self.assertEqual(r["ratio_bad"], 0)
        self.assertEqual(r["counts"][:5], [19] * 5)
        self.assertEqual(r["sign_cycles"], [5, loop.RUN_CYCLES + 2])
        self.assertEqual(r["sign_bad"], 2)
        self.assertEqual(r["hold_cycles"], [3])
        self.assertAlmostEqual(r["power"] * 1e3, 5.4, places=6)
        np.testing.assert_allclose(r["net"], run.net, rtol=0.05)

    def test_lost_ring_edge(self):
        r = RunRecord(self.errors(), lost=7).analyse()
        self.assertEqual(r["ratio_cycles"], [7])
        self.assertEqual(r["counts"][7], 18)
        self.assertEqual(r["ratio_bad"], 1)

    def test_swapped_edges_flip_every_sign(self):
        run = RunRecord(self.errors())
        data = run.data.copy()
        data[:, [1, 2]] = data[:, [2, 1]]                # REF and FB swapped: every error changes sign
        r = run.analyse(data)
        np.testing.assert_allclose(r["errors"], -run.errors, atol=1e-15)
        judged = np.abs(run.errors) >= loop.SIGN_FLOOR
        self.assertEqual(r["sign_bad"], int(np.count_nonzero(judged)))

    def test_short_or_garbled(self):
        run = RunRecord(self.errors())
        with self.assertRaises(loop.spicerun.SpiceError):
            run.analyse(run.data[run.data[:, 0] < run.stop - 5e-9])          # last point short of its stop
        with self.assertRaises(loop.spicerun.SpiceError):
            run.analyse(stop=run.t_step + loop.RESPONSE - 1e-9)              # response cut short
        data = run.data.copy()
        data[100, 2] = np.nan
        with self.assertRaises(loop.spicerun.SpiceError):
            run.analyse(data)


class StepComparison(unittest.TestCase):
    def model(self):
        k = np.arange(30)
        return 12e-12 - 200e-12 * np.exp(-k / 6.0) * np.cos(k / 5.0)

    def test_equal(self):
        self.assertAlmostEqual(loop.step_error_pct(self.model(), self.model(), 30), 0.0, places=12)

    def test_twice(self):
        self.assertAlmostEqual(loop.step_error_pct(2 * self.model(), self.model(), 30), 100.0, places=9)

    def test_sign_flipped(self):
        self.assertAlmostEqual(loop.step_error_pct(-self.model(), self.model(), 30), 200.0, places=9)

    def test_not_symmetric(self):
        # the model's RMS is the scale: half the model against the model is 50 %, the model against half 100 %
        self.assertAlmostEqual(loop.step_error_pct(0.5 * self.model(), self.model(), 30), 50.0, places=9)
        self.assertAlmostEqual(loop.step_error_pct(self.model(), 0.5 * self.model(), 30), 100.0, places=9)

    def test_averaged_over_four_cycles(self):
        wobble = np.tile([5e-12, -5e-12], 15)             # cancels within every group of four
        self.assertAlmostEqual(loop.step_error_pct(self.model() + wobble, self.model(), 30), 0.0, places=9)
        np.testing.assert_allclose(loop.block_means(np.arange(10.0)), [1.5, 5.5])

    def test_short_or_garbled(self):
        with self.assertRaises(loop.Fault):
            loop.step_error_pct(self.model()[:29], self.model(), 30)
        with self.assertRaises(loop.Fault):
            loop.step_error_pct(self.model(), self.model()[:20], 30)
        bad = self.model()
        bad[7] = np.nan
        with self.assertRaises(loop.Fault):
            loop.step_error_pct(bad, self.model(), 30)
        with self.assertRaises(loop.Fault):
            loop.step_error_pct(self.model(), np.zeros(30), 30)
        with self.assertRaises(loop.Fault):
            loop.step_error_pct(self.model().reshape(5, 6), self.model(), 30)


class StateBeforeStep(unittest.TestCase):
    FRAC, G = 15468838, 2262

    def record(self, acc0=1234567, shift=0):
        e = np.full(loop.RUN_CYCLES + 31, 12e-12)
        e[:loop.RUN_CYCLES] += np.linspace(-2e-12, 2e-12, loop.RUN_CYCLES)
        run = RunRecord(e)
        r = run.analyse()
        mask = (1 << 24) - 1
        accs = [(acc0 + n * self.FRAC) & mask for n in range(len(run.ref))]
        code = loop.phase_model.lmsmod.Lms(self.G, enabled=False, servo_step=0.0).code
        div = loop.waves.rises(r["t"], run.data[:, 3], 0.9)
        div = div[div > run.first - T / 2]
        levels = [code(accs[min(max(k - 1 + shift, 0), len(accs) - 1)])[0] for k in range(len(div))]
        points = [(0.0, levels[0])] + [(d - 2e-9 + s, v) for d, before, after in zip(div, levels[:1] + levels, levels)
                                       for s, v in ((0.0, before), (1e-12, after))]
        pt, pv = np.array(points).T
        run.data[:, 4] = np.interp(run.data[:, 0], pt, pv)
        r["data"] = run.data
        r["ref_log"] = np.column_stack([np.arange(len(run.ref)), run.ref * 1e12, accs])
        return run, r, accs

    def test_known(self):
        run, r, accs = self.record()
        start, f0, v0 = loop.state_before_step(r, 1.8, self.FRAC, self.G)
        m = loop.RUN_CYCLES - 1
        self.assertEqual(start["acc"], accs[m - 1])
        self.assertAlmostEqual(start["vctrl"], 0.85)
        self.assertAlmostEqual(start["vc1"], 0.85)
        self.assertAlmostEqual(start["phase_error"], 12e-12, delta=1e-16)
        self.assertAlmostEqual(f0 / 19e0 / loop.F_REF, 1.0, delta=2e-3)
        self.assertAlmostEqual(v0, 0.85)

    def test_code_of_no_logged_accumulator(self):
        run, r, _ = self.record(shift=5)
        with self.assertRaises(loop.Fault):
            loop.state_before_step(r, 1.8, self.FRAC, self.G)

    def test_log_not_the_run(self):
        run, r, _ = self.record()
        r["ref_log"][:, 1] += 300.0
        with self.assertRaises(loop.Fault):
            loop.state_before_step(r, 1.8, self.FRAC, self.G)


class DeckTime(unittest.TestCase):
    def test_stop_reached(self):
        for stop in (8.913784567e-07, 1e-07, 3.00137891e-06):
            self.assertLess(abs(float(loop.deck_time(stop)) - stop), 1e-15)
            loop.spicerun.reached([0.0, float(loop.deck_time(stop))], stop)


class Probes(unittest.TestCase):
    def test_line_from_the_whole_deck(self):
        # probes 1.001 GHz at 0.885 V and 0.9961 GHz at 0.850 V: 140 MHz/V, not the chord's 150
        slope, which = loop.oscillator_line(0.885, 1.001e9, 0.850, 0.9961e9, 150e6)
        self.assertAlmostEqual(slope, 140e6, delta=1)
        self.assertIn("whole deck", which)
        slope, _ = loop.oscillator_line(0.850, 0.9961e9, 0.885, 1.001e9, 150e6)
        self.assertAlmostEqual(slope, 140e6, delta=1)

    def test_close_probes_keep_the_chord(self):
        slope, which = loop.oscillator_line(0.850, 0.9961e9, 0.855, 0.9970e9, 150e6)
        self.assertEqual(slope, 150e6)
        self.assertIn("chord", which)

    def test_garbled(self):
        with self.assertRaises(loop.Fault):
            loop.oscillator_line(0.885, 1.001e9, 0.850, 1.003e9, 150e6)          # slows as VCTRL rises
        with self.assertRaises(loop.Fault):
            loop.oscillator_line(0.885, float("nan"), 0.850, 0.9961e9, 150e6)

    def record(self, f_ring=0.9961e9, stop=loop.PROBE_STOP):
        t = np.arange(0, stop + 1e-13, 5e-12)
        ring = np.arange(0.3e-9, stop, 1 / f_ring)
        fb = np.arange(1.3e-9, stop, T)
        data = np.zeros((len(t), 13))
        data[:, 0] = t
        data[:, 7] = pwl_wave(t, ring, ring + 0.5 / f_ring)
        data[:, 2] = pwl_wave(t, fb, fb + 8e-9)
        data[:, 11] = np.linspace(0.95, 0.961, len(t))
        data[:, 12] = 0.962
        return data, fb

    def test_probe_figures(self):
        data, fb = self.record()
        f, rises, held = loop.probe_figures("p", data, 1.8, {"vi": 0.95, "vh": 0.95})
        self.assertAlmostEqual(f / 0.9961e9 - 1, 0, delta=2e-6)
        np.testing.assert_allclose(rises, fb[fb > loop.PROBE_PRE], atol=1e-15)
        self.assertAlmostEqual(held["vi"], 0.961, places=9)
        self.assertAlmostEqual(held["vh"], 0.962, places=9)

    def test_probe_short_or_railed(self):
        data, _ = self.record(stop=loop.PROBE_STOP - 10e-9)
        with self.assertRaises(loop.spicerun.SpiceError):
            loop.probe_figures("p", data, 1.8, {"vi": 0.95, "vh": 0.95})
        data, _ = self.record()
        data[-1, 12] = 1.8
        with self.assertRaises(loop.spicerun.SpiceError):
            loop.probe_figures("p", data, 1.8, {"vi": 0.95, "vh": 0.95})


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
