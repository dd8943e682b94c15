#!/usr/bin/env python3
"""The README's results table from a sign-off report: one line a row of the specification.

    python3 tools/results_table.py [build/signoff/kanto/report.json] > build/results.md

The rows are those of signoff/kanto.limits.toml and signoff/kanto.toml, in that order, and nothing
else of the report (its own items, such as a stale pending row, are signoff's checks, not rows).
Each row's words come from its `about`; its figures from the report's item text ("VALUE UNIT
(LIMITS) at WHERE", then "; N values from LEAST to GREATEST" where the row has more than one value),
and a stretch row's from signoff's note on it. A row with no value reads "not measured" only when
its bench does not exist yet; any other cause (a bench that crashed, printed nothing or timed out)
reads "error". A row missing from the report, or a passed row whose text does not read, raises.
"""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
ITEM = re.compile(rf"^(?P<value>{NUM}) ?(?P<unit>\S*) \((?P<limits>(?:at least {NUM}(?:, at most {NUM})?"
                  rf"|at most {NUM}|no limit))\) at (?P<where>\w+(?: sample \d+)?)"
                  rf"(?:; (?P<n>\d+) values from (?P<least>{NUM}) to (?P<greatest>{NUM})(?:, \d+ outside)?)?$")
STRETCH = re.compile(r"^stretch row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<text>.*)$", re.S)
# signoff's words for a row whose bench or figure is not there yet
NOT_BUILT = re.compile(r"^(there is no \[\[bench\]\] named \S+ yet|the row names no figure yet)$")
STATUS = {"pass": "met on the schematic", "fail": "missed on the schematic"}


def rows_about(*paths):
    """{row name: (about, unit, bound text, stretch)} of the [[spec]] tables of the configuration files,
    in their order."""
    found = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            bounds = [f"at {word} {spec[key]:g}" for key, word in (("min", "least"), ("max", "most")) if key in spec]
            found[spec["name"]] = (spec.get("about", spec["name"]), spec.get("unit", ""),
                                   ", ".join(bounds) or "no limit", bool(spec.get("stretch", False)))
    return found


def cause(text):
    """The first clause of signoff's reason, without the log's path."""
    return re.split(r";\s*see\s", text.strip(), maxsplit=1)[0].strip() or "no reason given"


def read(text):
    """(worst, where, least, greatest) of an item's text, or None when it holds no value."""
    found = ITEM.match(text.strip())
    if not found:
        return None
    least = found["least"] if found["least"] is not None else found["value"]
    greatest = found["greatest"] if found["greatest"] is not None else found["value"]
    return found["value"], found["where"], least, greatest


def judged(status, text):
    """(figures or None, status words) of a row's result as signoff left it."""
    figures = read(text)
    if status == "pass":
        if figures is None:
            raise ValueError(f"a passed row whose text does not read: {text!r}")
        return figures, STATUS["pass"]
    if status not in ("fail", "error"):
        raise ValueError(f"unknown status {status!r}")
    if status == "fail" and figures is not None:
        return figures, STATUS["fail"]
    if NOT_BUILT.match(text.strip()):
        return None, "not measured"
    return None, f"error: {cause(text)}".replace("|", r"\|")


def stretch_notes(notes):
    """{row name: (status words, text)} of signoff's notes on stretch rows."""
    found = {}
    for note in notes:
        m = STRETCH.match(note)
        if m:
            found[m["name"]] = (m["status"].strip(), m["text"].strip())
    return found


def stretch_status(words, text):
    """(figures or None, status words) of a stretch row from signoff's note."""
    figures = read(text)
    if figures is not None:
        return figures, words
    if NOT_BUILT.match(text):
        return None, "not measured"
    return None, f"error: {cause(text)}".replace("|", r"\|")


def line(name, about, result, pending=None):
    """One table line for a row; result is (figures or None, status words)."""
    words, unit, bound, stretch = about
    figures, status = result
    worst, where, least, greatest = figures if figures else ("", "", "", "")
    if stretch:
        bound += " (stretch)"
        status += " (stretch)"
    if pending is not None and not status.startswith("met"):
        status += " (pending)"
    return "| " + " | ".join([words, bound, worst, unit, where, least, greatest, status]) + " |"


def table(report, about):
    try:
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
    except (KeyError, TypeError):
        raise ValueError("the report has no spec check") from None
    if not items:
        raise ValueError("the report has no spec rows")
    by_name = {item["name"]: item for item in items}
    stretches = stretch_notes(notes)
    head = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    lines = []
    for name, row in about.items():
        if row[3]:
            if name not in stretches:
                raise ValueError(f"the report says nothing of the stretch row {name}")
            lines.append(line(name, row, stretch_status(*stretches[name])))
            continue
        item = by_name.get(f"{name}/schematic") or by_name.get(name)
        if item is None:
            raise ValueError(f"the report has no item for the row {name}")
        lines.append(line(name, row, judged(item["status"], item.get("text", "")), item.get("pending")))
    return "\n".join(head + lines)


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/kanto/report.json")
    about = rows_about(ROOT / "signoff/kanto.limits.toml", ROOT / "signoff/kanto.toml")
    print(table(json.loads(path.read_text()), about))


if __name__ == "__main__":
    main()
