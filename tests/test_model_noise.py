import json
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scipy.signal import lfilter  # noqa: E402
from model import noise, spectrum  # noqa: E402

CASE = ROOT / "tests/cases/model_params_plausible.json"


def plausible():
    return json.loads(CASE.read_text())


def one_node(params, gamma, white, flick):
    """A ring with one node: Gamma(x) given, noise W + F/f at every phase."""
    phase = params["ring"]["isf"]["phase"]
    f = params["ring"]["node_noise"]["f"]
    params["ring"]["isf"]["nodes"] = {"a": {"gamma": [gamma(x) for x in phase], "qmax": 1e-14}}
    params["ring"]["node_noise"]["nodes"] = {"a": [[white + flick / fi for fi in f] for _ in phase]}
    return params


class Integrals(unittest.TestCase):
    def test_lorentzian(self):
        f = np.geomspace(1e3, 1e9, 4001)
        s0, fc = 1e-10, 1e6
        psd = s0 / (1 + (f / fc) ** 2)
        expect = s0 * fc * (math.atan(25) - math.atan(0.01))
        self.assertAlmostEqual(spectrum.integrate(f, psd, 1e4, 25e6) / expect, 1, places=4)

    def test_grid_must_span(self):
        f = np.geomspace(1e5, 1e7, 100)
        with self.assertRaises(ValueError):
            spectrum.integrate(f, np.ones_like(f), 1e4, 25e6)
        with self.assertRaises(ValueError):
            spectrum.integrate(f, np.full_like(f, np.nan), 1e5, 1e7)

    def test_white_noise_through_a_pole(self):
        rng = np.random.default_rng(7)
        sigma, a = 1e-3, 0.9
        x = rng.normal(0, sigma, 1 << 16)
        y = lfilter([1 - a], [1, -a], x)
        expect = sigma * math.sqrt((1 - a) / (1 + a))
        self.assertAlmostEqual(spectrum.band_rms(y, 50e6, 0, 25e6) / expect, 1, delta=0.03)
        # a white record holds a quarter of its power between f_s/8 and f_s/4
        self.assertAlmostEqual(spectrum.band_rms(x, 50e6, 6.25e6, 12.5e6) / (sigma / 2), 1, delta=0.03)


class Spurs(unittest.TestCase):
    def test_known_tone_on_and_between_bins(self):
        n, fs = 4096, 50e6
        k = np.arange(n)
        for bin_ in [100.0, 100.5, 333.25]:
            phi = 0.01 * np.sin(2 * np.pi * bin_ * k / n + 0.3)
            dbc, f, res = spectrum.spur(phi, fs)
            self.assertAlmostEqual(dbc, 20 * math.log10(0.005), delta=0.05)
            self.assertAlmostEqual(f / res, bin_, delta=0.51)
            self.assertAlmostEqual(res, fs / n)

    def test_larger_of_two_either_order(self):
        n, fs = 4096, 50e6
        k = np.arange(n)
        a = 0.02 * np.sin(2 * np.pi * 200 * k / n)
        b = 0.005 * np.sin(2 * np.pi * 900 * k / n)
        for x in [a + b, b + a]:
            dbc, f, _ = spectrum.spur(x, fs)
            self.assertAlmostEqual(dbc, 20 * math.log10(0.01), delta=0.05)
            self.assertAlmostEqual(f, 200 * fs / n, delta=fs / n)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            spectrum.spur([0.0] * 10, 50e6)
        with self.assertRaises(ValueError):
            spectrum.spur([0.0] * 100 + [float("nan")], 50e6)


