"""Phase-domain check of kanto_dsm on the RTL's own output.

Reads the dump of tb/kanto_dsm_tb.sv: per rising edge k of DIVOUT, the P and D that the divider and the
DTC see at that edge (both presented at the fall before it). An ideal VCO runs at (N + alpha) * 50 MHz,
period Tv; an ideal divider counts 16 + P periods a cycle; an ideal DTC delays edge k by D(k) LSBs of
8/G VCO periods (G = DTC codes per VCO period, times 8). The reference edges are k * Tref. In units of Tv:

    t(k+1) = t(k) + 16 + P_cycle(k)        P_cycle(k) = P(k)     if P_AHEAD = 1 (the P seen at rise k
                                                                  sets the cycle that starts there)
                                           P_cycle(k) = P(k + 1) if P_AHEAD = 0 (the P presented during a
                                                                  cycle, after its fall, sets that cycle)
    e(k)   = t(k) + D(k) * 8/G - k * (N + alpha)

With the right pairing, e(k) is the rounding of D alone: |e(k)| <= (0.5 + 512/2^RB) LSB for every edge
(more only where D saturates at 511). The check also shows that it has teeth: the same sequences with D
one edge off, or under the other divider convention, must break that bound whenever alpha != 0.

Prints per case the worst |e| in LSB and ps to stderr, and 'N passed, N failed' (the bench's checks plus
these) as its last line on stdout; exits non-zero on any failure.
"""

import sys
from pathlib import Path

import numpy as np

RB = 14                      # residue bits of the D product, as in rtl/kanto_dsm.sv
T_REF_PS = 20000.0           # 50 MHz
TRUNC = 512.0 / 2 ** RB      # truncation of the residue, in LSB


class DumpError(ValueError):
    pass


def read_dump(path):
    """Cases {(case, p_ahead): {n, frac, g, k, p, d}} and the bench's 'tb:' line of a dump."""
    cases, tb_line = {}, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if words and words[0] == "edge":
            try:
                if len(words) != 9:
                    raise ValueError(f"{len(words) - 1} fields, not 8")
                case, n, frac, g, ahead, k, p, d = (int(w) for w in words[1:9])
            except ValueError as err:
                raise DumpError(f"{path}:{number}: garbled edge line ({err})") from None
            if ahead not in (0, 1) or g <= 0 or not 0 <= d <= 511 or not 0 <= p <= 15:
                raise DumpError(f"{path}:{number}: values out of range: {line.strip()}")
            entry = cases.setdefault((case, ahead), {"n": n, "frac": frac, "g": g, "k": [], "p": [], "d": []})
            if (entry["n"], entry["frac"], entry["g"]) != (n, frac, g):
                raise DumpError(f"{path}:{number}: case {case} changes its operating point")
            entry["k"].append(k)
            entry["p"].append(p)
            entry["d"].append(d)
        elif line.startswith("tb:"):
            tb = line.split()
            if len(tb) != 5 or tb[2] != "passed," or tb[4] != "failed" or not (tb[1].isdigit() and tb[3].isdigit()):
                raise DumpError(f"{path}:{number}: garbled bench result {line.strip()!r}")
            tb_line = line
    return cases, tb_line


def edge_errors(p, d, n, alpha, g, ahead):
    """e(k) in LSB for edges 0..len-1 (the last edge is dropped under P_AHEAD = 0: its cycle is unknown)."""
    p = np.asarray(p, dtype=float)
    d = np.asarray(d, dtype=float)
    if p.ndim != 1 or p.shape != d.shape or len(p) < 2 or g <= 0:
        raise DumpError(f"edge_errors: P and D of {p.shape} and {d.shape} edges, G {g}")
    cycle = p if ahead else np.append(p[1:], np.nan)   # P_cycle(k)
    if not ahead:
        cycle, p, d = cycle[:-1], p[:-1], d[:-1]
    t = np.concatenate(([0.0], np.cumsum(16.0 + cycle)[:-1]))
    k = np.arange(len(t))
    lsb = 8.0 / g                                     # one D code in VCO periods
    return (t + d * lsb - k * (n + alpha)) / lsb


