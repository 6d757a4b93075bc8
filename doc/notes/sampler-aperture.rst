Sampler aperture
================

The StrongARM in ``sampler`` does not decide at the instant its clock crosses VDD/2. The tail
switch has to turn on and the input pair has to pull the reset nodes down before the cross-coupled
pairs regenerate, so the input that counts is the one a little after the clock crossing. We call
that delay the aperture. The eye scan of bench ``lane`` takes the DQ voltage at the crossing of
``sck_d`` and so leaves it out.

Deck
----

``bench/blocks/sampler_aperture.sp`` holds the data sampler as it sits in ``fradq_dq``, with the
loads and the clock of the lane:

- ``sck`` comes from the last NAND and NOR of the mux tree and the three output stages of
  ``mux15``, driven from a 1 GHz source through 1 kohm.
- ``sck`` drives the sampler, a ``deser4`` (its counter held in reset, its first ``dffq`` taking
  ``q``), the gates of ``deser4e`` that ``sck`` reaches (two ``inv1`` and four ``dffq``) and 5 fF
  of wire, as ``sck_d`` does in the read path.
- VREF is held at 0.686 VDD through ``vreffilt``.
- The data is a square wave from 0.4 to 0.972 VDD (0.72 to 1.75 V at 1.8 V) with 120 ps linear
  edges, through 40 ohm and 10 fF of wire. Its half period is one clock cycle less ``dstep``, so
  each step lands ``dstep`` earlier against its clock edge than the one before.

The step time is taken where ``dq`` crosses VREF, relative to the ``sck`` crossing of VDD/2 at the
sampler pin. A coarse pass sweeps it from +520 to -330 ps in 10 ps steps. A fine pass then sweeps
the window of uncertainty found by the coarse pass, with 30 ps either side, in 2 ps steps. Each
cycle is checked to see whether the sampler took the new bit, whether the StrongARM outputs were
still unresolved when ``q`` of a large input would already have switched, and whether the
deserialiser's first flop took the same value as ``q`` on the next edge. The step times of the
two polarities interleave, so the rising and falling flips are found from the same sweep.

The deck runs with KLU, ``trtol=1`` and a 10 ps step limit. Against a tight run at tt
(``reltol=1e-4``, ``chgtol=1e-16``, 2 ps step limit, 5.7 CPU minutes) the aperture, its width
and the clock to q each moved by 0.4 ps or less.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``aperture_ps``
     - step time at which the decision flips, the mean of the two polarities, positive after the clock crossing
   * - ``aperture_rise_ps``, ``aperture_fall_ps``
     - the same for rising and for falling steps
   * - ``aperture_width_ps``
     - span from the earliest step that was missed or decided slowly to the latest step that was caught or decided slowly, both polarities, plus one sweep step
   * - ``clk_to_q_ps``
     - ``sck`` at VDD/2 to ``q`` at VDD/2 with the input settled 480 ps before the clock, slower of rise and fall
   * - ``slow_decisions``
     - cycles of the fine pass whose outputs were unresolved one ``clk_to_q_ps`` after the clock
   * - ``first_flop_errors``
     - cycles, both passes, in which the deserialiser's first flop did not take ``q``
   * - ``sck_rise_ps``, ``sck_fall_ps``
     - 20 to 80% edges of ``sck`` at the sampler
   * - ``sweep_faults``
     - cycles whose clock edge or data step was not found where the sweep put it (the aperture figures are printed only when it is 0)
   * - ``simulated_ns``
     - transient time of the three runs

Results
-------

All figures are from the schematic, bench ``aperture`` (the deck above) run through
``signoff sim`` at each corner with the project's cells and KLU.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ``aperture_ps``
     - 41.6
     - 58.2
     - 26.0
   * - ``aperture_rise_ps``
     - 37.1
     - 53.7
     - 23.8
   * - ``aperture_fall_ps``
     - 46.0
     - 62.7
     - 28.3
   * - ``aperture_width_ps``
     - 6.8
     - 7.0
     - 6.9
   * - ``clk_to_q_ps``
     - 236
     - 313
     - 181
   * - ``slow_decisions``
     - 1
     - 1
     - 1
   * - ``first_flop_errors``
     - 0
     - 0
     - 0
   * - ``sck_rise_ps`` / ``sck_fall_ps``
     - 39.0 / 30.4
     - 46.7 / 38.4
     - 35.0 / 25.6
   * - ``sweep_faults``
     - 0
     - 0
     - 0

The data edge matters little. At ss_hot with 80 and 150 ps edges (``--at edge=80p,150p``) the
aperture came to 59.7 and 58.1 ps and the width to 5.7 and 10.9 ps, against 58.2 and 7.0 ps with
120 ps edges. The slower edge spreads the two polarities further apart.

