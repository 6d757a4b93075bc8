Logic testbench
===============

The testbench ``tb/tb_fradq.sv`` wraps ``fradq_logic`` (8 bits) with the real-number model (see the model note) in Verilator.
It drives APB and the controller side, and each case, chosen by ``+case=NAME``, checks its own pass condition and prints one line, ``CASE name PASS`` or ``CASE name FAIL``, with its figures and, after a bar, every miss.
A case also fails on any model assertion and on any error line from the simulation (an assertion of the logic).

Running
-------

``make -C tb logic`` writes the channel pulses, builds the testbench once and runs ``tb/run_logic.py``, which runs every case in ``tests/cases/logic/`` with up to three at a time and fixed seeds (the model's ``seed`` and ``+verilator+seed+1``).
It prints every case line, then ``failures = N``, ``cases = N``, the CK125 edge counts of case ``reset_retrain`` (``reset_ck125_edges``, ``retrain_ck125_edges``, each left out when the case did not print it) and the ``reset_unknowns = N`` line of the Icarus reset test (``make -C rtl reset``).
It exits non-zero only when something could not run: a build error, a netlist whose divider reset it cannot read, a case without its result line, or no ``reset_unknowns`` line.
Logs of every case go to ``build/logic/cases/``.

The model's dividers are reset as the slice's are.
``run_logic.py`` reads ``netlist/lane.spice`` and passes ``+divider_reset=rst_n`` when the divider of ``fradq_clock`` and of ``fradq_write`` takes the complement of the slice's ``rst_n`` from an inverter, or ``+divider_reset=rx_rst`` when it takes ``rx_rst`` itself; any other wiring stops the run.
Every case starts with ``rst_n`` high, pulls it low at 40 ns, so that every flop sees its reset's falling edge (Verilator starts every variable at 0), and releases it at 103.7 ns, 0.3 UI ahead of RCK edge 104.
The controller side starts on the first CK125 edge after the release.
A case in which CK125 stops for 2 us after the release fails with ``ck125_after_reset``, the sequencer state and ``rx_rst``, so a divider held in reset ends the run instead of hanging it.

A case file names its base set with ``include = FILE`` and adds its own changes, and later lines override earlier ones.
The base sets are ``nominal.params`` (the plan's figures, a skew-free bit centred on tap 9), ``slow.params`` (centre moved by -2 taps like the slow corner) and ``fast.params`` (+1.3 taps like the fast corner).
The runner adds the generated channel pulses to every set.

Controller side
---------------

Read words are handed to the memory side two ``ck125`` cycles ahead, and ``rd_en`` is asserted in the cycle (after the rising edge) in which the word is at the pin, that is bits 8c to 8c + 7 of every lane, where c is the cycle.
Each lane sends its own PRBS7 (or PRBS31) stream as read data.
The n-th word marked by ``rd_en`` must return as the n-th word with ``rd_valid``, and ``rd_valid`` must be high exactly five cycles after the mark (the receive latency in the logic note) throughout the case.
The checker's counters (PRBS_ERR_b) are cleared after the first 16 words of each read burst and read back where a case says so.
Written words are random unless a case gives its own.
The testbench marks each one to the model at the write latency of the logic note (16 UI from the start of its ``wr_en`` cycle to the launch of bits 0 to 3), and the memory side captures the bits of marked words only, which must match the written words in order and in number.
On every ``ck250`` edge ``tx_oe`` must be high exactly from one cycle before a word's first half to two cycles after its second half, and ``odt_en`` must be low wherever ``tx_oe`` is high.

``+trace`` prints every sequencer state change, and ``+scan`` prints the eye scan's openings and its trace (below) in any case.

Cases
-----

.. list-table::
   :header-rows: 1

   * - case
     - set and changes
     - what it does
     - passes when
   * - ``train_nominal``, ``train_slow``, ``train_fast``
     - the three base sets
     - trains from reset, then 2000 words of PRBS7 reads with the checker counting
     - training done without failure, no read bit error, one latency, PRBS_ERR all zero
   * - ``reset_retrain``
     - nominal
     - counts CK125 edges from the release of ``rst_n`` to 1 us after the first one, trains from reset, then retrains through ``CTRL.train_start`` and counts CK125 edges in the retrain's first 1 us
     - at least 120 edges in each count, both trainings done without failure
   * - ``dll_timeout``
     - eight cells take 1.28 to 1.44 UI over the whole VCTRL range
     - trains from reset
     - ``dll_fail`` and ``train_fail`` set, ``locked`` clear
   * - ``zq_open_high``, ``zq_open_low``, ``zq_short_vss``, ``zq_short_vdd``
     - ZQ pad open (starting at VDD or VSS), shorted to VSS, shorted to VDD
     - trains from reset
     - ``cal_fail`` set, ``drv_pd_code`` and ``drv_pu_code`` at 34
   * - ``read_write_read``
     - nominal
     - tracking mode, 500 words of reads, 60 words (480 ns) of writes, 500 words of reads
     - data taps the same before and after the write, no read bit error, one latency, every written bit right at the memory side, ``tx_oe`` and ``odt_en`` as above
   * - ``write_burst``
     - nominal
     - static mode, 300 words of reads, a burst of six write words whose first and last are all zeros, 300 words of reads
     - every written bit right at the memory side, ``tx_oe`` and ``odt_en`` as above and low again 16 cycles after the burst, no model assertion, no read bit error
   * - ``wander_alignment``
     - slow set, -0.25 UI skew on every bit, 0.25 UI wander at 100 kHz
     - tracking mode, trains from reset and again at 90, 180 and 270 degrees of the wander, 300 words of reads after each
     - the same latency after every training, no read bit error
   * - ``mode_change``
     - nominal, 0.25 UI wander
     - static reads across a zero crossing of the wander, tracking for 10 us, back to static at a trough with reads stopped, static reads across the next zero crossing
     - no model assertion (single steps only), at least one data tap walks two taps at the change, no read bit error
   * - ``edge_between_taps``
     - nominal, every edge 10 ps after tap 5's instant, no cell mismatch
     - tracking mode, 2500 words of reads
     - each bit's edge tap stays on two neighbouring taps, no read bit error
   * - ``track_3_4``
     - nominal, +0.45 UI skew, 0.25 UI wander
     - training moves the taps eight down, then tracking with PRBS31 reads for 3000 words
     - at least one bit crosses data taps 3/4 with the edge pair 0/7, no read bit error, PRBS_ERR all zero, no assertion
   * - ``gearbox_random``
     - nominal, deserialiser release phases 1 0 2 0 3 3 3 3 UI, 0.25 UI wander
     - tracking mode, 3000 words of reads
     - no read bit error at the receive latency, every data tap spread over at least three tap steps
   * - ``dll_no_jitter``
     - nominal, no RCK jitter, loop latency 3 (a steady dither of 8 RCK cycles, the CK125 period)
     - trains from reset, then 500 words of reads
     - ``locked`` set, training done, no read bit error
   * - ``dll_stuck_early``, ``dll_stuck_late``
     - nominal, the detector reads early or late from the end of the forced-slow phase
     - trains from reset
     - ``dll_fail`` and ``train_fail`` set from acquisition, between its time-out (``dll_timeout`` x 64 cycles as DLL_CFG reads) and 3 cycles later, ``locked`` never high, no ZQ calibration, the rise counter's top bit changed at most once
   * - ``dll_slow_dither``
     - nominal, the detector a square wave of 64 RCK cycles from the end of the forced-slow phase
     - trains from reset
     - as ``dll_stuck_early``, with at least 8 changes of the rise counter's top bit in acquisition
   * - ``dll_two_periods``
     - every cell twice as slow as nominal, so eight cells take 1.12 to 3.2 UI over the VCTRL range
     - trains from reset
     - ``dll_fail`` and ``train_fail`` set from the tap-3 check within 8 cycles of its start, the master line within 2 UI plus or minus 0.25 UI when the check starts, ``locked`` never high, no ZQ calibration
   * - ``apb_errors``
     - nominal
     - static training, then CTRL, DLL_CFG, ZQ_CFG and TRAIN_CFG written to values off their reset values, then writes of all ones, all zeros and the complement of the register at the aligned address to every read-only address, every unmapped address (0x1C, 0x80 to 0xFC) and every misaligned address of a mapped register, and reads of the unmapped and misaligned ones
     - every such access answers ``pslverr``, every such read returns 0, all 31 registers read back as before the accesses, and ``train_start`` and ``prbs_clear`` never pulse
   * - ``static_edge``
     - nominal, every edge 30 ps after tap 5's instant, no cell mismatch, no wander
     - tracking mode, 3000 words of reads
     - no data tap changes after ``train_done`` (the loop holds a pair of edge taps), no read bit error
   * - ``xtalk_wander_0``, ``xtalk_wander_90``, ``xtalk_wander_180``, ``xtalk_wander_270``
     - nominal, skews alternating -0.25 and +0.25 UI so both neighbours of every bit run 0.5 UI from it, 0.25 UI wander at 100 kHz starting at the phase in the name
     - tracking mode, trains from reset, 20,000 words of PRBS31 reads
     - training done, no read bit error, PRBS_ERR all zero
   * - ``scan_wrong_offset``
     - nominal, 0.25 UI wander at 100 kHz from 90 degrees, every data decision inverted at every point of offset +1
     - tracking mode, trains from reset, 2000 words of reads
     - training done, ten scan halves traced and none lost, no bit chose +1, no read bit error
   * - ``scan_rank_tie``
     - nominal, data decisions inverted outside codes 30 to 35 at offsets -2, -1, 0 and +2 and outside 27 to 38 at +1
     - static training from reset
     - every bit chose +1 (offsets 0 and +1 both rank 6 codes), with a width of 12 codes and an opening of 6
   * - ``ref_no_lock``
     - nominal, the memory side sends random bits in place of its PRBS31 from the eye scan on
     - trains from reset
     - ``train_fail`` and ``STATUS.ref_fail`` set, ``train_done``, ``dll_fail`` and ``cal_fail`` clear, failed from the scan 126 to 131 cycles after it began (the end of its lead-in), no scan half run

The nominal case prints the training time from reset to ``train_done``.

The detector faults of the DLL cases replace the ``dll_pd`` that the logic reads, in the testbench, from the end of the forced-slow phase until the next ``dll_rst``; every other case runs with them off.
The model's own loop runs on and locks while the logic reads the faulty detector.
The dither of ``dll_slow_dither`` lasts 64 RCK cycles, twice the longest steady dither that the reset lock window accepts (32.25 cycles), so no window sees more than three changes of the rise counter's top bit.
The test sets' ``dll_latency_rck`` (2 nominal, 2.5 slow, 1.5 fast, steady dithers of 10, 12 and 8 RCK cycles) follows the block run ``dll_dither.sp`` at tt, ss_hot and ff_cold (8.3, 11.0 and 6.5 cycles in the runs for the note on the DLL lock window), so each set's DLL dithers no faster than the transistor loop at that corner.
The first cycle of a DLL wait and the rise of ``dll_fail`` are taken from values sampled at the ``ck125`` edges, so a failure at the time-out of 1024 cycles reads 1025 cycles into the wait.
``apb_errors`` uses write values that would change a writable register if a partial decode aliased an error address onto it, and all ones would start a retrain through ``CTRL.train_start``.
Because ``train_start`` and ``prbs_clear`` read 0, the case watches both outputs of the register block while the error accesses run.

The scan faults are set by the testbench in the model at the sequencer's scan points: ``data_wrong`` inverts every data decision, and the memory side's ``no_pattern`` replaces its training streams with random bits.
The code of a point is taken at the model's ``vref_code`` port, so the first inverted words of a point fall in its ``scan_settle`` cycles, as a real code change does.

Every case traces the eye scan.
In each half the testbench follows every bit's edge position and the model follows its data sampling instants less the bit centre, unwrapped across the bit boundaries.
A half is lost when the instants cross a bit boundary while the edge position moves one tap or less, because a loop that follows the 0.25 UI wander moves three to four taps in a half of about 10 us.

The release phases of ``gearbox_random`` were drawn once from 0 to 3 with Python's ``random.seed(1)``, and they hold every phase.
The case earlier gave each lane its own framing at the memory side (word phases 5 2 7 0 3 6 1 4), which no fixed latency can meet, because the logic finds only the latency modulo 8 UI.
The memory side now frames every bit alike, and the bits differ where the silicon does, in the word phase at which each deserialiser starts.

Block bench run
---------------

The block characterisation runs the logic on the model of its own corner with

.. code-block:: sh

   make -C tb blocks PARAMS=/abs/path/params.txt

``PARAMS`` holds the corner's block parameters, that is every name in the model note's parameter table except the seed, the channel pulses and the settings of the test.
The target reuses the logic testbench build, so it builds only when a source has changed.
It adds the channel pulses written by ``make -C tb pulses`` unless the file already gives ``channel_dc_ohm``, ``pulse_step_ps``, ``pulse_victim`` and ``pulse_xtalk``, in which case the file's own are used.
``WORK`` names the folder for the flattened set and the log (``build/logic/blocks`` unless given), and the block bench points it into its own run folder.
The settings of the test are always set by the target and replace any in the file:

- ``seed`` 1, ``noise_mv`` 5, ``data_jitter_ps`` 10, ``wander_ui`` 0.25 at ``wander_khz`` 100, ``wander_phase_deg`` 0, 90, 180 and 270 (one run each);
- ``skew_ui`` alternating -0.25 and +0.25 UI, so every victim's neighbours run 0.5 UI from it and carry their own PRBS31;
- ``zq_pad`` 0, the PRBS7 and PRBS31 seeds of the nominal set and the deserialiser release phases of ``gearbox_random``.

At each of the four wander phases it trains from reset in tracking mode and reads 125,000 PRBS31 words (1e6 bits on every bit).
The four runs go side by side, one process each (``PHASE_JOBS``, 4 unless given), because the phase at which training meets the wander decides what the eye scan sees, and one phase alone can pass where another fails.
Each run takes about 75 CPU seconds.
The target prints the settings of the test on stderr as estimates of the model, and one line a phase with its errors, eye ratio, VREF code, lost halves and training time.
It then prints these model figures and exits non-zero when training fails at any phase, the model or the logic raises an assertion, or a line cannot be printed.
``track_errors``, ``train_us`` and ``dll_jitter_ps`` are the highest over the phases, ``track_bits``, ``xtalk_eye_ratio`` and ``eye_mv`` the lowest, ``lost_halves`` the total, and the others come from the phase with the most errors:

.. list-table::
   :header-rows: 1

   * - line
     - meaning
   * - ``train_us``
     - reset release to ``train_done``
   * - ``track_errors``, ``track_bits``
     - read bit errors and bits compared, over all eight bits
   * - ``drv_pd_code``
     - driver code found by the logic's ZQ calibration
   * - ``vref_code``
     - common VREF code chosen by the eye scan
   * - ``vref_edge_code``
     - the edge sampler's VREF code
   * - ``data_tap_mean``
     - mean trained data tap over the bits
   * - ``xtalk_eye_ratio``
     - eye height with the aggressors switching over the same without them, at the sampling instants of the tracking run
   * - ``dll_jitter_ps``
     - rms of the master line's tap-8 phase over the tracking run
   * - ``eye_mv``
     - eye height at the data slicer input with the aggressors switching
   * - ``lost_halves``
     - eye scan halves in which a bit's loop lost its edge, over all bits and phases (80 for a phase that does not train)

The eye heights are those of the model note's eye figures, taken at every data sample of the tracking run, and both eye figures are the worst bit's.
The log also gives a line for every bit and scan half, with the range of the edge position in taps and of the data sampling instants from the bit centre, and for every bit both eye heights and the range of its sampling instants from the bit centre, and, once training is done, the scan's opening at each offset in codes with the chosen offset, the centre and the trained tap.
On the block parameters of single-bench sign-off runs of bench blocks at each corner on commit bfaaad4 (``make -C tb blocks``, model), with the logic of commit 94ab48c and four phases side by side:

.. list-table::
   :header-rows: 1

   * - corner
     - ``track_errors`` at 0, 90, 180, 270 degrees
     - ``lost_halves``
     - ``xtalk_eye_ratio``, worst phase
     - ``eye_mv``, worst phase
     - ``train_us``, longest
   * - tt
     - 0, 0, 0, 0
     - 0
     - 0.2822
     - 59.4
     - 127.15
   * - ss_hot
     - 0, 0, 0, 0
     - 0
     - 0.5768
     - 130.8
     - 126.55
   * - ff_cold
     - 4, 2, 2, 1
     - 0
     - 0.1860
     - 29.6
     - 128.36

The same runs with the logic before the registers that close its timing (design review, R30) gave no error at any corner and phase, with worst eye ratios of 0.3390, 0.6032 and 0.2338 and worst eyes of 85.3, 161.0 and 38.2 mV at tt, ss_hot and ff_cold.
The registers add two cycles between a window's last word and its step, which widens the spread of the sampling instants, and ff_cold, where the eye is smallest, misses with a few errors at every phase; its common VREF codes came out at 41 to 47 against 42 to 44 before (logic timing trial note, pending ``tracking_errors``).
Every phase compared 8,000,192 bits, every bit chose offset +1, and ``vref_edge_code`` was 32.
A phase that does not train prints every figure at a value that fails its row (``train_us = 400``, the bench's whole wait, ``track_errors = 8000000``, every planned bit counted wrong, ``track_bits = 0``, both eye figures 0 and ``lost_halves = 80``, every half of every bit) and exits 0, as at ff_cold in the CI run of commit 640ba63.
The tracking attempts note gives the earlier versions of the scan, and the frozen-tap scan at tt for comparison (540, 3608, training failed and 4848 errors).

Results
-------

Bench ``logic`` in the CI run of commit 90e8d75 (model figures): 30 of 31 cases passed, ``track_3_4`` failed with one read bit error (pending ``logic_failures``), and ``reset_unknowns`` was 0.
Every read case returned its words at the receive latency of five cycles.

.. list-table::
   :header-rows: 1

   * - case
     - figures
   * - ``reset_retrain``
     - 126 CK125 edges after the release, trained in 123.0 us, 125 edges in the retrain's first microsecond, retrained in 123.0 us
   * - ``train_nominal``, ``train_slow``, ``train_fast``, ``train_slow_no_jitter``
     - trained in 123.0, 124.5, 122.2 and 124.5 us, 2003 words each, no error
   * - ``dll_no_jitter``
     - locked, trained in 123.0 us, master line at 1001.4 ps, 503 words, no error
   * - ``dll_timeout``, ``dll_stuck_early``, ``dll_stuck_late``, ``dll_slow_dither``
     - ``dll_fail`` and ``train_fail`` at 8.4 us, from acquisition 1025 cycles into it in the last three (16 changes of the counter's top bit under the slow dither, none when stuck)
   * - ``dll_two_periods``
     - line at 1909 ps when the tap-3 check began, ``dll_fail`` 5 cycles into it at 0.7 us
   * - ``zq_open_high``, ``zq_open_low``, ``zq_short_vdd``, ``zq_short_vss``
     - ``cal_fail``, driver at code 34
   * - ``read_write_read``, ``write_burst``
     - taps unchanged across 60 written words, 6 words in the burst with ``tx_oe`` on 15 ``ck250`` edges, no write or read bit error
   * - ``wander_alignment``, ``mode_change``, ``gearbox_random``, ``edge_between_taps``, ``static_edge``
     - gearbox offset 4 on every bit after all four trainings, taps walked from the trough to 9, data taps spread over five or six taps, edge taps held on 4/5, no error
   * - ``track_3_4``
     - all eight bits across 3/4, one read bit error on bit 6 in 3003 words, whose data tap reached 8 (FAIL)
   * - ``xtalk_wander_0``, ``xtalk_wander_90``, ``xtalk_wander_180``, ``xtalk_wander_270``
     - trained in 125.3, 125.5, 127.0 and 126.1 us, 20003 PRBS31 words each, no error
   * - ``scan_wrong_offset``, ``scan_rank_tie``, ``ref_no_lock``
     - no scan half lost, every bit chose +1 on the tie, ``ref_fail`` 129 cycles into the scan at 47.7 us
   * - ``apb_errors``
     - 585 error accesses, every one answered ``pslverr``, 31 registers unchanged

The testbench of commit eb8bee9 on the netlist with both dividers reset by ``rx_rst`` failed all 30 cases it then had: CK125 never ran after the release, the sequencer stayed in ``RESET`` and ``rx_rst`` stayed high, and ``reset_retrain`` printed 0 edges and never reached its retrain.
The same testbench built on the logic before the data tap's anchor fails ``static_edge``, with every bit's data tap on 8/9 after training and no read error.
Built on the logic before the PRBS7 reference (its edge sampler on the scanned code) and the model before the channel merge, it fails all three scan cases: ``scan_wrong_offset`` lost 15 halves, 6 of them at +1, ``scan_rank_tie`` took 0 on every bit, and ``ref_no_lock`` ran the whole scan and failed 9517 cycles into it without ``ref_fail``.

Causes found
------------

- Every read case returned the word marked one cycle later, because the mark pipeline was one cycle longer than the path from the pin to the aligned word (logic).
  The receive latency is now defined against the memory side's framing, and the gearbox window is placed over the range of the analog latency (logic note, Latencies).
- After the channel's sum was made independent of the order of its callers (design review, R38), ``xtalk_wander_0`` failed with 334 read bit errors, all on bit 4 (logic).
  That bit opened 5, 3, 0, 52 and 35 codes at offsets -2 to +2, and the earlier-neighbour rank took -1 (rank 3, own opening 3) over +1 (rank 0, own opening 52).
  An offset whose own opening is under half the widest of the three is no longer chosen (logic note, Eye scan).
- With the tap targets registered for timing, ``gearbox_random`` and ``mode_change`` stopped on the model's assertion that a data bit had no edge sample in the UI before it (logic).
  The data tap took one more step toward a target a cycle old while the loop turned, and sat eight taps past the edge position.
  The steppers now hold any step that would do that (logic timing trial note).
- ``gearbox_random`` gave each lane its own framing at the memory side, which no logic can meet at one latency (testbench).
- ``mode_change`` failed only in its static stretches and in the first updates after a change at a trough (testbench).
  Static mode holds the trained tap, which is the mean over the wander, so at a trough of a 0.25 UI wander the slicer samples about two taps from the centre and the worst PRBS7 pattern failed once a period (errors every 127 bits).
  Static mode carries no wander in its budget, so the case now reads in static mode only across zero crossings of the wander, while the change at the trough still walks every bit's data tap two or three taps.
- ``wander_alignment`` had two causes.
  It read in static mode under the same wander (testbench), and in tracking mode the first words after training were still sampled at the trained mean plus the chosen offset while the wander stood 0.21 UI away, because tracking moves only on votes from read words (logic).
  Training now ends with 256 cycles of tracking on the PRBS7 stream when ``track_en`` is set.
- The PRBS checker accepted an all-zero stream, which satisfies its recurrence, so a VREF code at which the slicer reads only zeros counted as error-free in the eye scan (logic).
  The checker now flags a run of zeros longer than the sequence holds.
- ``dll_no_jitter`` timed out in acquisition with ``dll_fail`` at 8.4 us (logic).
  Without RCK jitter the locked loop dithers early and late on alternate RCK cycles, and a CK125 sample, eight cycles apart, lands on the same phase every time, so the sampled detector read early throughout and never reversed.
  The logic now counts the detector's rises in a ripple counter clocked by ``dll_pd`` and declares lock on changes of its top bit (logic note, Lock detector, and the note on DLL lock detector aliasing).
- Once the model's DLL took the transistor loop's latency, ``train_nominal``, ``train_slow`` and ``dll_no_jitter`` failed with ``dll_fail`` at the acquisition's time-out, as bench ``dll`` showed the transistors do at ss_hot (logic).
  The reset lock window accepted a steady dither of 8.25 RCK cycles; it now accepts 32.25 (note on the DLL lock window).
- The driver's enable dropped while the last write word was still leaving the serialiser (logic).
  The model had carried ``tx_oe`` with its word, so no case could see it.
  The model's driver now takes ``tx_oe`` when the logic launches it, and the logic holds it with a preamble and a postamble (note on the write enable).
- ``dll_two_periods`` failed because ``locked`` rose on entry to the tap-3 check and stayed high for 5 cycles before the check set ``dll_fail`` (logic).
  Lock is now declared only after the tap-3 detector has read low on 16 samples (note on the DLL lock declared before the tap-3 check).

A planted bug, ``tests/faults/logic_votes_in_writes.patch``, lets tracking take votes from every word.
Applied to a copy of the tree with the write preamble and postamble, it fails ``read_write_read`` alone (``failures = 1``, ``cases = 16``).
The data taps moved across the write from 9 8 7 9 8 7 8 9 to 7 7 5 7 7 5 7 8, and 13 read bit errors followed.
``write_burst`` passes with it, because that case reads in static mode.
In the faults check of the CI run of commit eb8bee9 it failed ``read_write_read`` alone of the 30 cases: the data taps moved from 9 9 9 9 8 9 9 9 to 6 11 9 7 8 9 9 9 across the write, and 1 read bit error followed.
On a copy of commit fba990a it failed ``read_write_read`` (data taps from 9,9,9,9,8,9,9,9 to 6,9,9,7,8,9,9,7) and ``track_3_4``, which fails without it too, so the faults check cannot judge it until ``track_3_4`` passes (pending).

Three more bugs were planted in copies of the tree, not kept, and each built testbench ran the cases named below alone.

.. list-table::
   :header-rows: 1

   * - planted bug
     - case
     - result
   * - register decode ignores the byte lane (``paddr[1:0]``)
     - ``apb_errors``
     - FAIL: 129 error accesses without ``pslverr``, 69 error reads not 0, 13 registers changed, ``train_start`` and ``prbs_clear`` each pulsed 6 times
   * - register decode ignores ``paddr[7]``
     - ``apb_errors``
     - FAIL: 19 error accesses without ``pslverr``, 7 error reads not 0, 13 registers changed, ``train_start`` pulsed twice and ``prbs_clear`` once
   * - acquisition ends on the first change of the counter's top bit, whatever ``lock_reversals`` says
     - ``dll_slow_dither``, ``dll_stuck_early``
     - ``dll_slow_dither`` FAIL: ``locked`` rose, training ran on through ZQ calibration, no ``dll_fail``; ``dll_stuck_early`` PASS, because a stuck detector gives no change at all

What was not run
----------------

- The tracking run at four phases with any other seed, wander amplitude or frequency.
- A retrain on a netlist whose dividers take ``rx_rst``: training from reset never ends there, so ``reset_retrain`` never reaches its retrain.
- A release of ``rst_n`` at another phase of RCK, which the model refuses (model note, Clock).
- Cases with mismatch drawn from a characterised spread; the sets use fixed offsets.
- The DLL start-up failure cases on the slow and fast sets, and any of them on the transistor DLL, where the detector faults do not exist.
- APB transfers with ``psel`` dropped between the setup and access phases, or with ``paddr`` or ``pwrite`` changing between them.
