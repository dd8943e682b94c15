#!/usr/bin/env python3
"""Write tests/cases/logic_params_<corner>.json, the logic bench's ring, pump, filter and DTC tables.

    make logic-params        (runs the model bench at tt, ss_hot and ff_cold, then this script)
    python3 tools/logic_params.py CORNER [CORNER ...]

Each file is the model bench's own parameter set at that corner (build/model_bench/<corner>/
model_params.json, the contract of model/params.py), with a key "generated" that names this script and
the commit the bench ran at. The logic bench has no corner of its own, so it reads these files.
"""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main(corners):
    if not corners:
        raise SystemExit("usage: tools/logic_params.py CORNER [CORNER ...]")
    sys.path.insert(0, str(ROOT))
    from model import params as contract
    for corner in corners:
        src = ROOT / "build" / "model_bench" / corner / "model_params.json"
        log = ROOT / "build" / "model_bench" / corner / "commit"
        if not src.is_file():
            raise SystemExit(f"{src} is missing: run the model bench at {corner} first")
        params = json.loads(src.read_text())
        contract.check(params)
        if params.get("corner") != corner:
            raise SystemExit(f"{src} holds corner {params.get('corner')!r}, not {corner}")
        commit = log.read_text().strip() if log.is_file() else subprocess.run(
            ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        params["generated"] = (f"tools/logic_params.py from the model bench at {corner} "
                               f"(python3 benches/model.py --corner {corner}, commit {commit}); do not edit")
        out = ROOT / "tests" / "cases" / f"logic_params_{corner}.json"
        out.write_text(json.dumps(params, indent=1) + "\n")
        print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
