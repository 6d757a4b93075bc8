Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``fradq_logic`` at the top.
It runs on CK125 (RCK/8) and CK250 (RCK/4), except for the DLL detector's rise counter, which is clocked by ``dll_pd``.
Everything that decides runs on CK125, and CK250 holds only the gearbox registers and the registers that drive the analog blocks, so every CK250 path is one flop to the next through at most a 2:1 mux.
The register map is in the register note.

Blocks
------

.. list-table::
   :header-rows: 1

   * - module
     - clock
     - contents
   * - ``fradq_logic``
     - both
     - top, read mark pipeline, common VREF, CK250 output registers
   * - ``fradq_regs``
     - CK125
     - APB register block
   * - ``fradq_sequencer``
     - CK125
     - training sequencer, DLL start-up and lock detector, eye scan control
   * - ``fradq_zq_cal``
     - CK125
     - ZQ calibration
   * - ``fradq_rx_gearbox``
     - both
     - per bit: 4:8 gearbox for data and edge words, word alignment
   * - ``fradq_phase``
     - both
     - per bit: PRBS7 reference, votes, edge loop, training mean, tap targets, steppers, one-hot enables
   * - ``fradq_prbs``
     - CK125
     - per bit: PRBS7/PRBS31 generator, self-synchronising checker, error counter
   * - ``fradq_eye``
     - CK125
     - per bit: error-free VREF ranges of the eye scan and the choice of offset
   * - ``fradq_tx_gearbox``
     - both
     - 8:4 gearbox, ``tx_oe`` with the write preamble and postamble, ``odt_en``
   * - ``fradq_pd_counter``
     - ``dll_pd``
     - 4-bit ripple counter of the detector's rising edges
   * - ``fradq_sync``, ``fradq_reset_sync``
     - either
     - two-flop synchronisers for ``dll_pd``, ``dll_pd3``, ``zq_cmp``, the rise counter's top bit and the reset release
   * - ``fradq_reset_stage``
     - either
     - leaf flops of the reset tree

Clocks and reset
----------------

Every CK125 rising edge coincides with a CK250 rising edge.
A CK250 flop therefore samples a CK125 flop at a coincident edge before it changes, and a CK125 flop samples the CK250 gearbox registers that were loaded at the CK250 edge in between, which leaves 4 ns for that path.
The CK250 side finds the coincident edges by sampling a CK125 toggle flop on every CK250 edge.

In simulation both clocks must rise in the same time step from one process.
A CK125 made from CK250 by a nonblocking assignment rises one delta later, so its flops take the new values of the CK250 flops and every word moves by four bits.

Both clocks come from the slice's dividers, which ``rst_n`` alone resets, so they run while the logic's reset is released and while ``rx_rst`` holds the deserialisers.
``rst_n`` clears every flop at once and is released through a two-flop synchroniser in each domain.
Each synchroniser drives one stage of leaf flops, one for each block and bit, which also assert with ``rst_n`` and release one edge after the synchroniser, so every flop of a domain is released on the same edge and no reset net reaches more than a few hundred flops.
Yosys would merge the leaves, because they share their input, so the synthesis script marks them to be kept.
Every flop has an asynchronous reset, so no output is unknown after reset.

Training
--------

Training starts by itself after reset and again on a write of ``CTRL.train_start``.
A retrain raises ``rx_rst`` in its first cycle, steps the taps back to the reset taps and then starts from the DLL, so the deserialisers are held before the DLL reset moves the sampler clocks.
Every wait has a time-out, and every failure ends in state ``FAIL`` with ``train_fail``, where the taps step back to the reset taps.

#. DLL.
   ``dll_rst`` is held for 16 cycles, which pulls VCTRL to VDD.
   ``dll_force_slow`` then runs with ``cp_slow`` until the synchronised ``dll_pd`` reads 1 (early) on 8 samples in a row.
   The loop is then closed with ``cp_acquire``, and acquisition ends when the top bit of the rise counter changes ``lock_reversals`` times within one window of ``lock_window`` cycles (see Lock detector).
   The pump drops to ``cp_track``, and after 4 cycles ``dll_pd3`` must read 0 on 16 samples in a row before ``locked`` rises.
   A time-out of ``dll_timeout`` x 64 cycles in either wait, or ``dll_pd3`` high, sets ``dll_fail`` and stops training, and ``locked`` stays low.
