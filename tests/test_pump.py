import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pump  # noqa: E402
import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"


def pump_wave(up, dn, leak=0.0, kick=0.0, dt=5e-12):
    """Current into VCTRL for the six events of pump_cp.spice: UP pushes +up, DN draws dn, each switch
    edge adds a 20 ps spike of `kick` A (switching charge, equal for 1 and 3 ns pulses)."""
    tstop = pump.CP_T0 + len(pump.CP_EVENTS) * pump.CP_DT
    n = np.arange(int(round(tstop / dt)))
    t = n * dt
    i = np.full(len(t), leak)
    for k, (kind, width) in enumerate(pump.CP_EVENTS):
        n0 = int(round((pump.CP_T0 + k * pump.CP_DT) / dt))
        on = (n >= n0) & (n < n0 + int(round(width / dt)))
        if kind in ("both", "up"):
            i[on] += up
        if kind in ("both", "dn"):
            i[on] -= dn
        i[(n >= n0) & (n < n0 + 4)] += kick
    return t, i


class Width(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 10e-9, 10001)
        self.y = np.where((self.t > 2e-9) & (self.t < 2.3e-9), 1.8, 0.0)

    def test_high_pulse(self):
        self.assertAlmostEqual(pump.width(self.t, self.y, 0.9, 0, 5e-9) * 1e12, 300, delta=2)

    def test_low_pulse_of_the_complement(self):
        self.assertAlmostEqual(pump.width(self.t, 1.8 - self.y, 0.9, 0, 5e-9, high=False) * 1e12, 300, delta=2)

    def test_missing_pulse_raises(self):
        with self.assertRaises(pump.BenchError):
            pump.width(self.t, self.y, 0.9, 3e-9, 9e-9)

    def test_pulse_without_end_raises(self):
        with self.assertRaises(pump.BenchError):
            pump.width(self.t, self.y, 0.9, 0, 2.2e-9)


class PumpCurrents(unittest.TestCase):
    def test_known_currents(self):
        t, i = pump_wave(76e-6, 74e-6, leak=2e-9, kick=50e-6)
        up, dn, net = pump.pump_currents(t, i)
        self.assertAlmostEqual(up * 1e6, 76, delta=0.05)
        self.assertAlmostEqual(dn * 1e6, 74, delta=0.05)
        self.assertAlmostEqual(net * 1e6, 2, delta=0.05)

    def test_swapped(self):
        t, i = pump_wave(74e-6, 76e-6)
        up, dn, net = pump.pump_currents(t, i)
        self.assertAlmostEqual(up * 1e6, 74, delta=0.05)
        self.assertAlmostEqual(net * 1e6, -2, delta=0.05)

    def test_inverted_current_raises(self):
        t, i = pump_wave(75e-6, 75e-6)
        with self.assertRaises(pump.BenchError):
            pump.pump_currents(t, -i)


class Mismatch(unittest.TestCase):
    def test_sign_and_size(self):
        self.assertAlmostEqual(float(pump.mismatch_pct(101, 99)), 2.0, places=6)
        self.assertAlmostEqual(float(pump.mismatch_pct(99, 101)), -2.0, places=6)

    def test_non_positive_raises(self):
        with self.assertRaises(pump.BenchError):
            pump.mismatch_pct([1, 0], [1, 1])


class SplitSweeps(unittest.TestCase):
    def test_case_file(self):
        data = np.loadtxt(CASES / "pump_cpdc_two_codes.txt")
        sweeps = pump.split_sweeps(data, 2, 5)
        self.assertEqual(sweeps.shape, (2, 5, 4))
        self.assertAlmostEqual(sweeps[1, 2, 3], 75e-6)
        self.assertAlmostEqual(sweeps[0, 4, 0], 1.3)

    def test_wrong_count_raises(self):
        data = np.loadtxt(CASES / "pump_cpdc_two_codes.txt")
        with self.assertRaises(pump.BenchError):
            pump.split_sweeps(data, 3, 5)

    def test_garbled_axis_raises(self):
        data = np.loadtxt(CASES / "pump_cpdc_two_codes.txt")
        data[7, 0] = 0.77
        with self.assertRaises(pump.BenchError):
            pump.split_sweeps(data, 2, 5)

    def test_truncated_file_raises(self):
        with self.assertRaises((pump.BenchError, ValueError)):
            pump.load(CASES / "pump_truncated.txt", 2)


