import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scipy import signal  # noqa: E402
from model import kcal, loop  # noqa: E402

F_REF = 50e6
T = 1 / F_REF


def ideal_point(n_int=18, frac=0, g=None, lsb=4e-12, **kw):
    n = n_int + frac / 2 ** 24
    f_out = n * F_REF
    codes = np.arange(0, 512, 1)
    if g is None:
        g = int(round(8 / (f_out * lsb)))
    args = dict(icp=40e-6, kvco=0.12 * f_out, f0=f_out, v0=0.9)
    args.update(kw)
    return loop.point(F_REF, n_int, frac, g, 17e3, 47e-12, 3.6e-12, dtc_codes=codes,
                      dtc_delay=1e-9 + codes * lsb, **args)


class LinearLoop(unittest.TestCase):
    def test_second_order_bandwidth_and_margin(self):
        # C2 = 0: L = wn^2 (1 + s tau) / s^2, wn = 1e6 rad/s, zeta = 0.5 (icp kvco / (N C1) = 1e12)
        args = dict(icp=1e-4, kvco=1e8, n=10, r1=1e3, c1=1e-9, c2=0.0)
        w3 = 1e6 * math.sqrt(1.5 + math.sqrt(1.5 ** 2 + 1))
        self.assertAlmostEqual(loop.bandwidth(**args), w3 / (2 * math.pi), delta=1.0)
        # |L| = 1 at u^4 = 1 + u^2 (u = w / wn, tau wn = 1): u^2 = golden ratio
        u = math.sqrt((1 + math.sqrt(5)) / 2)
        self.assertAlmostEqual(loop.crossover(**args), u * 1e6 / (2 * math.pi), delta=1.0)
        self.assertAlmostEqual(loop.phase_margin(**args), math.degrees(math.atan(u)), places=4)

    def test_third_order_margin_at_geometric_mean(self):
        # C1 = 8 C2: tau1 / tau2 = 9; the gain puts |L| = 1 at 1/sqrt(tau1 tau2), |Z| = 3 / (w Ct)
        r1, c1, c2, n, kvco = 10e3, 8e-12, 1e-12, 10, 1e8
        tau1, tau2 = r1 * c1, r1 * c1 * c2 / (c1 + c2)
        w2 = 1 / (tau1 * tau2)
        icp = w2 * (c1 + c2) / 3 * n / kvco
        args = dict(icp=icp, kvco=kvco, n=n, r1=r1, c1=c1, c2=c2)
        self.assertAlmostEqual(loop.crossover(**args), math.sqrt(w2) / (2 * math.pi), delta=10.0)
        expect = math.degrees(math.atan(3) - math.atan(1 / 3))
        self.assertAlmostEqual(loop.phase_margin(**args), expect, places=3)
        # double the current: the crossover moves up and the margin falls
        self.assertLess(loop.phase_margin(**dict(args, icp=2 * icp)), expect - 3)

    def test_bandwidth_goes_with_current(self):
        args = dict(icp=40e-6, kvco=0.12 * 0.9e9, n=18, r1=17e3, c1=47e-12, c2=3.6e-12)
        b1 = loop.bandwidth(**args)
        b2 = loop.bandwidth(**dict(args, icp=80e-6))
        self.assertGreater(b2 / b1, 1.6)
        self.assertLess(b2 / b1, 2.2)


