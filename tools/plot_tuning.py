#!/usr/bin/env python3
"""Tuning curves of the ring from a ring bench's log: f(V_LO), f(0.9 V), f(V_HI) of every band.

    python3 tools/plot_tuning.py LOG PNG [TITLE]

LOG is the command.log of a run of the ring bench (signoff: build/signoff/kanto/spec/ring/CORNER/);
the per-band tables it reads are those `benches/ring.py` prints to stderr, one for each of on45, on50,
on55 (monitor on, REF at 45, 50, 55 % duty) and byp (monitor bypassed). Writes one PNG: each band's
frequency at V_LO, 0.9 V and V_HI as a short line, monitor on at 50 % and bypassed, with the
specification's 0.78-1.03 GHz span shaded. The PNG in docs/plots/ names the run it was made from.
"""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

V = (0.5, 0.9, 1.3)


def tables(text):
    found, name = {}, None
    for line in text.split("\n"):
        head = re.match(r"\[(\w+)\] f in GHz", line)
        if head:
            name = head[1]
            found[name] = []
            continue
        row = re.match(r"\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s", line)
        if name and row:
            found[name].append((int(row[1]), float(row[2]), float(row[3]), float(row[4])))
    if not {"on50", "byp"} <= set(found) or any(len(rows) != 64 for rows in found.values()):
        sys.exit("plot_tuning: the log does not hold the four 64-band tables of benches/ring.py")
    return found


def main():
    log, png = sys.argv[1], sys.argv[2]
    title = sys.argv[3] if len(sys.argv) > 3 else "ring tuning curves"
    found = tables(open(log).read())
    fig, axes = plt.subplots(1, 2, figsize=(8, 4), sharey=True)
    for ax, (name, label) in zip(axes, (("on50", "monitor on, REF 50 %"), ("byp", "monitor bypassed"))):
        ax.axhspan(0.78, 1.03, color="0.9", zorder=0)
        for code, *f in found[name]:
            ax.plot(V, f, color="C0" if code % 2 else "C1", lw=0.8)
        ax.set_title(label, fontsize=9)
        ax.set_xlabel("VCTRL (V)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f (GHz), each line one band (0 = fastest)")
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


if __name__ == "__main__":
    main()
