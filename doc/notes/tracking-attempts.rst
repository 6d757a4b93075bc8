Tracking under wander: attempts
===============================

The tracking row (bench ``blocks``, ``tracking_errors`` max 0 over at least 1e6 PRBS31 bits a bit)
is judged at four wander phases, each a run from reset, with the worst printed. The eye scan with
frozen taps passed or failed by the phase at which training met the wander (R28), and the tracking
data tap followed the edge loop's dither (R29). We tried five versions of the scan under the
running loop, and the logic note's phase selection and eye scan sections describe the one kept.

Every figure of the first table is from the model, ``tb/run_logic.py --blocks`` on the block bench
parameters of the last CI run at each corner (8,000,192 bits a phase), three phases at a time. The frozen-tap row
comes from the testbench binary of the earlier logic, run directly on the same flattened sets.
Errors are given at 0, 90, 180 and 270 degrees, and the ratio is the lowest ``xtalk_eye_ratio`` of
the phases that trained.

.. list-table::
   :header-rows: 1

   * - logic
     - tt errors
     - tt ratio
     - ss_hot errors
     - ss_hot ratio
     - ff_cold errors
     - ff_cold ratio
   * - frozen-tap scan (before)
     - 540, 3608, training failed, 4848
     - -0.358
     - not run
     - not run
     - not run
     - not run
   * - 1: loop in the scan, halves from the middle, 96-cycle reacquisition
     - training failed, 421, 2808, 2785
     - -0.259
     - not run
     - not run
     - not run
     - not run
   * - 2: as 1 with 256-cycle reacquisition and the scan's data tap within the centre plus or minus 3
     - 0, 0, 382, 358
     - -0.224
     - 0, 0, 301, 17
     - -0.144
     - not run
     - not run
   * - 3: as 2, each offset ranked by its own opening and its earlier neighbour's
     - 0, 0, 0, 0
     - 0.272
     - 0, 0, 0, 0
     - 0.464
     - 4618, training failed, 0, 0
     - -0.220

All three, and attempt 4, keep the data tap on the hold pair's anchor and cut ``SETTLE`` to 7 cycles. Training took
at most 113.1 us at tt in attempt 1, and 127.8 us at tt, 126.5 us at ss_hot and 127.9 us at ff_cold
in attempts 2 and 3, against the row's 150 us.

In attempt 2 the bits that lost chose offset 0. They sampled from about -320 to +150 ps of the bit
centre under tracking and met the crosstalk peak, with eyes of -58 to -69 mV at tt 180 degrees,
while every bit at +1 sampled from about -195 to +295 ps with an open eye. The scan measured the
offset-0 opening as wide as that of +1 (for example 45 against 41 codes), because a point of 16
PRBS7 words rarely carries the aggressor patterns that close the eye there. The late neighbour +2,
which the loop's spread already pushes against the next bit, measured 5 to 15 codes and so held
the rank of +1 below that of 0. Attempt 3 leaves the later neighbour out of the rank, because the
running loop's spread is already inside every opening, and all bits at both corners chose +1.

The rule rests on the eye scan note's open point: the edge-centred tap lies about 90 ps before the
bit centre on this channel, and the crosstalk peak lies on the early side, which the earlier
neighbour covers. A channel whose crosstalk peaks after the bit centre would need the later
neighbour instead, and the logic bench case ``track_3_4`` is one (below).

The miss at ff_cold and attempt 4
---------------------------------

At ff_cold attempt 3 gave 4,618 errors at 0 degrees, where bits 0 and 1 tied offsets 0 and +1
and took 0, and failed at 90 degrees with no common VREF code. The design review (R35) traced the
cause: the loop took its votes from the data sampler under
scan and cleared its window on every flagged word, so at the far codes of an offset it stood
still while the wander carried the edge away, and the edge sampler on the scanned VREF left the
crossing.

Attempt 4 votes through the scan from a per-bit PRBS7 reference locked in the scan's
lead-in, keeps voting on flagged words, holds the edge sampler at the lead-in's code, and breaks
equal ranks by the offset's own opening (R36). It keeps the reacquisition periods. After the
channel's sum was made independent of the order of its callers (R38), the rank also drops an
offset whose own opening is under half the widest of the three, because in logic bench case
``xtalk_wander_0`` bit 4 (5, 3, 0, 52 and 35 codes from -2 to +2) took -1 on rank 3. Runs:
``make -C tb blocks`` on the block parameters of single-bench sign-off runs of bench blocks at
each corner on commit bfaaad4 (model, four phases side by side, 8,000,192 bits a phase, ratio
the lowest ``xtalk_eye_ratio``), on the merged channel and with the guard.

