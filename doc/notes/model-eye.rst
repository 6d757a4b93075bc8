Model eye against the transistor lane
=====================================

The transistor lane at tt (schematic, bench ``lane``) gave a read eye of 531 mV at the data slicer
input at its trained tap 10, over about 140 bits of a PRBS7 victim with PRBS9 and PRBS11 aggressors
launched 0.5 UI after it. The model's figure was 135 mV (``eye_mv`` of the block bench run on the
nominal set with the nominal skews, ``xtalk_eye_ratio`` 0.387). We compared the two step by step and
found that the model's channel is right. The two figures were taken on different footings, and the
difference comes from where the far-end crosstalk lands and from how widely the tracking run's
sampling instants spread.

What was compared
-----------------

We took every quantity on the lane's terms, from the pulses that ``model/pulses.py`` writes and from
the model itself.

.. list-table::
   :header-rows: 1

   * - quantity
     - model
     - lane
   * - victim pulse peak (share of the DC swing)
     - 0.724 at 1440 ps after the pulse starts
     - not measured alone
   * - victim half swing after the driver's crossing
     - 857.7 ps
     - the same figure (block bench, ``dq_channel_ps``)
   * - long run of ones
     - VDD
     - VDD
   * - long run of zeros, before the fix
     - VDD less 1.080 V (40 ohm against 60 ohm)
     - VDD less 1.059 V (the line's 2 ohm in series)
   * - crosstalk pulse peak
     - -0.1056 at 680 ps, 114.1 mV on 1.080 V before the fix, 111.8 mV after
     - 111.7 mV (bench ``channel``)
   * - aggressors under the tracking row's skews
     - neighbours at -0.25 and +0.25 UI, so 0.5 UI from each victim
     - 0.5 UI after the victim
   * - skew-free bit at the pad against RCK at the pads, before the fix
     - 0 ps
     - 133.8 ps later at tt (``data_path_ps``)
   * - VREF at code 32, tt
     - 1264.2 mV from the code sweep
     - the same sweep

Aggressors 0.5 UI before or after the victim are the same case, because the streams repeat every
UI. The crosstalk pulse peaks 680 ps after its aggressor's pulse starts, while the victim crosses
half swing 897 ps after its own, so with the aggressors 0.5 UI off the crosstalk peak lands
217 ps before the victim's bit centre. It does not land on the edge-centred sampling point. For a
neighbour δ UI late it lands at (1000 δ - 717) ps from the centre, taken modulo one UI.

The nominal set's skews (0, 0.05, -0.05, 0.1, -0.1, 0.03, -0.08, 0.07 UI) put every neighbour within
0.2 UI of its victim. On bits 1, 3, 5 and 7 the crosstalk peak then lands 83 to 183 ps after the bit
centre, which is where the eye scan samples, and that is why the nominal run gave 135 mV with a
ratio of 0.387. Those skews are not the lane's conditions.

Fixed-tap eye
-------------

``make -C tb eye`` runs ``tb/model_eye.sv`` on a parameter set (``EYE_PARAMS``, the nominal set
unless given) on the lane's footing. The neighbours run 0.5 UI off, every lane sends its own PRBS7,
and there is no jitter, wander or noise. The bench drives the DLL controls itself and the data mux walks
the line. At each tap the eye of every bit is taken over sixteen PRBS7 periods, with and without
the neighbours' crosstalk. Bits 0 and 7 have one neighbour only, so the table gives bits 1 to 6.

Nominal set with the generated pulses, after the fix (model):

.. list-table::
   :header-rows: 1

   * - sampling instant from the bit centre (ps)
     - eye with crosstalk (mV)
     - eye without (mV)
   * - -250
     - 10 to 225
     - 387 to 401
   * - -125
     - 188 to 382
     - 474 to 488
   * - 0
     - 478 to 535
     - 550 to 554
   * - +125
     - 504 to 527
     - 509 to 523
   * - +250
     - 340 to 360
     - 338 to 357

The lane's tap 10 at tt samples its eye about 130 ps after the bit centre (centre tap 8.62, slaved
step 124 ps, the lane's eye taken at the sampling clock before the 41.6 ps aperture). At +125 ps the
model gives 504 to 527 mV against the lane's 531 mV, within 5%.
The spread over the bits at -125 and -250 ps comes from the aggressor patterns that each victim
happens to meet, because the eight PRBS7 streams are shifts of one sequence.

The swing fix scales every figure above by 1.059 / 1.080 = 0.980. We did not run the fixed-tap eye
before the fix, because the eye testbench came with it.

Why the figures differ
----------------------

On the lane's footing the model and the transistors agree. The model's own figure differs for
three reasons, none of them a fault of the channel model:

- The block bench run reads 1e6 PRBS31 bits on each bit, so every pattern of victim and neighbours
  comes up. The lane's 140 bits meet only a few alignments of its PRBS9 and PRBS11 aggressors, so its
  531 mV is not a worst case. How much the alignment matters shows in the fixed-tap table, where
  bits that differ only in the shift of their neighbours' PRBS7 range from 188 to 382 mV at -125 ps.
- The block bench run tracks 0.25 UI of wander with 11 ps of RCK jitter and 10 ps of data jitter.
  Its sampling instants spread over about 410 ps on each bit (see below), and the eye is the worst
  over that spread.
- The nominal skews put the crosstalk peak on the sampling point of four bits (see above).

Fixes
-----

- The model's read swing now includes the line's DC resistance,
  VDD R_term / (R_mem + R_line + R_term), and so does the write swing.
  ``model/pulses.py`` writes R_line as ``channel_dc_ohm`` (2.0 ohm) beside the pulses.
  A long run of zeros now sits 1.059 V below VDD, as in the lane, and one aggressor's peak is
  111.8 mV.
- A skew-free bit now crosses the pad ``data_path_ps`` after RCK crosses the pads. The block bench
  writes it from the DQ channel's delay less the RCK pair's (133.8 ps at tt), so the model's centre
  tap matches the lane's at 8.62 instead of 7.54. The nominal, slow and fast sets keep 0, so their
  centres are unchanged.

Before and after
----------------

Model figures, worst bit. The nominal-skew rows are the block bench case run once outside the target on the nominal
set with the generated pulses and the nominal skews in place of the alternating ones.

.. list-table::
   :header-rows: 1

   * - run
     - before the fix
     - after the fix
   * - tracking case, nominal set and skews, ``eye_mv``
     - 135.4
     - 117.2
   * - the same, ``xtalk_eye_ratio``
     - 0.387
     - 0.349
   * - the same, ``track_errors`` of 8,000,192 bits
     - 0
     - 0
   * - fixed tap, lane's footing, nominal set, 125 ps after the centre (bits 1 to 6)
     - not run
     - 504 to 527
   * - bench ``blocks`` at tt, ``eye_mv``
     - stopped on ``divider_delay_ps``
     - -59.6

In the nominal-skew case after the fix, bit 3 again had the smallest eye (117.2 mV, quiet
335.9 mV), sampled from -294 to 126 ps, with its neighbours' crosstalk landing 83 and 133 ps after
its centre. The fall from 135.4 mV is more than the 2% of the swing. On the new swing the eye scan
chose VREF code 33 and its own taps, and we did not trace the rest of the difference.

Tracking run at tt
------------------

Bench ``blocks`` at tt (``signoff sim build/scratch-h6.toml blocks --corner tt --samples 0 --out
build/signoff/h7-blocks-tt``) characterised the blocks on the schematic and ran the model after the
fixes under the tracking row's conditions. Training finished in 101.8 us with VREF code 34 and a
mean data tap of 8.75. The tracking run then gave 781 errors in 8,000,192 bits, ``eye_mv`` -59.6 and
``xtalk_eye_ratio`` -0.174 (model figures, log in ``model/blocks.log`` of the run folder).

.. list-table::
   :header-rows: 1

   * - bit
     - eye (mV)
     - quiet eye (mV)
     - sampled from the bit centre (ps)
   * - 0
     - 302.9
     - 357.6
     - -179 to 233
   * - 1
     - 180.0
     - 359.9
     - -167 to 245
   * - 2
     - 148.4
     - 357.3
     - -170 to 237
   * - 3
     - -59.6
     - 342.0
     - -293 to 117
   * - 4
     - 140.7
     - 358.9
     - -179 to 246
   * - 5
     - 139.4
     - 358.8
     - -174 to 235
   * - 6
     - 116.1
     - 345.5
     - -164 to 238
   * - 7
     - 147.8
     - 340.1
     - -289 to 128

Every bit's sampling instant moves over about 410 ps while it tracks. That is more than three taps,
and more than the 364 ps (182 ps either side) that the read-timing budget gives to tap
quantisation, tracking lag and jitter together. Bits 3 and 7 sampled about one tap earlier than the
others, and their instants reached the crosstalk peak at -217 ps. Bit 3 has two neighbours and its
eye closed there, and bit 7 has one and kept 148 mV. The quiet eye stays above 340 mV on every bit,
so the crosstalk alone closes the eye.

The eye scan ranks each offset by the smallest opening over itself and one tap either side.
Under tracking the instants spread over about three taps, so the ranking does not see the crosstalk
peak that the tracking later reaches. Keeping the read open needs either a sampling point held at
least two taps after the crosstalk peak over the whole tracking spread (an offset chosen over the
spread that tracking produces), or a tracking loop whose instants stay within one tap either side
of the trained point. Both are changes to the logic and are not made here.

Lane on the logic's codes
-------------------------

Bench ``lane`` now samples at the tap that the logic trained on the model for a skew-free bit with
both neighbours 0.5 UI late, and prints the model's fixed-tap eye of that bit at the same tap and
VREF code (``tb/model_eye.sv`` on the corner's measured parameters, 2032 samples) beside the
transistor eye over its 144 bits. From the whole CI run of the commit before the one that carries
this section (schematic lane, model from the same run's block decks):

.. list-table::
   :header-rows: 1

   * - corner
     - tap
     - transistor eye (mV), instant from the bit centre
     - model eye (mV), instant
     - error
   * - tt
     - 9
     - 519.0 at +73.9 ps
     - 550.2 at +42.6 ps
     - 6.0 %
   * - ss_hot
     - 7
     - 569.2 at +91.6 ps
     - 556.7 at +76.7 ps
     - 2.2 %
   * - ff_cold
     - 10
     - 378.5 at +17.7 ps
     - 511.1 at -8.2 ps
     - 35.0 %

The row ``model_agreement`` (at most 20 %) is met at tt and ss_hot and missed at ff_cold. There the
model's eye against phase (288, 511 and 496 mV at taps 9, 10 and 11) peaks about one tap earlier
than the transistor eye, which the CI run before it found at 516 mV at tap 11, one step of about
125 ps later, where the lane's own eye scan had chosen to sample. Both instants are taken the same way at every corner.

To see the whole curve, the CI run's read waves were sampled again at the data sampler's clock edges
shifted in 50 ps steps, with the bit at each instant from the pad's crossings (transistor eye, mV,
against the instant from the bit centre):

.. list-table::
   :header-rows: 1

   * - corner
     - about -130 ps
     - about -30 ps
     - about +70 ps
     - about +170 ps
     - about +270 ps
     - largest
   * - tt
     - 122 at -126
     - 365 at -26
     - 519 at +74
     - 565 at +174
     - 453 at +274
     - 565 at +174 ps
   * - ss_hot
     - 283 at -108
     - 450 at -8
     - 569 at +92
     - 559 at +192
     - 438 at +292
     - 587 at +142 ps
   * - ff_cold
     - 146 at -132
     - 278 at -32
     - 454 at +68
     - 514 at +168
     - 408 at +268
     - 514 at +168 ps

The model's fixed-tap eye of the same bit peaks near the bit centre instead (550 mV at +43 ps at
tt, 557 mV at +77 ps at ss_hot, 511 mV at -8 ps at ff_cold, falling to 440, 506 and 288 mV a tap
earlier). The transistor eye therefore sat about 100 to 130 ps later against the bit centre than
the model's at every corner, and its crosstalk dip near -130 to -210 ps rather than the model's
-217 ps. The logic trains on the model, so it picked a tap about one step early for the
transistors. At tt and ss_hot the transistor eye was still wide there, while at ff_cold the chosen
instant landed on its steep side.

The shift was not in the circuit. The lane took its instants without the sampler's aperture and
its bit centre from every crossing of the pad, and the model's pulses came from the fit with a
200 fF pad. With both sides on one footing the instants agree within 9 ps at tt and ss_hot and
29 ps at ff_cold, and the eyes within 3 to 9 % (note "Model and lane on one footing").

What was not run
----------------

- The fixed-tap eye at ss_hot and ff_cold, and on the block bench parameters of any corner.
- A fixed-tap eye with PRBS31 on every lane. The fixed-tap testbench sends PRBS7 only.
- The lane's own eye over a longer run or with PRBS31 aggressors.
