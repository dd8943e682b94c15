import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import plot_tuning  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases"


def geometric(f0=1.1, ratio=0.985, tune=0.04):
    """Bands f_mid(c) = f0 ratio^c, f(V_LO) and f(V_HI) at -tune and +tune of it."""
    mid = f0 * ratio ** np.arange(64)
    return np.stack([mid * (1 - tune), mid, mid * (1 + tune)], axis=1)


class Figures(unittest.TestCase):
    def test_known(self):
        f = geometric()
        fmin, fmax, overlap = ring.figures(f)
        self.assertAlmostEqual(fmin, 1.1 * 0.985 ** 63 * 0.96, places=12)
        self.assertAlmostEqual(fmax, 1.1 * 1.04, places=12)
        # (0.985 * 1.04 - 0.96) / (1 - 0.985) for every pair
        self.assertAlmostEqual(overlap, 100 * (0.985 * 1.04 - 0.96) / 0.015, places=6)

    def test_columns_not_swapped(self):
        f = geometric()
        swapped = f[:, ::-1]
        self.assertLess(ring.figures(swapped)[2], 0)
        self.assertAlmostEqual(ring.figures(swapped)[0], 1.1 * 1.04 * 0.985 ** 63, places=12)

    def test_worst_pair_either_place(self):
        base = geometric()
        for c in (5, 40):
            f = base.copy()
            if not (0.78 <= f[c + 1, 1] <= 1.03 and 0.78 <= f[c, 1] <= 1.03):
                continue
            f[c + 1, 2] = f[c, 0] + 0.25 * (f[c, 1] - f[c + 1, 1])   # 25 % at this pair
            with self.subTest(pair=c):
                self.assertAlmostEqual(ring.figures(f)[2], 25.0, places=6)
        first, second = base.copy(), base.copy()
        codes = [c for c in range(63) if 0.78 <= base[c, 1] <= 1.03 and 0.78 <= base[c + 1, 1] <= 1.03]
        a, b = codes[1], codes[-2]
        for f, (ca, cb) in ((first, (a, b)), (second, (b, a))):
            f[ca + 1, 2] = f[ca, 0] + 0.10 * (f[ca, 1] - f[ca + 1, 1])
            f[cb + 1, 2] = f[cb, 0] + 0.60 * (f[cb, 1] - f[cb + 1, 1])
        # the 10 % pair is the figure whether it comes first or last
        self.assertAlmostEqual(ring.figures(first)[2], 10.0, places=6)
        self.assertAlmostEqual(ring.figures(second)[2], 10.0, places=6)

    def test_pairs_outside_the_span_not_judged(self):
        f = geometric()
        f[0, 0] = 5.0     # band 0 lies above 1.03 GHz: its overlap is no figure
        self.assertAlmostEqual(ring.figures(f)[2], ring.figures(geometric())[2], places=9)

    def test_non_monotonic_pair(self):
        f = geometric()
        c = [c for c in range(63) if 0.78 <= f[c, 1] <= 1.03 and 0.78 <= f[c + 1, 1] <= 1.03][3]
        f[c + 1, 1] = f[c, 1]
        self.assertEqual(ring.figures(f)[2], -100.0)

    def test_garbled(self):
        f = geometric()
        f[7, 2] = math.nan
        for bad in (f, geometric()[:63], np.zeros((64, 2)), geometric(f0=3.0)):
            with self.subTest(shape=np.shape(bad)), self.assertRaises(spicerun.SpiceError):
                ring.figures(bad)


class SettingFor(unittest.TestCase):
    def test_known(self):
        f = np.array([[1.0, 1.1, 1.2], [0.9, 1.0, 1.1], [0.8, 0.9, 1.0]])
        self.assertEqual(ring.setting_for(f, 1.0), (1, 0.9))
        band, v = ring.setting_for(f, 1.04)
        self.assertEqual(band, 1)
        self.assertAlmostEqual(v, 1.06, places=9)
        band, v = ring.setting_for(f, 0.85)
        self.assertEqual(band, 2)
        self.assertAlmostEqual(v, 0.7, places=9)

    def test_out_of_reach(self):
        f = np.array([[1.0, 1.1, 1.2]])
        self.assertIsNone(ring.setting_for(f, 1.3))
        self.assertIsNone(ring.setting_for(f, 0.9))