.. list-table::
   :header-rows: 1

   * - corner
     - errors at 0, 90, 180, 270 degrees
     - lost halves
     - training, us
     - ratio
   * - tt
     - 0, 0, 0, 0
     - 0
     - 125.10 to 127.70
     - 0.339
   * - ss_hot
     - 0, 0, 0, 0
     - 0
     - 125.97 to 126.44
     - 0.603
   * - ff_cold
     - 0, 0, 0, 0
     - 0
     - 124.34 to 127.93
     - 0.234

Every bit chose offset +1 in all twelve runs. Before the channel merge and the guard the errors,
lost halves and training times were the same, and the ratios 0.378, 0.557 and 0.250. The logic bench case ``track_3_4`` now fails: its
eight bits share one skew, so the aggressors switch with the victim and their crosstalk closes
the eye on the late side. Bits 3 and 5 measured +1 one to three codes wider than 0, took +1, and
under tracking sampled up to 308 ps after the bit centre, where the eye closed to -163 mV
(``+case=blocks`` on that case's set before the channel merge, 83 errors in 8.0e6 bits). The scan's PRBS7 points never
met the patterns that close it, and the earlier-neighbour rank, chosen for crosstalk that peaks
before the centre, does not look at the late side. The earlier logic took 0 on every bit of that
case, by one to three codes.

Three more ranks were tried against the logic bench, on the logic of attempt 4 with the channel
merged (``make -C tb logic``, 29 cases, model):

- The smallest opening of the offset and both neighbours, equal ranks to the larger own opening:
  ``track_3_4`` passed and ``xtalk_wander_180`` failed with 47 read bit errors on bits 2, 3 and 5.
- The same with the guard above: the same 47 errors.
- Attempt 5 (kept): the earlier-neighbour rank and the guard, with -1 or +1 taking over from 0
  only when its rank is more than four codes above 0's, or its rank at most four below and its own
  opening more than four codes wider. Every case passed, and on the block parameters of the
  neighbour pad load runs (model) the tracking run gave the same choices as attempt 4: 0 errors
  at every phase at tt, and 0, 0, 0 and 1 at ff_cold.

The registers that close the logic's timing (logic timing trial note) then moved the figures. On
the registered logic with attempt 5 (commit eb30333), ``track_3_4`` fails on bit 1 alone with 8
read bit errors, and single-bench runs of bench blocks at each corner, block parameters made in
the same run, gave:

.. list-table::
   :header-rows: 1

   * - corner
     - errors at 0, 90, 180, 270 degrees
     - lost halves
     - training, us
     - ratio
   * - tt
     - 0, 0, 0, 0
     - 0
     - 124.97 to 127.19
     - 0.331
   * - ss_hot
     - 0, 0, 0, 0
     - 0
     - 125.99 to 126.66
     - 0.506
   * - ff_cold
     - 8, 2781, 2, 9
     - 0
     - 124.32 to 128.00
     - 0.060

No half lost its edge, so the loop's fault of R35 is gone. At ff_cold 90 degrees the common VREF
code came out at 28, against 45 to 47 at the other phases, and the worst bit's eye under tracking
was 11.9 mV. The scan's points of 16 PRBS7 words cannot tell crosstalk that peaks before the bit
centre from crosstalk that peaks after it.

The scan's pattern
------------------

A scan point is 16 words, 128 bits, one period of the memory side's PRBS7, and each lane's stream
is the same sequence shifted (the seeds 1, 17, 35, 53, 71, 89, 107 and 125 put bits 0 to 7 at
shifts 0, 28, 19, 74, 20, 34, 75 and 49). So every point of a bit meets the same 127 joint
patterns of the victim and its two neighbours, and longer points would only repeat them. On
``track_3_4``'s set, ``+case=blocks`` on the registered logic (model, phase 0) measured bit 1 at
10, 45, 51, 51 and 9 codes for offsets -2 to +2; it took +1, where PRBS31 tracking gave an eye of
-149 mV against 216 mV quiet and 242 errors in 8.0e6 bits. The same run with three other seed
sets (1 to 8; 1 100 50 25 12 70 90 33; the default reversed) took +1 on one, three and no bits,
and every bit that took +1 failed the same way (eyes -109 to -173 mV), while in the four runs
the bits at 0 held 249 to 343 mV. The own openings of a failing +1 and a clean 0 differ by 0 to 8 codes, about what
the margin separates, so no rank of these openings can tell them apart; the scan needs a pattern
that holds more joint patterns of a bit and its neighbours than one PRBS7 period does. That is
not built (pending ``logic_failures``).

What was not run
----------------

- Attempts 1 and 2 at ff_cold, and attempt 1 at ss_hot, because attempt 2 and then 3 had replaced
  them.
- The frozen-tap scan at four phases at ss_hot and ff_cold.
- Other seeds, wander amplitudes and frequencies.