class CodeError(unittest.TestCase):
    def test_formula(self):
        self.assertAlmostEqual(pump.code_error_pct(23, 75e-6), 0.0, places=9)
        self.assertAlmostEqual(pump.code_error_pct(5, 18.75e-6 * 1.02), 2.0, places=6)
        self.assertAlmostEqual(pump.code_error_pct(47, 150e-6 * 0.99), -1.0, places=6)

    def test_off_by_one_is_caught(self):
        self.assertGreater(abs(pump.code_error_pct(23, 3.125e-6 * 23)), 4)

    def test_bad_current_raises(self):
        with self.assertRaises(pump.BenchError):
            pump.code_error_pct(23, 0.0)

    def test_code_sources(self):
        text = pump.code_sources(23, 1.8)
        levels = [line.split()[3] for line in text.split("\n") if line.startswith("vb")]
        self.assertEqual(levels, ["1.8", "1.8", "1.8", "0", "1.8", "0"])
        with self.assertRaises(pump.BenchError):
            pump.code_sources(64, 1.8)


class Flip(unittest.TestCase):
    def test_flip_point(self):
        xs = [-10, -5, 0, 5, 10]
        self.assertEqual(pump.flip(xs, [0, 0, 1, 1, 1], "x"), -2.5)
        self.assertEqual(pump.flip(xs[::-1], [1, 1, 1, 0, 0], "x"), -2.5)

    def test_no_flip_or_two_raise(self):
        with self.assertRaises(pump.BenchError):
            pump.flip([1, 2, 3], [1, 1, 1], "x")
        with self.assertRaises(pump.BenchError):
            pump.flip([1, 2, 3, 4], [0, 1, 0, 1], "x")


class LockWindow(unittest.TestCase):
    MAGS = [10e-12, 30e-12, 60e-12, 90e-12, 120e-12]

    def test_window_midway(self):
        self.assertAlmostEqual(pump.lock_window(self.MAGS, [1, 1, 1, 0, 0], "x"), 75e-12)
        # unsorted input, the same answer
        self.assertAlmostEqual(pump.lock_window(self.MAGS[::-1], [0, 0, 1, 1, 1], "x"), 75e-12)
        self.assertAlmostEqual(pump.lock_window(self.MAGS, [1, 0, 0, 0, 0], "x"), 20e-12)

    def test_closed_window_is_zero(self):
        self.assertEqual(pump.lock_window(self.MAGS, [0, 0, 0, 0, 0], "x"), 0.0)

    def test_beyond_the_sweep_or_high_again_raise(self):
        with self.assertRaises(pump.BenchError):
            pump.lock_window(self.MAGS, [1, 1, 1, 1, 1], "x")
        with self.assertRaises(pump.BenchError):
            pump.lock_window(self.MAGS, [1, 0, 1, 0, 0], "x")
        with self.assertRaises(pump.BenchError):
            pump.lock_window(self.MAGS[:1], [1], "x")
        with self.assertRaises(pump.BenchError):
            pump.lock_window(self.MAGS, [1, 1, 0], "x")


class Settle(unittest.TestCase):
    def test_exponential(self):
        t = np.linspace(0, 10e-6, 10001)
        tau = 0.5e-6
        y = 0.9 * (1 - np.exp(-t / tau))
        got = pump.settle_time(t, y, 0.9, 1e-3, 0.0)
        self.assertAlmostEqual(got / tau, np.log(900), delta=0.02)

    def test_unsettled_raises(self):
        t = np.linspace(0, 1e-6, 101)
        with self.assertRaises(pump.BenchError):
            pump.settle_time(t, 0.5 * t / t[-1], 0.9, 1e-3, 0.0)


class OpStart(unittest.TestCase):
    def read(self, name):
        return (CASES / f"pump_op_{name}.log").read_text()

    def test_each_start(self):
        self.assertEqual(pump.op_start(self.read("newton")), "newton")
        self.assertEqual(pump.op_start(self.read("gmin")), "gmin")
        self.assertEqual(pump.op_start(self.read("source")), "source")

    def test_transient_fallback_raises(self):
        with self.assertRaises(pump.BenchError):
            pump.op_start(self.read("fallback"))

    def test_stepping_without_completion_raises(self):
        with self.assertRaises(pump.BenchError):
            pump.op_start(self.read("unfinished"))

    def test_no_analysis_or_two_raise(self):
        with self.assertRaises(pump.BenchError):
            pump.op_start(self.read("empty"))
        with self.assertRaises(pump.BenchError):
            pump.op_start(self.read("two"))
        with self.assertRaises(pump.BenchError):
            pump.op_start("")



