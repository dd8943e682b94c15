"""Tests of rtl/kanto_lockdet.sv alone, on samples of explicit edge timelines with an ideal PFD in Python.
Run: python3 tb/test_lockdet.py [test ...]"""

import bisect
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

TB = Path(__file__).resolve().parent
ROOT = TB.parent
for p in (ROOT, TB):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))


T = 20.0                 # ns, REF period
N_DIV = 18               # ratio, for the fall's delay of 8 VCO periods
T_EN = 0.25              # ns, the PFD leaves reset just after REF's rise at 0
WIN = 0.5                # ns, LOCKWIN
PHASES = [-T + (i + 0.5) * 2 * T / 40 for i in range(40)]
DRIFTS = (0.005, -0.005, 0.02, -0.02, 0.1, -0.1)
KP, KI = 0.12, 0.004     # loop of about 1 MHz at 50 MHz, near critical damping


class Pfd:
    """Ideal tri-state PFD by edge order. EARLY changes at a pair's first edge (REF first: 1),
    LOCKWIN at its second (pulse shorter than WIN); an edge of the input already ahead is a slip."""

    def __init__(self):
        self.state, self.start, self.slips = 0, 0.0, []
        self.early, self.lockwin = [(-1e9, 0)], [(-1e9, 0)]
        self.errors = []

    def ref(self, t):
        if self.state == 0:
            self.state, self.start = 1, t
            self.early.append((t, 1))
        elif self.state == 1:
            self.slips.append(t)
        else:
            self._pair(t, -(t - self.start))

    def fb(self, t):
        if self.state == 0:
            self.state, self.start = -1, t
            self.early.append((t, 0))
        elif self.state == -1:
            self.slips.append(t)
        else:
            self._pair(t, t - self.start)

    def _pair(self, t, e):
        self.state = 0
        self.errors.append((t, e))
        self.lockwin.append((t, int(abs(e) < WIN)))


def level(changes, t):
    """The value of a list of (time, value) changes just before t."""
    i = bisect.bisect_left([tc for tc, _ in changes], t)
    return changes[max(i - 1, 0)][1]


def gray(x):
    return x ^ (x >> 1)


def timeline(e0, eps, n_fb, closed=False, shape=None, t_en=T_EN):
    """FB rise times and the PFD that paired them. REF rises at m*T; the PFD leaves reset at t_en;
    the first FB rise is at T + e0. closed: a PI loop on the PFD's pulses; shape: explicit FB times."""
    pfd = Pfd()
    refs = [m * T for m in range(int((n_fb + 4) * T * 1.3 / T) + 8)]
    fbs = list(shape) if shape is not None else []
    ri = 0
    t = T + e0
    integ, seen = 0.0, 0
    for k in range(n_fb):
        if shape is None:
            fbs.append(t)
        t_fb = fbs[k]
        while ri < len(refs) and refs[ri] <= t_fb:
            if refs[ri] >= t_en:
                pfd.ref(refs[ri])
            ri += 1
        if t_fb >= t_en:
            pfd.fb(t_fb)
        if shape is None:
            period = T * (1 + eps)
            if closed:
                for _, e in pfd.errors[seen:]:
                    integ += e
                seen = len(pfd.errors)
                last = pfd.errors[-1][1] if pfd.errors else 0.0
                period -= KP * last + KI * integ
            t = t_fb + period
    end = fbs[-1] + T
    while ri < len(refs) and refs[ri] <= end:
        pfd.ref(refs[ri])
        ri += 1
    return refs, fbs, pfd


def samples(refs, fbs, pfd, eps=0.0):
    """(gray REF count, EARLY, LOCKWIN) at each DIVOUT fall, and the fall times."""
    out, falls = [], []
    delay = 8 * T * (1 + eps) / N_DIV
    for t_fb in fbs:
        tau = t_fb + delay
        count = bisect.bisect_left(refs, tau)
        out.append((gray(count % 8), level(pfd.early, tau), level(pfd.lockwin, tau)))
        falls.append(tau)
    return out, falls


def through_two_flops(stream):
    return [(0, 0, 0), (0, 0, 0)] + stream


def ungray(g):
    b = 0
    while g:
        b ^= g
        g >>= 1
    return b


def allowed(n, early, lockwin):
    if lockwin:
        return {n % 8}
    return {n % 8, (n - 1) % 8} if early else {n % 8, (n + 1) % 8}