class Table(unittest.TestCase):
    def values(self, codes, period=1e-9):
        return {f"p_{c}": ring.NPER * period * (1 + 0.01 * c) for c in codes}

    def test_freqs_known(self):
        f = ring.freqs(self.values([3, 4]), [3, 4])
        self.assertAlmostEqual(f[3], 1 / 1.03, places=9)
        self.assertAlmostEqual(f[4], 1 / 1.04, places=9)

    def test_freqs_counts_periods(self):
        old = ring.NPER
        try:
            ring.NPER = 2
            self.assertAlmostEqual(ring.freqs({"p_5": 2e-9}, [5])[5], 1.0, places=12)
            ring.NPER = 1
            self.assertAlmostEqual(ring.freqs({"p_5": 2e-9}, [5])[5], 0.5, places=12)
        finally:
            ring.NPER = old

    def test_freqs_missing_or_garbled(self):
        values = self.values([3, 4])
        del values["p_4"]
        with self.assertRaises(spicerun.SpiceError):
            ring.freqs(values, [3, 4])
        values = self.values([3])
        values["p_3"] = -1e-9
        with self.assertRaises(spicerun.SpiceError):
            ring.freqs(values, [3])

    def test_freqs_from_a_log(self):
        values = spicerun.check_log((CASES / "ring_band.log").read_text(), "ring_band")
        f = ring.freqs(values, [0, 1])
        self.assertAlmostEqual(f[0], ring.NPER * 1e-9 / 1.6e-9, places=9)
        self.assertAlmostEqual(f[1], ring.NPER * 1e-9 / 1.5e-9, places=9)

    def test_table_interpolates_the_ratio(self):
        mid = {c: 1.5 * 0.985 ** c for c in ring.CODES}
        # tuning ratios that move linearly with the code: exact at every code
        lo = {c: mid[c] * (0.95 - 0.0002 * c) for c in ring.SUBSET}
        hi = {c: mid[c] * (1.04 + 0.0001 * c) for c in ring.SUBSET}
        f = ring.table(mid, lo, hi)
        for c in (0, 5, 17, 63):
            self.assertAlmostEqual(f[c, 1], mid[c], places=12)
            self.assertAlmostEqual(f[c, 0], mid[c] * (0.95 - 0.0002 * c), places=12)
            self.assertAlmostEqual(f[c, 2], mid[c] * (1.04 + 0.0001 * c), places=12)

    def test_table_holes(self):
        mid = {c: 1.0 for c in ring.CODES}
        sub = {c: 1.0 for c in ring.SUBSET}
        short = dict(mid)
        del short[40]
        with self.assertRaises(spicerun.SpiceError):
            ring.table(short, sub, sub)
        part = dict(sub)
        del part[ring.SUBSET[3]]
        with self.assertRaises(spicerun.SpiceError):
            ring.table(mid, part, sub)
        with self.assertRaises(spicerun.SpiceError):
            ring.table(mid, sub, part)


class Drift(unittest.TestCase):
    def test_known(self):
        # 40 periods of 1 ns, then 40 periods 0.01 % shorter: +0.01 %
        v = {"n0": 40e-9, "n1": 40e-9 / 1.0001}
        self.assertAlmostEqual(ring.drift_pct(v), 0.01, places=9)
        v["n1"] = 40e-9 * 1.0001
        self.assertAlmostEqual(ring.drift_pct(v), 100 * (1 / 1.0001 - 1), places=9)

    def test_garbled(self):
        v = {"n0": 40e-9}
        with self.assertRaises(spicerun.SpiceError):
            ring.drift_pct(v)
        for bad in (0.0, -40e-9):
            v["n1"] = bad
            with self.subTest(n1=bad), self.assertRaises(spicerun.SpiceError):
                ring.drift_pct(v)

    def test_deck_spans(self):
        text = ring.drift_deck(1.8, "B")
        for k, t in enumerate(ring.DRIFT_T):
            self.assertIn(f".meas tran n{k} trig v(ck) val=0.9 rise=2 td={t:.5e} targ v(ck) val=0.9 "
                          f"rise={ring.DRIFT_N + 2} td={t:.5e}", text)


class Sink(unittest.TestCase):
    def test_known(self):
        # 35 uA across the 1 kOhm meter: x = 0.3
        v = {"a1": 0.73501, "b1": 0.7, "a2": 0.745, "b2": 0.71}
        self.assertAlmostEqual(ring.settled_sink(v), 35e-6, places=12)

    def test_unsettled_or_garbled(self):
        for m1, m2 in ((0.030, 0.035), (0.035, 0.030), (0.06, 0.06), (-0.01, -0.01)):
            with self.subTest(m1=m1, m2=m2), self.assertRaises(spicerun.SpiceError):
                ring.settled_sink({"a1": 0.7 + m1, "b1": 0.7, "a2": 0.7 + m2, "b2": 0.7})
        # an unsettled servo is told apart, so that it can run on
        for m1, m2 in ((0.030, 0.035), (0.035, 0.030)):
            with self.subTest(m1=m1, m2=m2), self.assertRaises(ring.Unsettled):
                ring.settled_sink({"a1": 0.7 + m1, "b1": 0.7, "a2": 0.7 + m2, "b2": 0.7})

    def test_deck_starts(self):
        mon = ring.Monitor(0.45, "VDD 0 REF IBM BYP ICOMP", {"vi": 0.61234, "vh": 0.6123})
        text = ring.servo_deck(1.8, "B", mon, 0.5e-6, ["vh", "xln.l3", "vi", "lo"])
        self.assertIn(".ic v(xmon.vi)=0.61234 v(xmon.vh)=0.61230 v(xmon.slow)=0 v(xmon.fast)=0", text)
        self.assertIn(".tran 20p 5.00000e-07 0 50p", text)
        self.assertIn(".meas tran a1 avg v(icr) from=3.00000e-07 to=4.00000e-07", text)
        self.assertIn(".meas tran b2 avg v(icomp) from=4.00000e-07 to=5.00000e-07", text)
        self.assertIn("pulse(0 1.8 0 5e-11 5e-11 8.95000e-09 2.00000e-08)", text)
        # the held nodes first, then the rest, each at the REF rise at the stop
        for k, node in enumerate(["vi", "vh", "xln.l3", "lo"]):
            self.assertIn(f".meas tran s{k} find v(xmon.{node}) at=5.00000e-07", text)
        self.assertNotIn(".meas tran s4 ", text)
        self.assertNotIn("XMIBM", text)
        self.assertLess(text.index("XMON "), text.index("XMIBR "))
        with self.assertRaises(KeyError):
            ring.settled_sink({"a1": 0.735, "b1": 0.7, "a2": 0.735})
        for bad in (0.51e-6, 0.15e-6):     # not a whole number of REF cycles; too short for two means
            with self.subTest(tstop=bad), self.assertRaises(spicerun.SpiceError):
                ring.servo_deck(1.8, "B", mon, bad)

    def test_from_a_log(self):
        values = spicerun.check_log((CASES / "ring_servo.log").read_text(), "ring_servo")
        self.assertAlmostEqual(ring.settled_sink(values), 33.9e-6, places=12)
        self.assertEqual(ring.read_state(values, ["vi", "vh", "lo"], ["vi", "vh"], 1.8),
                         {"vi": 0.64215, "vh": 0.64207, "lo": 1.8012})