def zero_wave(phases, charges, vdd=1.8, dt=2e-12, drop_fb=None, extra_fb=None):
    """REF and FB at 50 ps ramps, FB's rise `phase` after REF's in each cycle, and a 200 ps current
    pulse in each cycle that carries `charge`."""
    n = len(phases)
    t = np.arange(int(round((pump.PFD_T0 + n * pump.T_REF) / dt))) * dt
    ref, fb, i = np.zeros(len(t)), np.zeros(len(t)), np.zeros(len(t))

    def rise(at):
        return np.clip((t - at) / 50e-12 + 0.5, 0, 1) * vdd

    for k, (ph, q) in enumerate(zip(phases, charges)):
        t0 = pump.PFD_T0 + k * pump.T_REF
        end = t0 + pump.T_REF / 2
        ref = np.maximum(ref, np.minimum(rise(t0), vdd - rise(end)))
        if k != drop_fb:
            fb = np.maximum(fb, np.minimum(rise(t0 + ph), vdd - rise(end + ph)))
        if k == extra_fb:
            fb = np.maximum(fb, np.minimum(rise(t0 - 2e-9), vdd - rise(t0 - 1.5e-9)))
        i[(t >= t0 + 1e-9) & (t < t0 + 1.2e-9)] = q / 200e-12
    return t, i, ref, fb


class ZeroCycles(unittest.TestCase):
    phases = [-20e-12, 7e-12, 31e-12]
    charges = [-0.4e-15, 0.1e-15, 0.6e-15]

    def test_known_phases_and_charges(self):
        t, i, ref, fb = zero_wave(self.phases, self.charges)
        cyc = pump.zero_cycles(t, i, ref, fb, 1.8, 3)
        for (ph, q), want_ph, want_q in zip(cyc, self.phases, self.charges):
            self.assertAlmostEqual(ph * 1e12, want_ph * 1e12, delta=0.1)
            self.assertAlmostEqual(q * 1e15, want_q * 1e15, delta=0.01)

    def test_missing_fb_edge_raises(self):
        t, i, ref, fb = zero_wave(self.phases, self.charges, drop_fb=1)
        with self.assertRaises(pump.BenchError):
            pump.zero_cycles(t, i, ref, fb, 1.8, 3)

    def test_two_fb_edges_raise(self):
        t, i, ref, fb = zero_wave(self.phases, self.charges, extra_fb=2)
        with self.assertRaises(pump.BenchError):
            pump.zero_cycles(t, i, ref, fb, 1.8, 3)

    def test_case_file_too_short_raises(self):
        with self.assertRaises(pump.BenchError):
            pump.load(CASES / "pump_zero_truncated.txt", 4)


class ChargeZero(unittest.TestCase):
    phases = np.array([-44, -14, 16, 46]) * 1e-12

    def test_bench_phases(self):
        ph = np.array(pump.ZERO_PHASES)
        self.assertAlmostEqual(pump.charge_zero(ph, 30e-6 * (ph + 5e-12)) * 1e12, -5, delta=0.01)

    def test_late_and_early_zero(self):
        for z in (7e-12, -7e-12):
            q = 20e-6 * (self.phases - z)
            self.assertAlmostEqual(pump.charge_zero(self.phases, q) * 1e12, z * 1e12, delta=0.01)

    def test_independent_of_gain_and_order(self):
        q = 80e-6 * (self.phases - 3e-12)
        order = np.arange(len(q))[::-1]
        self.assertAlmostEqual(pump.charge_zero(self.phases[order], q[order]) * 1e12, 3, delta=0.01)

    def test_local_to_the_crossing(self):
        # a bend far from the crossing does not move it
        q = 20e-6 * (self.phases - 2e-12) + np.where(self.phases > 30e-12, 0.5e-15, 0)
        self.assertAlmostEqual(pump.charge_zero(self.phases, q) * 1e12, 2, delta=0.01)

    def test_falling_charge_raises(self):
        with self.assertRaises(pump.BenchError):
            pump.charge_zero(self.phases, -20e-6 * self.phases)

    def test_no_crossing_or_two_raise(self):
        with self.assertRaises(pump.BenchError):
            pump.charge_zero(self.phases, 20e-6 * (self.phases + 60e-12))
        with self.assertRaises(pump.BenchError):
            pump.charge_zero(self.phases, 1e-3 * (self.phases ** 2 - (30e-12) ** 2))

    def test_garbled_raises(self):
        q = 20e-6 * self.phases
        q[2] = np.nan
        for ph, qq in ((self.phases, q), (self.phases[:2], q[:2]), ([1e-12, 1e-12, 2e-12], [-1e-15, 1e-15, 2e-15])):
            with self.assertRaises(pump.BenchError):
                pump.charge_zero(ph, qq)


class CodeRails(unittest.TestCase):
    def test_bits_in_order(self):
        self.assertEqual(pump.code_rails(5), "vdd 0 vdd 0 0 0")
        self.assertEqual(pump.code_rails(40), "0 0 0 vdd 0 vdd")

    def test_out_of_range_raises(self):
        for code in (-1, 64):
            with self.assertRaises(pump.BenchError):
                pump.code_rails(code)


