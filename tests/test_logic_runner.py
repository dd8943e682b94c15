"""The logic bench's readers: cocotb's results file and the 'N passed, N failed' line."""

import contextlib
import io
import sys
import unittest
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))

import run_logic  # noqa: E402
import logic as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Results(unittest.TestCase):
    def test_pass_fail_error_skip(self):
        got = run_logic.cases(CASES / "logic_results_mixed.xml")
        self.assertEqual([(n, ok) for n, ok, _ in got], [("dr1_frac0p3_glow", True), ("dr8_0p8005ghz_glow", False),
                                                         ("case2_early_offset", False), ("seg8_bowed_dtc", False)])
        self.assertEqual(got[1][2], "no LOCK within 1000 cycles (at None)")
        self.assertEqual(got[3][2], "skipped")

    def test_a_test_that_did_not_run_failed(self):
        got = run_logic.cases(CASES / "logic_results_mixed.xml", expected=["dr1_frac0p3_glow", "lms_agrees_with_model"])
        self.assertIn(("lms_agrees_with_model", False, "did not run"), got)
        self.assertEqual(len(got), 5)

    def test_missing_empty_and_garbled_fail(self):
        with self.assertRaises(FileNotFoundError):
            run_logic.cases(CASES / "no_such_results.xml")
        with self.assertRaises(ValueError):
            run_logic.cases(CASES / "logic_results_empty.xml")
        with self.assertRaises(ET.ParseError):
            run_logic.cases(CASES / "logic_results_garbled.xml")

    def test_report_counts(self):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            self.assertEqual(run_logic.report([("a", True, ""), ("b", False, "x")]), 1)
            self.assertEqual(run_logic.report([("a", True, "")]), 0)
            self.assertEqual(run_logic.report([]), 1)
        self.assertEqual(out.getvalue().splitlines(), ["FAIL b: x", "1 passed, 1 failed", "1 passed, 0 failed",
                                                       "0 passed, 0 failed"])


class Summary(unittest.TestCase):
    def test_last_line_counts(self):
        text = "pass x\n3 passed, 1 failed\nFAIL y\n5 passed, 0 failed\n"
        self.assertEqual(bench.summary(text, "t"), (5, 0))
        self.assertEqual(bench.summary("0 passed, 2 failed", "t"), (0, 2))

    def test_none_or_nothing_run_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.summary("pass x\nall good\n", "t")
        with self.assertRaises(bench.BenchError):
            bench.summary("0 passed, 0 failed\n", "t")
        with self.assertRaises(bench.BenchError):
            bench.summary("5 passed 0 failed\n", "t")


if __name__ == "__main__":
    unittest.main()