class ServoMargin(unittest.TestCase):
    def test_nearest_end_of_the_range(self):
        # 0.7 is 0.3 from the top and 0.5 from a 0.2 clamp; 0.25 is 0.05 above the clamp
        self.assertAlmostEqual(ring.servo_margin([0.7, 0.5], 0.2), 0.3)
        self.assertAlmostEqual(ring.servo_margin([0.7, 0.25, 0.5], 0.2), 0.05)
        self.assertAlmostEqual(ring.servo_margin([0.5, 0.25, 0.7], 0.2), 0.05)
        self.assertAlmostEqual(ring.servo_margin([0.98, 0.5], 0.2), 0.02)
        self.assertAlmostEqual(ring.servo_margin([0.5, 0.98], 0.2), 0.02)

    def test_at_or_past_a_rail_is_zero_or_less(self):
        self.assertAlmostEqual(ring.servo_margin([1.0, 0.6], 0.2), 0.0)
        self.assertLess(ring.servo_margin([0.6, 0.15], 0.2), 0)

    def test_no_x_or_no_range_raises(self):
        with self.assertRaises(spicerun.SpiceError):
            ring.servo_margin([], 0.2)
        with self.assertRaises(spicerun.SpiceError):
            ring.servo_margin([0.5], 1.0)
        with self.assertRaises(spicerun.SpiceError):
            ring.servo_margin([0.5], -0.1)