class Sources(unittest.TestCase):
    F_OUT, ICP, KF = 0.9e9, 40e-6, 0.12

    def test_white_flicker_fit(self):
        f = np.geomspace(1e3, 1e8, 30)
        w, fl = noise.white_flicker(f, 3e-23 + 6e-17 / f)
        self.assertAlmostEqual(w / 3e-23, 1, places=6)
        self.assertAlmostEqual(fl / 6e-17, 1, places=6)

    def test_ring_white_from_isf(self):
        p = one_node(plausible(), lambda x: math.sin(2 * math.pi * x), 4e-23, 0.0)
        white, flicker = noise.ring_phase_rates(p)
        self.assertAlmostEqual(white / (0.5 * 4e-23 / 1e-28), 1, places=6)   # mean sin^2 = 1/2
        self.assertLess(flicker, 1e-6 * white)

    def test_ring_flicker_takes_the_mean_of_gamma(self):
        p = one_node(plausible(), lambda x: 0.2 + math.sin(2 * math.pi * x), 0.0, 1e-16)
        _, flicker = noise.ring_phase_rates(p)
        self.assertAlmostEqual(flicker / (0.2 ** 2 * 1e-16 / 1e-28), 1, places=6)
        p = one_node(plausible(), lambda x: -0.2 + math.sin(2 * math.pi * x), 0.0, 1e-16)
        self.assertAlmostEqual(noise.ring_phase_rates(p)[1] / flicker, 1, places=6)

    def test_far_out_the_ring_runs_free(self):
        p = one_node(plausible(), lambda x: math.sin(2 * math.pi * x), 4e-23, 0.0)
        p["ring"]["f_isf"] = self.F_OUT
        f = np.array([1e4, 25e6])
        _, psd = noise.output(p, self.F_OUT, self.ICP, self.KF * self.F_OUT, f)
        free = 0.5 * 4e-23 / 1e-28 / (2 * math.pi * 25e6) ** 2
        self.assertAlmostEqual(psd["ring_white"][1] / free, 1, delta=0.01)
        self.assertLess(psd["ring_white"][0], 1e-3 * 0.5 * 4e-23 / 1e-28 / (2 * math.pi * 1e4) ** 2)

    def test_in_band_the_reference_is_multiplied_by_n(self):
        p = plausible()
        f = np.array([1e4, 25e6])
        _, psd = noise.output(p, self.F_OUT, self.ICP, self.KF * self.F_OUT, f)
        self.assertAlmostEqual(psd["reference"][0] / (18 ** 2 * 2e-15), 1, delta=0.01)
        self.assertLess(psd["reference"][1], 0.01 * 18 ** 2 * 2e-15)

    def test_monitor_error_held_a_cycle(self):
        p = plausible()
        f = np.array([1e4])
        s = noise.vco_sources(p, self.F_OUT, self.KF * self.F_OUT, f)["monitor_delta"]
        m = p["monitor"]
        s_y = m["ring_per_line"] ** 2 * 2 * m["delta_rms"] ** 2 * p["f_ref"]
        self.assertAlmostEqual(s[0] / (s_y * (self.F_OUT / 1e4) ** 2), 1, delta=1e-3)

    def test_pfd_jitter_in_band(self):
        p = plausible()
        f = np.array([1e4])
        s = noise.input_sources(p, self.ICP, f)["pfd"]
        sigma = p["pfd"]["jitter_rms"]
        # in output time units: 2 sigma^2 / f_ref, whatever N
        n = self.F_OUT / p["f_ref"]
        self.assertAlmostEqual(n ** 2 * s[0] / (2 * math.pi * self.F_OUT) ** 2 / (2 * sigma ** 2 / p["f_ref"]), 1,
                               places=6)

    def test_total_is_rss(self):
        t = noise.jitter(plausible(), self.F_OUT, self.ICP, self.KF * self.F_OUT)
        parts = [v for k, v in t.items() if k != "total"]
        self.assertEqual(sorted(k for k in t if k != "total"), sorted(noise.SOURCES))
        self.assertAlmostEqual(t["total"], math.sqrt(sum(v * v for v in parts)), delta=1e-18)

    def test_table_short_of_the_band_fails(self):
        p = plausible()
        p["pump"]["noise"]["f"] = [x * 100 for x in p["pump"]["noise"]["f"]]
        with self.assertRaises(ValueError):
            noise.jitter(p, self.F_OUT, self.ICP, self.KF * self.F_OUT)


if __name__ == "__main__":
    unittest.main()