def reference(stream):
    """The rule written with sets: the pairings every sample since the last slip allows; a sample
    that allows none of them is a slip, and the pairing moves to the allowed one nearest the old.
    Returns the samples that are slips and the first sample at which one pairing is left."""
    s, slips, single = None, [], None
    for i, (g, e, w) in enumerate(stream):
        n = ungray(g) - i
        a = allowed(n, e, w)
        if s is None:
            s = a
        elif s & a:
            s = s & a
        else:
            slips.append(i)

            def circ(x):
                return min(min((x - y) % 8, (y - x) % 8) for y in s)
            s = {min(a, key=circ)}
        if single is None and len(s) == 1:
            single = i
    return slips, single


def naive(stream):
    """The first plan's rule: a slip wherever n (REF count minus own count) changes."""
    ns = [(ungray(g) - i) % 8 for i, (g, _, _) in enumerate(stream)]
    return [i for i in range(1, len(ns)) if ns[i] != ns[i - 1]]


async def start(dut):
    dut.run.value = 0
    dut.lms_ran.value = 0
    dut.ref_cnt_g.value = 0
    dut.early.value = 0
    dut.lockwin.value = 0
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk_n, 20, unit="ns").start())
    for _ in range(3):
        await FallingEdge(dut.clk_n)
    await RisingEdge(dut.clk_n)
    dut.rst_n.value = 1


async def drive(dut, stream, run=None, lms_ran=None):
    """One sample a fall (inputs set half a period before it); returns lock, slip and slip_cnt_g
    after each fall."""
    out = []
    for i, (g, e, w) in enumerate(stream):
        dut.ref_cnt_g.value = g
        dut.early.value = e
        dut.lockwin.value = w
        dut.run.value = 1 if run is None else run[i]
        dut.lms_ran.value = 1 if lms_ran is None else lms_ran[i]
        await FallingEdge(dut.clk_n)
        await Timer(1, "ns")
        out.append((int(dut.lock.value), int(dut.slip.value), int(dut.slip_cnt_g.value)))
        await RisingEdge(dut.clk_n)
    dut.run.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk_n)
    await RisingEdge(dut.clk_n)
    return out


def check_gray_count(out, n_slips):
    values = [o[2] for o in out]
    for a, b in zip(values, values[1:]):
        assert bin(a ^ b).count("1") <= 1, f"slip_cnt_g stepped {a:03b} -> {b:03b}"
    steps = sum(1 for a, b in zip(values, values[1:]) if a != b)
    assert steps == n_slips, f"slip_cnt_g moved {steps} times for {n_slips} slips"


async def run_case(dut, refs, fbs, pfd, eps, cut=None):
    """Runs the samples of a timeline, those before the time cut only (its PFD slips before it too)."""
    stream, falls = samples(refs, fbs, pfd, eps)
    if cut is not None:
        keep = bisect.bisect_left(falls, cut)
        stream, falls = stream[:keep], falls[:keep]
        pfd.slips = [t for t in pfd.slips if t < cut]
    seen = through_two_flops(stream)
    out = await drive(dut, seen, run=[0, 0] + [1] * len(stream))
    rtl = [i - 2 for i, o in enumerate(out) if o[1]]
    ref_slips, single = reference(stream)
    check_gray_count(out, len(rtl))
    return stream, falls, rtl, ref_slips, single


def classify(pfd, falls, rtl, single):
    """'exact' when the detector counts the PFD's slips; 'first unobservable' when it counts one
    fewer and the PFD's first slip came before the samples fixed the pairing; else 'wrong'."""
    if len(rtl) == len(pfd.slips):
        return "exact"
    t_single = falls[single] if single is not None else float("inf")
    if len(rtl) == len(pfd.slips) - 1 and pfd.slips[0] < t_single:
        return "first unobservable"
    return "wrong"


def latencies(pfd, falls, rtl):
    """Samples from each PFD slip to the detector's slip after it; each must come before the next."""
    out = []
    for j, t_s in enumerate(pfd.slips):
        nxt = pfd.slips[j + 1] if j + 1 < len(pfd.slips) else float("inf")
        hits = [i for i in rtl if t_s < falls[i] + 1e-9 and falls[i] < nxt + T]
        if hits:
            first = min(hits)
            out.append(sum(1 for f in falls if t_s < f <= falls[first]))
    return out