class Held(unittest.TestCase):
    def test_state(self):
        values = {"s0": 0.6, "s1": 0.59, "s2": -0.02}
        self.assertEqual(ring.read_state(values, ["vi", "vh", "l1"], ["vi", "vh"], 1.8),
                         {"vi": 0.6, "vh": 0.59, "l1": -0.02})
        self.assertEqual(ring.read_state(values, ["vh", "vi"], ["vi"], 1.8), {"vh": 0.6, "vi": 0.59})
        for bad, nodes in (({"s0": 0.6}, ["vi", "vh"]), ({"s0": 0.6, "s1": 0.0}, ["vi", "vh"]),
                           ({"s0": 1.8, "s1": 0.6}, ["vi", "vh"]), ({"s0": -0.1, "s1": 0.6}, ["vi", "vh"]),
                           ({"s0": 0.6}, ["vi"])):
            with self.subTest(bad=bad, nodes=nodes), self.assertRaises(spicerun.SpiceError):
                ring.read_state(bad, nodes, ["vi", "vh"], 1.8)

    def test_monitor(self):
        for duty, held, state in ((0.0, {"vh": 0.6}, None), (1.0, {"vh": 0.6}, None), (0.5, {}, None),
                                  (0.5, {"vh": 0.6}, {"vi": 0.6})):
            with self.subTest(duty=duty, held=held, state=state), self.assertRaises(spicerun.SpiceError):
                ring.Monitor(duty, "M", held, state)

    def test_ic(self):
        held = ring.Monitor(0.5, "M", {"vi": 0.6, "vh": 0.59})
        self.assertEqual(held.ic(), ".ic v(xmon.vi)=0.60000 v(xmon.vh)=0.59000 v(xmon.slow)=0 v(xmon.fast)=0")
        # a settled state: every node as read, the latches too
        state = ring.Monitor(0.5, "M", {"vh": 0.59}, {"vh": 0.59, "xln.l3": 1.2345678, "slow": 1.8})
        self.assertEqual(state.ic().split("\n"), [".ic v(xmon.vh)=0.590000", ".ic v(xmon.xln.l3)=1.234568",
                                                   ".ic v(xmon.slow)=1.800000"])

    def test_cell_nodes(self):
        nodes = ring.cell_nodes(spicerun.solution_in((CASES / "ring_servo_op.log").read_text()))
        self.assertEqual(nodes, ["vh", "vi", "xln.l1", "xln.xl1.a", "lo", "slow"])
        with self.assertRaises(spicerun.SpiceError):
            ring.cell_nodes({"vdd": 1.8, "icomp": 0.7})
        with self.assertRaises(spicerun.SpiceError):
            ring.cell_nodes(spicerun.solution_in("Initial Transient Solution\n\nNode Voltage\nxmon.vh 0.5\n"))

    def test_state_nodes(self):
        import os
        import shutil
        import tempfile
        runs = []
        old_run, old_dir = spicerun.run, os.environ.get("SIGNOFF_DIR")
        try:
            with tempfile.TemporaryDirectory() as folder:
                os.environ["SIGNOFF_DIR"] = folder
                spicerun.run = lambda name, body, *a, **k: runs.append((name, body)) or {"s0": 0.0}
                shutil.copy(CASES / "ring_servo_op.log", Path(folder) / "ring_servo_nodes.log")
                mon = ring.Monitor(0.5, "VDD 0 REF IBM BYP ICOMP", {"vi": 0.0, "vh": 0.0})
                self.assertEqual(ring.state_nodes(1.8, "B", mon), ["vh", "vi", "xln.l1", "xln.xl1.a", "lo", "slow"])
                self.assertIn(".tran 20p 2.00000e-08 0 50p", runs[0][1])
                self.assertIn(".meas tran s0 find v(xmon.vi) at=2.00000e-08", runs[0][1])
                # a held node the operating point lacks
                with self.assertRaises(spicerun.SpiceError):
                    ring.state_nodes(1.8, "B", ring.Monitor(0.5, "M", {"vi": 0.0, "hold": 0.0}))
                (Path(folder) / "ring_servo_nodes.log").write_text("no operating point here\n")
                with self.assertRaises(spicerun.SpiceError):
                    ring.state_nodes(1.8, "B", mon)
        finally:
            spicerun.run = old_run
            if old_dir is None:
                os.environ.pop("SIGNOFF_DIR", None)
            else:
                os.environ["SIGNOFF_DIR"] = old_dir

    def test_read_times(self):
        first, last = ring.read_times(47.9e-9)
        self.assertAlmostEqual(first, 20e-9, places=18)
        self.assertAlmostEqual(last, 40e-9, places=18)
        self.assertAlmostEqual(ring.read_times(60e-9)[1], 60e-9, places=18)   # a stop on a REF rise
        with self.assertRaises(spicerun.SpiceError):
            ring.read_times(39e-9)

    def test_hold_known(self):
        held = {"vi": 0.6, "vh": 0.5}
        values = {"vi_first": 0.6002, "vi_last": 0.5995, "vh_first": 0.5, "vh_last": 0.5009}
        self.assertAlmostEqual(ring.servo_hold(values, held), 0.9e-3, places=12)
        # the greatest move, whichever node and reading holds it, either sign
        for key, move in (("vi_first", -1.2e-3), ("vh_last", 1.3e-3), ("vi_last", 1.1e-3)):
            v = dict(values)
            v[key] = held[key[:2]] + move
            with self.subTest(key=key):
                self.assertAlmostEqual(ring.servo_hold(v, held), abs(move), places=12)

    def test_hold_lost_or_missing(self):
        held = {"vi": 0.6, "vh": 0.5}
        values = {"vi_first": 0.6, "vi_last": 0.6, "vh_first": 0.5, "vh_last": 0.5}
        self.assertEqual(ring.servo_hold(values, held), 0.0)
        for key, move in (("vh_last", 2e-3), ("vh_last", -2e-3), ("vi_first", 1.6e-3)):
            v = dict(values)
            v[key] = held[key[:2]] + move
            with self.subTest(key=key, move=move), self.assertRaises(spicerun.SpiceError):
                ring.servo_hold(v, held)
        self.assertEqual(ring.servo_hold(values, held, tol=0.0), 0.0)
        del values["vi_last"]
        with self.assertRaises(spicerun.SpiceError):
            ring.servo_hold(values, held)


