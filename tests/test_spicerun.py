import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / f"spicerun_{name}.log").read_text()


class Number(unittest.TestCase):
    def test_plain(self):
        self.assertEqual(spicerun.number("1.5e-3"), 1.5e-3)
        self.assertEqual(spicerun.number("-2"), -2.0)
        self.assertEqual(spicerun.number(".25"), 0.25)
        self.assertEqual(spicerun.number("+3.0E+02"), 300.0)

    def test_garbled(self):
        for text in ["1.5.3", "1e", "1,5", "12abc", "nan", "-nan", "inf", "", "-", "0.0e+00,1.0e+00", None]:
            with self.subTest(text=text), self.assertRaises(spicerun.SpiceError):
                spicerun.number(text)


class ParseValues(unittest.TestCase):
    def test_clean_log(self):
        values = spicerun.check_log(case("clean"), "clean")
        self.assertAlmostEqual(values["tr"], 1.38508e-10, delta=1e-16)
        self.assertAlmostEqual(values["tr_ps"], 138.508, places=6)
        self.assertEqual(values["width"], 3.0)
        self.assertNotIn("v", values)             # v(b) is not a figure name

    def test_consecutive_lines_all_read(self):
        values = spicerun.parse_values("a = 1\nb = 2\nc = 3e1 targ= 4\n")
        self.assertEqual(values, {"a": 1.0, "b": 2.0, "c": 30.0})

    def test_last_value_kept_and_lower_case(self):
        self.assertEqual(spicerun.parse_values("PK = 1\npk = 2\n"), {"pk": 2.0})

    def test_text_is_skipped(self):
        text = "mode = fast\nDoing analysis at TEMP = 27.0 and TNOM = 27.0\nset = {vdd}\nx = 5\n"
        self.assertEqual(spicerun.parse_values(text), {"x": 5.0})

    def test_garbled_raises(self):
        for line in ["x = 1.2.3", "x = nan", "x = -inf", "x = 4e", "x = 1,5", "x ="]:
            with self.subTest(line=line), self.assertRaises(spicerun.SpiceError):
                spicerun.parse_values(f"y = 1\n{line}\n")

    def test_complex_print_raises(self):
        with self.assertRaisesRegex(spicerun.SpiceError, "value x"):
            spicerun.check_log(case("garbled"), "garbled")

    def test_garbled_allowed_by_may_fail(self):
        values = spicerun.check_log(case("garbled"), "garbled", may_fail=["X"])
        self.assertEqual(values, {"y": 2.0})


class CheckLog(unittest.TestCase):
    def test_ngspice_error(self):
        with self.assertRaisesRegex(spicerun.SpiceError, "unknown subckt"):
            spicerun.check_log(case("error"), "error")

    def test_exit_status(self):
        with self.assertRaisesRegex(spicerun.SpiceError, "exit 1"):
            spicerun.check_log(case("clean"), "clean", returncode=1)

    def test_failed_measure(self):
        with self.assertRaisesRegex(spicerun.SpiceError, "measure tr failed"):
            spicerun.check_log(case("failed_measure"), "m")

    def test_every_failed_measure_counts(self):
        with self.assertRaisesRegex(spicerun.SpiceError, "measure tb failed"):
            spicerun.check_log(case("failed_measure"), "m", may_fail=["tr"])

    def test_failed_measures_allowed(self):
        self.assertEqual(spicerun.check_log(case("failed_measure"), "m", may_fail=["tr", "tb"]), {})

    def test_failed_measure_that_is_used(self):
        # an allowed failure whose vector a later line uses still voids the run
        with self.assertRaises(spicerun.SpiceError):
            spicerun.check_log(case("missing_vector"), "m", may_fail=["tr"])

    def test_missing_vector(self):
        text = case("clean").replace("width = ", "Warning from checkvalid: vector w is not available "
                                     "or has zero length.\nwidth = ")
        with self.assertRaisesRegex(spicerun.SpiceError, "vector w is missing"):
            spicerun.check_log(text, "m")
        self.assertEqual(spicerun.check_log(text, "m", may_fail=["w"])["width"], 3.0)

    def test_no_analysis(self):
        with self.assertRaisesRegex(spicerun.SpiceError, "no analysis"):
            spicerun.check_log(case("no_analysis"), "n")

    def test_empty_log(self):
        with self.assertRaises(spicerun.SpiceError):
            spicerun.check_log("", "empty")

    def test_benign_icarus_line_only(self):
        self.assertEqual(spicerun.check_log(case("benign"), "b")["width"], 3.0)
        other = case("benign").replace("time reversal", "time travel")
        with self.assertRaises(spicerun.SpiceError):
            spicerun.check_log(other, "b")

    def test_cosim_input_mismatch(self):
        text = case("clean") + "Warning: mismatched XSPICE/co-simulator input counts: 1/0\n"
        with self.assertRaises(spicerun.SpiceError):
            spicerun.check_log(text, "c")