def worst(e):
    """The largest magnitude of a sequence, whatever its sign; an empty one raises."""
    e = np.asarray(e, dtype=float)
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise DumpError("worst: no finite values")
    return float(np.max(np.abs(e)))


def judge(c, ahead):
    """Errors of one case against its bound: rounding plus truncation, and, where D sits at 511
    because r*G/8 > 511.5, the shortfall that saturation can make (known from e, since the exact
    code is D + e)."""
    n, frac, g = c["n"], c["frac"], c["g"]
    alpha = frac / 2 ** 24
    d = np.asarray(c["d"], dtype=float)
    e = edge_errors(c["p"], c["d"], n, alpha, g, ahead)
    allowed = 0.5 + TRUNC + 1e-9
    sat = d[:len(e)] == 511
    worst_free = worst(e[~sat]) if np.any(~sat) else 0.0
    sat_excess = float(np.max(-e[sat])) if np.any(sat) else 0.0   # saturated D is short of the exact code
    limit_sat = g / 8.0 - 511.0 + TRUNC + 1e-9
    ok = worst_free <= allowed and sat_excess <= max(limit_sat, allowed)
    return {"e": e, "alpha": alpha, "allowed": allowed, "saturated": int(np.sum(sat)), "worst": worst(e),
            "worst_free": worst_free, "sat_excess": sat_excess, "ok": bool(ok)}


def wrong_pairings(c, ahead):
    """Worst |e - mean| with D one edge late and under the other divider convention: both must
    break the bound when alpha != 0, or the check has no teeth."""
    alpha = c["frac"] / 2 ** 24
    late = edge_errors(c["p"][1:], c["d"][:-1], c["n"], alpha, c["g"], ahead)
    other = edge_errors(c["p"], c["d"], c["n"], alpha, c["g"], 1 - ahead)
    return worst(late - np.mean(late)), worst(other - np.mean(other))


def main(path):
    try:
        cases, tb_line = read_dump(path)
    except (OSError, DumpError) as err:
        print(f"dsm_check: {err}", file=sys.stderr)
        print("0 passed, 1 failed")
        return 1
    passed = failed = 0
    if tb_line is None or not cases:
        print(f"dsm_check: no bench result in {path}", file=sys.stderr)
        print("0 passed, 1 failed")
        return 1
    words = tb_line.split()
    passed += int(words[1])
    failed += int(words[3])

    def check(ok, what):
        nonlocal passed, failed
        if ok:
            passed += 1
        else:
            failed += 1
            print(f"FAIL {what}", file=sys.stderr)

    for (case, ahead), c in sorted(cases.items()):
        r = judge(c, ahead)
        tv_ps = T_REF_PS / (c["n"] + r["alpha"])
        lsb_ps = tv_ps * 8.0 / c["g"]
        label = f"case {case} P_AHEAD={ahead} N={c['n']}+{r['alpha']:.6f} G={c['g']}"
        check(r["ok"], f"{label}: |e| up to {r['worst_free']:.3f} LSB (allowed {r['allowed']:.3f}), "
                       f"saturated {r['sat_excess']:.3f}")
        lines = [f"{label}: {len(r['e'])} edges, |e| max {r['worst']:.3f} LSB = {r['worst'] * lsb_ps:.2f} ps "
                 f"(LSB {lsb_ps:.2f} ps), {r['saturated']} saturated"]
        if c["frac"]:
            worst_late, worst_other = wrong_pairings(c, ahead)
            check(worst_late > 2 * r["allowed"] and worst_other > 2 * r["allowed"],
                  f"{label}: a wrong pairing passed (D late {worst_late:.2f}, other P {worst_other:.2f} LSB)")
            lines.append(f"    wrong pairings: D one edge late {worst_late:.1f} LSB, other P convention "
                         f"{worst_other:.1f} LSB (both must be far above {r['allowed']:.2f})")
        print("\n".join(lines), file=sys.stderr)

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/dsm/dsm_dump.txt"))