class Settle(unittest.TestCase):
    """monitor_settle's runs, with a stand-in for ngspice that returns each deck's measures."""

    NODES = ["vh", "lo", "vi"]     # read as vi, vh, lo: s0, s1, s2

    def runs(self, answers):
        decks = []

        def fake(name, body, *args, **kwargs):
            decks.append((name, body))
            return answers[len(decks) - 1]
        old = spicerun.run
        spicerun.run = fake
        try:
            start = ring.Monitor(0.5, "M", {"vi": 0.0, "vh": 0.0})
            return ring.monitor_settle("s", 1.8, "B", start, 0.8e-6, self.NODES), decks
        finally:
            spicerun.run = old

    def test_settled_at_once(self):
        (sink, mon), decks = self.runs([{"a1": 0.735, "b1": 0.7, "a2": 0.7351, "b2": 0.7,
                                         "s0": 0.62, "s1": 0.61, "s2": 0.1}])
        self.assertEqual(len(decks), 1)
        self.assertAlmostEqual(sink, 35.1e-6, places=12)
        self.assertEqual(mon.held, {"vi": 0.62, "vh": 0.61})
        self.assertEqual(mon.state, {"vi": 0.62, "vh": 0.61, "lo": 0.1})
        self.assertEqual(mon.duty, 0.5)
        self.assertIn(".ic v(xmon.vi)=0.00000 v(xmon.vh)=0.00000", decks[0][1])

    def test_runs_on_from_where_it_got(self):
        (sink, mon), decks = self.runs([{"a1": 0.730, "b1": 0.7, "a2": 0.735, "b2": 0.7, "s0": 0.62, "s1": 0.61, "s2": 0.1},
                                        {"a1": 0.736, "b1": 0.7, "a2": 0.736, "b2": 0.7, "s0": 0.63, "s1": 0.625, "s2": 1.7}])
        self.assertEqual([name for name, _ in decks], ["s", "s_on"])
        self.assertIn(".ic v(xmon.vi)=0.620000\n.ic v(xmon.vh)=0.610000\n.ic v(xmon.lo)=0.100000", decks[1][1])
        self.assertIn(f".tran 20p {ring.T_MON_ON:.5e} ", decks[1][1])
        self.assertAlmostEqual(sink, 36e-6, places=12)
        self.assertEqual(mon.held, {"vi": 0.63, "vh": 0.625})
        self.assertEqual(mon.state["lo"], 1.7)

    def test_still_unsettled_or_lost(self):
        moving = {"a1": 0.730, "b1": 0.7, "a2": 0.735, "b2": 0.7, "s0": 0.62, "s1": 0.61, "s2": 0.1}
        with self.assertRaises(ring.Unsettled):
            self.runs([moving, moving])
        with self.assertRaises(spicerun.SpiceError):
            self.runs([dict(moving, s1=1.9)])
        with self.assertRaises(spicerun.SpiceError):
            self.runs([{k: v for k, v in moving.items() if k != "s2"}])


class WorstOn(unittest.TestCase):
    ON = {"on45": (0.70, 1.10, 40.0), "on50": (0.65, 1.20, 60.0), "on55": (0.60, 1.05, 80.0)}

    def test_known(self):
        # the greatest fmin (45 %), the least fmax (55 %), the least overlap (45 %)
        self.assertEqual(ring.worst_on(self.ON), (0.70, 1.05, 40.0))

    def test_any_order(self):
        names = list(self.ON)
        for order in (names, names[::-1], [names[1], names[2], names[0]]):
            with self.subTest(order=order):
                self.assertEqual(ring.worst_on({n: self.ON[n] for n in order}), (0.70, 1.05, 40.0))
        # each worst at another duty
        other = {"on45": (0.60, 1.20, 80.0), "on50": (0.70, 1.10, 40.0), "on55": (0.65, 1.05, 60.0)}
        self.assertEqual(ring.worst_on(other), (0.70, 1.05, 40.0))
        other = {"on45": (0.60, 1.05, 60.0), "on50": (0.65, 1.10, 80.0), "on55": (0.70, 1.20, 40.0)}
        self.assertEqual(ring.worst_on(other), (0.70, 1.05, 40.0))

    def test_missing_or_garbled(self):
        for drop in self.ON:
            with self.subTest(missing=drop), self.assertRaises(spicerun.SpiceError):
                ring.worst_on({n: v for n, v in self.ON.items() if n != drop})
        for bad in (dict(self.ON, byp=(0.5, 1.3, 90.0)), dict(self.ON, on50=(0.65, math.nan, 60.0)),
                    dict(self.ON, on50=(0.65, 1.2)), dict(self.ON, on55=(0.6, None, 80.0)), {}):
            with self.subTest(bad=bad), self.assertRaises(spicerun.SpiceError):
                ring.worst_on(bad)


class Template(unittest.TestCase):
    def test_fill(self):
        self.assertIn("ISINK ICOMP 0 1e-06", ring.template("ring_sink.spice", ISINK="1e-06"))
        with self.assertRaises(spicerun.SpiceError):
            ring.template("ring_sink.spice")
        with self.assertRaises(spicerun.SpiceError):
            ring.template("ring_sink.spice", ISINK="1e-06", TSTOP="1")

    def test_icomp(self):
        sink = ring.icomp_lines(1.8, 2e-6)
        self.assertIn("ISINK ICOMP 0 2e-06", sink)
        self.assertIn("XMIBM IBM IBM 0 0", sink)
        self.assertNotIn("XMON", sink)
        mon = ring.icomp_lines(1.89, ring.Monitor(0.55, "VDD 0 REF IBM BYP ICOMP", {"vi": 0.7, "vh": 0.69}))
        self.assertIn("XMON VDD 0 REF IBM BYP ICOMP monitor", mon)
        self.assertIn("VREFCK REF 0 pulse(0 1.89 0 5e-11 5e-11 1.09500e-08 2.00000e-08)", mon)
        self.assertIn(".ic v(xmon.vi)=0.70000 v(xmon.vh)=0.69000 v(xmon.slow)=0 v(xmon.fast)=0", mon.split("\n"))
        state = ring.icomp_lines(1.8, ring.Monitor(0.5, "M", {"vh": 0.69}, {"vh": 0.69, "lo": 1.1}))
        self.assertEqual([line for line in state.split("\n") if line.startswith(".ic")],
                         [".ic v(xmon.vh)=0.690000", ".ic v(xmon.lo)=1.100000"])
        self.assertNotIn("slow", state)
        self.assertNotIn("XMIBM", mon)
        self.assertNotIn("ISINK", mon)


