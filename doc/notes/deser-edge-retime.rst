Edge retime path of deser4e
===========================

What was seen
-------------

In ``bench/deser.sp`` the edge words of ``deser4e`` disagreed with the data words while the tap stepped down.
The error was always in slot 1, the slot that takes the bit shifted in on the first edge after each step, and the edge word held the bit of slot 0 there.
With the first cut of ``dffq`` this gave ``edge_word_errors = 6`` of 25 words at tt, and with its slave keeper clocked it still gave 4 at ss_hot (d9 = 1.9 ns both times).
The data words had no error.

Cause
-----

The retime flop of ``deser4e`` launches on the falling edge of the data sck, and the first flop of its shift register takes the value on the next rising edge.
That leaves half a UI, and only 375 ps on a step down, because the make-before-break cycle of the mux starts the next high phase one tap early while the falling edge stays with the old tap.
The bench's sck keeps each falling edge 500 ps after its rising edge, which gives the same 375 ps.

The first ``dffq`` held both latches with long keepers that were always on (nMOS 0.42/1.0 um, pMOS 0.42/0.5 um).
A pass gate writing a one had to overcome the nMOS keeper, which made the slave slow to rise and the master slow to take a rising input.
Clocking only the slave keeper fixed the clock to q but left the setup time.
A waveform of the failing run at ss_hot showed the retimed edge sample 215 ps after the falling ``sck`` edge, 38 ps of it in the ``sck`` inverter, and the shift flop missed it when it rose.

Fix
---

Each latch now has an nMOS keeper of minimum length in series with a clock switch, so it is off while its pass gate writes, and only a weak long pMOS keeper stays on.
A pass gate writing a zero overrides that pMOS easily.
The cell keeps 16 devices, as many as the version that failed.

.. list-table:: ``dffq`` at ss_hot, driving one ``dffq``, and ``bench/deser.sp`` at d9 = 1.9 ns
   :header-rows: 1

   * - keepers
     - devices
     - clock to q rise / fall (ps)
     - ``edge_word_errors``
   * - long and always on in both latches
     - 14
     - 163 / 281
     - 6 (tt)
   * - slave keeper clocked, master as before
     - 16
     - 118 / 154
     - 4 (ss_hot)
   * - nMOS keeper switched by the clock in both, weak pMOS
     - 16
     - 154 / 180
     - 0 (tt and ss_hot)

The clock to q of the first two rows comes from the stimulus of ``bench/dffq.sp`` in a scratch deck run on the earlier cells, and that of the last row from ``bench/dffq.sp`` itself.

Result
------

With the kept cell ``edge_word_errors = 0`` in all 27 runs of the D9 sweep (nine D9 values at tt, ss_hot and ff_cold).
``retime_slack_min_ps``, the shortest time from a change of the retimed sample to the next rising ``sck`` edge, is compared below with the setup time that ``bench/dffq.sp`` gives for ``dffq`` (clock to q grown by 10%).

.. list-table::
   :header-rows: 1

   * - corner
     - ``retime_slack_min_ps``
     - ``dffq_setup_ps``
   * - tt
     - 195
     - 80
   * - ss_hot
     - 135
     - 110
   * - ff_cold
     - 235
     - 50

The margin at ss_hot is small.
A tap whose high phase is longer than 500 ps shortens the low phase before a step down by the same amount, so a duty cycle of 52.5% would use it up, while tap 0 is only held within 50% ± 6%.
Clocking the retime flop from ``sck`` directly, with a flop that takes the falling edge, would win back the 38 ps of the inverter.

Retime moved to the delayed rising edge
---------------------------------------

The retime on the falling ``sck`` edge survived the D9 sweep, but it failed in the lane.
In the CI run at ff_cold, 28 of the 64 edge samples compared after the steps from taps 9 and 5 to
11 and 7 were wrong, while every data bit was right.
With the edge tap four taps before the data tap, the falling edge of ``sck`` comes one UI after
the edge sampler's own clock edge, which is the instant the sampler starts its next decision.
The retime therefore held only by the sampler's clock to q less the flop's hold time, and a
longer high phase of ``sck`` or a step up uses that up.
At ff_cold the sampler decides a large input in well under the 245 ps that the front-end note
gives at 10 mV, so the flop took the next boundary's sample, one slot late.

The retime flop now takes the rising edge of ``sck`` delayed by four ``inv1`` stages.
That capture sits half a UI plus the delay after the edge sampler's clock, so the margin no longer
rests on the sampler being slow, and the delay grows with the sampler's own clock to q at the slow
corner.
The boundary before bit n still lands in the slot of bit n, in both the k-4 and the k+4 case.

.. list-table:: ``bench/deser.sp`` with the delayed retime (``make deser CORNER=...``)
   :header-rows: 1

   * - corner
     - ``edge_word_errors``
     - ``retime_delay_ps``
     - ``retime_setup_min_ps``
     - ``retime_slack_min_ps``
   * - tt
     - 0
     - 118
     - 145
     - 630
   * - ss_hot
     - 0
     - 151
     - 180
     - 550
   * - ff_cold
     - 0
     - 95
     - 125
     - 685

``retime_setup_min_ps`` is the shortest time from a change of the stand-in edge sample to the
delayed ``sck`` edge, steps included; the stand-in changes 350 ps after its own clock, longer
than the sampler's clock to q for a large input.
``retime_slack_min_ps`` is now the time from the retimed sample to the next ``sck`` edge of the
shift register.
With the rising edge undelayed, the same bench gave one edge word error at ss_hot.
