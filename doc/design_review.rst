=====================================================
kanto-clock: cases from the second review of the plan
=====================================================

The second review of the plan (issue 4) raised four cases by reading the plan and the
specification; nothing was simulated by the review. Each case below held for the plan as it stood.
For each, this page says why it holds, the rule that answers it, and where the project stands on
it. The project's review table of the first round (DR1–DR12) is ``docs/review.md``.

Case 1: REF's duty cycle moves the ring out of its range
=========================================================

**Why it holds.** The monitor compares its line delay with REF's high time, which is ``k·T`` with
``k`` the duty cycle, and the specification allows 45 to 55 %. With the line matched at 50 %, a
45 % reference reads the line as about 11 % slow; a monitor that corrects most of a delay error
then speeds the ring by about 8 %, and a 55 % reference slows it by about as much. A ring whose
bands only just reach 0.78 and 1.03 GHz at 50 % loses an end of the output range. A bench driven
only by an ideal 50 % reference cannot see it.

**Rule.** The ring bench drives the monitor's REF at 45, 50 and 55 % duty and prints the worst
``fmin_ghz``, ``fmax_ghz`` and ``overlap_pct`` over the three, monitor on (the rows ``band_low``,
``band_high`` and ``band_overlap``); the bands and the monitor's linear range are sized for the
wider span. The ring_monitor bench (sensitivity) and the model take the same three duty cycles
when they are written.

**Stands.** Fixed for the ring bench: it drives the monitor's REF at 45, 50 and 55 % and the band
rows take the worst; the project's own rows ``duty45_band_low`` (``ring.fmin_d45_ghz`` ≤ 0.78) and
``duty55_band_high`` (``ring.fmax_d55_ghz`` ≥ 1.03) keep the case. The ring bench of 2026-12-20
showed it real: at tt the highest band reaches 1.446 GHz at 45 % and 1.227 GHz at 55 %; the bands
are wide enough at every corner (lowest 0.457, 0.332, 0.383 GHz at 45 %; highest 1.227, 1.149,
1.553 GHz at 55 %, at tt, ss_hot, ff_cold). The ring_monitor bench and the model are not built yet;
the rule stands in their rows of ``signoff/pending``.

Case 2: an offset of the EARLY sampler stops the LMS
=====================================================

**Why it holds.** The pump sets the locked phase; EARLY comes from a separate sampling flip-flop,
and nothing bounds the offset between the two. When that offset is larger than the sawtooth that a
wrong DTC gain leaves (±25 ps for a 4 % error at 0.8 GHz), EARLY hardly ever changes, its product
with ``sign(r − r̄)`` averages to zero, and sign-sign LMS leaves the gain wrong: about −28 dBc of
spur and 16 ps of jitter, past both limits. Decks that start with G converged never show it.

**Rule.** The EARLY decision is servoed to the pump's zero: a small trimmed delay ahead of the
EARLY sampler is adjusted until EARLY is high half the time (its own slow loop), and the residual
offset is measured at each corner by the pump bench (``early_offset_ps``) and carried into the
model's LMS. The LMS tests start from a wrong G with an EARLY offset of at least the measured one.

**Stands.** Not built yet: the LMS (``rtl/kanto_lms.sv``) does not exist; the rule stands in its
row of ``signoff/pending`` (``lms``, ``case_early_offset``). The PFD's EARLY element already decides from the order of
its own two flip-flops' edges, and the pump bench measures its offset from the pump's zero:
4.6, −5.0 and 8.5 ps at tt, ss_hot and ff_cold (no mismatch run yet), well under the 50 ps of the
case.

Case 3: near an integer ratio, the LMS drives a right gain away
================================================================

**Why it holds.** At a fraction such as 0.0001 the residue ramps over 10,000 reference cycles. The
1 MHz loop follows a slow gain error, so EARLY carries gain information only for a few tens of
cycles after each wrap. If ``r̄`` averages over fewer cycles than the ramp, ``r − r̄`` keeps one
sign for most of the ramp and G integrates EARLY's bias; a 2 % bias moves G by about 200 ppm a ramp,
more than the wrap restores. However long ``r̄`` is, a smaller fraction outlasts it.

**Rule.** For a fraction within a set distance of 0 or 1, the LMS calibrates G at a mid-range
fraction first and then holds it (frozen) at the requested fraction; the logic bench tests a
biased EARLY with a ramp longer than ``r̄``'s window.

**Stands.** Not built yet: the LMS does not exist; the rule stands in ``signoff/pending``
(``lms``, ``case_near_integer``).

Case 4: normal acquisition is read as a cycle slip
===================================================

**Why it holds.** The divider has no reset, so its phase is arbitrary when PEN rises. While the loop
pulls FB onto the next REF edge, DIVOUT's transition passes REF's falling edge, where the planned
detector samples it; two equal samples read as a slip although the PFD never slipped. LOL is set,
and with AUTO the sequencer leaves TRACK and searches again, so lock can take several attempts and
exceed 20 µs. The model's lock_time has no sequencer in it, so it passes.

**Rule.** A slip is two edges of one PFD input with none of the other between them (from the
PFD's own edge order), and a slip sets LOL only once LOCKED has been reached; TRACK has a timeout
of its own. The logic bench starts the loop from every starting phase of the divider.

**Stands.** Not built yet: the lock detector and the sequencer do not exist; the rule stands in
``signoff/pending`` (``lock_detector``, ``sequencer``, ``case_slip_from_edge_order``).
