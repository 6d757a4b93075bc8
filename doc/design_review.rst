Design review
=============

The plan was read against the specification before any design work, from those two documents alone, by reading and arithmetic.
A second reading of the plan added cases S1 to S3.
Four later rounds read the landed work: the first lane (R10 to R23), the lane at three corners with the logic and the model (R24 to R34), tracking under wander on the landed footing (R35 to R38), and the edge VREF, the registered logic and the last tracking miss (R39 to R48).
D1 and D2 were found in the project's own runs.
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
     - Bench ``dll`` prints ``d8_vdd_ui`` and the delay after start-up at every corner in CI (0.735 UI at ss_hot), and row ``dll_lock`` is met at tt, ss_hot and ff_cold on the schematic line. The logic bench case ``dll_timeout`` (a line of 1.28 to 1.44 UI over the whole VCTRL range on the model) ends in ``dll_fail`` and ``train_fail``.
   * - R2
     - An analog word slip moves the per-bit word clock by whole UIs, so at some slip and tap the word update falls on the capture edge and tracking repeats or drops a word.
     - blocker
     - No slip. Each per-bit divider is released at tap 9 by a release launched on the common CK250, and word alignment moves to the logic's gearbox.
     - Bench ``muxdeser`` row ``deser_word_errors`` steps the data tap over 0..14 under PRBS7. Bench ``muxdeser`` runs in CI at three corners. The logic bench case ``gearbox_random`` releases each bit's deserialiser at its own word phase on the model and tracks across at least three taps at one latency. Bench ``lane`` fails a read whose data sampler clock does not run steadily at the release, after a release taken on the clock's first edge left the capture failing at ff_cold (lane release note).
   * - R3
     - A binary tap select retimed on the mux output is caught mid-change for some tap and makes a runt or an extra sample, and an unused code can stop the clock.
     - blocker
     - One-hot selection in the mux's own clock domain, a latch clock gate per tap, make-before-break single steps through a two-flop synchroniser, reset to tap 9 (data) and tap 5 (edge).
     - Bench ``muxdeser`` rows ``mux_edge_count``, ``mux_steps`` and ``deser_word_errors`` in CI at three corners. The enable's phase against each tap is measured under R33, on benches outside CI whose enable edges are faster than the logic's (pending ``mux_bench_enable_edges``). The logic's assertion and the model's check every enable vector for one tap or two phase neighbours.
   * - R4
     - Far-end crosstalk of -22 dB over 6 dB of loss is a coupling near 50 ps, so two aggressors 0.5 UI off can take 320 to 460 mV of a 460 mV eye at the edge-centred tap.
     - blocker
     - The budget carries four times the computed crosstalk peak, and training scans the data tap's offset and VREF with the aggressors running.
     - Bench ``channel`` prints ``coupling_ps`` (57.6) and ``xtalk_peak_mv`` (111.7 per aggressor) in CI, and bench ``blocks`` the crosstalk peak of the written ladder into the slice pad at each corner (``dq_xtalk_peak_mv``). Bench ``lane`` row ``read_eye`` at ss_hot, with both aggressors 0.5 UI off, and row ``model_agreement`` at three corners, on the footing of R24.
   * - R5
     - Ending training or changing mode at a wander trough loads a tap 2 or 3 steps away and adds a pulse.
     - major
     - Every change of target goes through the one-tap stepper.
     - The mux moves one tap for each request (bench ``muxdeser``). The logic bench case ``mode_change`` changes mode at a wander trough on the model, with the model's assertion on every enable vector.
   * - R6
     - Bang-bang centring on 125 ps taps cycles between two taps, and a 16 us training mean covers only 1.6 wander periods.
     - major
     - The edge loop holds when it reverses between neighbours, the trained tap is a mean over at least 40 us, and jitter is budgeted at 5.3 sigma.
     - The logic bench case ``edge_between_taps`` puts every edge 10 ps past a tap on the model and checks that the edge tap stays on two neighbours with no read error. Bench ``blocks`` runs the tracking row on the model at three corners in CI, where it still misses (pending ``tracking_errors``, covered further under R28 and R29).
   * - R7
     - Nine unslaved stages in the clock insertion drift the skew-free centre past the tap range at ss_hot.
     - major
     - At most six unslaved stages, padding from slaved cells, the edge sampler at tap k+4 below tap 4, and a tap-range budget.
     - The lane's clock insertion holds three slaved padding cells and clkrx, ckbuf, the mux and the sampler as unslaved stages. Row ``centre_tap`` on bench ``blocks`` is met at tt in CI, and the figure is printed at ss_hot and ff_cold. The model trains with each corner's measured insertion, and the lane samples at the tap it found.
   * - R8
     - With the ZQ resistor open, code 1 flips the comparator at once and the driver is left near 1.4 kohm with no failure flag.
     - minor
     - The comparator must read high at code 0 before stepping, and the final code must lie in a window from the corners.
     - The logic bench cases ``zq_open_high``, ``zq_open_low``, ``zq_short_vss`` and ``zq_short_vdd`` end in ``cal_fail`` with the driver at its reset code, on the model's replica. The transistor replica and comparator are not built (pending ``zq``).
   * - R9
     - CI time was undercounted.
     - major, partly rejected
     - Runs, corners and samples are tabulated per bench, and faults are aimed at short benches.
     - The whole sign-off run in CI, whose per-bench times the lane-cost note and the README give. The first count was far too low, because the transistor decks cost 25 to 40 CPU seconds a simulated ns before KLU rather than one. R10, R21 and R32 took the lane and muxdeser benches into CI.
   * - S1
     - In tracking mode a write of 400 ns or more feeds the slice's own driver edges to both samplers, and three updates move the tap to its limit before the next read.
     - major
     - Votes count only words marked as read data, after the receive latency, and the tap is held and partial votes cleared during writes, turnarounds and idle.
     - The logic bench case ``read_write_read`` (tracking, a 480 ns write, then reads) keeps every data tap across the write with no read error. The planted bug ``tests/faults/logic_votes_in_writes.patch`` makes that case fail, and it is the ``[[fault]]`` entry ``logic_votes_in_writes`` on row ``logic_failures``.
   * - S2
     - Word alignment and the edge loop both start at tap 9, which at ss_hot with -0.25 UI skew lies on a bit boundary, so the trained tap can end a whole bit off and every word shifts.
     - major
     - The edge loop runs first. A mean edge-centred data tap outside 5 to 12 is moved eight taps to the neighbouring bit, and words are aligned only then.
     - The logic bench case ``wander_alignment`` (-0.25 UI skew on the slow-like set, trained at four phases of the wander) finds the same word latency every time.
   * - S3
     - The eye scan's tap offset spends timing margin that the budget has already used, tap quantisation under bang-bang votes is up to 125 ps rather than 62 ps, and the scan ranks height alone.
     - major
     - Rank each offset and VREF by the smallest opening across the budgeted timing error, and recompute the timing and tap-range budgets around the chosen offset.
     - The logic's eye scan ranks each offset and VREF code by the smallest opening over a tap either side, and bench ``lane`` samples at the logic's choice. The model's tracking row with aggressors misses, and three recorded attempts at an offset choice that covers the tracking spread are in the eye-scan offset note (pending ``tracking_errors``). The budget recomputation is not built (pending ``review_s3``).