The ``sck`` edges agree with the lane. A read run of bench ``lane`` at ss_hot gave 47.8 ps rising
and 40.8 ps falling at ``sck_d``.

The first flop of the deserialiser took ``q`` in every cycle at every corner, those with the
slowest decisions included. For a large input ``q`` changes 181 to 313 ps after the edge that
also clocks the flop, which leaves about 690 ps of the UI at ss_hot, so this pair does not move
the latency.

Each corner costs about 1.1 to 1.4 CPU minutes for 133 ns of transient (0.5 to 0.65 CPU s a
simulated ns, including the measurement loops and the set-up of ``signoff sim``).

Aperture and the eye scan
-------------------------

The scan's centre moves earlier by ``aperture_ps`` / 125 taps. Half a UI is four taps, so the late
bit boundary sits four taps after the corrected centre.

.. list-table::
   :header-rows: 1

   * - corner
     - scan centre
     - aperture (taps)
     - corrected centre
     - late boundary
     - tap in use
     - tap to boundary (ps)
   * - tt
     - 8.74
     - 0.33
     - 8.41
     - 12.41
     - 10
     - 301
   * - ss_hot
     - 6.68
     - 0.47
     - 6.21
     - 10.21
     - 9 and 8
     - 151 and 276
   * - ff_cold
     - 10.14
     - 0.21
     - 9.93
     - 13.93
     - 11
     - 366

The aperture does not explain the latency step at ss_hot. It would have to be about 270 ps to put
the boundary between taps 8 and 9, and it is 58 ps. Taps 8 and 9 stay in one bit after the
correction.

Latency step at ss_hot
----------------------

We read the saved waveforms of an earlier read run of bench ``lane`` at ss_hot. That run still
released the deserialisers at 10 ns and stepped the data tap from 9 to 8 at 34 to 38.5 ns, but
its clock path, DLL start values and read deck were those of the current bench. Its scan gives the
same centre (6.68). The phase of ``sck_d`` in the bit is taken against the bit timing found from
``dq`` (0 is the crossing at the start of the bit and 1000 ps the next one, so a phase past
1000 ps lies in the next bit).

.. list-table::
   :header-rows: 1

   * - window (ns)
     - master line, tap 0 to tap 8 (ps)
     - ``sck_d`` phase (ps)
     - data tap
   * - 20 to 28
     - 1191
     - 1145
     - 9
   * - 28 to 34
     - 1138
     - 1071
     - 9
   * - 40 to 50
     - 1113
     - 860
     - 8
   * - 50 to 70
     - 1089
     - 827
     - 8
   * - 70 to 100
     - 1031
     - 737
     - 8
   * - 100 to 130
     - 997
     - 678
     - 8
   * - 130 to 168
     - 997
     - 677
     - 8

The DLL of the read deck was far from lock when the words used for the alignment were taken, and
the loop at its tracking code needed until about 100 ns to pull the line back to one period. With
the line up to 19% slow, every slaved tap came late. At 40 to 50 ns tap 9 would have sampled at
about 1000 ps, on the bit boundary, and past it once the 58 ps aperture is added. The current
bench takes its alignment words at tap 9 from 38 to 50 ns. Once the line had settled, tap 8
sampled at 677 ps, well inside the bit. That is the step from 11 to 12 UI. The scan deck holds
VCTRL on the DLL's capacitor with the loop open, and its slaved line was within 1 ps of its final
delay from 30 ns on.

The read deck's lock check does not see this. It averages the master line over the compared bits
after the steps, and the early, slow part of the run falls before that window. We have not traced
why the line starts 19% slow when VCTRL starts at the value that the DLL run settled to.

Once settled, ``sck_d`` in the read run came about 19 ps later than in the scan (677 ps at tap 8
against 658 ps). The scan deck's ``sck_d`` drives the sampler alone and has 28 ps rising edges,
while in the read deck the deserialisers are on it too. Together with the aperture that makes
about 78 ps (0.62 taps) at ss_hot that the scan leaves out.

For the lane
------------

- The scan should add the corner's ``aperture_ps`` to the mux delay before it samples ``dq``.
  Bench ``lane`` must then run this deck in its own corner folder, because benches share no
  results.
- The read deck should check the master line over the alignment words too, and the alignment
  should wait until the line has settled. At ss_hot that was about 100 ns in the run above.
- The scan deck's ``sck_d`` should carry the deserialisers' clock load, or the read deck's
  ``sck_d`` delay should be measured and used.