class ZeroTable(unittest.TestCase):
    """Six zero decks' waveforms with known zeros, written as wrdata files."""

    ZEROS = {(5, 0.75): 3e-12, (5, 0.95): -9e-12, (23, 0.75): 1e-12, (23, 0.95): 6e-12,
             (10, 0.85): -2e-12, (16, 0.85): 0.5e-12}

    def write(self, folder, zeros, short=None):
        """Each wave as straight lines between its corners, sampled at every corner of all of them, so
        crossings and charges are exact."""
        phases = [pump.ZERO_PHASES[0]] * pump.ZERO_RUNIN + pump.ZERO_PHASES
        stop = pump.zero_stop()
        for (code, vc), z in zeros.items():
            gain = 25e-6 * (code + 1) / 24                  # charge per phase, C/s
            ref, fb, i = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
            for k, ph in enumerate(phases):
                t0 = pump.PFD_T0 + k * pump.T_REF
                for wave, at in ((ref, t0), (fb, t0 + ph)):
                    half = at + pump.T_REF / 2
                    wave += [(at - 25e-12, 0.0), (at + 25e-12, 1.8), (half - 25e-12, 1.8), (half + 25e-12, 0.0)]
                h = gain * (ph - z) / 200e-12
                i += [(t0 + 1e-9, 0.0), (t0 + 1.001e-9, h), (t0 + 1.2e-9, h), (t0 + 1.201e-9, 0.0)]
            t = np.unique(np.concatenate([[x for x, _ in w] for w in (ref, fb, i)] + [[stop]]))
            cols = [np.interp(t, *zip(*w)) for w in (i, ref, fb)] + [np.full_like(t, vc + 0.01)]
            if (code, vc) == short:
                keep = t < stop - 5e-9
                t, cols = t[keep], [c[keep] for c in cols]
            rows = np.column_stack([x for c in cols for x in (t, c)])
            np.savetxt(Path(folder) / f"{pump.zero_name(code, vc)}.txt", rows)

    def test_known_zeros(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, self.ZEROS)
            rows = pump.zero_table(Path(folder), 1.8)
        self.assertEqual(set(rows), set(pump.ZERO_POINTS))
        for point, (z, q0, dv) in rows.items():
            self.assertAlmostEqual(z * 1e12, self.ZEROS[point] * 1e12, delta=0.01)
            self.assertAlmostEqual(dv, 0.01, places=9)
        self.assertAlmostEqual(np.sign(rows[(5, 0.95)][1]), 1.0)     # an early zero leaves charge at zero phase
        worst = waves.worst([z for z, _, _ in rows.values()])
        self.assertAlmostEqual(worst * 1e12, -9, delta=0.01)

    def test_worst_either_order(self):
        flipped = {point: -z for point, z in self.ZEROS.items()}
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, flipped)
            rows = pump.zero_table(Path(folder), 1.8)
        self.assertAlmostEqual(waves.worst([z for z, _, _ in rows.values()]) * 1e12, 9, delta=0.01)

    def test_short_or_missing_run_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, self.ZEROS, short=(23, 0.95))
            with self.assertRaisesRegex(pump.BenchError, "short of its stop"):
                pump.zero_table(Path(folder), 1.8)
            (Path(folder) / f"{pump.zero_name(23, 0.95)}.txt").unlink()
            with self.assertRaises(pump.BenchError):
                pump.zero_table(Path(folder), 1.8)


class ResetMinimum(unittest.TestCase):
    def cycle(self, phase, up, dn, upb, dnb):
        return dict(phase=phase, w_up=up, w_dn=dn, on_up=upb, w_dnb=dnb)

    def test_cycle_nearest_the_zero(self):
        cycles = [self.cycle(-30e-12, 150e-12, 180e-12, 175e-12, 182e-12),
                  self.cycle(3e-12, 205e-12, 210e-12, 207e-12, 201e-12),
                  self.cycle(33e-12, 240e-12, 120e-12, 236e-12, 125e-12)]
        self.assertAlmostEqual(pump.reset_minimum(cycles, 5e-12), 201e-12)
        self.assertAlmostEqual(pump.reset_minimum(cycles[::-1], 5e-12), 201e-12)
        self.assertAlmostEqual(pump.reset_minimum(cycles, 30e-12), 120e-12)

    def test_each_port_counts(self):
        for k in ("w_up", "w_dn", "on_up", "w_dnb"):
            c = self.cycle(0.0, 200e-12, 200e-12, 200e-12, 200e-12)
            c[k] = 100e-12
            with self.subTest(port=k):
                self.assertAlmostEqual(pump.reset_minimum([c], 0.0), 100e-12)

    def test_garbled(self):
        with self.assertRaises(pump.BenchError):
            pump.reset_minimum([], 0.0)
        with self.assertRaises(ValueError):
            pump.reset_minimum([self.cycle(0.0, float("nan"), 1e-12, 1e-12, 1e-12)], 0.0)


if __name__ == "__main__":
    unittest.main()
