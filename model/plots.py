"""Two plots: the output's phase noise by source, and the lock transient from preset codes."""

import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import figures, noise  # noqa: E402

DPI = 100


def phase_noise(params, f_out, path, title):
    """L(f) in dBc/Hz of each source and of the sum, 10 kHz to 25 MHz, at REF duty 50 %."""
    choice = figures.choose(params, f_out)
    f, psd = noise.output(params, f_out, choice["icp"], choice["kvco"])
    jit = noise.jitter(params, f_out, choice["icp"], choice["kvco"])
    fig, ax = plt.subplots(figsize=(7, 4.5))
    ranked = sorted(psd, key=lambda k: -jit[k])
    colours = plt.get_cmap("tab20").colors
    for n, name in enumerate(ranked):
        ax.semilogx(f, 10 * np.log10(psd[name] / 2 + 1e-300), lw=1, color=colours[n % 20],
                    label=f"{name} {jit[name] * 1e12:.2f} ps")
    total = sum(psd.values())
    ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=2, label=f"total {jit['total'] * 1e12:.2f} ps")
    ax.set_ylim(max(-200, 10 * math.log10(total.min() / 2) - 60), 10 * math.log10(total.max() / 2) + 10)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2, loc="lower left")
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def lock_transient(params, f_out, path, title, phase=0.5):
    """FB - REF and VCTRL from preset codes with the divider started `phase` of a period late."""
    choice = figures.choose(params, f_out)
    t_lock, runs = figures.lock_time(choice, phases=[phase], cycles=figures.LOCK_CYCLES, keep=True)
    run = runs[phase]
    fig, ax = plt.subplots(figsize=(7, 4))
    t = run["t_ref"] * 1e6
    ax.plot(t, run["error"] * 1e9, "b", lw=1)
    ax.set_xlabel("time from release (us)")
    ax.set_ylabel("FB - REF (ns)", color="b")
    ax.axhline(0, color="k", lw=0.3)
    ax2 = ax.twinx()
    ax2.plot(t, run["vctrl"], "r", lw=1)
    ax2.set_ylabel("VCTRL (V)", color="r")
    if math.isfinite(t_lock):
        ax.axvline(t_lock * 1e6, color="g", lw=0.8, ls="--")
    ax.set_title(f"{title}; locked at {t_lock * 1e6:.2f} us", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
