Tracking under wander: attempts
===============================

The tracking row (bench ``blocks``, ``tracking_errors`` max 0 over at least 1e6 PRBS31 bits a bit)
is judged at four wander phases, each a run from reset, with the worst printed. The eye scan with
frozen taps passed or failed by the phase at which training met the wander (R28), and the tracking
data tap followed the edge loop's dither (R29). We tried three versions of the scan under the
running loop, and the logic note's phase selection and eye scan sections describe the one kept.

Every figure is from the model, ``tb/run_logic.py --blocks`` on the block bench parameters of the
last CI run at each corner (8,000,192 bits a phase), three phases at a time. The frozen-tap row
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
   * - 3: as 2, each offset ranked by its own opening and its earlier neighbour's (kept)
     - 0, 0, 0, 0
     - 0.272
     - 0, 0, 0, 0
     - 0.464
     - 4618, training failed, 0, 0
     - -0.220

All three keep the data tap on the hold pair's anchor and cut ``SETTLE`` to 7 cycles. Training took
at most 113.1 us at tt in attempt 1, and 127.8 us at tt, 126.5 us at ss_hot and 127.9 us at ff_cold
in attempts 2 and 3, against the row's 150 us. The row still misses at ff_cold, so attempt 3 is the
best of the three and the one in the logic.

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
neighbour instead, and no such case has been run.

The miss at ff_cold
-------------------

At ff_cold every bit measured no opening at offset -2 at every phase, so the loop was blind through
both halves of that offset. At 0 degrees bits 0 and 1 then measured 4 and 2 codes at offset 0
against 47 and 14 at +1, and 28 and 2 at -1. Both ranks tied and the tie went to 0. Those two bits
sampled from about -360 to +170 ps under tracking, bit 1's eye closed (-58.5 mV) and the run gave
4,618 errors, while the six bits at +1 sampled from about -230 to +305 ps with open eyes. At
90 degrees training failed with no common VREF code. An offset-0 opening far below those of both
its neighbours is what a loop off its edge gives, so we read these as the loop losing the edge in
the offset-0 halves despite the 256 cycles of reacquisition, but this was not traced. A longer
reacquisition would take the training past about 145 us, too close to the row's 150 us to try.

What was not run
----------------

- Attempts 1 and 2 at ff_cold, and attempt 1 at ss_hot, because attempt 2 and then 3 had replaced
  them.
- A trace of the loop at ff_cold through the scan.
- The frozen-tap scan at four phases at ss_hot and ff_cold.
- Other seeds, wander amplitudes and frequencies.
