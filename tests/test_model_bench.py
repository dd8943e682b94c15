import importlib.util
import json
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import kcal, params as contract  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"


class IcpFit(unittest.TestCase):
    def test_exact_unit(self):
        codes = [5, 10, 23, 47]
        self.assertAlmostEqual(bench.icp_per_code(codes, [3.125e-6 * (c + 1) for c in codes]), 3.125e-6, places=15)

    def test_code_not_code_plus_one(self):
        codes = [5, 10]
        unit = bench.icp_per_code(codes, [3.125e-6 * c for c in codes])
        self.assertLess(unit, 0.9 * 3.125e-6)

    def test_short_or_garbled_fails(self):
        for codes, icp in (([5], [1e-5]), ([5, 10], [1e-5, -1e-5]), ([5, 10], [1e-5, float("nan")]), ([5, 10], [1e-5])):
            with self.assertRaises(bench.BenchError):
                bench.icp_per_code(codes, icp)


class NetLeak(unittest.TestCase):
    def test_net_leak_sign(self):
        self.assertAlmostEqual(float(bench.net_leak([1e-12], [3e-12])[0]), -2e-12, places=20)
        with self.assertRaises(bench.BenchError):
            bench.net_leak([1e-12, 2e-12], [1e-12])


class OnTime(unittest.TestCase):
    cycles = [{"phase": -30e-12, "on_up": 300e-12, "w_dn": 360e-12},
              {"phase": 3e-12, "on_up": 200e-12, "w_dn": 260e-12},
              {"phase": 30e-12, "on_up": 360e-12, "w_dn": 300e-12}]

    def test_cycle_nearest_the_zero(self):
        self.assertAlmostEqual(bench.on_time(self.cycles, 5e-12), 230e-12, places=20)
        self.assertAlmostEqual(bench.on_time(self.cycles, 25e-12), 330e-12, places=20)

    def test_missing_pulse_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.on_time([], 0.0)
        with self.assertRaises(bench.BenchError):
            bench.on_time([{"phase": 0.0, "on_up": 0.0, "w_dn": 2e-10}], 0.0)


class Noise(unittest.TestCase):
    def test_spectrum_is_squared_and_its_white_level(self):
        f, s = bench.noise_file(CASES / "model_bench_noise.txt")
        self.assertEqual(len(f), 31)
        self.assertAlmostEqual(s[-1] / 4e-24, 1 + 1e5 / 1e9, places=6)
        self.assertAlmostEqual(bench.white_level(f, s) / 4e-24, 1.0, delta=0.01)

    def test_garbled_spectrum_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.noise_file(CASES / "model_bench_noise_garbled.txt")
        with self.assertRaises(bench.BenchError):
            bench.noise_file(CASES / "model_bench_no_such_file.txt")

    def test_white_level_needs_points(self):
        with self.assertRaises(bench.BenchError):
            bench.white_level([1e3, 1e4, 1e7], [1, 1, 1])


class Jitter(unittest.TestCase):
    def test_known_node(self):
        # S 4e-24 A^2/Hz, 100 uA, 9 V/ns at 1.8 V: T = 0.1 ns, sqrt(4e-24 * 1e-10 / 2) / 1e-4
        sigma = bench.node_jitter(4e-24, 100e-6, 9e9, 1.8)
        self.assertAlmostEqual(sigma, math.sqrt(2e-34) / 1e-4, delta=1e-18)
        self.assertAlmostEqual(bench.node_jitter(4e-24, -100e-6, -9e9, 1.8), sigma, delta=1e-20)
        self.assertAlmostEqual(bench.node_jitter(4e-24, 100e-6, 4.5e9, 1.8) / sigma, math.sqrt(2), places=9)

    def test_no_current_or_nan_fails(self):
        for args in ((4e-24, 0.0, 9e9, 1.8), (4e-24, 1e-4, 0.0, 1.8), (float("nan"), 1e-4, 9e9, 1.8), (-1e-24, 1e-4, 9e9, 1.8)):
            with self.assertRaises(bench.BenchError):
                bench.node_jitter(*args)

    def test_path_adds_in_power(self):
        self.assertAlmostEqual(bench.path_jitter([3e-13, 4e-13]), 5e-13, places=20)
        with self.assertRaises(bench.BenchError):
            bench.path_jitter([])


def ramp(t, points):
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