@cocotb.test()
async def test_pfd_model_known_answers(dut):
    """The Python PFD and sampling on hand-made edges."""
    p = Pfd()
    for kind, t in (("r", 20), ("f", 23), ("f", 38), ("r", 40), ("r", 60), ("r", 80), ("f", 81)):
        (p.ref if kind == "r" else p.fb)(t)
    # REF 20 / FB 23: 3 ns, REF first. FB 38 / REF 40: 2 ns, FB first. REF 60, REF 80 (slip), FB 81.
    assert [round(e, 6) for _, e in p.errors] == [3.0, -2.0, 21.0], p.errors
    assert p.slips == [80], p.slips
    assert level(p.early, 39) == 0 and level(p.early, 24) == 1 and level(p.early, 90) == 1
    assert level(p.lockwin, 90) == 0
    q = Pfd()
    q.ref(20.0)
    q.fb(20.3)
    assert level(q.lockwin, 21) == 1 and level(q.early, 21) == 1
    q.fb(39.0)
    q.fb(58.0)
    assert q.slips == [58.0] and level(q.early, 59) == 0
    refs, fbs, pfd = timeline(3.0, 0.0, 4)
    s, falls = samples(refs, fbs, pfd)
    # FB at 23 ns, its fall 8.89 ns later; REF rises before it: 0 and 20 -> count 2
    assert abs(falls[0] - (23 + 8 * T / N_DIV)) < 1e-9 and s[0] == (gray(2), 1, 0), s[0]
    assert naive([(gray(2), 0, 0), (gray(3), 0, 0), (gray(5), 0, 0)]) == [2]
    assert ungray(gray(5)) == 5 and ungray(gray(6)) == 6


@cocotb.test()
async def test_first_slip_known_answer(dut):
    """Two timelines whose samples are the same, one with a PFD slip and one without: no rule on
    these inputs can count both, so a slip before the pairing is fixed is not counted."""
    await start(dut)
    # a: FB 15.1 ns after REF and 0.2 ns later each cycle; the PFD slips at its 26th edge
    a = [T + 15.1 + k * (T + 0.2) for k in range(40)]
    # b: the PFD starts one REF later, FB 8 ns after the next REF and closing to 0.6 ns; then as a
    b = [(k + 2) * T + 8.0 - 7.4 * k / 25 for k in range(26)] + a[26:]
    ra, fa, pa = timeline(0, 0, 40, shape=a)
    rb, fb, pb = timeline(0, 0, 40, shape=b, t_en=T + 0.25)
    sa, _ = samples(ra, fa, pa)
    sb, _ = samples(rb, fb, pb)
    assert len(pa.slips) == 1 and len(pb.slips) == 0, (pa.slips, pb.slips)
    assert sa == sb, [(k, x, y) for k, (x, y) in enumerate(zip(sa, sb)) if x != y]
    assert any(w for _, _, w in sa[26:]), "a's pulse after its slip is inside the window"
    oa = await drive(dut, through_two_flops(sa), run=[0, 0] + [1] * 40)
    ob = await drive(dut, through_two_flops(sb), run=[0, 0] + [1] * 40)
    assert oa == ob and not any(o[1] for o in oa), "the detector counts no slip on either"


@cocotb.test()
async def test_naive_rule_flags_acquisition(dut):
    """Second review, case 4: FB 3 ns after REF, the PFD pairs it with the next REF (17 ns DN); the
    loop delays FB onto that edge, so DIVOUT's fall crosses REF's rise. The naive count flags it;
    neither the PFD nor the detector slips."""
    await start(dut)
    refs, fbs, pfd = timeline(-17.0, 0.0, 200, closed=True)
    assert abs(fbs[0] - 3.0) < 1e-9 and abs(pfd.errors[0][1] + 17.0) < 1e-9, pfd.errors[:1]
    stream, falls, rtl, ref_slips, _ = await run_case(dut, refs, fbs, pfd, 0.0)
    flagged = naive(stream)
    dut._log.info("case 4: PFD slips %d, naive rule %d at samples %s, detector %d",
                  len(pfd.slips), len(flagged), flagged, len(rtl))
    assert len(pfd.slips) == 0
    assert len(flagged) >= 1, "the known answer: the naive rule flags this acquisition"
    assert rtl == [] and ref_slips == []
    assert abs(pfd.errors[-1][1]) < WIN, "the loop should have acquired"


