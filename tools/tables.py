#!/usr/bin/env python3
"""The kit's device tables, from which kanto-clock's cells are sized.

    python3 tools/tables.py                  # tt: 1.8 V, 27 C (about 40 s)
    python3 tools/tables.py --corner all     # tt, ss_hot (ss, 1.71 V, 105 C), ff_cold (ff, 1.89 V, -40 C)

Writes build/tables/gmid_<device>_L<l>_<corner>.csv and build/tables/delay_<corner>.csv from the
kit under $PDK_ROOT, with the corners' headers of benches/spicerun.py (`local_corner`, the same as
signoff's). Each CSV's first line says how it was made.

gm/ID tables. sky130_fd_pr__nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt at L = 0.15, 0.3,
0.5, 1.0 and 2.0 um (pfet_01v8_lvt: 0.35, 0.5, 1.0, 2.0 um, its least length; "L0p3" is 0.3 um).
One device, W = 5 um, nf = 1, |Vds| = 0.9 V, source on bulk, |Vgs| swept from 0.1 to 1.8 V in
20 mV steps; the values are BSIM4's operating-point vectors (@m.xN.msky130_fd_pr__<dev>[gm], [id],
[gds], [cgg], [vth], [vdsat]). Rows under 0.1 nA are left out. For pfets every voltage and current
is a magnitude. Columns:

    vgs_v            |Vgs|, V
    id_ua            |ID| of the 5 um device, uA
    gm_id_per_v      gm/ID, 1/V
    id_w_ua_per_um   ID/W, uA/um: the current density that sizes W for a chosen gm/ID
    gm_gds           intrinsic gain at |Vds| = 0.9 V
    ft_ghz           gm / (2 pi Cgg), GHz
    cgg_w_ff_per_um  Cgg/W, fF/um, overlaps included
    vth_v, vdsat_v   threshold and saturation voltage of the model at this bias, V
    gm_us            gm of the 5 um device, uS

Choose gm/ID for the job (about 20 in weak inversion for gain and low Vdsat, 8-12 for matching and
noise in mirrors, 5 or less for speed), read ID/W at that gm/ID and L, and W = ID / (ID/W); Vgs,
Vdsat and Cgg/W follow from the same row.

Delay tables. At L = 0.3 um (2 L_min, the ring's length), inverters of Wn/Wp = 0.5/1, 1/2 and
2/4 um: "fo1" and "fo4", a plain inverter driven by an equal inverter into one or four equal
inverters; "starved", an inverter between an NMOS and a PMOS starving device (each twice its
width, L = 0.3 um, 1:1 mirrors of an ideal current istarve_ua), driven by an equal starved stage
and loading one, with no wire load. At L = 0.15 um (the buffer's length), fo1, fo3 and fo4 of an
inverter of Wn/Wp = 1/2.6 um. Columns: kind, wn_um, wp_um, l_um, istarve_ua, and the 50-50 %
delays tplh_ps (output rising), tphl_ps and their mean tpd_ps. A three-stage ring's period is about
6 tpd of its stage at the stage's own load; add bank and wire capacitance as dC VDD/2 / I an edge.
"""

