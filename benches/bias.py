#!/usr/bin/env python3
"""Bias bench: the bias cell at one corner.

Prints (stdout, `name = value`):
  ib_ring_ua, ib_mon_ua, ib_cp_ua  output currents into diode-connected NMOS loads (1/0.5 um, m = 5, 5, 2)
  vref_v                           VREF, unloaded
  power_mw                         supply power with the three loads connected
  startup_us                       EN rising with FAST = 1: time to 99 % of IB_RING
  filter_corner_khz                -3 dB corner of the gate filter (GFILT) of IB_RING and IB_MON
  vref_settle_us                   PRE to a 47 pF C1 at 0 V through 500 Ohm: time to within 1 mV of VREF
  ib_supply_pct                    largest change of any output current over VDD -5 % / +5 %, % of nominal
  ib_off_na                        largest output current with EN = 0, nA
  ib_ring_noise_1m_dbhz            IB_RING's own relative current noise S_I/I^2 at 1 MHz, dB/Hz (the cell
                                   into an ideal 0.83 V sink; the consumer's diode adds its own)
Progress, the filter nodes' DC voltages and the noise at 10 kHz go to stderr. The kit's xhigh poly
model has a noiseless body, so the filter resistor's noise (kT/C-limited, below -135 dB/Hz at 10 kHz
and falling as 1/f^2) is missing from the .noise result.

Outside signoff: `python3 benches/bias.py [tt|ss_hot|ff_cold]` writes the corner's models itself.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from spicerun import figure, say  # noqa: E402

HERE = Path(__file__).resolve().parent


def deck(name, **subst):
    text = (HERE / f"{name}.spice").read_text()
    for key, value in subst.items():
        text = text.replace(f"${key}", str(value))
    return text


def main():
    spicerun.lower_priority()      # the whole-loop runs keep their cores (benches/spicerun.py)
    if "SIGNOFF_HEADER" not in os.environ:
        corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
        spicerun.local_corner(corner, spicerun.ROOT / "build" / f"bias_{corner}")
    corner = spicerun.corner()
    say(f"bias bench at {corner}, VDD {spicerun.vdd()} V")
    jobs = [(f"bias_op_{tag}", deck("bias_op", SCALE=scale, EN=en), ())
            for tag, scale, en in (("nom", 1, 1), ("low", 0.95, 1), ("high", 1.05, 1), ("off", 1, 0))]
    jobs += [("bias_tran", deck("bias_tran"), ()), ("bias_ac", deck("bias_ac"), ())]
    nom, low, high, off, tran, ac = spicerun.run_many(jobs)

    outputs = ("ib_ring_ua", "ib_mon_ua", "ib_cp_ua")
    for name in outputs:
        figure(name, nom[name])
    figure("vref_v", nom["vref_v"])
    figure("power_mw", nom["power_mw"])
    figure("startup_us", tran["startup_us"])
    figure("filter_corner_khz", ac["filter_corner_khz"])
    figure("vref_settle_us", tran["vref_settle_us"])
    supply = max(abs(run[name] / nom[name] - 1) * 100 for run in (low, high) for name in outputs)
    figure("ib_supply_pct", supply)
    figure("ib_off_na", max(abs(off[name]) * 1e3 for name in outputs))
    figure("ib_ring_noise_1m_dbhz", ac["rin_ring_1m_db"])

    say(f"filter nodes (DC, V): GFILT {nom['v_gfilt']:.4f}  VBP {nom['v_vbp']:.4f}  "
        f"N1 {nom['v_n1']:.4f}  SU {nom['v_su']:.4f}")
    say(f"loads (V): ring diode {nom['v_ring']:.3f}  pump diode {nom['v_cp']:.3f}")
    for tag, run in (("VDD -5 %", low), ("VDD +5 %", high)):
        say(f"{tag}: " + "  ".join(f"{name} {run[name]:.3f}" for name in outputs) + f"  vref_v {run['vref_v']:.4f}")
    say(f"EN = 0: VREF {off['vref_v'] * 1e3:.2f} mV, supply {off['power_mw'] * 1e3:.3f} uW")
    say(f"start-up to 99 %: ring {tran['startup_us']:.2f} us, monitor {tran['startup_mon_us']:.2f} us, "
        f"pump {tran['startup_cp_us']:.2f} us; step of IB_RING when FAST falls {tran['fast_step_pct']:.3f} %")
    say(f"filter tau {ac['tau_us']:.1f} us; IB_RING relative noise {ac['rin_ring_10k_db']:.1f} dB/Hz at 10 kHz, "
        f"{ac['rin_ring_1m_db']:.1f} dB/Hz at 1 MHz")


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        say(f"bias bench failed: {error}")
        sys.exit(1)
