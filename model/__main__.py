"""python3 -m model PARAMS.json [--cases FILE] [--plot-dir DIR]: the figures of one params file."""

import argparse
import json
import math
import sys
from pathlib import Path

from model import figures, plots

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("params")
    parser.add_argument("--cases", default=str(ROOT / "tests/cases/model_frequencies.txt"))
    parser.add_argument("--plot-dir")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    params = json.loads(Path(args.params).read_text())
    result = figures.evaluate(params, figures.read_cases(args.cases))
    for row in result["table"]:
        print(" ".join(f"{k}={v:.5g}" if isinstance(v, float) else f"{k}={v}" for k, v in row.items()),
              file=sys.stderr)
    worst = max(result["jitter_by_source"], key=lambda i: result["table"][i]["jitter_ps"])
    print("jitter by source (ps) at the worst row:", file=sys.stderr)
    for name, value in sorted(result["jitter_by_source"][worst].items(), key=lambda kv: -kv[1]):
        print(f"  {name:14s} {value:7.3f}", file=sys.stderr)
    print(f"model run {result['seconds']:.1f} s", file=sys.stderr)
    print(json.dumps({k: (v if math.isfinite(v) else str(v)) for k, v in result["figures"].items()}))
    if args.plot_dir:
        out = Path(args.plot_dir)
        out.mkdir(parents=True, exist_ok=True)
        title = args.title or f"{params['corner']}"
        plots.phase_noise(params, 0.9e9, out / "phase_noise.png", f"phase noise by source, 0.9 GHz, {title}")
        plots.lock_transient(params, 0.9e9 + 0.3 * params["f_ref"], out / "lock_transient.png",
                             f"lock from preset codes, {(0.9e9 + 0.3 * params['f_ref']) / 1e9:.3f} GHz, {title}")


if __name__ == "__main__":
    main()