Second round
------------

After the first lane landed, a designer's read of every netlist and deck, a study of ngspice's cost on this machine and the clean-clone CI run gave R10 to R18.
The plan was then revised, and a reviewer who had no part in it read the revised plan against the specification, which gave R19 to R23.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - The transistor lane never finished a run: ngspice's default Sparse solver and 5,666 devices in the read deck.
     - blocker
     - KLU in every deck (``[spice] options``), the tap mux without a register, lean deserialiser flops, the idle driver's legs alone as the pad load, separate read, scan and write decks that hold only their own paths, and no XSPICE in the write deck (it cuts ngspice's ``trtol`` to 1 and doubled that deck's cost).
     - Bench ``lane`` in CI, which prints the seconds a simulated nanosecond of each deck. The figures are in the lane-cost note.
   * - R11
     - VREF started at 0 V behind a 130 kohm decoder, so every read bit came out one.
     - blocker
     - A two-level decoder of native switches (at most 7.3 kohm) and a smaller filter. The lane decks start VREF and every ladder tap at their values from the code sweep and fail when VREF is more than 5 mV off its code's value at the first compared bit.
     - Bench ``vref`` rows ``vref_source`` and ``vref_settle_step``. The full-range step misses 15 ns (row ``vref_settle_full``, pending). Bench ``lane`` figure ``vref_error_mv``.
   * - R12
     - The mux's own register changed the tap enables within 45 ps of a tap edge at ss_hot.
     - blocker
     - The logic owns the one-hot enables. Each tap takes its enable on its own rising edge and gates itself through a latch that is transparent while the tap is low. No register, synchroniser or control in the mux.
     - Bench ``muxdeser`` in CI at three corners sweeps the enable change against the tap phase while stepping across 3/4, 7/8 and 11/12 (rows ``mux_edge_count``, ``mux_steps``, ``deser_word_errors``). Bench ``lane`` steps both muxes from the reset taps to the trained taps and compares every word after them at one latency.
   * - R13
     - The padding cells were set from a guessed mux delay, which put the centre near tap 6.85.
     - major
     - The padding count is set from the centre tap that bench ``lane`` measures at tt with the built mux.
     - Row ``centre_tap`` on bench ``blocks`` in CI, from the measured clock insertion, mux delay, sampler aperture, slaved step and the data path of the ladder's step run at tt. The lane samples at the tap that the logic trained on the model at each corner.
   * - R14
     - The lane's DLL run folded a lock at two periods into one and never looked at the tap-3 detector, and below about 0.76 V no clock passed the line at ff_cold.
     - major
     - The lane runs the dll bench's start-up deck (tap 0 to tap 8 by chained crossings, ``locked`` and ``pd3_lock``) and stops unless the DLL locked with the tap-3 detector low. The lane decks start the supplies, VCTRL and the delay cells' pMOS bias at their values (lane bring-up and lane-cost notes). The read deck checks the master line by chained crossings and the tap-3 detector over the compared bits. A floor on the line's own length keeps a clock in the line (R27).
     - Bench ``lane`` (its DLL run and the read deck's checks), bench ``dll``.
   * - R15
     - Bang-bang dither of 8 to 14 ps at the slaved taps.
     - major
     - Not built yet.
     - Pending ``review_r15``.
   * - R16
     - The edge path was simulated but nothing read it.
     - major
     - See R23.
     - See R23.
   * - R17
     - The tap-3 detector misreads at 62.5% duty, and nothing measured the duty cycle.
     - major
     - Bench ``dll`` prints the duty cycle of tap 0 and ``pd3_lock``.
     - Bench ``dll`` rows ``dll_duty_min``, ``dll_duty_max`` (master tap 0) and ``dll_pd3_at_lock`` at three corners. The duty cycle at slaved tap 0 and at the data sampler clock has no row (pending ``review_r17``).
   * - R18
     - The driver code was an ideal pick with two pull-up targets.
     - minor
     - One target: the pull-down at 40 ohm, and the pull-up on the same code (near 60 ohm). The code comes from the logic's ZQ calibration on the model, whose replica is the measured driver table at six times the impedance.
     - Rows ``driver_z_min`` and ``driver_z_max`` on bench ``blocks`` (the transistor pull-down at the code the logic found), met at three corners in CI. The ZQ replica and comparator on transistors are not built (pending ``zq``).
   * - R19
     - The edge tap jumps from 0 to 7 when the data tap crosses 4 to 3.
     - major
     - Taps 0 and 7 are neighbours for the edge mux, and the lane's step sequence takes that pair in one step.
     - The logic bench case ``track_3_4`` tracks every bit across data taps 3/4 with the edge pair 0/7 on the model, with the logic's and the model's assertions on every enable vector. Bench ``muxdeser`` steps across the 0/7 pair on transistors.
   * - R20
     - The eight-tap move was decided on a short mean.
     - major
     - Decide on the 40 us mean into the window 3 to 11.
     - The logic decides the move on a mean over 5120 CK125 cycles (41 us). The logic bench case ``wander_alignment`` trains at four phases of a 0.25 UI wander with -0.25 UI skew.
   * - R21
     - The revised CPU budget did not add up.
     - major
     - The budget is taken from the decks as measured.
     - The lane-cost note and the per-bench times of the CI run.
   * - R22
     - A read deck that starts at the trained tap skips the release at tap 9.
     - major
     - The read deck releases the deserialisers at the reset taps, steps both muxes to the trained taps one tap at a time, and compares every word at the word latency and edge slot that the logic's training on the model found, with no search (deserialiser model note). Aligning at the reset tap failed at ss_hot, where tap 9 lies near a bit boundary (lane bring-up note).
     - Bench ``lane`` rows ``prbs_read`` and ``read_bits`` at three corners.
   * - R23
     - An edge check at data transitions cannot fail.
     - major
     - Edge samples are compared only where the data holds across the boundary, where they must equal the bit. The early and late counts at transitions against the model wait for the model.
     - Bench ``lane`` rows ``read_edge_errors`` and ``read_edge_bits`` at three corners. The row found the edge retime on the falling data clock failing at ff_cold; the retime now takes the delayed rising edge (deserialiser edge retime note).

Third round
-----------

After the lane ran at three corners on the logic's codes, a circuit designer and a logic and model engineer who had no part in the work read the netlists, decks, lane script, RTL and model, and ran decks and model runs of their own.
The clean-clone CI run and a reading of the tap mux note against the clocking added more.
The model's one-tap shift and the tracking miss turned out to be faults of the project's own making.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - The lane and the model took the eye at different instants and from different bit centres: the lane without the sampler's aperture and with the centre from every crossing of the pad.
     - blocker
     - A decision is the sampler clock's crossing plus the aperture, and a bit's centre lies half a UI after the 50 % crossing of a settled step at the slicer input, on both sides. No crossing inside the PRBS is settled, because seven bits leave some 7 % of the swing on the line, so both take it from the ladder's step run (note "Model and lane on one footing").
     - ``tests/test_lane_measure.py`` catches a missing aperture (40 ps) and a centre from every crossing (over 10 ps) on a line with known instants. Row ``model_agreement`` at three corners in CI; the pre-run gave 3.2, 3.5 and 9.2 %, with the instants within 9, 4 and 29 ps.
   * - R25
     - The model's DQ pulses and delay came from the frequency-domain fit with a fixed 200 fF pad and 60 ohm, not from the lane's ladder at the corner.
     - major
     - Bench ``blocks`` runs a falling step of the victim and of one aggressor through the written ladder into the corner's transistor pad (ESD, termination, samplers, idle driver with its ballast capacitance), and the model's pulses, delay and read swing come from it.
     - Row ``dq_delay_agreement`` on bench ``blocks`` (the model's step delay against the ladder's within 5 ps) at three corners; 0.8, 0.6 and 1.0 ps in the pre-run.
   * - R26
     - 7,560 um2 of driver ballast poly on the pad carried no capacitance.
     - major
     - Each leg carries its poly-to-substrate capacitance from the kit's area and fringe figures, split at its ends, and the legs were narrowed to the width their write current needs. The pad still holds about 1.2 pF at tt, against some 440 fF without the poly's capacitance (driver ballast note).
     - Bench ``slicer`` prints ``pad_cap_ff`` and ``driver_cap_ff`` in CI. Bench ``lane``'s read eye at ss_hot (row ``read_eye``), ``rx_energy`` at tt, and ``prbs_read`` and ``prbs_write`` at three corners run with the capacitance in, and the write eye (stretch) fell to 247 mV at ff_cold in the pre-run.
   * - R27
     - The DLL's VCTRL floor is set by a resistor and does not follow the line: forced slow, it stopped the master line at ss, 1.71 V, -30 C and slaved tap 14 at ff, 1.89 V, -30 C with res and cap high, and in four of ten mismatch samples at tt.
     - major
     - A detector flip-flop samples tap 0, through an inverter, on tap 3's edge and reads high for a line longer than about 1.35 UI, and the pump then sources instead of sinking (DLL floor note).
     - Row ``dll_floor_passes`` on bench ``dll`` at three corners in CI; the four crossed corners and ten mismatch samples at tt outside CI (DLL floor and crossed-corners notes).
   * - R28
     - The eye scan picks the tracking offset with the taps frozen while the data wanders.
     - blocker
     - The scan runs under the edge loop, from the middle code outward in two halves for each offset, with the loop found again at offset 0 before each half, and a checker error at a scan point clears the vote window. Each offset is ranked by its own opening and its earlier neighbour's (tracking attempts note).
     - Bench ``blocks`` runs the tracking row at four wander phases from reset and prints the worst. On the model with the last CI run's parameters it gave 0 errors at every phase at tt and ss_hot, and 4,618 errors and a failed training at ff_cold. Logic bench cases ``xtalk_wander_0`` to ``xtalk_wander_270``. Pending ``tracking_errors``, ``tracking_bits`` and ``training_time`` for ff_cold.
   * - R29
     - The tracking data tap follows the edge loop's two-tap dither.
     - major
     - The data tap follows an anchor that stays on the tap held at when a hold pair forms, until the loop leaves the pair, and ``SETTLE`` is 7 cycles from the enable and capture pipeline (logic note, Votes and updates).
     - Logic bench case ``static_edge``, an edge 30 ps past a tap, in which no data tap may change after training; the logic before the anchor fails it.
   * - R30
     - CK125 misses timing at the slow corner, and one reset net drives 3,779 flops.
     - blocker
     - The reductions across the bits, the sequencer's controls, the tap targets and the loop's decision are registered, the reset reaches its flops through a stage of leaf flops, and every count that assumes a pipeline depth is derived again (logic note, Timing). The steppers keep the data tap within seven taps of the edge position, which the registered targets otherwise broke (logic timing trial note).
     - ``make -C rtl synth``, a timing check without wires at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate; the logic bench and bench ``blocks``' tracking run on the model; later the flow's rows.
   * - R31
     - All sixteen samplers shared one offset, and the edge mux took the data mux's delay; sampler noise, cell mismatch, the deserialiser's release and capture and the write path were estimates.
     - major
     - Bench ``blocks`` measures sixteen samplers with mismatch, the edge mux's own delay, sampler noise from a ``.noise`` run, cell mismatch, the write path, and the deserialiser's flops, and the model takes each from its corner. Only the ZQ figures remain estimates (block bench note).
     - Bench ``blocks`` and the model's figures at three corners in CI. Bench ``lane`` prints the edge sampler clock's lead on the data's beside the model's (``edge_lead_ps``, ``model_edge_lead_ps``).
   * - R32
     - CI took 105 of its 120 minutes before the layout and the flow were added.
     - blocker
     - The read deck starts settled (supplies, bias, VREF, the channel and the logic inputs at their values) and runs its 128 bits in two decks side by side; the alignment words left with the search; the lane timeline was trimmed; bench blocks and bench lane share one set of block runs a corner in a sign-off run, and those runs go in three branches balanced on their CPU times (lane-cost and block bench notes). In the CI run of commit bb902e4, with eight cores and nothing else running, ``signoff run`` took 53.5 minutes (spec 40, faults 13) and the whole ``.ci/run`` 57, before the layout and the flow. The tap gates' second flop stage (R33) then took it to 62.6 minutes (spec 48, faults 15, CI run of commit 4b5febf), after the clock path block run dropped its operating point and the DLL and cell decks took a 15-device tap load in place of the 42-device gate (clock path start and tap load notes); over the 60. The read deck and the clock path block run then took whole tap gates only on the taps that their muxes pass and the tap load cell on the rest (2,307 to 2,523 devices in the read deck against 3,009; lane-cost note): in the CI run of commit 9bb79d4 ``signoff run`` took 38.2 minutes (spec 30, faults 8) and the whole ``.ci/run`` 40, before the layout and the flow. With the tracking run at four wander phases and 26 logic bench cases it took 45.2 minutes in the CI run of commit 640ba63 (spec 36, faults 9, with a low-priority job beside it for half the run).
     - The per-bench times of the CI run in the lane-cost note and the README.
   * - R33
     - The tap mux's MTBF assumed a random enable phase, but CK250 and the taps both come from RCK.
     - major
     - Measured rather than assumed: with one flop stage, at every corner one of the eight phases lay within 55 ps of the sampling flop's balance point (19.0, 48.6 and 13.4 ps at tt, ss_hot and ff_cold), for an MTBF of 97 and 23 days a mux at tt and ss_hot at the specification's wander. A launch at another phase cannot clear every condition between the corners, because the enables sweep 365 to 393 ps against the taps. Each tap gate now has a second flop stage, which gives an unresolved first stage one more UI whatever the phase: 8.8e24 s, 2.3e13 s and 3.4e40 s a mux at tt, ss_hot and ff_cold under the wander, estimated from the measured time constants (one stage: 4.1e8 s, 31 s and 1.8e15 s, as the new stage's load moved the balance point). Every deck whose muxes pass taps from the start starts the tap gates' flops at their enables' levels (tap mux note, clock path start note).
     - Benches ``mux_phase`` and ``tapgate_tau`` at three corners (make targets, outside CI), ``bench/mux_mtbf.py``, ``tests/test_decks.py`` for the start levels, and bench ``muxdeser`` and bench ``lane`` in CI with the new gate.
   * - R34
     - The model's DLL jitter is not the transistors'.
     - major
     - Not built yet.
     - Pending ``review_r34`` and ``review_r15``.
   * - R35
     - During the eye scan the edge loop took its votes from the data sampler under scan and cleared its window on every flagged word, and the edge sampler compared against the scanned VREF, so at the far codes of an offset the loop stood still and the 100 kHz wander carried the edge away (training failed at ff_cold 90 degrees, 4,618 errors at 0 degrees; tt and ss_hot lost the loop too and passed by luck).
     - blocker
     - During the scan each bit's loop takes its transitions and its old and new bits from a PRBS31 reference that locks on the scan's training stream in its lead-in and then runs free, and it votes through checker errors; a reference that never locks ends the training with ``ref_fail``. The edge sampler has its own VREF, a second decoder on the ladder and a filter per bit, held at the lead-in's code (``vref_edge_code``). The reacquisition periods stay (logic note, edge VREF note).
     - Bench ``blocks`` traces every scan half of the tracking run and prints the halves in which the loop lost its edge (row ``scan_lost_halves``, at most 0 at three corners and four wander phases), beside ``tracking_errors``. Logic bench cases ``scan_wrong_offset`` (the data sampler wrong at every point of one offset) and ``ref_no_lock``. Bench ``vref`` rows ``vref_edge_source`` and ``vref_edge_settle_step``; bench ``lane`` checks the edge VREF's level and reads with the logic's edge code.
   * - R36
     - Equal ranks went to offset 0 even where its own opening was the smallest (ff_cold 0 degrees, bit 1: 0, 2, 2, 14 and 32 codes), so the eye under tracking closed.
     - major
     - Offset -1 or +1 replaces 0 when its rank is more than four codes above 0's, or when its rank is at most four below and its own opening more than four codes wider; an offset whose own opening is under half the widest of the three is never chosen while one at least that wide exists. The margin keeps 0 where openings differ by a scan's resolution. Logic bench case ``track_3_4``, whose neighbours switch with the bit and close the eye after its centre, failed on one bit with the registered logic, and its cause lay in the scan's pattern, not in the rank: each point was one period of the per-lane PRBS7, whose lanes are shifts of one sequence, so the late-side crosstalk patterns never occurred in the scan. The scan now runs on a PRBS31 of each lane's own seed, and ``track_3_4`` passes (tracking attempts note, the scan's pattern).
     - Logic bench cases ``scan_rank_tie`` (tied ranks whose own openings differ by six codes), ``track_3_4`` and ``xtalk_wander_0`` to ``xtalk_wander_270``; the tracking run at three corners.
   * - R37
     - Lesser points: the neighbours' pads were 60 ohm and 200 fF against the slice's 1,178 fF pad; the pin capacitance was not reported; the written pad stays above VDD for about a nanosecond after each rise; the tap mux MTBF was given per mux, not per lane.
     - minor
     - The neighbours in the step run and the read deck carry the slice pad's own load (``fradq_pad_load``), and the model takes its crosstalk pulse from that step run. Bench ``blocks`` prints ``pin_cap_ff``. The write pad's plateau is traced at three corners to the skin sections' internal inductance of the written ladder; no refit that keeps the loss and the far-end crosstalk removes it (write pad above VDD note). ``bench/mux_mtbf.py`` gives the MTBF for a lane of sixteen muxes, on the budget's 11 ps rms of jitter.
     - Bench ``blocks`` (``pin_cap_ff``, ``dq_xtalk_peak_mv``) and bench ``lane`` in CI; pending ``write_pad_overshoot`` and ``review_r34``; ``tests/test_mux_phase.py``.
   * - R38
     - The model's channel pruned a lane's old edges by the calling sampler's own time, so the figures depended on the simulator's order of callers (ff_cold 0 degrees gave 1,733 or 4,618 errors by that order alone).
     - major
     - Transitions fold into a lane's settled level only once they are older than the pulse span before the earliest instant any caller can still ask, so the sum at an instant is a pure function of that instant (note on the channel sum and the order of its callers).
     - ``tests/test_channel_order.py`` runs the block run's case at 90 degrees with the channel asked in two orders and requires identical lines; it fails on the channel before the fix.
   * - R39
     - Bench ``vref`` hangs one filter on each decoder, where a byte lane hangs eight, so its one-code settling rows (11.3 ns at tt) judge a load that is not the design's (53 to 93 ns with eight filters).
     - major
     - Not built yet: eight filters a decoder in bench ``vref`` and a buffer a decoder inside the VREF power budget.
     - Pending ``review_r39``.
   * - R40
     - Each sampler decision kicks VREF by up to 10.5 mV within its bit, and the lane's VREF check averages over four UI, so the error at the decision instant is not seen.
     - major
     - Not built yet: a per-bit filter of several UI behind the buffer of R39, and the VREF error at the decision instants printed by bench ``lane``.
     - Pending ``review_r40``.
   * - R41
     - Under tracking each bit's sampling instants spread over about 520 ps, four taps, against the 364 ps budgeted, so at ff_cold the worst bit samples into its neighbours' crosstalk.
     - major
     - Not built yet: the spread is to be measured at its source and cut there, a half rescanned when its first code fails.
     - Pending ``tracking_errors`` and ``review_r41``.
   * - R42
     - The PRBS write takes the slice pad up to 2.101 V and the memory end up to 2.063 V at ff_cold, while the pending row quotes only the block run's word.
     - minor
     - Not built yet: the row restated from the write deck at three corners, and an absorber tried.
     - Pending ``write_pad_overshoot`` and ``review_r42``.
   * - R43
     - ``make -C rtl synth`` leaves eight endpoints unconstrained (the rise counter on ``dll_pd`` and four synchroniser stages) and judges ideal clocks before any clock tree.
     - major
     - Not built yet: ``dll_pd`` as a clock, a failing count of unconstrained endpoints, and closure after the stock flow's clock tree.
     - Pending ``review_r43`` and the flow rows.
   * - R44
     - A build with an observer added trained differently from the plain build at the same seed and parameters (ff_cold 90 degrees, 9 against 3 errors).
     - major
     - Not built yet: the dependence is to be found and removed, and the ff_cold counts given over a few seeds.
     - Pending ``review_r44``.
   * - R45
     - Lesser points: the PRBS31 reference locks only in the lead-in, an edge-code step moves the data VREF by 1.1 to 6.6 mV, the native decoder devices lie outside the binned models, and the flow rows' reason is stale.
     - minor
     - Not built yet.
     - Pending ``review_r45``.
   * - R46
     - The read aggressors switch 0.5 UI from the victim, while the crosstalk peak meets the decision instant with them about 0.73 UI after it (235.5 against 531.3 mV at tt).
     - major
     - Not built yet: the read deck and the model's training at the worst offset from the corner's step run, and both tracking skew sets.
     - Pending ``review_r46``.
   * - R47
     - Bench ``lane`` reads the block runs of bench ``blocks`` from a shared store, so one bench's figures rest on the other's run.
     - major
     - Not built yet: each bench makes its own block runs, within the CI budget.
     - Pending ``review_r47``.
   * - R48
     - Rules the tree broke: a skipped test, an unmeasured step printed as 0, a bench reading another's output, fault switches in the model, a patch comment claiming more than its run, sentences saying a person did something, notes cited by file name.
     - minor
     - The skipped ngspice test now fails when ngspice is missing, the patch comment names the row that catches it, the DLL detector fault sits in the testbench, bench ``dll`` takes the slaved steps' range only when every step was measured, and the sentences and citations are mended; the rest is not built yet.
     - Tests of ``step_range`` in ``tests/test_dll_bench.py``; pending ``review_r48``.
   * - D1
     - The dividers took ``rx_rst``, which the logic holds high until training lowers it, so CK125 never ran.
     - blocker
     - ``rst_n`` resets the dividers, and a retrain raises ``rx_rst`` first.
     - Case ``reset_retrain``, rows ``divider_after_reset`` and ``divider_in_retrain``.
   * - D2
     - The reset lock window accepted dithers to 8.25 RCK cycles; at ss_hot the transistor loop's is 11, so the logic never locked.
     - blocker
     - ``lock_window`` resets to 128; the model takes the loop's latency.
     - Rows ``dll_logic_lock``, ``dll_dither_margin`` (bench ``dll``).
