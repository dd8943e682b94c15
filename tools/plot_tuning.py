#!/usr/bin/env python3
"""Tuning curves of the ring from a ring bench's log: f at VCTRL 0.5, 0.9 and 1.3 V of every band.

    python3 tools/plot_tuning.py LOG PNG [TITLE]

LOG is the stderr of benches/ring.py (under signoff, the bench's command.log). Each of its 64-band
tables becomes a panel (monitor on at each REF duty and bypassed; the least and greatest x with --x), one
line a band, the specification's 0.78-1.03 GHz shaded. Write the PNG under build/; a copy in docs/plots/
names its run.
"""

import re
import sys

V = (0.5, 0.9, 1.3)
HEAD = re.compile(r"^\[([\w.]+)\] f in GHz")
ROW = re.compile(r"^\s+(\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s")


def tables(text):
    """{name: [(code, f(0.5), f(0.9), f(1.3))]} of a ring bench log; a table short of 64 bands raises."""
    found, name = {}, None
    for line in text.split("\n"):
        head = HEAD.match(line)
        if head:
            name = head[1]
            found[name] = []
            continue
        row = ROW.match(line)
        if name and row:
            found[name].append((int(row[1]), float(row[2]), float(row[3]), float(row[4])))
        elif name and found[name] and not line.startswith(" code"):
            name = None
    if not found:
        raise ValueError("no band table in the log")
    for key, rows in found.items():
        if [r[0] for r in rows] != list(range(64)):
            raise ValueError(f"table {key} does not hold bands 0-63 in order")
    return found


PANELS = ("on45", "on50", "on55", "byp")
LABELS = {"on45": "monitor on, REF 45 %", "on50": "monitor on, REF 50 %", "on55": "monitor on, REF 55 %",
          "byp": "monitor bypassed"}


def panels(found):
    """The tables to plot: the monitor's cases and bypassed, in that order, where the log has them;
    else (a run with --x) its first and last."""
    return [n for n in PANELS if n in found] or [list(found)[0], list(found)[-1]]


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    log, png = sys.argv[1], sys.argv[2]
    title = sys.argv[3] if len(sys.argv) > 3 else "ring tuning curves"
    found = tables(open(log).read())
    names = panels(found)
    fig, axes = plt.subplots(1, len(names), figsize=(2.6 * len(names) + 0.8, 3.2), sharey=True, squeeze=False)
    for ax, name in zip(axes[0], names):
        ax.axhspan(0.78, 1.03, color="0.9", zorder=0)
        for code, *f in found[name]:
            ax.plot(V, f, color="C0" if code % 2 else "C1", lw=0.5)
        label = LABELS.get(name, name.replace("x", "x = "))
        ax.set_title(label, fontsize=9)
        ax.set_xlabel("VCTRL (V)")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("f (GHz), one line a band")
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=60)


if __name__ == "__main__":
    main()
