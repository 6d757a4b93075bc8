Write enable
============

The driver ``drv`` in ``tx`` takes ``oe`` straight from the logic's ``tx_oe``, while its data
comes through the serialiser ``ser4``. ``ser4`` loads a word on the third ``ck1g`` edge after
the one that raised the CK250 edge on which the logic launched it, and shifts the four bits out
until the seventh. The enable therefore has to lead and trail ``tx_data`` by the serialiser's
latency, and the logic now drives it with a write preamble and postamble in whole CK250 cycles.

Cause
-----

The logic launched ``tx_oe`` on CK250 together with each word on ``tx_data`` and held it for
those two CK250 cycles only. At the end of a burst the enable fell on the next CK250 edge, 4 UI
after the launch of the last half, when only the first bit of that half had left the serialiser.
By a reading of the netlists, not simulated, the driver turns off during the second bit and the
last two bits leave with every leg off. At the start of a burst the driver came on 2 to 3 UI
before the first bit and drove the idle zeros.

The logic bench could not see this, because the model stored ``tx_oe`` with the word in its
serialiser and sent each bit with the enable of its own word. The transistor decks do not cover
it either, as the write deck of the lane holds ``oe`` high and bench ``tx`` drops ``oe`` only
after its checked words have left.

Fix
---

We changed the logic, the model and the bench.

- Logic. ``tx_oe`` rises one CK250 cycle before the first half of a write word reaches
  ``tx_data`` and falls three cycles after the launch of the last half. That puts the driver on
  7 UI less the ``ck1g`` to CK250 delay before the first bit, and keeps it on for 5 UI plus that
  delay after the last bit, or 4 UI if the load slips one ``ck1g`` edge. The preamble needs
  ``tx_data`` one CK250 cycle behind the gearbox, so the write latency grows from 12 to 16 UI.
  ``odt_en`` is now low on exactly the cycles in which ``tx_oe`` is high. The numbers are
  ``PREAMBLE`` and ``POSTAMBLE`` in ``fradq_tx_gearbox``, and no register changed.
- Model. The driver's enable is ``tx_oe`` at the ``ck250`` edge that launches it, that is
  ``divider_delay_ps`` after its RCK edge, and no longer travels with the word. A new assertion
  fires for every bit of a write word that leaves the serialiser while the enable is off for any
  part of its span. The memory side captures the bits of the words that the testbench marks at
  the write latency, whether driven or not, so a bit sent with the driver off reads as one.
- Bench. The testbench marks every write word to the model, checks on every ``ck250`` edge that
  ``tx_oe`` covers exactly the preamble, the words and the postamble and that ``odt_en`` is low
  there, and has a new case ``write_burst``. It reads, writes one burst of six words whose first
  and last are all zeros, and reads again.

The model's bits leave up to one UI later than the circuit's against the enable, because the
model rounds the receiver delay up to whole UIs (note on the serialiser load in the model). The model's check is
therefore stricter than the circuit at the end of a burst.

Runs
----

All runs are on the model, with the logic bench's nominal set unless named. To show the miss,
the new model and bench ran first on the earlier logic, with the bench's write latency set to
that logic's 12 UI, and ``write_burst`` and ``read_write_read`` were run alone.

.. list-table::
   :header-rows: 1

   * - figure
     - ``write_burst`` before
     - ``write_burst`` after
     - ``read_write_read`` before
     - ``read_write_read`` after
   * - result
     - FAIL
     - PASS
     - FAIL
     - PASS
   * - written bits wrong at the memory side
     - 32 of 384
     - 0
     - 18 of 3840
     - 0
   * - ``ck250`` edges with ``tx_oe`` high
     - 12
     - 15
     -
     -
   * - ``ck250`` edges with ``tx_oe`` wrong
     - 3
     - 0
     - 3
     - 0
   * - model assertions
     - 4
     - 0
     - 4
     - 0
   * - read words, read bit errors
     - 606, 0
     - 606, 0
     - 1006, 0
     - 1006, 0

Before the fix the driver assertion fired for the four bits of the last half in both cases, and
in ``write_burst`` all 32 bits of that half, all zeros, reached the memory side as ones.

After the fix ``make -C tb logic JOBS=1`` gave ``failures = 0``, ``cases = 16`` and
``reset_unknowns = 0``, with every other case's figures as in the run before the change.
``make -C rtl lint`` is clean, and ``make -C rtl synth`` gives 25547 cells without a latch,
against 25579 before, with 34 more flops (32 for the delayed ``tx_data``), and
``make -C rtl reset`` gives ``reset_unknowns = 0``.

Three runs that write nothing gave the same figures before and after the change, because the
model's read path sees the driver only while it is enabled.

- Training on the lane's footing (``make -C tb lane`` on a tt block set) gave ``data_tap = 9``,
  ``vref_code = 33``, driver codes 34, ``model_eye_mv = 550.2`` and no model assertion.
- ``make -C tb blocks`` on the same set gave ``train_us = 101.79``, ``track_errors = 955`` of
  8,000,192 bits and ``eye_mv = -50.9``. These differ from the tt column of the note on the
  serialiser load in the model, before the change as after it, so the difference lies in the
  parameter set.
- ``make -C tb model`` gave 0 to 3 of 3884 PRBS7 bits wrong per bit at tap 9 and no model
  assertion.

With ``tests/faults/logic_votes_in_writes.patch`` applied to a copy of the fixed tree (its context
still applies), the logic bench fails ``read_write_read`` alone (``failures = 1``,
``cases = 16``), on data taps that moved across the write and 13 read bit errors.

No transistor deck was run, because no netlist changed.

Open points
-----------

- The preamble and postamble were not simulated on the schematic. Bench ``tx`` holds ``oe``
  high through its checked words, and the lane's write deck holds it high throughout.
- The driver pulls the line low through the preamble and postamble, because the idle word is
  all zeros. A memory that expects a set preamble pattern would need the logic to send it.