import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402  (local_corner writes the corner's model section)

DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
LENGTHS = [0.15, 0.3, 0.5, 1.0, 2.0]
LENGTHS_PLVT = [0.35, 0.5, 1.0, 2.0]   # the kit's pfet_01v8_lvt starts at L = 0.35 um


def lengths(dev):
    return LENGTHS_PLVT if dev == "pfet_01v8_lvt" else LENGTHS


W_GMID = 5.0            # um, the width of the gm/ID devices (per-um columns are divided by it)
VDS = 0.9               # V, |Vds| of the gm/ID sweep (VDD/2 of 1.8 V)
L_DELAY = 0.3           # um, 2 L_min: the ring's and the monitor's length
INVERTERS = [(0.5, 1.0), (1.0, 2.0), (2.0, 4.0)]   # (Wn, Wp) in um at L_DELAY
L_LOGIC = 0.15          # um: the buffer's and the logic's length
INVERTERS_LOGIC = [(1.0, 2.6)]                      # (Wn, Wp) at L_LOGIC: the buffer's P/N ratio
STARVE_UA = [5, 10, 20, 50, 100, 200]
OUT = ROOT / "build" / "tables"
QUANTITIES = ["gm", "id", "gds", "cgg", "vth", "vdsat"]


def areas(w):
    """Junction areas of an nf = 1 device (the kit defaults them to zero): 0.29 um of diffusion a side.
    w: a width in um, or a parameter expression."""
    if isinstance(w, str):
        return f"ad={{{w}*0.29}} as={{{w}*0.29}} pd={{2*({w}+0.29)}} ps={{2*({w}+0.29)}}"
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def name_of(dev, length):
    return f"{dev}_L{length:g}".replace(".", "p")


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder,
                              env=env, timeout=600)
    try:
        return spicerun.check_log(log.read_text(errors="replace"), name, returncode=done.returncode)
    except spicerun.SpiceError as err:
        raise spicerun.SpiceError(f"{err}; see {log}") from None


def gmid_table(vgs, gm, idd, gds, cgg, vth, vdsat, width=None):
    """Rows of one gm/ID table (columns as in the docstring) from BSIM4's vectors, in SI units."""
    width = width or W_GMID
    gm, idd, gds, cgg, vth, vdsat = (np.abs(np.asarray(x, dtype=float)) for x in (gm, idd, gds, cgg, vth, vdsat))
    keep = idd > 1e-10                      # below 0.1 nA the ratios are noise
    if not np.any(keep):
        raise spicerun.SpiceError("gm/ID table: no row carries current")
    ft = gm / (2 * np.pi * cgg)
    return np.column_stack([vgs, idd * 1e6, gm / idd, idd / width * 1e6, gm / gds, ft * 1e-9,
                            cgg / width * 1e15, vth, vdsat, gm * 1e6])[keep]