class MidCodes(unittest.TestCase):
    def test_span_from_the_low_deck(self):
        # f(V_LO_LOCAL) = 1.2 GHz at code 0 falling 2 % a code, r = 1.05: every code whose V_MID frequency
        # may lie in 0.78-1.03 GHz (powers 0.3 to 1.5 of r) and two more at each end, with SUBSET
        f7 = {c: 1.2 * 0.98 ** c for c in ring.SUBSET}
        lo = {c: f7[c] / 1.05 for c in ring.SUBSET}
        codes = ring.mid_codes(lo, f7)
        self.assertEqual(codes, sorted(codes))
        self.assertTrue(set(ring.SUBSET) <= set(codes))
        period = lambda c, p: float(np.interp(c, ring.SUBSET, [1 / (f7[s] * 1.05 ** p) for s in ring.SUBSET]))
        maybe = [c for c in ring.CODES if 1 / period(c, 0.3) <= 1.03 and 1 / period(c, 1.5) >= 0.78]
        expected = set(range(maybe[0] - 2, maybe[-1] + 3)) | set(ring.SUBSET)
        self.assertEqual(set(codes), expected)
        # a faster ring moves the span to slower codes
        fast = ring.mid_codes({c: 1.1 * v for c, v in lo.items()}, {c: 1.1 * v for c, v in f7.items()})
        self.assertGreater(min(set(fast) - set(ring.SUBSET)), min(set(codes) - set(ring.SUBSET)))

    def test_garbled(self):
        f7 = {c: 1.2 * 0.98 ** c for c in ring.SUBSET}
        lo = {c: f7[c] / 1.05 for c in ring.SUBSET}
        short = dict(lo)
        del short[16]
        bad = dict(lo)
        bad[16] = 0.0
        for a, b in ((short, f7), (lo, short), (bad, f7), ({c: 3.0 for c in ring.SUBSET}, {c: 3.1 for c in ring.SUBSET})):
            with self.assertRaises(spicerun.SpiceError):
                ring.mid_codes(a, b)

    def test_missing_ends(self):
        f = {c: 1.2 * 0.98 ** c for c in ring.CODES}            # in band: codes 8-21
        inside = [c for c in ring.CODES if 0.78 <= f[c] <= 1.03]
        full = {c: f[c] for c in range(inside[0] - 2, inside[-1] + 3)}
        self.assertEqual(ring.missing_ends(full), [])
        for drop in (inside[0] - 2, inside[-1] + 2, inside[0] - 1):
            part = {c: v for c, v in full.items() if c != drop}
            with self.subTest(drop=drop):
                self.assertEqual(ring.missing_ends(part), [drop])
        # an end not yet passed: the codes up to margin past the last measured one inside
        part = {c: v for c, v in full.items() if c <= inside[-1] - 3}
        self.assertEqual(ring.missing_ends(part), [inside[-1] - 2, inside[-1] - 1])
        with self.assertRaises(spicerun.SpiceError):
            ring.missing_ends({0: 1.5, 63: 0.5})

    def test_fill(self):
        mid = {0: 1.0, 2: 0.5, 63: 0.25}
        full, filled = ring.fill_mid(mid)
        self.assertEqual(sorted(full), list(ring.CODES))
        self.assertAlmostEqual(full[1], 1 / 1.5, places=12)     # periods 1 and 2 ns about it
        self.assertEqual(full[2], 0.5)
        self.assertEqual(filled, [1] + list(range(3, 63)))
        for bad in ({0: 1.0, 62: 0.5}, {1: 1.0, 63: 0.5}, {0: 1.0, 63: 0.0}):
            with self.subTest(bad=bad), self.assertRaises(spicerun.SpiceError):
                ring.fill_mid(bad)
        with self.assertRaises(spicerun.SpiceError):
            ring.fill_mid({0: 1.2, 63: 0.6})                    # code 20 or so, in the band, not measured


class Decks(unittest.TestCase):
    def test_ports(self):
        text = ".subckt bias VDD VSS EN FAST IB_CP IB_RING\n+ IB_MON VREF VREFH\nx1 a b c\n.ends"
        self.assertEqual(ring.subckt_ports(text, "bias"),
                         ["VDD", "VSS", "EN", "FAST", "IB_CP", "IB_RING", "IB_MON", "VREF", "VREFH"])
        self.assertEqual(ring.bias_line(ring.subckt_ports(text, "bias")), "VDD 0 VDD 0 IBCP IBR IBM VREF VREFH")
        with self.assertRaises(spicerun.SpiceError):
            ring.subckt_ports(text, "monitor")
        with self.assertRaises(spicerun.SpiceError):
            ring.bias_line(["VDD", "VSS", "TRIM"])
        with self.assertRaises(spicerun.SpiceError):
            ring.monitor_line(["VDD", "VSS", "REF", "IB", "BYP", "IREP", "ICOMP"])
        self.assertEqual(ring.monitor_line(["VDD", "VSS", "REF", "IB", "BYP", "ICOMP"]), "VDD 0 REF IBM BYP ICOMP")

    def test_windows(self):
        wins, stop = ring.windows([0, 1, 2, 3, 4, 8])
        self.assertEqual([c for c, _, _, _ in wins], [0, 1, 2, 3, 4, 8])
        # 3 -> 4 turns two bits off and 4 -> 8 jumps: the long wait; 0 -> 1, 1 -> 2 (one bit off), 2 -> 3: the short
        self.assertEqual([w for _, _, w, _ in wins], [0.0, ring.T_WAIT, ring.T_WAIT, ring.T_WAIT, ring.T_JUMP, ring.T_JUMP])
        self.assertAlmostEqual(wins[0][1], ring.T_START, places=18)
        for (_, t0, _, n), (_, t1, _, _) in zip(wins, wins[1:]):
            self.assertAlmostEqual(t0 + n, t1, places=18)
        for c, _, w, n in wins:
            self.assertGreater(n - w, ring.NPER * ring.period_guess(c))
        self.assertAlmostEqual(stop, wins[-1][1] + wins[-1][3], places=18)

    def test_waits(self):
        self.assertEqual(ring.window_wait(None, 5), 0.0)
        self.assertEqual(ring.window_wait(6, 7), ring.T_WAIT)
        self.assertEqual(ring.window_wait(7, 8), ring.T_JUMP)
        self.assertEqual(ring.window_wait(8, 7), ring.T_JUMP)
        self.assertEqual(ring.window_wait(0, 8), ring.T_JUMP)


