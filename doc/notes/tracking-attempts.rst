Tracking under wander: attempts
===============================

The tracking row (bench ``blocks``, ``tracking_errors`` max 0 over at least 1e6 PRBS31 bits a bit)
is judged at four wander phases, each a run from reset, with the worst printed. The eye scan with
frozen taps passed or failed by the phase at which training met the wander (R28), and the tracking
data tap followed the edge loop's dither (R29), so the scan now runs under the running loop. The
logic note's eye scan section describes the version kept, attempt 7.

Every figure below is from the model: ``make -C tb blocks`` (or ``tb/run_logic.py --blocks``) on
the block parameters of a sign-off run of bench blocks at each corner, 8,000,192 bits a phase.
Errors are given at 0, 90, 180 and 270 degrees.

.. list-table::
   :header-rows: 1

   * - logic
     - tt
     - ss_hot
     - ff_cold
   * - frozen-tap scan (before)
     - 540, 3608, training failed, 4848
     - not run
     - not run
   * - 1: loop in the scan, halves from the middle, 96-cycle reacquisition
     - training failed, 421, 2808, 2785
     - not run
     - not run
   * - 2: as 1, 256-cycle reacquisition, scan tap within the centre plus or minus 3
     - 0, 0, 382, 358
     - 0, 0, 301, 17
     - not run
   * - 3: as 2, rank by own and earlier neighbour's opening
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 4618, training failed, 0, 0
   * - 4: votes from a PRBS7 reference through the scan, edge VREF, rank tie (R35, R36), guard
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 0, 0, 0, 0
   * - 5: as 4 with the four-code margin, on the registered logic of R30 (commit eb30333)
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 8, 2781, 2, 9
   * - 6: as 5, scan on a PRBS31 per lane (not landed)
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 5, 2690, 3, 5
   * - 7: as 6, common VREF at the mean of the range centres (kept)
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 1, 9, 0, 0

Attempts 2 and 3 lost at offset 0, which sampled from about -320 to +150 ps of the bit centre
and met the crosstalk peak, while +1 sampled from about -195 to +295 ps with an open eye; attempt
3 drops the later neighbour from the rank because the loop's spread is already in every opening.
At ff_cold attempt 3 lost the loop in the scan (R35) and tied ranks went to the smaller opening
(R36). Attempt 4 ran on the parameters of commit bfaaad4; after the channel merge (R38) the rank
also drops an offset whose own opening is under half the widest of the three (logic bench case
``xtalk_wander_0``). The registers of R30 add two cycles between a vote window and its step and
widen the spread of the sampling instants, and at ff_cold, whose eye is the smallest, attempt 5
missed. Attempts 6 and 7 ran on the block parameters of single-bench runs of bench blocks on
commit 59d0686. Training took 124.3 to 128.3 us in every run of attempts 4 to 7, and no scan half
lost its edge.

The scan's pattern
------------------

Up to attempt 5 the scan ran on the memory side's per-lane PRBS7. A point is 16 words, 128 bits,
one period, and the lanes are shifts of one sequence (seeds 1, 17, 35, 53, 71, 89, 107 and 125
put bits 0 to 7 at shifts 0, 28, 19, 74, 20, 34, 75 and 49), so every point of a bit meets the
same 127 joint patterns of the bit and its neighbours. In logic bench case ``track_3_4`` the bits
share one skew, the neighbours switch with the victim, and their crosstalk closes the eye after
the bit centre. With attempt 5, bit 1 measured 10, 45, 51, 51 and 9 codes at offsets -2 to +2 and
took +1, where PRBS31 tracking gave an eye of -149 mV against 216 mV quiet (``+case=blocks`` on
that case's set, phase 0). Three other PRBS7 seed sets took +1 on one, three and no bits, and every
bit that took +1 failed the same way, while its opening was within 0 to 8 codes of offset 0's. Two
other ranks (both neighbours, with and without the guard) passed ``track_3_4`` and failed
``xtalk_wander_180`` with 47 read bit errors, so no rank of those openings could separate them.

Attempt 6 gave the scan a PRBS31 on each lane from its own seed (``mem_train`` 3), checked by the
PRBS31 checker, with the loop's reference on PRBS31 too. ``track_3_4`` passed, and every other
logic bench case passed except ``xtalk_wander_90``, with 1 read bit error on bit 6.

The common VREF
---------------

With PRBS31 a point can fail on a rare pattern well inside the eye. At ff_cold 90 degrees in
attempt 6 bit 5's run at +1 stopped at the middle code, its range was codes 19 to 31 against
widths of 31 to 46 codes on the other bits, and the middle of the intersection (25 to 31) put the code at 28,
where bits 1 and 2 closed to 38 and 20 mV under tracking (2,690 errors). Attempt 7 took the mean
of the eight range centres instead: code 40 there and 43, 42 and 44 at the other phases, against
46, 45 and 47 before. Every logic bench case passed with it, and the logic fault broke
``read_write_read`` alone. ``make -C rtl synth`` met every slack once the sequencer's controls took
their bounds on the present timer (CK125 setup +0.070 ns slow, 34,907 cells, 6,020 flops).

Attempt 7 did not land at first. In the CI run of its commit (fef21db, SIGNOFF FAIL) the tracking
run gave the figures of the table and the faults check caught all three faults, but the lane
trained at ss_hot to data code 30 instead of 28 and stopped on its own check of the edge VREF at
the first compared bit: 5.3 mV off its code's value against a 5 mV window. The cause was device
bypass in the read decks, which left both VREFs up to 4 mV above their codes' values where a tight
reference run held them within 0.6 mV (read deck bypass note). The read decks now run without it, and
the lane at ss_hot with attempt 7 trained to the same codes, read its VREFs 0.9 and 0.6 mV off
their codes there and passed (``make lane CORNER=ss_hot``, schematic). The CI run of commit 25a800c gave
the table's figures for attempt 7 at every corner, and every logic bench case passed.

The eye is thin at the nominal set too. ``+case=blocks`` on ``xtalk_wander_90``'s set (8.0e6
bits, phase 90) gave 2 errors with the logic of commit 59d0686 and with attempt 7, and 3 with
attempt 6; its worst bit's eye under tracking was 82 to 107 mV, sampled from about -200 to +310 ps
of the bit centre. The logic bench case reads 1.28e6 bits and passes, so its pass has little
margin. The tracking spread of about 500 ps, from the loop's one-tap steps and dither under the
0.25 UI wander, is what closes the eye, and a loop with a finer step is not tried.

What was not run
----------------

- Attempts 1 and 2 at ff_cold, attempt 1 at ss_hot, and the frozen-tap scan there.
- Other seeds, wander amplitudes and frequencies.