class QuietFailures(unittest.TestCase):
    def test_interrupted(self):
        with self.assertRaisesRegex(spicerun.SpiceError, "interrupted"):
            spicerun.check_log(case("interrupted"), "i")

    def test_ignored_instance(self):
        # ngspice drops the line, runs on and exits 0 (ngspice 45, this machine)
        with self.assertRaisesRegex(spicerun.SpiceError, "ignored"):
            spicerun.check_log(case("ignored"), "c")
        text = case("clean").replace("Circuit:", "Warning: Cannot read instance name in x1, ignored\nCircuit:")
        with self.assertRaisesRegex(spicerun.SpiceError, "ignored"):
            spicerun.check_log(text, "c")

    def test_clean_still_reads(self):
        text = "\n".join(line for line in case("ignored").split("\n") if "ignored" not in line)
        self.assertEqual(spicerun.check_log(text, "c")["vb"], 1.0)


class Reached(unittest.TestCase):
    def setUp(self):
        import numpy as np
        self.data = np.loadtxt(CASES / "spicerun_short_tran.txt")

    def test_short_run(self):
        with self.assertRaisesRegex(spicerun.SpiceError, "short of its stop"):
            spicerun.reached(self.data[:, 0], 5e-9)
        with self.assertRaisesRegex(spicerun.SpiceError, "short of its stop"):
            spicerun.wrdata_columns(self.data, 1, stop=5e-9)

    def test_full_run(self):
        self.assertEqual(spicerun.reached(self.data[:, 0], 2.417e-9), 2.417e-9)
        self.assertEqual(spicerun.reached(self.data[:, 0], 2.417e-9 * (1 + 1e-10)), 2.417e-9)   # wrdata's digits
        sweep, (v,) = spicerun.wrdata_columns(self.data, 1, stop=2.4e-9)
        self.assertEqual(v[-1], 1.8)

    def test_garbled(self):
        for t, stop in (([], 1.0), ([0.0], 1.0), ([0.0, float("nan")], 1.0), ([0.0, 1.0], None),
                        ([0.0, 1.0], float("nan")), ([0.0, 1.0], 0.0), ("ab", 1.0)):
            with self.subTest(t=t, stop=stop), self.assertRaises(spicerun.SpiceError):
                spicerun.reached(t, stop)


class Fill(unittest.TestCase):
    def test_fills(self):
        self.assertEqual(spicerun.fill("V1 a 0 @V@\n.tran @STEP@ @STOP@ @STEP@", V=1.8, STEP="1p", STOP=2e-9),
                         "V1 a 0 1.8\n.tran 1p 2e-09 1p")

    def test_inserted_text_not_searched(self):
        self.assertEqual(spicerun.fill("* @A@", A="@B@"), "* @B@")

    def test_ngspice_syntax_left_alone(self):
        text = "let g = @m.xdut.m1[gm]\nV1 a 0 {vdd}\nE1 b 0 a 0 {{gain}}"
        self.assertEqual(spicerun.fill(text), text)

    def test_unfilled(self):
        with self.assertRaisesRegex(spicerun.SpiceError, "STOP left unfilled"):
            spicerun.fill(".tran @STEP@ @STOP@", STEP="1p")

    def test_unused(self):
        with self.assertRaisesRegex(spicerun.SpiceError, "STOPP given for no placeholder"):
            spicerun.fill(".tran @STEP@ @STOP@", STEP="1p", STOP="1n", STOPP="2n")
        with self.assertRaisesRegex(spicerun.SpiceError, "step given"):
            spicerun.fill(".tran @STEP@", STEP="1p", step="1p")

    def test_garbled(self):
        with self.assertRaises(spicerun.SpiceError):
            spicerun.fill(None, A=1)

    def test_deck_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.spice"
            path.write_text("R1 a 0 @R@\n")
            self.assertEqual(spicerun.template(path, R="1k"), "R1 a 0 1k\n")
            with self.assertRaisesRegex(spicerun.SpiceError, "t.spice"):
                spicerun.template(path)
            with self.assertRaisesRegex(spicerun.SpiceError, "missing.spice"):
                spicerun.template(Path(folder) / "missing.spice", R="1k")


