Eye-scan offset under tracking
==============================

The eye scan holds each bit's taps at the centre found by the training mean and ranks each offset
in -1..+1 by its smallest opening over itself and one tap either side. Under the block bench's
tracking case this choice lets the tracking instants reach the crosstalk peak 217 ps before the bit
centre, and the case gives 781 errors at tt, 5261 at ff_cold and 4006 at ss_hot (model).

We tried three changes that scan under the running edge loop when ``CTRL.track_en`` is set, so that
every opening is measured with the sampling instants spread as tracking will spread them. The best
of them cut the errors to 42 at tt, 209 at ff_cold and 7 at ss_hot, but it broke the logic bench
case ``wander_alignment``. None of the three is in the logic, which keeps the fixed-tap scan and its
rule. The bench ``blocks`` case now prints each bit's openings, chosen offset, centre and trained
tap, which is how the figures below were read.

Why the fixed-tap scan chose wrongly
------------------------------------

The block bench's tracking case runs 0.25 UI of wander at 100 kHz. The fixed-tap scan holds the taps
at the centre while the data wanders two taps either way, and one offset's sweep over the 64 codes
takes 10.4 us, about one period of the wander. Each code is therefore checked at one phase of the
wander, and an offset's opening depends on which phases meet the codes in the middle of the eye.

Under tracking, every bit at every corner sampled from about -300 to +115 ps of its bit centre at
offset 0 and from about -180 to +250 ps at offset +1, so the edge-centred tap lies about 90 ps before
the bit centre, and offset +1 keeps the instants clear of the crosstalk peak at -217 ps. The
fixed-tap scan of the first run at each corner (model, bench ``blocks`` case on the block bench
parameters) chose 0 or -1 on 2 of the 8 bits at tt, 5 at ff_cold and all 8 at ss_hot, for
example:

.. list-table::
   :header-rows: 1

   * - corner, bit
     - openings at -2, -1, 0, +1, +2 (codes)
     - chosen offset
     - sampled under tracking (ps)
   * - tt, 3
     - 29 38 37 45 34
     - 0
     - -293 to 117
   * - ff_cold, 5
     - 6 28 33 30 26
     - 0
     - -312 to 121
   * - ss_hot, 2
     - 32 47 38 26 32
     - -1
     - -428 to -9

No ranking of these openings that we found gives +1 at every bit and corner. Ranking over two taps either side
would need offsets the scan does not take, and at ss_hot bit 2 the openings put +1 last among the
inner offsets.

Attempts
--------

All three attempts change only the scan with ``track_en`` set as it starts. The edge loop keeps
running, each bit's data tap is its edge position plus 4 plus the scan offset (clamped to 0..14),
and each bit takes the offset in -1..+1 with the widest opening of its own, because that opening
already holds the tracking spread. The attempts differ in how they keep the loop on its edge while
VREF walks the codes.

#. The loop runs over its full range (-4 to 10) and votes on every word.
#. As 1, and a word with a PRBS error clears the vote window, so the loop only moves on 16
   error-free words in a row.
#. As 2, and the edge position stays within three taps of the centre's edge position (centre
   less 4), the range that tracking itself allows.

Every figure below is from the model (``make -C tb blocks JOBS=1`` on the block bench parameters of
each corner, 8,000,192 bits). At ss_hot the model's serialiser raises 8 assertions in every run,
which this work does not address, and the figures are read from the log regardless.

.. list-table::
   :header-rows: 1

   * - run
     - tt errors
     - tt ratio
     - ff_cold errors
     - ff_cold ratio
     - ss_hot errors
     - ss_hot ratio
   * - fixed-tap scan, kept
     - 781
     - -0.174
     - 5261
     - -0.240
     - 4006
     - -0.364
   * - 1
     - 2083
     - -0.390
     - 0
     - 0.275
     - not run
     - not run
   * - 2
     - 712
     - 0.332
     - not run
     - not run
     - 129542
     - 0.323
   * - 3
     - 42
     - 0.332
     - 209
     - -0.205
     - 7
     - 0.289

The ratio is ``xtalk_eye_ratio``. Training took as long as before in every run (101.8 us at tt,
100.5 us at ff_cold, 102.8 us at ss_hot).

In attempt 1 the loop ran to the bottom of its range as soon as VREF left the eye, and at tt bits
1, 3, 5 and 7 ended one UI away from their edge, so tracking sampled across the whole UI and the
model's deserialiser raised 33 assertions. At ff_cold every bit chose +1 and the run was clean.
Attempt 2 stopped the drift outside the eye. At offset -1, where the crosstalk closes the eye on
some bits, the loop still lost the edge while it saw few error-free windows and the data wandered,
and bits 3 and 7 at tt and bit 7 at ss_hot locked one UI away.

In attempt 3 every bit at tt and ss_hot chose +1 and sampled from about -190 to +260 ps. The eye
at those instants is open on every bit (``eye_mv`` 113.6 mV at tt and 102.5 mV at ss_hot, the
smallest bit), so the remaining errors there come from where VREF slices. The common code fell from
34 to 27 at tt and from 37 to 24 at ss_hot. We have not traced that shift. A likely cause is that
the loop is blind at the codes outside the eye and needs some words to find the edge again once VREF
comes back, which would cut one end of each run short, but this was not checked.

At ff_cold bits 0, 3, 5 and 7 chose 0, whose opening beat that of +1 by two to six codes. They
sampled from about -310 to +115 ps under tracking, and bits 3 and 5 closed (``eye_mv`` -60.6 mV).
So the scan under the loop did not see at offset 0 the closure that tracking then met, and we have
not found why.

Attempt 3 also failed ``wander_alignment`` of the logic bench (342 read bit errors, the same latency
and word alignment after all four trainings). It is the only bench case that trains with
``track_en`` set, and it passes with the fixed-tap scan. Every other case passed except
``dll_no_jitter``, which missed in every run then, before the lock detector's reversal counter was
added.

Open points
-----------

- The VREF code of a scan under the loop, and the offset-0 openings of attempt 3 at ff_cold.
- The ``wander_alignment`` failure under attempt 3.
- Why the edge-centred tap sits about 90 ps before the bit centre at every corner. A rule that
  knows this offset would be specific to this channel, so it was not tried.

What was not run
----------------

- Attempts 1 and 2 at the corners marked not run.
- The fixed-tap eye (``make -C tb eye``) at ff_cold and ss_hot.
- Any setting of the test other than the block bench's own, and any other seed.

Later change
------------

The logic now scans under the running edge loop at every training, with each offset scanned in two
halves from the middle code and a reacquisition of the loop before each half, and ranks each offset
by its own opening and its earlier neighbour's. The notes "Edge loop lost in the eye scan" and
"Tracking under wander: attempts" give the versions tried and their figures at four wander phases.