@cocotb.test()
async def test_acquisition_every_phase(dut):
    """Closed loop from 40 starting phases over -T..T, with no offset and with +-1 % of frequency."""
    await start(dut)
    bad, naive_flags, rows = [], 0, {}
    for eps in (0.0, 0.01, -0.01):
        for e0 in PHASES:
            refs, fbs, pfd = timeline(e0, eps, 300, closed=True)
            stream, falls, rtl, ref_slips, single = await run_case(dut, refs, fbs, pfd, eps)
            naive_flags += len(naive(stream)) > 0
            verdict = classify(pfd, falls, rtl, single)
            rows[verdict] = rows.get(verdict, 0) + 1
            if rtl != ref_slips or verdict == "wrong":
                bad.append((eps, round(e0, 2), len(pfd.slips), len(rtl), rtl, ref_slips))
            if eps == 0.0 and (pfd.slips or rtl):
                bad.append(("slip without offset", round(e0, 2), len(pfd.slips), len(rtl)))
            if abs(pfd.errors[-1][1]) >= WIN:
                bad.append(("not acquired", eps, round(e0, 2), pfd.errors[-1][1]))
    dut._log.info("acquisition, 120 runs: %s; the naive rule flagged %d of them", rows, naive_flags)
    assert not bad, bad


@cocotb.test()
async def test_drift_every_phase(dut):
    """Open loop at a fixed frequency offset from 40 starting phases: every PFD slip counted, each
    before the next, except a first slip that came before the samples could fix the pairing."""
    await start(dut)
    bad = []
    for eps in DRIFTS:
        rows, lat_max, total = {}, 0, 0
        n_fb = int(max(120, 4.5 / abs(eps)))
        for e0 in PHASES:
            refs, fbs, pfd = timeline(e0, eps, n_fb)
            # the run ends at a PFD slip, one slip period after the one before, which must be seen by then
            assert len(pfd.slips) >= 3, (eps, e0, pfd.slips)
            stream, falls, rtl, ref_slips, single = await run_case(dut, refs, fbs, pfd, eps, cut=pfd.slips[-1])
            verdict = classify(pfd, falls, rtl, single)
            rows[verdict] = rows.get(verdict, 0) + 1
            total += len(pfd.slips)
            lat = latencies(pfd, falls, rtl)
            lat_max = max([lat_max] + lat)
            if rtl != ref_slips or verdict == "wrong":
                bad.append((eps, round(e0, 2), len(pfd.slips), len(rtl), rtl, ref_slips))
            expected = len(pfd.slips) - (verdict == "first unobservable")
            if len(lat) != expected:
                bad.append(("late or doubled", eps, round(e0, 2), lat, len(pfd.slips)))
            if not pfd.slips:
                bad.append(("no PFD slip in a drift run", eps, round(e0, 2)))
        dut._log.info("drift %+.1f %%: %d PFD slips over 40 phases, %s, latency at most %d samples",
                      100 * eps, total, rows, lat_max)
    assert not bad, bad


@cocotb.test()
async def test_lock_count(dut):
    """LOCK after exactly 128 LOCKWIN samples once lms_ran; falls at once on a miss, on run low and
    on a slip; no count while lms_ran is low."""
    await start(dut)
    good = [(gray(i % 8), 0, 1) for i in range(400)]
    lms = [0] * 20 + [1] * 380
    out = await drive(dut, good[:300], lms_ran=lms[:300])
    locks = [o[0] for o in out]
    assert not any(locks[:20 + 127]), "LOCK before 128 samples"
    assert locks[20 + 127] == 1 and all(locks[20 + 127:]), "LOCK at the 128th sample"
    miss = [(gray(i % 8), 0, 1 if i != 150 else 0) for i in range(300)]
    out = await drive(dut, miss)
    locks = [o[0] for o in out]
    assert locks[127] == 1 and locks[149] == 1 and locks[150] == 0, "a miss drops LOCK at once"
    assert locks[151 + 126] == 0 and locks[151 + 127] == 1, "128 more after the miss"
    run = [1] * 200 + [0] + [1] * 139
    out = await drive(dut, [(gray(i % 8), 0, 1) for i in range(340)], run=run)
    locks = [o[0] for o in out]
    assert locks[199] == 1 and locks[200] == 0, "run low drops LOCK"
    assert locks[201 + 126] == 0 and locks[201 + 127] == 1, "128 more after run returns"
    # a slip with LOCKWIN high: n jumps by two while the window says the pairing is n
    slipped = [(gray(i % 8), 0, 1) for i in range(150)] + [(gray((i + 2) % 8), 0, 1) for i in range(150, 300)]
    out = await drive(dut, slipped)
    assert out[149][0] == 1 and out[150][1] == 1 and out[150][0] == 0, "a slip drops LOCK"
    assert sum(o[1] for o in out) == 1


def run_lockdet(tests=None, build_dir=ROOT / "build/seq/lockdet", rtl=ROOT / "rtl/kanto_lockdet.sv"):
    import run_logic
    return run_logic.run_block("test_lockdet", "kanto_lockdet", rtl, build_dir, tests)


if __name__ == "__main__":
    sys.exit(run_lockdet(sys.argv[1:] or None))