class Kcal(unittest.TestCase):
    def test_counts(self):
        self.assertEqual(kcal.count(0.9e9, 18, F_REF), 2048)
        self.assertEqual(kcal.count(0.9e9 * 1.03, 18, F_REF), 2109)

    def test_hand_worked_codes(self):
        # code + 1 = round(8690 / (16 dc - 6 (2048 - c0))); at c0 = 2048, round(543.125 / dc)
        self.assertEqual(kcal.code(2048, 2115), 7)     # 8.11
        self.assertEqual(kcal.code(2048, 2081), 15)    # 16.46
        self.assertEqual(kcal.code(2048, 2148), 4)     # 5.43
        self.assertEqual(kcal.code(2048, 2099), 10)    # 10.65
        self.assertEqual(kcal.code(2048, 2051), 63)    # 181, clamped
        self.assertEqual(kcal.code(2048, 4048), 0)     # 0.27, clamped
        self.assertEqual(kcal.code(2048, 2048), 63)    # no tuning counted: the largest current

    def test_codes_at_the_loops_own_vctrl(self):
        # the ring slow at VREF: the loop settles 0.8 DV above it, where the slope is lower: more current
        self.assertEqual(kcal.divisor(2000, 2060), 672)
        self.assertEqual(kcal.code(2000, 2060), 12)    # 12.93
        # fast at VREF: the loop settles below it, where the slope is higher: less current
        self.assertEqual(kcal.divisor(2100, 2160), 1272)
        self.assertEqual(kcal.code(2100, 2160), 6)     # 6.83
        # a divisor that is not positive (the loop would settle 7.4 DV above VREF): the largest current
        self.assertEqual(kcal.divisor(1900, 1920), -568)
        self.assertEqual(kcal.code(1900, 1920), 63)

    def test_design_product(self):
        # locked at VREF, where the slope is the chord's over (1 - CURVE / 2)
        for kf in [0.08, 0.12, 0.2, 0.25]:
            c0, c1, code = kcal.calibrate(0.9e9, 0.9e9 * (1 + 0.2 * kf), 18, F_REF)
            product = kcal.ICP_LSB * (code + 1) * kf / (1 - 3 / 16)
            self.assertLess(abs(product / kcal.DESIGN - 1), 0.12, kf)

    def test_counts_must_be_integers(self):
        with self.assertRaises(ValueError):
            kcal.code(2048.5, 2100)


