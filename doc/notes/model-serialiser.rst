Serialiser load in the model
============================

The transistor serialiser ``ser4`` and the divider ``ckdiv`` both run on ``ck1g``, which is RCK
after the clock receiver. Three flops on ``ck1g`` sample ``ck250``, and the shift register loads on
the third ``ck1g`` edge after the edge that raised ``ck250``. The word it loads is the one that the
logic launched on that ``ck250`` edge. The load does not depend on the delay of the clock
receiver. It needs the delay from ``ck1g`` to ``ck250`` plus the setup of the first flop to stay
below one UI, and the word from the logic to settle before the load edge.

Bench ``blocks`` in the CI run (schematic) gives these delays.

.. list-table::
   :header-rows: 1

   * - delay (ps)
     - tt
     - ss_hot
     - ff_cold
   * - RCK at the pads to ``ck1g`` (``ck1g_delay_ps``)
     - 386.2
     - 480.1
     - 321.2
   * - RCK at the pads to ``ck250`` (``divider_delay_ps``)
     - 729.3
     - 935.6
     - 594.8
   * - ``ck1g`` to ``ck250``
     - 343.1
     - 455.5
     - 273.6
   * - left in the UI for the first flop's setup
     - 656.9
     - 544.5
     - 726.4
   * - ``ck250`` to the load edge
     - 2656.9
     - 2544.5
     - 2726.4

The circuit therefore has no timing hazard here at ss_hot, and the write run of bench ``lane``
(CI, schematic) gives 0 errors of 128 bits at all three corners.

Fault in the model
------------------

The model times its write bits from RCK at the pads. On every RCK edge it asks the serialiser for
the bit two UIs ahead, because the read samplers evaluate the pad up to about three UIs after their
RCK edge and must see the driver of the slice itself. Its ``ck250`` rises ``divider_delay_ps``
after RCK edge n, and that delay is measured from the pads. It holds the clock receiver as well as
the divider.

The serialiser read ``tx_data`` on the ``ck250`` edge itself, before the flops of the logic had
launched the new word, and sent what it read from RCK edge n + 3. It thus sent the word of the
previous ``ck250`` edge, and it had to hold it when bit n + 3 was asked on RCK edge n + 1. That
left one UI less ``divider_delay_ps``, which is 270.7 ps at tt, 64.4 ps at ss_hot and 405.2 ps at
ff_cold. At ss_hot the RCK jitter (11 ps rms on each edge) closed the gap on eight of the
250,000 ``ck250`` edges of the 1 ms block case, and the assertion of the serialiser fired. These
were idle words, because the block case writes nothing. The circuit has no such window, because
the clock of its serialiser lags the pads by the same receiver delay as ``ck250``.

Fix
---

The serialiser now reads ``tx_data`` one picosecond after the ``ck250`` edge, which gives the word
that the logic launched on that edge, as in the circuit. Bit 0 leaves on RCK edge
n + ``serialiser_load_ui`` + ceil(``divider_delay_ps`` / UI). No parameter holds the receiver delay
alone, and the pad-to-``ck250`` delay rounded up to whole UIs stands in for it. Because the
receiver delay is less than that, the model never loads a word earlier than the circuit does. The
word is asked at least one UI after its ``ck250`` edge for any divider delay in the range of the
model (0 to 3 UI). The assertion is unchanged.

With the three corner sets, and with the test sets of the logic bench, the model now loads on RCK
edge n + 4, and the word is asked 1270.7, 1064.4 and 1405.2 ps after its ``ck250`` edge (tt,
ss_hot, ff_cold). The load edge of the model lies 613.8, 519.9 and 678.8 ps after that of the
circuit, where it used to lie a whole word later still (3519.9 to 3678.8 ps). No figure of the
memory side or the logic bench depends on this latency, because both check written bits in order.

Runs
----

We ran ``make -C tb blocks JOBS=1`` on the model with the parameters that the block simulations of
the CI run measured at each corner, one corner at a time. The ss_hot case ran before and after the
change, and tt and ff_cold after it only. Those two repeat the figures of the CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot before
     - ss_hot
     - ff_cold
   * - ``train_us``
     - 101.76
     - 102.81
     - 102.81
     - 100.53
   * - ``track_errors``
     - 781
     - 4006
     - 4006
     - 5261
   * - ``track_bits``
     - 8,000,192
     - 8,000,192
     - 8,000,192
     - 8,000,192
   * - ``drv_pd_code``
     - 34
     - 45
     - 45
     - 27
   * - ``vref_code``
     - 34
     - 37
     - 37
     - 50
   * - ``data_tap_mean``
     - 8.750
     - 5.625
     - 5.625
     - 5.500
   * - ``xtalk_eye_ratio``
     - -0.1743
     - -0.3636
     - -0.3636
     - -0.2395
   * - ``dll_jitter_ps``
     - 3.136
     - 2.064
     - 2.064
     - 4.534
   * - ``eye_mv``
     - -59.6
     - -78.9
     - -78.9
     - -71.2
   * - model assertions
     - 0
     - 8
     - 0
     - 0

The read figures at ss_hot do not change, because the block case only reads. The tracking errors
at every corner come from the offset choice of the eye scan (model eye note), not from the
serialiser.

``make -C tb logic JOBS=1``, run before the lock detector's reversal counter was added, passed 14 of
15 cases. ``dll_no_jitter`` missed as before (DLL not locked), and ``read_write_read`` passed with 60 words written and 0 bits wrong at the memory side.
``make -C tb model`` gives 0 to 3 of 3884 PRBS7 bits wrong per bit at tap 9 and no model assertion,
as before. ``make -C rtl lint`` is clean. The fixed-tap eye was not run, because it holds the write
path idle, and no transistor deck was run, because no netlist changed.

Open points
-----------

- The driver takes ``oe`` straight from ``tx_oe`` (``tx`` and the write path of the lane), while
  the logic launches ``tx_oe`` with each word on ``tx_data``. The serialiser sends that word about
  three UIs later. In the circuit the driver then turns off during the second bit of the last word,
  and the last two bits leave with every leg off. It also turns on two to three UIs before the first
  bit and drives the idle zeros. This comes from reading the netlists and the logic and was not
  simulated. The model carries ``tx_oe`` with its word and the logic bench cannot see it. The
  transistor decks do not cover it either, as the write deck of the lane holds ``oe`` high and bench
  ``tx`` drops ``oe`` after its checked words have left.
  The logic now holds ``tx_oe`` with a preamble and a postamble, and the model's driver takes it
  apart from the word (note on the write enable).
- ``tx_delay_ps`` was an estimate of 476 ps at every corner, where bench ``tx`` gives 476, 595 and
  365 ps from ``ck1g`` to the pad (tt, ss_hot, ff_cold). Bench ``blocks`` now measures it with
  ``tx_edge_ps`` and ``serialiser_load_ui`` on the channel at each corner (block bench note).
