import copy
import json
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import params as contract  # noqa: E402

CASE = ROOT / "tests/cases/model_params_plausible.json"


def plausible():
    return json.loads(CASE.read_text())


def edited(path, value=None, delete=False):
    p = plausible()
    node = p
    keys = path.split(".")
    for key in keys[:-1]:
        node = node[int(key)] if isinstance(node, list) else node[key]
    last = keys[-1]
    if delete:
        del node[last]
    else:
        node[int(last) if isinstance(node, list) else last] = value
    return p


class Check(unittest.TestCase):
    def test_plausible_passes(self):
        contract.check(plausible())
        contract.covers(plausible(), 1e4, 25e6)

    def test_missing_keys(self):
        for path in ["f_ref", "filter.r1", "pump.zero", "pump.noise.up", "ring.duty",
                     "ring.isf.phase", "monitor.ripple_period", "dtc.lsb", "pfd.jitter_rms",
                     "ring.bands.0.kvco", "ring.bias_noise.sources.icomp"]:
            with self.assertRaises(contract.ParamsError, msg=path):
                contract.check(edited(path, delete=True))

    def test_missing_duty(self):
        p = plausible()
        del p["ring"]["duty"]["0.45"]
        with self.assertRaises(contract.ParamsError):
            contract.check(p)
        p = plausible()
        p["ring"]["duty"]["0.55"] = float("nan")
        with self.assertRaises(contract.ParamsError):
            contract.check(p)

    def test_not_finite(self):
        for path in ["filter.c1", "pump.leak", "monitor.gain", "ring.current_gain", "dtc.delay.3",
                     "pump.noise.dn.2"]:
            for bad in [float("nan"), float("inf"), None, "1e-12"]:
                with self.assertRaises(contract.ParamsError, msg=(path, bad)):
                    contract.check(edited(path, bad))

    def test_wrong_shapes(self):
        p = plausible()
        p["ring"]["isf"]["nodes"]["n1"]["gamma"].pop()
        with self.assertRaises(contract.ParamsError):
            contract.check(p)
        p = plausible()
        p["ring"]["node_noise"]["nodes"]["n2"].pop()
        with self.assertRaises(contract.ParamsError):
            contract.check(p)
        p = plausible()
        p["dtc"]["delay"] = p["dtc"]["delay"][:-1]
        with self.assertRaises(contract.ParamsError):
            contract.check(p)
        p = plausible()
        p["dtc"]["codes"][5], p["dtc"]["codes"][6] = p["dtc"]["codes"][6], p["dtc"]["codes"][5]
        with self.assertRaises(contract.ParamsError):
            contract.check(p)
        p = plausible()
        del p["ring"]["node_noise"]["nodes"]["n3"]
        with self.assertRaises(contract.ParamsError):
            contract.check(p)

    def test_values_out_of_range(self):
        for path, value in [("monitor.ripple_period", 3), ("monitor.gain", 2.5), ("filter.r1", -1.0),
                            ("filter.vrefh", 0.8), ("ring.bands", []), ("pump.t_on", 0.0)]:
            with self.assertRaises(contract.ParamsError, msg=path):
                contract.check(edited(path, value))

    def test_noise_tables_must_span_the_band(self):
        p = plausible()
        f = p["monitor"]["noise"]["f"]
        p["monitor"]["noise"]["f"] = [x * 100 for x in f]
        contract.check(p)
        with self.assertRaises(contract.ParamsError):
            contract.covers(p, 1e4, 25e6)

    def test_not_a_dict(self):
        with self.assertRaises(contract.ParamsError):
            contract.check([plausible()])
        with self.assertRaises(contract.ParamsError):
            contract.check(copy.deepcopy({"corner": "tt"}))


if __name__ == "__main__":
    unittest.main()