class PlotTables(unittest.TestCase):
    def test_known_and_garbled(self):
        text = (CASES / "ring_tables.log").read_text()
        found = plot_tuning.tables(text)
        self.assertEqual(sorted(found), ["byp", "on50"])
        self.assertEqual(plot_tuning.panels(found), ["on50", "byp"])
        four = {n: found["on50"] for n in ("byp", "on55", "on50", "on45")}
        self.assertEqual(plot_tuning.panels(four), ["on45", "on50", "on55", "byp"])
        xs = {"x0.3": found["on50"], "x0.6": found["on50"], "x1": found["byp"]}
        self.assertEqual(plot_tuning.panels(xs), ["x0.3", "x1"])
        self.assertEqual(found["on50"][0], (0, 1.5, 1.6, 1.7))
        self.assertEqual(found["byp"][63][0], 63)
        with self.assertRaises(ValueError):
            plot_tuning.tables("\n".join(line for line in text.split("\n") if not line.startswith("   17")))
        with self.assertRaises(ValueError):
            plot_tuning.tables("nothing here")


class Sizing(unittest.TestCase):
    def test_guess_known(self):
        guess = ring.guess_from({0: 1e-9, 63: 4.15e-9}, margin=1.2)
        self.assertAlmostEqual(guess(0), 1.2e-9, places=18)
        self.assertAlmostEqual(guess(63), 1.2 * 4.15e-9, places=18)
        self.assertAlmostEqual(guess(21), 1.2 * 2.05e-9, places=18)   # linear over the code

    def test_guess_order_of_input(self):
        a = ring.guess_from({0: 1e-9, 32: 2e-9, 63: 3e-9})
        b = ring.guess_from({63: 3e-9, 0: 1e-9, 32: 2e-9})
        for c in (0, 10, 40, 63):
            self.assertEqual(a(c), b(c))

    def test_guess_garbled(self):
        for bad in ({}, {5: 1e-9}, {0: 1e-9, 63: 0.0}, {0: -1e-9, 63: 2e-9}):
            with self.subTest(bad=bad), self.assertRaises(spicerun.SpiceError):
                ring.guess_from(bad)

    def test_windows_from_a_guess(self):
        wins, stop = ring.windows([5, 6], lambda c: 2e-9, start=100e-9, first_wait=15e-9, before=63)
        self.assertEqual(wins[0][2], 15e-9)             # the level change's wait, longer than the jump's
        self.assertEqual(wins[1][2], ring.T_WAIT)
        self.assertAlmostEqual(wins[0][1], 100e-9, places=18)
        self.assertAlmostEqual(wins[0][3], 15e-9 + (ring.NPER + 2) * 2e-9, places=18)
        self.assertAlmostEqual(stop, 100e-9 + wins[0][3] + wins[1][3], places=18)
        wins, _ = ring.windows([8], lambda c: 2e-9, first_wait=1e-9, before=7)
        self.assertEqual(wins[0][2], ring.T_JUMP)       # the jump's wait, longer than the level change's

    def test_check_windows(self):
        # 6 ns after the wait: three periods of up to 2 ns (NPER = 1, from the second rise)
        wins = [(3, 0.0, 3e-9, 9e-9), (4, 9e-9, 3e-9, 9e-9)]
        ring.check_windows({"pm_3": 1.99e-9, "pm_4": 1e-9}, wins, "m")
        for bad in ({"pm_3": 2.01e-9, "pm_4": 1e-9}, {"pm_3": 1e-9, "pm_4": 2.01e-9},
                    {"pm_3": 1e-9}, {"pm_3": 1e-9, "pm_4": -1e-9}, {"p_3": 1e-9, "p_4": 1e-9}):
            with self.subTest(bad=bad), self.assertRaises(spicerun.SpiceError):
                ring.check_windows(bad, wins, "m")


