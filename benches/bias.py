#!/usr/bin/env python3
"""Bias bench: the bias cell at one corner.

Outside signoff: `python3 benches/bias.py [--corner tt|ss_hot|ff_cold]` writes the corner's models itself.
The kit's xhigh poly model has a noiseless body, so the filter resistor's noise (kT/C-limited, below
-135 dB/Hz at 10 kHz and falling as 1/f^2) is missing from the .noise result.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from spicerun import figure, say  # noqa: E402

HERE = Path(__file__).resolve().parent


def deck(name, **values):
    return spicerun.template(HERE / f"{name}.spice", **values)


def supply_change_pct(nominal, runs, names):
    """Largest change of any named figure over the runs at other supplies, in % of its nominal value."""
    if not runs or not names:
        raise ValueError("no runs or no figures to compare")
    changes = []
    for name in names:
        if name not in nominal or any(name not in run for run in runs):
            raise KeyError(f"{name} missing from a run")
        if nominal[name] == 0:
            raise ValueError(f"{name} is zero at the nominal supply")
        changes += [abs(run[name] / nominal[name] - 1) * 100 for run in runs]
    return max(changes)


def main():
    args = spicerun.corner_option("Bias bench at one corner").parse_args()
    spicerun.lower_priority()      # the whole-loop runs keep their cores (benches/spicerun.py)
    corner = spicerun.use_corner(args.corner, lambda name: spicerun.ROOT / "build" / f"bias_{name}")
    say(f"bias bench at {corner}, VDD {spicerun.vdd()} V")
    jobs = [(f"bias_op_{tag}", deck("bias_op", SCALE=scale, EN=en), ())
            for tag, scale, en in (("nom", 1, 1), ("low", 0.95, 1), ("high", 1.05, 1), ("off", 1, 0))]
    jobs += [("bias_tran", deck("bias_tran"), ()), ("bias_ac", deck("bias_ac"), ())]
    nom, low, high, off, tran, ac = spicerun.run_many(jobs)

    outputs = ("ib_ring_ua", "ib_mon_ua", "ib_cp_ua")
    for name in outputs:
        figure(name, nom[name])
    for name in ("vref_v", "vrefh_v", "vwhi_v", "vwlo_v"):
        figure(name, nom[name])
    figure("vref_step_v", nom["vrefh_v"] - nom["vref_v"])
    figure("vref_thev_kohm", nom["vref_thev_kohm"])
    figure("vrefh_thev_kohm", nom["vrefh_thev_kohm"])
    figure("power_mw", nom["power_mw"])
    figure("startup_us", tran["startup_us"])
    figure("filter_corner_khz", ac["filter_corner_khz"])
    figure("vref_settle_us", tran["vref_settle_us"])
    for name in ("vwhi", "vwlo"):  # the window reference has a state of no current: its start-up must leave it
        if abs(tran[f"{name}_end"] - nom[f"{name}_v"]) > 5e-3:
            raise ValueError(f"{name.upper()} at {tran[f'{name}_end']:.4f} V after start-up, {nom[f'{name}_v']:.4f} V at DC")
    figure("ib_supply_pct", supply_change_pct(nom, (low, high), outputs))
    figure("ib_off_na", max(abs(off[name]) * 1e3 for name in outputs))
    figure("ib_ring_noise_1m_dbhz", ac["rin_ring_1m_db"])

    say(f"filter nodes (DC, V): GFILT {nom['v_gfilt']:.4f}  VBP {nom['v_vbp']:.4f}  "
        f"N1 {nom['v_n1']:.4f}  SU {nom['v_su']:.4f}")
    say(f"loads (V): ring diode {nom['v_ring']:.3f}  pump diode {nom['v_cp']:.3f}")
    for tag, run in (("VDD -5 %", low), ("VDD +5 %", high)):
        say(f"{tag}: " + "  ".join(f"{name} {run[name]:.3f}" for name in outputs)
            + "".join(f"  {name} {run[name]:.4f}" for name in ("vref_v", "vrefh_v", "vwhi_v", "vwlo_v")))
    say(f"EN = 0: VREF {off['vref_v'] * 1e3:.2f} mV, supply {off['power_mw'] * 1e3:.3f} uW")
    say(f"start-up to 99 %: ring {tran['startup_us']:.2f} us, monitor {tran['startup_mon_us']:.2f} us, "
        f"pump {tran['startup_cp_us']:.2f} us; step of IB_RING when FAST falls {tran['fast_step_pct']:.3f} %")
    say(f"filter tau {ac['tau_us']:.1f} us; IB_RING relative noise {ac['rin_ring_10k_db']:.1f} dB/Hz at 10 kHz, "
        f"{ac['rin_ring_1m_db']:.1f} dB/Hz at 1 MHz")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, KeyError, ValueError, OSError) as error:
        say(f"bias bench failed: {error}")
        sys.exit(1)
