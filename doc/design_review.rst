Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who read only the specification and the plan.
They worked by reading and arithmetic.
A second reading of the plan added cases S1 to S3.
Each finding below has its failing case, its severity, the fix and the test or run that covers it.
A finding whose part is not built yet names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A line that is slower than 1 UI at its fastest setting reads "late" like one under 0.5 UI, so the forced-slow phase runs on and locks at 2 UI with 250 ps steps.
     - blocker
     - The cell's fast end is a hard target (at most 100 ps at ss_hot with real loads). A second flip-flop samples master tap 3 with tap 0 and flags a line between 4/3 and 8/3 UI.
     - Bench ``dll`` prints ``d8_vdd_ui`` and the delay after start-up at every corner in CI (0.735 UI at ss_hot). Its start-up at ff_cold has not settled by the end of the run (pending ``dll_lock``). The logic case with a line too slow to lock is not built yet (pending ``logic``).
   * - R2
     - An analog word slip moves the per-bit word clock by whole UIs, so at some slip and tap the word update falls on the capture edge and tracking repeats or drops a word.
     - blocker
     - No slip. Each per-bit divider is released at tap 9 by a release launched on the common CK250, and word alignment moves to the logic's gearbox.
     - Bench ``muxdeser`` row ``deser_word_errors`` steps the data tap over 0..14 under PRBS7. The deck costs about 3.4 CPU hours a corner and has run only in a shortened form, so the row is pending. The gearbox case is not built yet (pending ``logic``).
   * - R3
     - A binary tap select retimed on the mux output is caught mid-change for some tap and makes a runt or an extra sample, and an unused code can stop the clock.
     - blocker
     - One-hot selection in the mux's own clock domain, a latch clock gate per tap, make-before-break single steps through a two-flop synchroniser, reset to tap 9 (data) and tap 5 (edge).
     - Bench ``muxdeser`` rows ``mux_edge_count`` and ``mux_steps``, so far only in a shortened run at tt and ss_hot (0 edge errors in 4 steps). The enable timing margin at ss_hot is open (pending ``mux_enable_margin``). The RTL assertion is not built yet (pending ``logic``).
   * - R4
     - Far-end crosstalk of -22 dB over 6 dB of loss is a coupling near 50 ps, so two aggressors 0.5 UI off can take 320 to 460 mV of a 460 mV eye at the edge-centred tap.
     - blocker
     - The budget carries four times the computed crosstalk peak, and training scans the data tap's offset and VREF with the aggressors running.
     - Bench ``channel`` prints ``coupling_ps`` (57.6) and ``xtalk_peak_mv`` (111.7 per aggressor) in CI. Bench ``lane`` row ``read_eye`` at ss_hot has not run yet (pending). The model's eye at each offset is not built yet (pending ``model_agreement``).
   * - R5
     - Ending training or changing mode at a wander trough loads a tap 2 or 3 steps away and adds a pulse.
     - major
     - Every change of target goes through the one-tap stepper.
     - The mux moves one tap for each request (bench ``muxdeser``). The logic case at a trough is not built yet (pending ``logic``).
   * - R6
     - Bang-bang centring on 125 ps taps cycles between two taps, and a 16 us training mean covers only 1.6 wander periods.
     - major
     - The edge loop holds when it reverses between neighbours, the trained tap is a mean over at least 40 us, and jitter is budgeted at 5.3 sigma.
     - Not built yet (pending ``model`` and ``tracking_errors``).
   * - R7
     - Nine unslaved stages in the clock insertion drift the skew-free centre past the tap range at ss_hot.
     - major
     - At most six unslaved stages, padding from slaved cells, the edge sampler at tap k+4 below tap 4, and a tap-range budget.
     - The lane's clock insertion holds four slaved padding cells and clkrx, ckbuf, the mux and the sampler as unslaved stages. The centre tap has not been measured yet, and the row ``centre_tap`` waits for bench ``blocks`` (pending).
   * - R8
     - With the ZQ resistor open, code 1 flips the comparator at once and the driver is left near 1.4 kohm with no failure flag.
     - minor
     - The comparator must read high at code 0 before stepping, and the final code must lie in a window from the corners.
     - Not built yet (pending ``zq`` and ``logic``).
   * - R9
     - CI time was undercounted.
     - major, partly rejected
     - Runs, corners and samples are tabulated per bench, and faults are aimed at short benches.
     - The whole sign-off run in CI. The count was still far too low: the transistor decks cost 25 to 40 CPU seconds per simulated ns rather than one, so the lane and muxdeser benches run outside CI for now (pending ``lane_bench_cost``), and the dll bench was split into a start-up deck and a slaved-step deck to fit.
   * - S1
     - In tracking mode a write of 400 ns or more feeds the slice's own driver edges to both samplers, and three updates move the tap to its limit before the next read.
     - major
     - Votes count only words marked as read data, after the receive latency, and the tap is held and partial votes cleared during writes, turnarounds and idle.
     - Not built yet. The rule is in the logic's description and a read-write-read case is listed for the logic bench (pending ``review_s1``).
   * - S2
     - Word alignment and the edge loop both start at tap 9, which at ss_hot with -0.25 UI skew lies on a bit boundary, so the trained tap can end a whole bit off and every word shifts.
     - major
     - The edge loop runs first. A mean edge-centred data tap outside 5 to 12 is moved eight taps to the neighbouring bit, and words are aligned only then.
     - Not built yet. The rule is in the logic's description (pending ``review_s2``).
   * - S3
     - The eye scan's tap offset spends timing margin that the budget has already used, tap quantisation under bang-bang votes is up to 125 ps rather than 62 ps, and the scan ranks height alone.
     - major
     - Rank each offset and VREF by the smallest opening across the budgeted timing error, and recompute the timing and tap-range budgets around the chosen offset.
     - The lane script's own eye scan ranks by the smallest opening over a tap either side. The budget recomputation and the tracking row with aggressors are not built yet (pending ``review_s3``).