class Simulate(unittest.TestCase):
    def start(self, op, e=0.0, dv=0.0, acc=0):
        v = loop.vctrl_for(op, loop.n_ratio(op) * F_REF) + dv
        return {"vctrl": v, "vc1": v, "phase_error": e, "acc": acc}

    def test_locked_stays(self):
        op = ideal_point()
        out = loop.simulate(op, 200, self.start(op))
        self.assertLess(np.max(np.abs(out["error"])), 1e-15)
        self.assertEqual(out["n"], 200)
        np.testing.assert_array_equal(out["p"], 2)

    def test_step_against_linear_model(self):
        op = ideal_point()
        n, k0, step = 300, 10, 200e-12
        rp = np.zeros(n)
        rp[k0:] = step
        out = loop.simulate(op, n, self.start(op), ref_phase=rp)
        self.assertAlmostEqual(out["error"][k0], -step, delta=1e-15)
        a = op["icp"] * op["kvco"] / 18
        ct, tau1 = op["c1"] + op["c2"], op["r1"] * op["c1"]
        tau2 = tau1 * op["c2"] / ct
        sys_e = signal.lti([ct * tau2, ct, 0, 0], [ct * tau2, ct, a * tau1, a])
        t = (np.arange(n - k0)) * T
        _, e_lin = signal.step(sys_e, T=t)
        diff = out["error"][k0:] + step * e_lin
        self.assertLess(np.sqrt(np.mean(diff ** 2)) / np.sqrt(np.mean((step * e_lin) ** 2)), 0.1)

    def test_frequency_offset_locks(self):
        op = ideal_point()
        out = loop.simulate(op, 600, self.start(op, dv=-0.05))
        self.assertGreater(np.max(out["error"]), 50e-12)   # a slow start makes FB late first
        self.assertLess(np.max(np.abs(out["error"][-50:])), 0.1e-12)

    def test_fractional_edges_cancelled(self):
        # an exactly linear DTC with G = 8 / (f lsb): the error stays within a DTC step
        frac = int(0.3 * 2 ** 24)
        op = ideal_point(frac=frac, lsb=4e-12)
        out = loop.simulate(op, 400, self.start(op))
        tail = out["error"][100:]
        self.assertLess(np.ptp(tail), 6e-12)
        # without the DTC the edges carry the modulator's residue, about one ring period
        op0 = ideal_point(frac=frac, g=0)
        tail0 = loop.simulate(op0, 400, self.start(op0))["error"][100:]
        self.assertGreater(np.ptp(tail0), 0.7 / (18.3 * F_REF))

    def test_pump_zero_and_mismatch(self):
        for m in [0.0, 0.02, -0.02]:
            op = ideal_point(zero=20e-12, mismatch=m, t_on=200e-12)
            out = loop.simulate(op, 800, self.start(op, e=20e-12))
            self.assertAlmostEqual(out["error"][-1], 20e-12, delta=0.05e-12, msg=m)

    def test_leakage_sign(self):
        op = ideal_point(leak=1e-9)
        out = loop.simulate(op, 1500, self.start(op))
        # leakage charges VCTRL, so the pump must pull it down: FB ahead of REF by leak T / Icp
        self.assertAlmostEqual(out["error"][-1], -1e-9 * T / 40e-6, delta=0.05e-12)

    def test_slips_flagged(self):
        # 5 % slow with a weak pump: FB falls a whole period behind within 20 cycles
        op = dict(ideal_point(), icp_up=1e-9, icp_dn=1e-9)
        out = loop.simulate(op, 60, self.start(op, dv=-0.05 / 0.12))
        self.assertGreater(np.sum(out["slip"]), 0)
        self.assertEqual(np.sum(out["slip"][:10]), 0)
        self.assertTrue(np.all(np.diff(out["error"]) > 0))

    def test_stop(self):
        op = ideal_point()
        out = loop.simulate(op, 100, self.start(op), stop=lambda k, e: k == 9)
        self.assertEqual(out["n"], 10)
        self.assertEqual(len(out["error"]), 10)

    def test_short_ref_phase_fails(self):
        op = ideal_point()
        with self.assertRaises(ValueError):
            loop.simulate(op, 100, self.start(op), ref_phase=np.zeros(10))

    def test_missing_start_fails(self):
        op = ideal_point()
        with self.assertRaises(KeyError):
            loop.simulate(op, 10, {"vctrl": 0.9, "vc1": 0.9, "acc": 0})


