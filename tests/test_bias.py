import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bias  # noqa: E402


class SupplyChange(unittest.TestCase):
    def test_worst_of_both_runs_and_names(self):
        nominal = {"a": 50.0, "b": 15.0}
        low = {"a": 49.0, "b": 15.3}    # -2 %, +2 %
        high = {"a": 50.5, "b": 14.4}   # +1 %, -4 %
        self.assertAlmostEqual(bias.supply_change_pct(nominal, (low, high), ("a", "b")), 4.0, places=9)
        self.assertAlmostEqual(bias.supply_change_pct(nominal, (high, low), ("b", "a")), 4.0, places=9)
        self.assertAlmostEqual(bias.supply_change_pct(nominal, (low, high), ("a",)), 2.0, places=9)

    def test_missing_or_zero_raises(self):
        with self.assertRaises(KeyError):
            bias.supply_change_pct({"a": 1.0}, ({"b": 1.0},), ("a",))
        with self.assertRaises(ValueError):
            bias.supply_change_pct({"a": 0.0}, ({"a": 1.0},), ("a",))
        with self.assertRaises(ValueError):
            bias.supply_change_pct({"a": 1.0}, (), ("a",))


if __name__ == "__main__":
    unittest.main()