class CornerOption(unittest.TestCase):
    def setUp(self):
        self.saved = dict(os.environ)

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.saved)

    def test_choices(self):
        parser = spicerun.corner_option("bench")
        self.assertEqual(parser.parse_args(["--corner", "ss_hot"]).corner, "ss_hot")
        self.assertIsNone(parser.parse_args([]).corner)
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            parser.parse_args(["--corner", "ss"])

    def test_signoff_header_kept_without_option(self):
        os.environ.update(SIGNOFF_HEADER="/signoff/header.spice", SIGNOFF_CORNER="ff_cold")
        self.assertEqual(spicerun.use_corner(None), "ff_cold")
        self.assertEqual(os.environ["SIGNOFF_HEADER"], "/signoff/header.spice")

    def test_option_writes_the_corner(self):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
        if not kit.exists():
            self.skipTest("no SKY130 kit under PDK_ROOT")
        os.environ.update(SIGNOFF_HEADER="/signoff/header.spice", SIGNOFF_CORNER="tt")
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(spicerun.use_corner("ss_hot", lambda name: Path(folder) / name), "ss_hot")
            self.assertEqual(os.environ["SIGNOFF_HEADER"], str(Path(folder) / "ss_hot" / "header.spice"))
            self.assertEqual(spicerun.vdd(), 1.71)


class RunMany(unittest.TestCase):
    def test_own_runner_and_order(self):
        saved, calls = spicerun.run, []
        spicerun.run = lambda name, body, may_fail: calls.append(("run", name)) or {name: 1.0}
        try:
            own = lambda name, body, may_fail: calls.append(("own", name)) or {name: 2.0}  # noqa: E731
            out = spicerun.run_many([("a", "x", ()), ("b", "y", (), own)], 2)
        finally:
            spicerun.run = saved
        self.assertEqual(out, [{"a": 1.0}, {"b": 2.0}])
        self.assertEqual(sorted(calls), [("own", "b"), ("run", "a")])

    def test_failure_raises(self):
        def bad(name, body, may_fail):
            raise spicerun.SpiceError("deck failed")
        with self.assertRaises(spicerun.SpiceError):
            spicerun.run_many([("a", "x", (), bad)], 1)


class Solution(unittest.TestCase):
    TABLE = ("Initial Transient Solution\n--------------------------\n\nNode      Voltage\n----      -------\n"
             "vctrl     0.798\nxpll.ncp  4.86675e-42\n")

    def test_ended_table(self):
        nodes = spicerun.solution_in(self.TABLE + "vsup#branch  -0.00278\n")
        self.assertEqual(nodes, {"vctrl": 0.798, "xpll.ncp": 4.86675e-42})

    def test_table_still_printing(self):
        self.assertEqual(spicerun.solution_in(self.TABLE), {})

    def test_no_table(self):
        self.assertEqual(spicerun.solution_in("Circuit: * deck\n"), {})


class Wrdata(unittest.TestCase):
    def test_pairs(self):
        data = [[0.1, 1.0, 0.1, 2.0], [0.2, 3.0, 0.2, 4.0]]
        sweep, columns = spicerun.wrdata_columns(data, 2)
        self.assertEqual(list(sweep), [0.1, 0.2])
        self.assertEqual(columns.tolist(), [[1.0, 3.0], [2.0, 4.0]])

    def test_garbled(self):
        good = [[0.1, 1.0, 0.1, 2.0], [0.2, 3.0, 0.2, 4.0]]
        bad_sweep = [[0.1, 1.0, 0.1, 2.0], [0.2, 3.0, 0.3, 4.0]]
        bad_value = [[0.1, 1.0, 0.1, float("nan")], [0.2, 3.0, 0.2, 4.0]]
        for data, count in [(good, 3), (good[:1], 2), (bad_sweep, 2), (bad_value, 2), ([0, 0, 0, 0], 2)]:
            with self.subTest(data=data), self.assertRaises(spicerun.SpiceError):
                spicerun.wrdata_columns(data, count)