#. ZQ calibration.
   ``zq_en`` is high while it runs.
   Each code is held ``zq_settle`` cycles plus two for the synchroniser before ``zq_cmp`` is read.
   Code 0 must read high, the code then steps up until the comparator reads low, and the result must lie in ``zq_low`` to ``zq_high``.
   A low at code 0, no flip by code 63, a result outside the window or a time-out of 16384 cycles sets ``cal_fail`` and leaves the driver at code 34.
   Otherwise both driver codes take the result.
   Read training goes on after a failed calibration.
#. Read training, all eight bits at once, with ``mem_train`` = 1 (PRBS7) unless stated.

   - ``rx_rst`` is released while every mux sits at its reset taps (data 9, edge 5), and the first 32 cycles are not used.
   - The edge loop runs until every bit holds (see below).
   - The edge-centred data tap (edge position plus 4) is summed on every cycle for 5120 cycles (40.96 us) while the loop keeps running.
   - When the mean lies below 3 or at 11 or above, the centre moves eight taps toward the middle, and both muxes walk there through single steps.
     The centre is the mean rounded to the nearest tap, plus or minus 8.
   - Word alignment follows with ``mem_train`` = 2.
     After 64 cycles for the memory side to switch, each bit looks for the gearbox offset at which the word equals 8'h17, and keeps it after 16 matching words in a row.
     All bits must align within 1024 cycles.
   - The eye scan runs with ``mem_train`` = 3 (a PRBS31 of each lane's own seed), the PRBS31 checker and the edge loop running (see below).
     Every bit's PRBS31 reference must lock within the scan's 128-cycle lead-in, or training stops with ``ref_fail``.
     The trained data tap is the centre plus the chosen offset, clamped to 0..14.
#. Static or tracking mode by ``CTRL.track_en``, and ``train_done`` rises.
   In tracking mode the loop first runs for 256 cycles on the PRBS7 stream, taking votes from every word, because by the end of the scan the wander can have carried the edge two taps from the trained mean and the first read words may come at once.

The edge loop is stopped from the eight-tap move to the end of word alignment, so alignment runs at the centre found by the mean.
It runs again in the eye scan, so that every offset is judged at the sampling instants that tracking will give it, and not at one phase of the wander.

Lock detector
~~~~~~~~~~~~~

A bang-bang loop at lock dithers between early and late with a period set by its latency from the detector through the pump, the bias and the line.
Without RCK jitter the dither is steady, and when its period divides into the CK125 period a CK125 sample of ``dll_pd`` falls on the same phase every time, so it can read constant at CK125 and show no reversal at all.
The reversals are therefore counted in the detector's own domain.

``fradq_pd_counter`` is a 4-bit ripple counter clocked by the rising edges of ``dll_pd``, that is by every late-to-early reversal, and reset asynchronously by ``rst_n``.
Its top bit changes once every eight rises and reaches the sequencer through the two-flop synchroniser on CK125.
The sequencer counts the changes of that bit during acquisition and ends it at ``lock_reversals`` changes within one window of ``lock_window`` cycles.
``dll_pd`` comes from a flip-flop clocked by RCK, so it rises at most once every two RCK cycles and the top bit holds for at least 16 RCK cycles, two CK125 cycles.
Every change is therefore sampled, whatever the dither period, including the period of two RCK cycles seen without jitter.

Whatever the counter's phase at the start of acquisition, ``lock_reversals`` changes take at most 8 x ``lock_reversals`` rises.
A window of ``lock_window`` + 1 cycles, 8 (``lock_window`` + 1) RCK cycles, therefore ends acquisition for every steady dither with a period of up to (``lock_window`` + 1) / ``lock_reversals`` RCK cycles.
With the reset values (4 changes, ``lock_window`` = 128) that is 32.25 RCK cycles.
Bench ``dll`` runs this logic on the transistor DLL from reset and prints the detector's rise spacing in acquisition at each corner (README, results); row ``dll_dither_margin`` requires the reset window to accept at least twice the slowest spacing.
A loop that still slews gives no rise, so a long window does not end acquisition early, and a fast dither still ends it after its 8 x ``lock_reversals`` rises.
A slower steady dither can end the acquisition at its time-out with ``dll_fail``.
The counter is released from reset without regard to ``dll_pd``, which can cost one count and does no harm, because only changes of the top bit are used.

Duration by design, in CK125 cycles of 8 ns:

.. list-table::
   :header-rows: 1

   * - step
     - cycles
     - time-out
   * - reset release and ``dll_rst``
     - 19
     -
   * - forced slow
     - 8 or more, set by the line
     - ``dll_timeout`` x 64 (1024)
   * - acquisition
     - set by the loop, until ``lock_reversals`` changes of the counter's top bit in one window
     - ``dll_timeout`` x 64 (1024)
   * - tap-3 check
     - 20
     -
   * - ZQ, result at code c
     - 11 (c + 1), 385 at code 34
     - 16384
   * - deserialiser release
     - 34
     - 512 to reach the reset taps
   * - edge loop until every bit holds
     - about 26 a tap moved plus one update, 80 from a centre three taps away
     - 2048
   * - training mean
     - 5120
     -
   * - centre and eight-tap move
     - 24 to 50
     - 512
   * - word alignment
     - about 82
     - 1088
   * - eye scan
     - about 9,500 with ``scan_settle`` = 4 and ``scan_words`` = 16
     - 512 a tap step
   * - steps to the trained taps, or tracking on PRBS7 with ``track_en``
     - up to 18, or 256
     - 512

With a DLL that locks within 100 cycles and a ZQ result near code 34 this comes to about 15,350 cycles, 123 us, and 2 us more with ``track_en`` (logic bench ``train_nominal``, 122.8 us).
By the same count the worst path without a failure (ZQ to code 63, DLL waits of 100 cycles each, ``track_en``) stays under 129 us.
``TRAIN_TIME`` gives the cycles of the last training.

Phase selection
---------------

Each bit holds an edge position E, an anchor A and a data tap.
The edge mux is set to E when E >= 0, and to E + 8 (the trailing boundary, one UI later) when E < 0, so every data tap 0..14 can be used.
The anchor is E, except while the loop holds between two taps (see Votes and updates).
The data tap is A + 4 + offset, where the offset is 0 during the edge loop, the scan offset during the eye scan, and the chosen offset afterwards.

Targets and taps
~~~~~~~~~~~~~~~~

The sequencer sets one tap mode for all bits, and each bit computes its own targets:

.. list-table::
   :header-rows: 1

   * - mode
     - edge target
     - data target
   * - reset
     - 5
     - 9
   * - edge loop (training)
     - loop position, -4..10
     - A + 4
   * - centre
     - centre - 4
     - centre
   * - eye scan
     - loop position, centre - 7..centre - 1
     - A + 4 + scan offset, held within the centre plus or minus 3 and within 0..14
   * - trained (static)
     - centre - 4
     - trained tap
   * - tracking
     - loop position
     - A + 4 + chosen offset, held within the trained tap plus or minus 3 and within 0..14

The edge loop stops at the ends of its range, so in tracking the data tap never leaves the trained tap plus or minus 3.

The targets are registered, so the steppers follow the loop and the mode one cycle later.
A stepper for each mux walks its tap toward the target one tap at a time.
A step sets the neighbour's enable for one CK125 cycle with the old one still set, then clears the old one, so both are held for two CK250 cycles.
The deserialiser takes each data bit's edge sample from the UI before it, so no step may leave the data tap eight taps or more past E.
The targets keep the data tap at most seven taps past E, but when the loop turns while the data tap walks toward a target that is a cycle old, the data tap can take one more step the old way as E steps the new way.
The steppers therefore hold any step that would widen the distance past seven taps until the other mux has caught up.
In E the neighbour is E plus or minus 1, which makes the edge mux step between taps 0 and 7 directly.
The one-hot vectors are registered on CK125 and copied by a CK250 register, so they change only on the CK250 edges between coincident edges.
Every change of target goes through these steppers, including the end of training, a change of mode and a retrain.

Votes and updates
~~~~~~~~~~~~~~~~~

Votes come from the aligned words.
Where the data changes across a boundary (bit j-1 differs from bit j, bit -1 taken from the previous word), an edge sample equal to the new bit is a late vote (step down) and one equal to the old bit an early vote (step up).
An update takes the votes of 16 words.
After every step the votes of the next 7 cycles are discarded (``SETTLE``), because the new taps take that long to reach the aligned words.
For a step up the old tap clocks for the last time on the 13th RCK edge after the CK125 edge that sets the pair, because the enable is dropped at the next CK125 edge, copied by CK250 four UI later and passed through the tap gate's two flop stages.
Its decision is captured by the CK250 edge 28 UI after the step at the latest, reaches the history at the CK125 edge at 40 UI and the aligned word at 56 UI, so the first word counted, at 64 UI, holds only new-tap samples.
In the eye scan the bits come from the PRBS7 reference rather than the data sampler (see Eye scan), so words that the checker flags still vote.
In tracking mode only words marked as read data count, except in the 256 cycles that end training.
Any other word clears the partial window, so the tap holds through writes, turnarounds and idle.

An update moves one tap when early and late votes differ by more than ``dead_band``.
The lead of early over late votes is summed word by word and weighed in one registered stage, so the move comes two cycles after the window's last word, and the next window gathers at most three words before the step clears it.
When the requested direction reverses the last move, the loop holds at whichever of the two taps had the smaller vote margin.
While held, votes pointing away from the pair move at once, and votes toward the other tap move only after ``hold_limit`` updates in a row, so a wandering edge is still followed.
With a static edge the votes of a held loop always point at the other tap of the pair, because the jitter is far below a tap, so the loop steps across the pair and back.
The anchor is therefore set to the tap at which the loop holds when the pair forms, and stays there while E stays in the pair, so the data tap does not follow these steps.
When E leaves the pair, the anchor follows E again until the next hold.
A bit counts as held for the training sequence after a reversal, at the end of its range, or after a balanced update with at least 16 votes.

Eye scan
~~~~~~~~

The scan runs with the edge loop running, so each bit's data tap is its anchor plus 4 plus the offset under scan, and each opening is measured with the sampling instants spread as tracking spreads them.
The offset steps from -2 to +2, and each offset is scanned in two halves, from the middle code (``vref_start``) up to 63 and from one code below the middle down to 0, so VREF moves one code at a time within a half.
At each code ``scan_settle`` cycles pass before ``scan_words`` words are checked.
The scan's point markers are delayed by 7 cycles, so each point counts the error flags of words sampled at its own code and tap.

The memory side sends every lane its own PRBS31 during the scan, so each point of 16 words meets new joint patterns of a bit and its neighbours, as the reads of tracking do.
The scan first ran on the per-lane PRBS7 of the earlier steps, and a point of 16 words was then one period of streams that are shifts of one sequence, so every point of a bit met the same 127 joint patterns.
In logic bench case ``track_3_4``, whose neighbours switch with the bit, none of them closed the late side: offset +1 measured as wide as 0 and failed under tracking (tracking attempts note, the scan's pattern).

The data sampler is wrong at many points of the scan, so during the scan the loop takes its transitions and its old and new bits from a PRBS31 reference of its own.
In the scan's 128-cycle lead-in, at the middle code and offset 0, the reference loads the received bits until four words in a row follow the PRBS31 recurrence, and from then on it runs free.
An all-zero history never counts, because it follows the recurrence too.
At the end of the lead-in every bit's reference must have locked, otherwise training stops in ``FAIL`` with ``ref_fail`` and ``train_fail``.
A loop that cleared its votes on every flagged word went blind at the far codes of an offset and lost the edge under the 100 kHz wander, which moves it up to 1.3 taps a microsecond (design review, R35).

The edge sampler has its own code, ``vref_edge_code``, which equals ``vref_code`` until the scan and stays at the lead-in's code from the scan on, in tracking too.
The data slicer's VREF moves to far codes in the scan, and an edge sampler on the same threshold would leave the transitions' crossing and give the loop no votes.
The trained common code can also lie low in the eye (27 in one trial at ff_cold), where the edge sampler would lose the edge in tracking.

Every half still starts with 256 cycles at the middle code and offset 0, and the scan ends with the same 256 cycles before tracking starts.
A trial without them saved 17 to 23 us of training but gave errors at ff_cold, whose cause was not found (design review, R35).

For each bit and offset only the error-free run from the first code of each half counts, and the two runs join at the middle, because an error-free code further out cannot be told from one that the loop reached off its edge.
The joined width is the opening at that offset.
Each offset in -1..+1 is ranked by the smaller opening of itself and its earlier neighbour (one offset lower).
Offset 0 stays unless -1 or +1 is clearly better: its rank is more than four codes above 0's, or its rank is at most four codes below and its own opening more than four codes wider (design review, R36).
Openings a few codes apart lie within what a point of 16 words can resolve.
Between two clear offsets the higher rank wins, then the larger own opening, then -1.
An offset whose own opening is under half the widest of the three is not chosen, because the rank does not see a closed offset on its late side (in logic bench case ``xtalk_wander_0`` bit 4 opened 5, 3, 0, 52 and 35 codes from -2 to +2, and the rank alone took -1).
The later neighbour is left out, because under the running loop every opening already holds the loop's dither and tracking error, and its late side would be counted twice.
The earlier neighbour stays, because the crosstalk peaks before the edge-centred tap and a point of 16 words meets its worst patterns far less often than a long read does.
Where the neighbours switch with the victim, the crosstalk closes the eye after the bit centre instead, and the PRBS31 points see that closure.

All bits share one VREF, and its code is the mean of the centres of the chosen offsets' error-free ranges, rounded.
With PRBS31 a point can fail well inside the eye on a rare pattern, and a run that stops at a half's first code leaves one bit with a narrow range.
The middle of the intersection of the ranges, used before, followed such a bit: at ff_cold and 90 degrees one bit's run at +1 stopped at the middle code, the intersection shrank to codes 25 to 31, and at code 28 two other bits closed under tracking (2,690 errors in 8.0e6 bits; the mean gave code 40 and 9 errors, tracking attempts note).
Training fails when a bit's chosen offset has no error-free code or the ranges do not overlap.

Latencies
---------

The receive latency RL is five CK125 cycles (40 UI).
``rd_en`` asserted in cycle c marks the word whose bits 0 to 7 occupy the pin from 8c to 8c + 8 UI in the memory side's framing, which is the framing of the alignment word, and that word comes out on ``rd_data`` with ``rd_valid`` in cycle c + 5.
``READ_DELAY`` (4) in ``fradq_logic`` sets this, and the bench checks it on every read case.

Training finds each bit's latency only modulo 8 UI, from the alignment word, so the whole-word part is fixed by the gearbox window.
We count a bit's place in ``rx_data`` as an index, where the bit in slot j of the word that the deserialiser presents at the CK250 edge of RCK edge t has index t + j.
The analog latency L of a bit is its index less its position at the pin in the memory side's framing.
The aligned word that meets the mark holds indices 8c + 3 + offset to 8c + 10 + offset, so the window accepts L from 3 to 10 UI and the offset is L - 3.

L is set by three things:

- the word phase at the release, which places the first word 0 to 3 UI later and so takes four neighbouring values;
- the data tap and the skew, which decide which RCK edge samples the bit;
- the deserialiser's own delay, c2q plus ``deser_capture_ps`` less ``divider_delay_ps``, which is 0.865 to 0.875 UI in the three base sets.

From the model's timing over data taps 0 to 14, skew and wander of up to 0.5 UI either way, every release phase and the three base sets, L lies between 3.24 and 9.99 UI when the bit is sampled at its centre, which gives the whole values 4 to 9.
The lowest value can therefore fall by 1.24 UI and the highest rise by 1.01 UI before a word leaves the window.
A sampling instant anywhere inside the bit widens the range to 2.74 to 10.49 UI, which still maps onto 3 to 10.
The window holds while the deserialiser's own delay stays between -0.37 and 1.87 UI, and the clock insertion drops out because the release is taken at tap 9.
Training moves the taps by at most one UI, tracking by at most three taps, and neither changes the release, so the latency holds through the eight-tap move and tracking.

The write latency is also fixed.
A word written in cycle c (``wr_en`` sampled at the edge that ends it) leaves on ``tx_data`` with bits 0 to 3 from the CK250 edge that starts cycle c + 2 and bits 4 to 7 from the edge in the middle of cycle c + 2, so bit 0 reaches ``tx_data`` 16 UI after the start of cycle c.

The driver takes ``tx_oe`` straight from the logic, while the serialiser loads each word on the third ``ck1g`` edge after the one that raised its CK250 edge and sends its last bit until the seventh.
``tx_oe`` is therefore launched ahead of the data and held after it, in whole CK250 cycles:

.. list-table::
   :header-rows: 1

   * - span
     - CK250 cycles
     - driver on, from the serialiser's timing
   * - preamble, before the first half of the first word
     - 1 (``PREAMBLE``)
     - 7 UI less the ``ck1g`` to CK250 delay before the first bit
   * - postamble, after the second half of the last word
     - 2 (``POSTAMBLE``)
     - 5 UI plus the ``ck1g`` to CK250 delay after the last bit

A single word thus holds ``tx_oe`` for five CK250 cycles, and back-to-back words keep it high throughout.
The postamble still leaves 4 UI if the load slips by one ``ck1g`` edge, which happens when the ``ck1g`` to CK250 delay and the setup of the serialiser's first phase flop exceed one UI. Bench ``blocks`` in the CI run (schematic) leaves 656.9 ps of the UI for that setup at tt and 544.5 ps at ss_hot.
The preamble costs the extra CK250 cycle of write latency, because ``wr_en`` is seen no earlier than the CK125 edge that ends its cycle.
The driver pulls low during the preamble and the postamble, because the idle word is all zeros.
``odt_en`` is high from the deserialiser release on, and low on exactly the CK250 cycles in which ``tx_oe`` is high.

With ``CTRL.prbs_gen`` set, write words carry each bit's generator (PRBS7, or PRBS31 with ``CTRL.prbs31``) in place of ``wr_data``, and the generator moves on by one word for every ``wr_en``.
Each bit's generator starts from its own seed.
The read checker counts with ``CTRL.prbs_en`` only on words marked as read data.
The checker is self-synchronising, so it also flags a run of zeros longer than the sequence holds (7 for PRBS7, 31 for PRBS31), because an all-zero stream satisfies the recurrence and would let a slicer that reads only zeros pass the eye scan.

Assertions
----------

Immediate assertions, inside ```ifndef SYNTHESIS``, run in Icarus and Verilator:

- On every CK250 edge each data enable vector holds one tap or two neighbouring taps, and each edge vector the same with taps 0 and 7 counted as neighbours.
- From one CK250 edge to the next a vector either stays, adds one neighbour to a single tap, or drops one tap of a pair, so no move is ever more than one tap.
- On every CK125 edge the data target lies in 0..14 and the edge target in -8..14.
- When ``rx_rst`` falls, every mux sits at its reset taps.

Rules the logic keeps
---------------------

- The DLL starts from its fastest setting, is forced slow until 8 early samples in a row, then closes the loop with the acquisition code and drops to the tracking code after lock, which needs reversals of the detector counted at RCK rate.
  A time-out, or ``dll_pd3`` high (a line between 4/3 and 8/3 UI, or one held at the DLL's floor), sets ``dll_fail``.
- ZQ calibration needs a high comparator at code 0 and a result inside the window, or it sets ``cal_fail`` and the driver keeps its reset code.
- The edge loop runs first, from the reset taps, and the eight-tap move is decided on the 40 us mean, into 3 to 11.
  Word alignment follows the move, and the eye scan comes last.
- Tracking updates every 16 read words, moves one tap an update, and stays within three taps of the trained tap and within 0 to 14.
- After training, votes count only from words marked as read data, after the receive latency, because during writes both samplers see the slice's own driver, whose edges have no set phase to the read data.
- ``tx_oe`` rises one CK250 cycle before a write word's first half reaches ``tx_data`` and stays high for two cycles after its second half, and the termination is off while it is high.

Cases owed to the logic bench
-----------------------------

- A DLL that cannot lock, which must time out with ``dll_fail``.
- Calibration that cannot succeed: ZQ open (starting high and low), shorted to VSS and shorted to VDD, each with ``cal_fail``.
- A random deserialiser release phase for each bit, with the memory side framing every bit alike and tracking across three taps, at constant latency.
- Training under wander with a mode change at a trough, with single steps and no errors.
- Read, then a write of at least 400 ns, then read again in tracking mode, with the tap unchanged across the write and no read errors.
- A short write burst between reads, in which every written bit reaches the memory side and ``tx_oe`` covers the burst with its preamble and postamble and no more.
- Skew of -0.25 UI at ss_hot, where tap 9 lies on a bit boundary, trained at several phases of the wander, with the same word alignment every time.

Timing
------

The logic meets timing on CK125 and CK250 at the slow and fast corners with a 5 % derate (design review, R30).
For that the reductions across the eight bits, the sequencer's controls and the paths of each bit's loop are registered:

- The common VREF takes each bit's bounds and twice its centre into registers, reduces them through a tree with a register at every level (bounds by maximum and minimum, centres by sum) and registers ``eye_vref`` and ``eye_fail`` again, five cycles in all, well inside the scan's 256-cycle drain.
  Each bit's offset choice compares keys taken from registers.
- The sequencer registers the tap mode, ``mean_clear``, ``mean_run``, ``divide_start``, ``align_en`` and ``catch_up`` from the coming state and timer, so they change on the same edges as a decode of the state would.
  Their bounds on the coming timer are taken on the present timer less one, so the timer's increment and clear stay off those paths.
  ``scan_clear`` comes one cycle into the scan, ``latch_trained`` in the scan's last cycle, ``scan_offset`` one cycle after the scan counters, and the DLL time-out limit from a register.
- Each bit registers its targets and ``idle``, so ``all_idle`` shows a new target two edges after the tap mode changes (``IDLE_DELAY``), and the waits for the taps in ``S_MOVE``, ``S_FINISH`` and ``S_RETURN`` count from there.
  The loop weighs its votes in a registered stage (see Votes and updates), and the checker's error count and the training mean's term each come one cycle later.

``SETTLE``, ``TAG_DELAY`` and ``DIVIDE_CYCLES`` keep their values, because no added register lies on their paths, and the source gives each derivation beside the count.

On the model the registered logic passes the same logic bench cases as before and tracks without error at tt and ss_hot, but at ff_cold, where the eye is smallest, the tracking run gives a few errors.
The two added cycles between a vote window and its step widen the spread of the sampling instants (logic bench note, logic timing trial note).

``make -C rtl synth`` checks the timing without wires until the layout flow exists.
Yosys maps the logic onto sky130_fd_sc_hd with the ss_100C_1v60 Liberty, and OpenROAD, with the ss_100C_1v60 and ff_n40C_1v95 Liberty loaded as two corners, buffers the ports, repairs slew, capacitance and fan-out, and repairs setup to a 0.2 ns margin and hold to 0.05 ns.
OpenSTA then reports the worst slack of each clock and of the reset's recovery and removal at each corner.
Nothing is placed, so each net carries its pin loads and the Liberty's wire load model, and the clocks are ideal with 0.1 ns of uncertainty.
The constraints in ``rtl/flow/fradq.sdc`` set CK125 at 8 ns and CK250 at 4 ns with coincident rising edges, leave a quarter of the period outside the logic at every port, and make ``rst_n``, ``dll_pd``, ``dll_pd3`` and ``zq_cmp`` false paths, because each passes a synchroniser.
The rise counter clocked by ``dll_pd`` is not timed.
The check fails on a tool error, a latch, a missing figure or a negative slack.

Worst slack in ns from ``make -C rtl synth`` on commit 25a800c (netlist without wires, 34,907 cells and 6,020 flops after repair):

.. list-table::
   :header-rows: 1

   * - check
     - ss_100C_1v60
     - ff_n40C_1v95
   * - CK125 setup
     - 0.070
     - 3.595
   * - CK125 hold
     - 0.548
     - 0.095
   * - CK250 setup
     - 1.011
     - 2.453
   * - CK250 hold
     - 0.548
     - 0.095
   * - reset recovery
     - 1.807
     - 3.135
   * - reset removal
     - 0.283
     - 0.057

Checks
------

``make -C rtl lint`` runs Verilator's lint with every warning on, ``make -C rtl synth`` runs the timing check below, and ``make -C rtl reset`` runs the Icarus reset test in ``tb/reset``, which prints ``reset_unknowns`` (output bits found x or z at eight points from reset assertion to 1000 cycles after release).
