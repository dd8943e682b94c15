"""The logic's modulator (rtl/kanto_dsm.sv) in an ngspice deck, through d_cosim and Icarus.

For a whole-loop bench: build one .vvp per run in the run folder (benches share no results), then put
`lines(...)` into the deck. ngspice runs with the run folder as its working folder (benches/spicerun.py),
so the .vvp is named relative to it: ngspice lowers the case of a sim_args path, and a relative lower-case
name is safe wherever the project lives.

    from tb import cosim   (or importlib from tb/cosim.py)
    n_int, frac = cosim.word(0.99e9)
    vvp = cosim.build(folder, "dsm", n_int, frac, cosim.gain(0.99e9, lsb_s=3.1e-12))
    body += cosim.lines(vvp.name, divout="divout", p="p3 p2 p1 p0", d="d8 d7 d6 d5 d4 d3 d2 d1 d0")

Restriction met here: one transient per ngspice process. Icarus cannot be started twice in one process
(after `reset` and a second `tran` the d_cosim instance finds no ports and drives zeros), so a bench that
needs two runs writes two decks.
"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6


def word(f_out, f_ref=F_REF):
    """N_INT and FRAC (alpha * 2^24, rounded) for an output frequency."""
    n = f_out / f_ref
    n_int = int(n)
    frac = int(round((n - n_int) * 2 ** 24))
    if frac == 2 ** 24:
        n_int, frac = n_int + 1, 0
    return n_int, frac


def gain(f_out, lsb_s):
    """G = DTC codes per VCO period, times 8 (12 bits), from the DTC's LSB in seconds."""
    return max(0, min(4095, int(round(8.0 / (f_out * lsb_s)))))


def build(folder, name, n_int, frac, g, p_ahead=1, tcq_ps=400):
    """Compile the wrapper at one operating point into folder/name.vvp; returns its path."""
    if name != name.lower() or "/" in name:
        raise ValueError("the .vvp name must be lower case, without a slash")
    out = Path(folder) / f"{name}.vvp"
    params = {"N_INT": n_int, "FRAC": frac, "G": g, "P_AHEAD": p_ahead, "TCQ": tcq_ps}
    command = ["iverilog", "-g2012", "-s", "kanto_dsm_cosim", "-o", str(out)]
    for key, value in params.items():
        command += ["-P", f"kanto_dsm_cosim.{key}={int(value)}"]
    command += [str(ROOT / "tb/kanto_dsm_cosim.sv"), str(ROOT / "rtl/kanto_dsm.sv")]
    subprocess.run(command, check=True)
    return out


def lines(vvp, divout="divout", p="p3 p2 p1 p0", d="d8 d7 d6 d5 d4 d3 d2 d1 d0", vdd="{vdd}"):
    """The deck lines: DIVOUT -> adc_bridge -> d_cosim -> dac_bridge -> P3..P0, D8..D0 (MSB first)."""
    p, d = p.split(), d.split()
    if len(p) != 4 or len(d) != 9:
        raise ValueError("P has 4 nodes and D 9, MSB first")
    digital = " ".join(f"{node}_dsm" for node in p + d)
    return "\n".join([
        "* logic: kanto_dsm in Icarus (tb/kanto_dsm_cosim.sv); P, D change 0.4 ns after DIVOUT falls",
        f"adsm_in [{divout}] [{divout}_dsm] kanto_dsm_adc",
        f".model kanto_dsm_adc adc_bridge in_low={{{vdd.strip('{}')}/2}} in_high={{{vdd.strip('{}')}/2}} "
        "rise_delay=1p fall_delay=1p",
        f"adsm [{divout}_dsm] [{digital}] kanto_dsm_vlog",
        f'.model kanto_dsm_vlog d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        f"adsm_out [{digital}] [{' '.join(p + d)}] kanto_dsm_dac",
        f".model kanto_dsm_dac dac_bridge out_low=0 out_high={vdd} out_undef={{{vdd.strip('{}')}/2}} "
        "t_rise=20p t_fall=20p",
        "",
    ])


def dtc_table(folder, name, table):
    """The DTC's delay per code (s, 512 values) as the hex file of femtoseconds that the Icarus
    modules read with $readmemh; returns its file name."""
    if len(table) != 512:
        raise ValueError("the DTC table needs 512 delays")
    femto = [int(round(d * 1e15)) for d in table]
    if min(femto) < 0:
        raise ValueError("the DTC table holds a negative delay")
    hexfile = f"{name}_dtc.hex"
    (Path(folder) / hexfile).write_text("".join(f"{d:x}\n" for d in femto))
    return hexfile


def build_run(folder, name, n_int, frac, g, t_ref, first, align, step_after, step, log, acc0=None, acc_at=5e-9,
              p_ahead=1, tcq_ps=400):
    """Compile tb/kanto_run_cosim.sv (the modulator, logging its accumulator at the transistor run's REF
    rises) into folder/name.vvp; times in seconds; acc0: the accumulator carried over (None: the reset's)."""
    if name != name.lower() or "/" in name:
        raise ValueError("the .vvp name must be lower case, without a slash")
    if acc0 is not None and not 0 <= int(acc0) < 2 ** 24:
        raise ValueError("the accumulator holds 24 bits")
    out = Path(folder) / f"{name}.vvp"
    ints = {"N_INT": n_int, "FRAC": frac, "G": g, "P_AHEAD": p_ahead, "TCQ": tcq_ps, "STEP_AFTER": step_after,
            "ACC0": -1 if acc0 is None else int(acc0)}
    reals = {"T_REF": t_ref, "FIRST": first, "ALIGN": align, "STEP": step, "ACC_AT": acc_at}
    command = ["iverilog", "-g2012", "-s", "kanto_run_cosim", "-o", str(out)]
    command += [f"-Pkanto_run_cosim.{key}={int(value)}" for key, value in ints.items()]
    command += [f"-Pkanto_run_cosim.{key}={value * 1e12:.4f}" for key, value in reals.items()]
    command += [f'-Pkanto_run_cosim.LOG="{log}"']
    command += [str(ROOT / "tb/kanto_run_cosim.sv"), str(ROOT / "tb/kanto_dsm_cosim.sv"), str(ROOT / "rtl/kanto_dsm.sv")]
    subprocess.run(command, check=True)
    return out


def run_lines(vvp, vdd="{vdd}"):
    """The transistor run's deck lines: DIVOUT in; P3..P0, D8..D0 out (REF and PEN are the deck's own)."""
    half = vdd.strip("{}") + "/2"
    p = "p3 p2 p1 p0".split()
    d = "d8 d7 d6 d5 d4 d3 d2 d1 d0".split()
    digital = " ".join(f"{node}_dsm" for node in p + d)
    return "\n".join([
        "* logic: kanto_dsm in Icarus (tb/kanto_run_cosim.sv), which logs its accumulator at REF's rises",
        "arun_in [divout] [divout_dsm] kanto_run_adc",
        f".model kanto_run_adc adc_bridge in_low={{{half}}} in_high={{{half}}} rise_delay=1p fall_delay=1p",
        f"arun [divout_dsm] [{digital}] kanto_run_vlog",
        f'.model kanto_run_vlog d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        f"arun_out [{digital}] [{' '.join(p + d)}] kanto_run_dac",
        f".model kanto_run_dac dac_bridge out_low=0 out_high={vdd} out_undef={{{half}}} t_rise=20p t_fall=20p",
        "",
    ])