class EdgeSlopes(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 2e-9, 2001)
        ns = 1e-9
        self.cols = {
            "a": ramp(self.t, [(0, 1.8), (0.5 * ns, 1.8), (0.7 * ns, 0.0), (2 * ns, 0.0)]),
            "c": ramp(self.t, [(0, 1.8), (0.1 * ns, 1.8), (0.2 * ns, 0.0), (0.3 * ns, 0.0), (0.4 * ns, 1.8),
                               (0.6 * ns, 1.8), (0.8 * ns, 0.0), (2 * ns, 0.0)]),
            "b": ramp(self.t, [(0, 0.0), (0.8 * ns, 0.0), (0.9 * ns, 1.8), (2 * ns, 1.8)]),
        }

    def test_known_slopes(self):
        slopes = bench.edge_slopes(self.t, self.cols, [("a", -1, {}), ("b", 1, {})], 1.8, 1e-9)
        self.assertAlmostEqual(slopes["a"] / -9e9, 1.0, places=6)
        self.assertAlmostEqual(slopes["b"] / 18e9, 1.0, places=6)

    def test_last_crossing_inside_the_window(self):
        slopes = bench.edge_slopes(self.t, self.cols, [("c", -1, {}), ("b", 1, {})], 1.8, 0.5e-9)
        self.assertAlmostEqual(slopes["c"] / -9e9, 1.0, places=6)

    def test_wrong_direction_or_outside_window_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.edge_slopes(self.t, self.cols, [("a", 1, {}), ("b", 1, {})], 1.8, 1e-9)
        with self.assertRaises(bench.BenchError):
            bench.edge_slopes(self.t, self.cols, [("a", -1, {}), ("b", 1, {})], 1.8, 0.05e-9)
        with self.assertRaises(bench.BenchError):
            bench.edge_slopes(self.t, self.cols, [("a", -1, {}), ("b", -1, {})], 1.8, 1e-9)

    def test_garbled_record_fails(self):
        cols = dict(self.cols, a=np.where(self.t > 1e-9, np.nan, self.cols["a"]))
        with self.assertRaises(bench.BenchError):
            bench.edge_slopes(self.t, cols, [("a", -1, {}), ("b", 1, {})], 1.8, 1e-9)


class FrozenDeck(unittest.TestCase):
    def test_holds(self):
        name, body = bench.edge_frozen("dtc", 2, "xdtc.x", {"in": 1, "xdtc.gr": 1}, 1.8, 10)
        self.assertEqual(name, "model_edge_dtc_2")
        self.assertIn("vhold xdtc.x 0 0.9\n", body)
        self.assertIn("vin in 0 1.8", body)
        self.assertIn("xdtc.gr 0 1.8", body)
        self.assertIn("vd8 d8 0 1.8", body)               # code 256
        self.assertNotIn("@", body)

    def test_input_without_a_level_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.edge_frozen("dtc", 1, "xdtc.gr", {"xdtc.inb": 0}, 1.8, 10)

    def test_every_path_node_has_its_ports(self):
        jobs, trans, frozen = bench.edge_jobs(1.8, 12)
        self.assertEqual(len(frozen), sum(len(p) for p in bench.PATHS.values()))
        self.assertEqual(len(jobs), len(frozen) + 3)


def plausible_parts():
    p = json.loads((CASES / "model_params_plausible.json").read_text())
    return p, {"ring_monitor": {"ring": p["ring"], "monitor": p["monitor"]}, "pump": p["pump"], "filter": p["filter"],
               "dtc": p["dtc"], "divider": p["divider"], "pfd": p["pfd"]}


class Assemble(unittest.TestCase):
    def test_complete_parts_pass_the_contract(self):
        p, parts = plausible_parts()
        params = bench.assemble(p["corner"], p["vdd"], p["temp"], parts)
        contract.check(params)
        self.assertEqual(params["f_ref"], 50e6)
        self.assertEqual(params["reference_dbc_hz"], -150.0)
        self.assertIs(params["monitor"], p["monitor"])

    def test_missing_part_fails(self):
        p, parts = plausible_parts()
        for key in list(parts):
            broken = dict(parts)
            del broken[key]
            with self.assertRaises(bench.BenchError):
                bench.assemble(p["corner"], p["vdd"], p["temp"], broken)
        broken = dict(parts, ring_monitor={"ring": p["ring"]})
        with self.assertRaises(bench.BenchError):
            bench.assemble(p["corner"], p["vdd"], p["temp"], broken)

    def test_missing_key_inside_a_part_fails_the_contract(self):
        p, parts = plausible_parts()
        pump = dict(parts["pump"])
        del pump["t_on"]
        with self.assertRaises(contract.ParamsError):
            contract.check(bench.assemble(p["corner"], p["vdd"], p["temp"], dict(parts, pump=pump)))


class LoopCode(unittest.TestCase):
    def test_band_nearest_and_kcal(self):
        bands = [{"code": 20, "f_vref": 0.95e9, "f_vrefh": 0.97e9}, {"code": 30, "f_vref": 0.905e9, "f_vrefh": 0.925e9}]
        code, band = bench.loop_code(bands)
        self.assertEqual(band["code"], 30)
        self.assertEqual(code, kcal.calibrate(0.905e9, 0.925e9, 18, 50e6)[2])
        with self.assertRaises(bench.BenchError):
            bench.loop_code([])


class Table(unittest.TestCase):
    def test_lines_and_empty(self):
        result = {"table": [{"f_ghz": 0.8, "duty": 0.5, "band": 3, "jitter_ps": 4.0}],
                  "jitter_by_source": {0: {"ring_white": 3.0, "pump": 1.0}}}
        lines = bench.table_lines(result)
        self.assertEqual(lines[1], "0.8 0.5 3 4")
        self.assertEqual(lines[-1], "0.80000 0.50 1.000 3.000")
        with self.assertRaises(bench.BenchError):
            bench.table_lines({"table": [], "jitter_by_source": {}})


if __name__ == "__main__":
    unittest.main()