class Figures(unittest.TestCase):
    def printed(self, *args):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            spicerun.figure(*args)
        return out.getvalue()

    def test_format(self):
        self.assertEqual(self.printed("rise_ps", 52.10742), "rise_ps = 52.1074\n")

    def test_missing_raises(self):
        for value in [None, float("nan"), float("inf"), "x"]:
            with self.subTest(value=value), self.assertRaises(spicerun.SpiceError):
                self.printed("f", value)

    def test_check(self):
        spicerun.check(True, "fine")
        with self.assertRaisesRegex(spicerun.SpiceError, "holds"):
            spicerun.check(False, "OUT holds high")


class Run(unittest.TestCase):
    """run() end to end, with a stand-in for ngspice that prints a canned log and exits."""

    def setUp(self):
        self.saved = dict(os.environ)
        self.folder = tempfile.TemporaryDirectory()
        bin_dir = Path(self.folder.name) / "bin"
        bin_dir.mkdir()
        fake = bin_dir / "ngspice"
        fake.write_text('#!/bin/sh\ncat "$KANTO_FAKE_LOG"\nexit "${KANTO_FAKE_RC:-0}"\n')
        fake.chmod(0o755)
        header = Path(self.folder.name) / "header.spice"
        header.write_text("* header\n")
        os.environ.update(PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_HEADER=str(header),
                          SIGNOFF_NETLIST=str(header), SIGNOFF_DIR=self.folder.name)

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.saved)
        self.folder.cleanup()

    def run_case(self, name, rc=0, **kw):
        os.environ.update(KANTO_FAKE_LOG=str(CASES / f"spicerun_{name}.log"), KANTO_FAKE_RC=str(rc))
        return spicerun.run("deck", "r1 a 0 1k\n", **kw)

    def test_clean(self):
        self.assertEqual(self.run_case("clean")["width"], 3.0)
        deck = (Path(self.folder.name) / "deck.sp").read_text()
        self.assertTrue(deck.startswith("* deck\n.include"))
        self.assertTrue(deck.rstrip().endswith(".end"))

    def test_failures_name_the_log(self):
        for name, rc in [("error", 1), ("failed_measure", 0), ("no_analysis", 0), ("clean", 3)]:
            with self.subTest(name=name), self.assertRaisesRegex(spicerun.SpiceError, r"see .*deck\.log"):
                self.run_case(name, rc)

    def test_run_many_keeps_order(self):
        os.environ.update(KANTO_FAKE_LOG=str(CASES / "spicerun_clean.log"), KANTO_FAKE_RC="0")
        out = spicerun.run_many([("a", "r1 a 0 1\n", ()), ("b", "r1 a 0 1\n", ())], workers=2)
        self.assertEqual([v["width"] for v in out], [3.0, 3.0])
        os.environ["KANTO_FAKE_LOG"] = str(CASES / "spicerun_error.log")
        with self.assertRaises(spicerun.SpiceError):
            spicerun.run_many([("c", "r1 a 0 1\n", ())])


class LocalCorner(unittest.TestCase):
    def setUp(self):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
        if not kit.exists():
            self.skipTest("no SKY130 kit under PDK_ROOT")
        self.saved = dict(os.environ)
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.saved)
        self.folder.cleanup()

    def test_nominal(self):
        spicerun.local_corner("ss_hot", self.folder.name)
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.assertIn(".param MC_MM_SWITCH=0", text)
        self.assertIn("parameters_res_high.spice", text)
        self.assertIn("res_high__cap_high.spice", text)
        self.assertTrue(text.rstrip().endswith(".option seed=1\n.temp 105\n.param vdd=1.71"))
        self.assertEqual((os.environ["SIGNOFF_SEED"], os.environ["SIGNOFF_RES"]), ("", "high"))
        self.assertEqual(spicerun.vdd(), 1.71)

    def test_mismatch_sample(self):
        spicerun.local_corner("tt", self.folder.name, seed=3)
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.assertIn(".param MC_MM_SWITCH=1", text)
        self.assertNotIn("MC_MM_SWITCH=0", text)
        self.assertIn(".option seed=3", text)
        self.assertEqual(os.environ["SIGNOFF_SEED"], "3")


if __name__ == "__main__":
    unittest.main()
