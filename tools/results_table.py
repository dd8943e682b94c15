#!/usr/bin/env python3
"""The README's results table from a sign-off report: one line a row of the specification.

    python3 tools/results_table.py [build/signoff/kanto/report.json] > build/results.md

Each row's words come from its `about` in signoff/kanto.limits.toml or signoff/kanto.toml; its
figures from the report's item text ("VALUE UNIT (at most|at least LIMIT[, at most LIMIT]) at CORNER",
then "; N values from LEAST to GREATEST" where the row has more than one value). A row whose text does not read so is shown with its status and no figures.
"""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ITEM = re.compile(r"^(?P<value>[-+\d.e]+) ?(?P<unit>\S*) \((?P<limits>(?:at most|at least) [-+\d.e]+"
                  r"(?:, at most [-+\d.e]+)?)\) at (?P<where>[\w]+(?: sample \d+)?)"
                  r"(?:; (?:(?P<n>\d+) values? from (?P<least>[-+\d.e]+) to (?P<greatest>[-+\d.e]+)|one value))?"
                  r"(?:, \d+ outside)?$")
STATUS = {"pass": "met on the schematic", "fail": "missed on the schematic"}


def rows_about(*paths):
    """{row name: (about, unit, bound text)} of the [[spec]] tables of the configuration files."""
    found = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            bound = (f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}" if "min" in spec
                     else "no limit")
            found[spec["name"]] = (spec.get("about", spec["name"]), spec.get("unit", ""), bound)
    return found


def line(item, about):
    """One table line for a report item."""
    words, unit, bound = about.get(item["name"], (item["name"], "", ""))
    found = ITEM.match(item.get("text", ""))
    if item["status"] in STATUS and found:
        least = found["least"] if found["least"] is not None else found["value"]
        greatest = found["greatest"] if found["greatest"] is not None else found["value"]
        figures = [found["limits"], found["value"], unit, found["where"], least, greatest]
        status = STATUS[item["status"]]
    else:
        figures = [bound, "", unit, "", "", ""]
        status = "not measured" if item["status"] in ("fail", "error") else item["status"]
    if item.get("pending") is not None and item["status"] != "pass":
        status += " (pending)"
    return "| " + " | ".join([words] + figures + [status]) + " |"


def table(report, about):
    items = report["checks"]["spec"]["items"]
    if not items:
        raise ValueError("the report has no spec rows")
    head = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    return "\n".join(head + [line(item, about) for item in items])


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/kanto/report.json")
    about = rows_about(ROOT / "signoff/kanto.limits.toml", ROOT / "signoff/kanto.toml")
    print(table(json.loads(path.read_text()), about))


if __name__ == "__main__":
    main()