class Run(unittest.TestCase):
    """The generator's protocol on an open loop: no pump current, VCTRL at v0, the ring at f0."""

    F0, N, D = 0.9e9, 18, 7

    def op(self):
        codes = np.arange(512)
        op = loop.point(F_REF, 18, 0, 0, 17e3, 47e-12, 3.6e-12, 0.0, 0.12e9, self.F0, 0.9,
                        codes, 1e-9 + codes * 4e-12, div_delay=0.5e-9)
        return dict(op, icp_up=0.0, icp_dn=0.0)

    def start(self):
        # FB edge -1 at 1.5 ns with D = 0: the ring's edge -1 at t = 0
        return {"vctrl": 0.9, "vc1": 0.9, "phase_error": 1.5e-9, "acc": 0}

    def drive(self, n, ring_at=None, ring=None, stop_at=None):
        gen = loop.run(self.op(), n, self.start())
        events = [next(gen)]
        reply = {"len": self.N, "d_prev": 0}
        try:
            while True:
                event = gen.send(reply)
                events.append(event)
                reply = None
                if event[0] == "rise":
                    reply = {"d": self.D, "len": self.N}
                    if event[1] == ring_at:
                        reply["ring"] = ring
                elif event[0] == "pair" and event[1] == stop_at:
                    reply = {"stop": True}
        except StopIteration as end:
            return events, end.value

    def test_open_ring_rises(self):
        events, out = self.drive(20)
        self.assertEqual(events[0], ("start", 1.5e-9))
        rises = [e for e in events if e[0] == "rise"]
        self.assertEqual([e[1] for e in rises], list(range(20)))
        for k, t in [(e[1], e[2]) for e in rises]:
            # DIVOUT rise k: N ring cycles after the ring's edge k - 1, plus the divider's delay
            self.assertAlmostEqual(t, (k + 1) * self.N / self.F0 + 0.5e-9, delta=1e-18)
        refs = [e for e in events if e[0] == "ref"]
        self.assertEqual([e[1] for e in refs], list(range(20)))
        for _, k, t, v in refs:
            self.assertAlmostEqual(t, (k + 1) * T, delta=1e-18)
            self.assertEqual(v, out["vctrl"][k])
        # FB k = DIVOUT k + the DTC's delay at D, REF k = (k + 1) T: the same 0.5 + 1 + 0.028 ns
        pairs = [e for e in events if e[0] == "pair"]
        self.assertEqual([e[1] for e in pairs], list(range(20)))
        for _, k, t, err, slip in pairs:
            self.assertAlmostEqual(err, 1.528e-9, delta=1e-18)
            self.assertAlmostEqual(t, (k + 1) * T + 1.528e-9, delta=1e-18)
            self.assertFalse(slip)
        self.assertEqual(out["n"], 20)
        np.testing.assert_array_equal(out["p"], 2)
        np.testing.assert_array_equal(out["d"], self.D)
        np.testing.assert_allclose(out["error"], 1.528e-9, rtol=0, atol=1e-18)
        np.testing.assert_allclose(out["cycles"], (np.arange(20) + 1) * T * self.F0, rtol=1e-12)

    def test_ring_change_moves_the_next_rise(self):
        # from the ring's edge 4 on: 0.95 GHz at 0.8 V with 0.5 GHz/V, so 1.0 GHz at VCTRL 0.9 V
        events, out = self.drive(10, ring_at=4, ring=(0.95e9, 0.5e9, 0.8))
        np.testing.assert_allclose(out["vctrl"], 0.9, rtol=1e-12)
        rises = {e[1]: e[2] for e in events if e[0] == "rise"}
        edge4 = 5 * self.N / self.F0
        for k in range(5, 10):
            self.assertAlmostEqual(rises[k], edge4 + (k - 4) * self.N / 1.0e9 + 0.5e-9, delta=1e-18)
        self.assertAlmostEqual(rises[4], edge4 + 0.5e-9, delta=1e-18)

    def test_stop_after_a_pair(self):
        events, out = self.drive(50, stop_at=6)
        self.assertEqual(events[-1][:2], ("pair", 6))
        self.assertEqual(out["n"], 7)
        self.assertEqual(len(out["error"]), 7)

    def test_reply_missing_len_fails(self):
        gen = loop.run(self.op(), 5, self.start())
        next(gen)
        with self.assertRaises(KeyError):
            gen.send({"d_prev": 0})


if __name__ == "__main__":
    unittest.main()


class KcalCycles(unittest.TestCase):
    def test_k_scaled_with_the_count(self):
        from model import kcal
        self.assertEqual(kcal.k_fixed(), kcal.K_FIXED)
        self.assertEqual(kcal.k_fixed(256), (kcal.K_FIXED * 256 + 1024) // 2048)
        self.assertEqual(kcal.k_fixed(256), 1086)
        # dc 40 in 2,048 cycles and dc 5 in 256 are the same tuning: the same code
        self.assertEqual(kcal.code(2000, 2040), kcal.code(250, 255, cycles=256))
        self.assertEqual(kcal.code(2000, 2040), 24)
        # half the count length halves K: dc 40 over 1,024 cycles is twice the tuning, about half the code
        # (locked at VREF: 4345 / 640 = 6.8 against 8690 / 640 = 13.6)
        self.assertEqual(kcal.code(1024, 1064, cycles=1024), 6)
        self.assertEqual(kcal.code(2048, 2088), 13)
        with self.assertRaises(ValueError):
            kcal.code(250.5, 255, cycles=256)