class Local(unittest.TestCase):
    def test_known(self):
        mid = {c: 1.0 + 0.01 * c for c in ring.CODES}
        a = {c: mid[c] * (1 - 0.2 * 0.15) for c in ring.SUBSET}
        b = {c: mid[c] * (1 + 0.2 * 0.15) for c in ring.SUBSET}
        k = ring.local_kvco(mid, a, b)
        self.assertEqual(k.shape, (64,))
        for c in (0, 9, 63):
            self.assertAlmostEqual(k[c], 0.15, places=12)

    def test_interpolated_and_signed(self):
        mid = {c: 1.0 for c in ring.CODES}
        a = {0: 0.98, 63: 0.9}
        b = {0: 1.02, 63: 1.1}
        k = ring.local_kvco(mid, a, b)
        self.assertAlmostEqual(k[0], 0.1, places=12)
        self.assertAlmostEqual(k[63], 0.5, places=12)
        self.assertAlmostEqual(k[21], 0.1 + 0.4 / 3, places=12)
        self.assertAlmostEqual(ring.local_kvco(mid, b, a)[0], -0.1, places=12)   # the ends swapped

    def test_garbled(self):
        mid = {c: 1.0 for c in ring.CODES}
        good = {0: 1.0, 63: 1.0}
        for a, b in (({0: 1.0}, {0: 1.0}), ({0: 1.0, 63: 1.0}, {0: 1.0, 62: 1.0}), ({0: 1.0, 63: 0.0}, good),
                     ({0: 1.0, 64: 1.0}, {0: 1.0, 64: 1.0})):
            with self.subTest(a=a, b=b), self.assertRaises(spicerun.SpiceError):
                ring.local_kvco(mid, a, b)


class Steps(unittest.TestCase):
    def test_known(self):
        f = geometric(ratio=0.98)
        # every step is 1/0.98 - 1 of the slower band
        self.assertAlmostEqual(ring.in_band_steps(f), 100 * (1 / 0.98 - 1), places=9)

    def test_worst_either_place(self):
        base = geometric(ratio=0.98)
        codes = [c for c in range(63) if 0.78 <= base[c, 1] <= 1.03 and 0.78 <= base[c + 1, 1] <= 1.03]
        for c in (codes[0], codes[-3]):
            f = base.copy()
            f[c + 1, 1] = f[c, 1] / 1.03
            with self.subTest(pair=c):
                self.assertAlmostEqual(ring.in_band_steps(f), 3.0, places=9)

    def test_outside_or_none(self):
        f = geometric(ratio=0.98)
        f[0, 1] = 5.0                 # a pair above 1.03 GHz is not judged
        self.assertAlmostEqual(ring.in_band_steps(f), 100 * (1 / 0.98 - 1), places=9)
        with self.assertRaises(spicerun.SpiceError):
            ring.in_band_steps(geometric(f0=3.0))


class BandDeck(unittest.TestCase):
    def test_segments(self):
        text, wins = ring.band_deck(1.8, [("lo", 0.5, [0, 8], None), ("l7", 0.7, [0, 8], None)], 1e-6, "B")
        self.assertEqual(sorted(wins), ["l7", "lo"])
        start = wins["l7"][0][1]
        self.assertEqual(wins["l7"][0][2], ring.T_VSTEP)
        vc = next(line for line in text.split("\n") if line.startswith("VCTRL"))
        volts = [float(v) for v in vc[vc.index("(") + 1:-1].split()]
        # held at 0.5 V to the level change, then 0.7 V from V_EDGE later
        self.assertEqual(volts[1::2], [0.5, 0.5, 0.7])
        self.assertAlmostEqual(volts[2], start, places=12)
        self.assertAlmostEqual(volts[4], start + ring.V_EDGE, places=12)
        for tag, code in (("lo", 0), ("lo", 8), ("l7", 0), ("l7", 8)):
            self.assertIn(f".meas tran p{tag}_{code} trig", text)
        # each measure starts at the second rise after its wait and spans NPER periods
        for line in (s for s in text.split("\n") if s.startswith(".meas tran p") and " trig " in s):
            self.assertRegex(line, rf"trig v\(ck\) val=0.9 rise=2 td=\S+ targ v\(ck\) val=0.9 rise={ring.NPER + 2} td=")
        self.assertIn("ISINK ICOMP 0 1e-06", text)
        self.assertNotIn("XMON", text)

    def test_monitor_on(self):
        mon = ring.Monitor(0.5, "VDD 0 REF IBM BYP ICOMP", {"vi": 0.6, "vh": 0.59})
        text, wins = ring.band_deck(1.8, [("lo", 0.5, [0, 8, 16], None)], mon, "B")
        stop = wins["lo"][-1][1] + wins["lo"][-1][3]
        first, last = ring.read_times(stop)
        for node in ("vi", "vh"):
            self.assertIn(f".meas tran {node}_first find v(xmon.{node}) at={first:.5e}", text)
            self.assertIn(f".meas tran {node}_last find v(xmon.{node}) at={last:.5e}", text)
        self.assertIn(".ic v(xmon.vi)=0.60000 v(xmon.vh)=0.59000", text)
        self.assertEqual(first, 20e-9)
        # the monitor's devices before the ring's, as in the ring-and-monitor decks
        self.assertLess(text.index("XMON "), text.index("XRING "))
        self.assertNotIn("ISINK", text)
        self.assertNotIn("XMIBM", text)
        self.assertNotIn("{", text)


if __name__ == "__main__":
    unittest.main()