def gmid_deck(header, vdd):
    """One DC sweep of |Vgs| for every device and length: nfets from node g, pfets from VDD - g."""
    lines = [f"* gm/ID sweep", f'.include "{header}"', f"vdd vdd 0 {vdd}", "vg g 0 0",
             f"vdn dn 0 {VDS}", f"vdp dp 0 {vdd - VDS}", "egp gp 0 vdd g 1", ".options method=trap"]
    saves = []
    for i, dev in enumerate(DEVICES):
        for j, length in enumerate(lengths(dev)):
            inst = f"xm{i}{j}"
            if dev.startswith("n"):
                lines.append(f"{inst} dn g 0 0 sky130_fd_pr__{dev} w={W_GMID} l={length} {areas(W_GMID)}")
            else:
                lines.append(f"{inst} dp gp vdd vdd sky130_fd_pr__{dev} w={W_GMID} l={length} {areas(W_GMID)}")
            saves += [f"@m.{inst}.msky130_fd_pr__{dev}[{q}]" for q in QUANTITIES]
    lines += [".control", "save " + " ".join(saves), "dc vg 0.1 1.8 0.02",
              "wrdata gmid.txt " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def gmid(folder, corner, vdd):
    ngspice(folder, "gmid", gmid_deck(folder / "header.spice", vdd))
    count = sum(len(lengths(dev)) for dev in DEVICES) * len(QUANTITIES)
    vgs, columns = spicerun.wrdata_columns(np.loadtxt(folder / "gmid.txt"), count)
    k = 0
    for dev in DEVICES:
        for length in lengths(dev):
            table = gmid_table(vgs, *(columns[k + n] for n in range(len(QUANTITIES))))
            k += len(QUANTITIES)
            path = OUT / f"gmid_{name_of(dev, length)}_{corner}.csv"
            head = (f"# generated by tools/tables.py --corner {corner}: sky130_fd_pr__{dev} W={W_GMID:g}um "
                    f"L={length:g}um nf=1, |Vds|={VDS:g} V, Vsb=0, DC sweep of |Vgs|, BSIM4 op vectors\n"
                    "vgs_v,id_ua,gm_id_per_v,id_w_ua_per_um,gm_gds,ft_ghz,cgg_w_ff_per_um,vth_v,vdsat_v,gm_us")
            np.savetxt(path, table, delimiter=",", header=head, comments="", fmt="%.5g")


def delay_deck(header, vdd):
    """FO1, FO4 and starved-stage delays in one transient; every instance is independent."""
    L = L_DELAY
    lines = ["* delay table", f'.include "{header}"', f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 0.5n 20p 20p 6n 14n)", ".options method=trap"]
    lines += [".subckt tinv a y vdd wn=1 wp=2",
              f"xn y a 0 0 sky130_fd_pr__nfet_01v8 w={{wn}} l={L} {areas('wn')}",
              f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={{wp}} l={L} {areas('wp')}", ".ends",
              ".subckt tstarve a y vdd bn bp wn=1 wp=2",
              f"xn y a sn 0 sky130_fd_pr__nfet_01v8 w={{wn}} l={L} {areas('wn')}",
              f"xsn sn bn 0 0 sky130_fd_pr__nfet_01v8 w={{2*wn}} l={L} {areas('2*wn')}",
              f"xp y a sp vdd sky130_fd_pr__pfet_01v8 w={{wp}} l={L} {areas('wp')}",
              f"xsp sp bp vdd vdd sky130_fd_pr__pfet_01v8 w={{2*wp}} l={L} {areas('2*wp')}", ".ends",
              ".subckt tinvl a y vdd wn=1 wp=2",
              f"xn y a 0 0 sky130_fd_pr__nfet_01v8 w={{wn}} l={L_LOGIC} {areas('wn')}",
              f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={{wp}} l={L_LOGIC} {areas('wp')}", ".ends"]
    meas = []
    rows = []
    for i, (wn, wp) in enumerate(INVERTERS):
        size = f"wn={wn} wp={wp}"
        for fo in (1, 4):
            tag = f"f{fo}_{i}"
            lines.append(f"xa{tag} in a{tag} vdd tinv {size}")          # shapes the edge
            lines.append(f"xd{tag} a{tag} y{tag} vdd tinv {size}")      # the inverter measured
            lines += [f"xl{tag}_{k} y{tag} z{tag}_{k} vdd tinv {size}" for k in range(fo)]
            rows.append(("fo%d" % fo, wn, wp, "", tag))
        for current in STARVE_UA:
            tag = f"s{i}_{current}"
            # mirror: an ideal current into an NMOS diode (2 Wn), whose copy feeds a PMOS diode (2 Wp)
            lines += [f"i{tag} vdd bn{tag} {current}u",
                      f"xdn{tag} bn{tag} bn{tag} 0 0 sky130_fd_pr__nfet_01v8 w={2 * wn} l={L} {areas(2 * wn)}",
                      f"xcn{tag} bp{tag} bn{tag} 0 0 sky130_fd_pr__nfet_01v8 w={2 * wn} l={L} {areas(2 * wn)}",
                      f"xdp{tag} bp{tag} bp{tag} vdd vdd sky130_fd_pr__pfet_01v8 w={2 * wp} l={L} {areas(2 * wp)}"]
            stage = f"vdd bn{tag} bp{tag} tstarve {size}"
            lines += [f"xa{tag} in a{tag} vdd tinv {size}",
                      f"xb{tag} a{tag} b{tag} {stage}",      # starved stage: sets the input edge
                      f"xd{tag} b{tag} y{tag} {stage}",      # the stage measured
                      f"xl{tag} y{tag} z{tag} {stage}"]      # its load: one equal stage
            rows.append(("starved", wn, wp, current, tag))
    for i, (wn, wp) in enumerate(INVERTERS_LOGIC):
        size = f"wn={wn} wp={wp}"
        for fo in (1, 3, 4):
            tag = f"g{fo}_{i}"
            lines.append(f"xa{tag} in a{tag} vdd tinvl {size}")
            lines.append(f"xd{tag} a{tag} y{tag} vdd tinvl {size}")
            lines += [f"xl{tag}_{k} y{tag} z{tag}_{k} vdd tinvl {size}" for k in range(fo)]
            rows.append(("fo%d" % fo, wn, wp, "", tag, L_LOGIC))
    for kind, wn, wp, current, tag, *_ in rows:
        src = f"a{tag}" if kind != "starved" else f"b{tag}"
        h = vdd / 2
        # first edge of the source node at 0.5 ns is a fall of a (rise of in): y rises
        meas.append(f"meas tran lh_{tag} trig v({src}) val={h} fall=1 targ v(y{tag}) val={h} rise=1")
        meas.append(f"meas tran hl_{tag} trig v({src}) val={h} rise=1 targ v(y{tag}) val={h} fall=1")
    lines += [".control", "tran 2p 14n", *meas, ".endc", ".end", ""]
    return "\n".join(lines), rows


def delay_lines(values, rows):
    """CSV lines of the delay table from the deck's measures (lh_TAG: output rising, hl_TAG: falling)."""
    out = []
    for kind, wn, wp, current, tag, *length in rows:
        lh, hl = values.get(f"lh_{tag.lower()}"), values.get(f"hl_{tag.lower()}")
        if lh is None or hl is None:
            raise spicerun.SpiceError(f"delay {tag}: no measure")
        if not (0 < lh < 1e-7 and 0 < hl < 1e-7):
            raise spicerun.SpiceError(f"delay {tag}: {lh}, {hl} s is no gate delay")
        out.append(f"{kind},{wn:g},{wp:g},{(length or [L_DELAY])[0]:g},{current},{lh * 1e12:.2f},{hl * 1e12:.2f},"
                   f"{(lh + hl) * 0.5e12:.2f}")
    return out


def delay(folder, corner, vdd):
    text, rows = delay_deck(folder / "header.spice", vdd)
    out = delay_lines(ngspice(folder, "delay", text), rows)
    head = (f"# generated by tools/tables.py --corner {corner}: inverters at L={L_DELAY:g}um (and {L_LOGIC:g}um where l_um says); "
            "foN = plain inverter into N equal inverters; starved = inverter with 2x-wide NMOS/PMOS starving devices "
            "(1:1 mirrors of istarve_ua) into one equal stage; delays 50%-50%, input edge from an equal stage\n"
            "kind,wn_um,wp_um,l_um,istarve_ua,tplh_ps,tphl_ps,tpd_ps")
    (OUT / f"delay_{corner}.csv").write_text(head + "\n" + "\n".join(out) + "\n")


def one_corner(corner):
    folder = ROOT / "build" / "tables" / f"run_{corner}"
    spicerun.local_corner(corner, folder)
    vdd = spicerun.CORNERS[corner][1]
    gmid(folder, corner, vdd)
    delay(folder, corner, vdd)
    shutil.rmtree(folder)          # decks and logs stay only when a run failed
    return corner


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[1])
    parser.add_argument("--corner", default="tt", help="tt, ss_hot, ff_cold or all")
    parser.add_argument("--jobs", type=int, default=1, help="corners run side by side")
    args = parser.parse_args()
    corners = list(spicerun.CORNERS) if args.corner == "all" else [args.corner]
    if any(c not in spicerun.CORNERS for c in corners):
        parser.error(f"unknown corner {args.corner}")
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for corner in pool.map(one_corner, corners):
                print(f"tables written for {corner} in {OUT}", file=sys.stderr)
    except spicerun.SpiceError as err:
        print(f"tables: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
