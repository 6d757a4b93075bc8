Lane decks and their cost
=========================

Bench ``lane`` runs at each corner from one script (``bench/lane.py``), in the corner's own run
folder. It first makes the block runs of bench ``blocks`` (``model/characterise.py``) in a
subfolder, writes the model's parameters from them, and runs the logic's static training on the
model on the lane's footing (``make -C tb lane``): even bits skew-free with both neighbours 0.5 UI
late, no wander, jitter or channel noise. Bit 2 stands for the lane's victim. Its trained data tap,
the VREF code, the driver codes that the logic's ZQ calibration found, and the word latency and
edge slot of its deserialiser go to the transistor decks, which then run side by side: two read
decks, each with half of the compared words, and the write deck.

.. list-table::
   :header-rows: 1

   * - deck
     - holds
     - MOS devices
     - simulated
   * - block runs
     - the short decks of bench ``blocks`` (block bench note), three at a time, made once a corner for both benches in a sign-off run
     - up to 2400
     - 5 to 6 minutes of wall time at tt with no other bench running
   * - ``write``
     - RCK path, ck1g loads, dividers, serialiser, driver, the DQ pad with both samplers (clocks low) and VREF, the channel
     - 875
     - 146 ns
   * - ``read0``, ``read1``
     - the whole read path: RCK path, DLL with its loop closed at the tracking code, padding and slaved line, both muxes (whole gates on the taps they pass, the load cell on the rest), both samplers, VREF, both deserialisers, dividers, the idle driver's legs, the channel
     - 2307 at the reset taps, 2523 with two steps
     - 101 ns at the reset tap, 8 ns more for each step to the trained tap

The device counts come from the netlists as they stand. The model's fixed-tap eye of bit 2 at the
trained tap (``tb/model_eye.sv``, same footing, sixteen PRBS7 periods) is printed beside the
lane's read eye as ``model_eye_mv``, and ``eye_model_error_pct`` is their difference over the
lane's eye (note "Model and lane on one footing").

Read run
--------

Each read deck starts from its settled state with the operating point skipped. The supplies,
VCTRL and the delay cells' pMOS bias, VREF with every ladder tap, every logic input and every node
of the channel start at their values, and every memory-end source sits high until its first bit,
so the channel's settled state is VDD throughout. A supply left out of the start values steps from
zero at the first time point and, through the bias capacitor to the receive supply, kicks the pMOS
bias 1.8 V above its value; the line then passes no clock for some 25 ns. With everything started,
RCK's first edge comes at 0.5 ns, the master line runs from 2.3 ns and ``sck_d`` from 4.4 ns at tt.

- The pump leaves code 0 at 6 ns, and the deserialisers and dividers leave reset at 9 ns at the
  reset taps, after a steady ``sck_d`` over the four UI before (lane release note).
- From 15 ns both muxes step one tap at a time to the logic's taps (make, the break 4.5 ns later,
  the next make 8 ns after the last).
- From 14 ns after the last break, 16 words are compared bit by bit at the model's word latency and
  edge slot, with no search (deserialiser model note). The second deck advances the memory end's
  three streams by 64 bits, so the two decks together compare 128 different bits of the PRBS7.
- Edge samples are compared where the data holds across their boundary.
- The eye is taken at each decision instant, the ``sck_d`` crossing plus the aperture of the
  corner's block run, against the bit centre from the step run of the written ladder.

The run fails when the DLL did not lock, the tap-3 detector reads high, the master line is not
within 30 ps of one period over the compared bits, or either VREF is more than 5 mV off its code's
value over the first compared word. The read and write decks run without device bypass. In the read
decks it saved 13 % of the time but left both VREFs up to 4 mV above their codes' values at ss_hot,
against 0.5 mV in a tight reference run (edge VREF note); in the write deck it saved 6 %.

What the cost is made of
------------------------

The first lane read never finished with Sparse and 5,666 devices.
We timed 20 ns of the write deck at tt, one thread each, on a machine running eight simulations:

.. list-table::
   :header-rows: 1

   * - write deck, 20 ns at tt
     - iterations
     - ngspice analysis time
   * - with the XSPICE stand-in for the logic
     - 21319
     - 210 s
   * - the same with bench sources for the logic
     - 10599
     - 102 s
   * - without the channel (pads driven through 40 ohm)
     - 5477
     - 29 s
   * - the channel alone, terminated
     -
     - 9.6 s

* An XSPICE part makes ngspice cut ``trtol`` to 1, which doubled the iterations, so the write deck
  drives the logic's words from bench sources timed to the CK250 that the dividers start.
* The channel costs more than its own run time.
  Its 10,000 elements add about 4 ms to every iteration of the lane deck, and its reactive nodes
  halve the time step.
  Two cheaper ladders were tried: skin and dielectric sections shared by three neighbouring
  segments (half the elements, 0.10 dB AC agreement) took 115 s because the time step shrank
  further, and skin sections up to 10 GHz in place of 30 GHz took 93 s.
  Neither was kept.
* Every MOS device is evaluated at every iteration, so the tap mux without a register (460
  devices against 1,541), the lean deserialisers (286 and 304 against 547 and 578), the lean
  divider, and the idle driver's legs alone as the pad load (12 devices against 134) cut the read
  deck to 2,529 devices. The second flop stage of the tap gates (tap mux note) has since added 240
  devices to each mux, 3,009 in all; in a 20 ns trial at tt the deck took 10 % longer with it.
* A tap gate that its mux never passes in a deck only holds its disabled state. The read deck and
  the clock path block run now hold a whole gate only on each tap that one of their muxes passes,
  and the 15-device load cell with the gate's output at VDD on the rest (bench/decks.py
  ``live_mux``, tap load note): 2,307 devices in the read deck at tap 9, 2,523 where the muxes step
  two taps. In 20 ns trials of the read deck at tt from the CI run of commit 4b5febf, two decks at
  a time, ngspice took 130 s against 170 s, ``sck_d`` moved by -1.0 ps on average and
  ``sck_e`` by -0.9 ps (each edge within 3.2 ps, as close as two runs of one deck agree), master tap 8
  by -0.2 ps and the pad by 4.5 mV at most. The clock path block run at tt took 112 s against 139 s,
  and its mux delays moved by -1.0 and -0.9 ps, the insertion delay by 0.02 ps. The load gates'
  outputs sit at VDD itself rather than behind the gate's minimum pull-up; we have not separated
  that from the load cell's share of the picosecond. The model takes its mux delays from the same
  cut deck, so the lane and the model stay on one footing.
* Each neighbour's pad (``fradq_pad_load``: ESD, termination on and the idle driver's legs, in
  place of 60 ohm and 200 fF) adds 15 MOS devices, 2 diodes and 13 poly resistors to the read
  deck, which held 2,381 MOS devices at tap 9 against 2,351 before (counted from the deck with
  every subcircuit expanded). In 20 ns trials of the read deck at tap 9 at tt, on the block runs
  of commit bfaaad4, the two versions side by side, ngspice took 207.4 s with the pads against
  211.4 s (13,410 against 13,188 iterations), and the slice's pad moved by 3.2 mV at most.
* The cost of a deck a simulated nanosecond depends on what else runs. A read deck alone took
  about 11 s a simulated ns at tt, three lanes side by side 16 to 22 s, and the whole sign-off,
  with up to 16 simulations on eight cores, 30 s. The continuous device models hold about 0.8 MB
  a device, so the decks compete for memory bandwidth as well as for cores.

Sign-off time
-------------

The read deck used to power up from zero, release at 48 ns, align on three words and compare 32
more, 220 to 233 ns in one deck. Starting settled, comparing at the model's latency and splitting
the words over two decks brings each read deck to 101 to 117 ns.

Bench ``blocks`` and bench ``lane`` once made the same block runs at each corner, about 16 CPU
minutes a corner on a loaded machine, twice over. They now share one set a corner in a sign-off run
(block bench note): in the run below each lane made them, and bench blocks, which the sign-off
starts later, read them and ran only the logic on the model.

The whole ``.ci/run`` on a clean clone of commit 9bb79d4 (eight cores, nothing else running) took
2425 s (40 minutes): the spec check 1794 s (30 minutes) and the faults check 501 s (8 minutes), so
``signoff run signoff/fradq.toml`` took 38.2 minutes from its first file (21:35:16) to its report
(22:13:30), under the 60 minutes that it must stay under. It ended SIGNOFF OPEN with every failed
row pending, 3 of 3 faults caught, and 171 tests passed. The run of commit 4b5febf before it, whose
read deck and clock path block run held a whole tap gate on every tap, took 62.6 minutes (spec
2871 s, faults 884 s), and the run of commit bb902e4, before the tap gate's second flop stage,
53.5 minutes (spec 2424 s, faults 754 s).

.. list-table:: Each bench of the spec check, minutes from the check's start (first and last file written in its run folders)
   :header-rows: 1

   * - bench
     - runs
     - started, finished: commit 9bb79d4
     - started, finished: commit 4b5febf
   * - lane
     - 3 corners
     - 0, then 24.2 (tt), 24.7 (ss_hot), 29.9 (ff_cold)
     - 0, then 41.5, 40.7, 47.8
   * - dll
     - 3 corners and 10 mismatch samples at tt
     - 0 to 6.9, finished 3.5 to 10.1
     - 0 to 12.5, finished 5.8 to 18.2
   * - blocks
     - 3 corners, block runs read from the lane's
     - 7.9 to 10.7, finished 9.7 to 12.7
     - 14.0 to 18.3, finished 16.9 to 21.3
   * - slicer
     - 10 mismatch samples at tt
     - 8.7 to 10.3, finished 9.4 to 11.1
     - 15.4 to 17.9, finished 16.5 to 18.9
   * - logic
     - once
     - 10.7, finished 11.7
     - 18.4, finished 19.8
   * - muxdeser
     - 3 corners
     - 10.9 to 11.7, finished 16.1 to 16.7
     - 18.7 to 19.8, finished 28.1 to 29.2
   * - vref
     - 3 corners
     - 12.3 to 13.1, finished 13.1 to 14.4
     - 21.1 to 22.9, finished 22.9 to 24.7
   * - channel
     - once
     - 13.6, finished 14.5
     - 23.0, finished 24.5

.. list-table:: The lane's stages, minutes (commit 4b5febf in brackets)
   :header-rows: 1

   * - stage
     - tt
     - ss_hot
     - ff_cold
   * - block runs and the logic on the model
     - 5.6 (10.7)
     - 4.9 (9.1)
     - 6.1 (11.8)
   * - read decks (101, 113.5 and 113.5 ns)
     - 18.4, 18.5 (29.9, 30.8)
     - 19.8, 19.6 (31.5, 31.6)
     - 23.1, 23.8 (36.0, 35.6)
   * - write deck (146 ns)
     - 15.0 (24.1)
     - 14.3 (22.9)
     - 16.3 (25.9)
   * - ngspice seconds a simulated ns, read and write
     - 10.9, 6.1 (17.8, 9.9)
     - 10.4, 5.9 (16.5, 9.4)
     - 12.3, 6.7 (18.6, 10.6)

.. list-table:: Analysis time of each bench's decks in the spec check, summed over its runs (ngspice's own times, which count the time a deck waited for a core)
   :header-rows: 1

   * - bench
     - runs
     - deck seconds, commit 9bb79d4
     - deck seconds, commit 4b5febf
   * - lane
     - 3
     - 11,942 (block runs 1,880, read decks 7,336, write decks 2,727)
     - 19,489 (block runs 3,565, read decks 11,573, write decks 4,351)
   * - dll
     - 3 corners and 10 mismatch samples
     - 2,625
     - 4,692
   * - blocks
     - 3
     - 0 (read from the lane's)
     - 0 (read from the lane's)
   * - muxdeser
     - 3
     - 910
     - 1,685
   * - vref
     - 3
     - 148
     - 270

In the run of commit 9bb79d4 the faults check ran the blocks bench on the driver fault at three
corners (8.3 minutes, its own block runs, since a patched copy has its own folder and digest; the
signoff tool gave each fault two benches at a time, so the third corner started when the second
ended), the dll bench on the detector fault at three corners (5.9 minutes) and the logic bench on
the logic fault (2.6 minutes), side by side (14.7, 9.4 and 3.5 minutes for commit 4b5febf).

The read decks held 2,307 devices at tt and 2,523 at ss_hot and ff_cold, against 3,009, and
took some 35 to 40 % fewer seconds a simulated ns. The 20 ns trial gave 23 %. The benches beside
them ran shorter too (the lane's block runs ended about five minutes sooner at each corner, the dll
bench eight minutes sooner), so fewer decks shared the cores and the memory; we have not separated
the two effects. The spec check's end is still set by the lane at ff_cold, whose read decks are the
longest and the slowest a ns.

The CI run of commit 640ba63, in which bench blocks runs the tracking at four wander phases side by
side and the logic bench runs 26 cases, took 2897 s in all: the spec check 2149 s and the faults
check 563 s, so ``signoff run`` took 45.2 minutes. For its first 33 minutes the logic bench of a
copy with the logic fault planted ran beside it at the lowest priority, two processes at a time, so
it is not a run on an otherwise idle machine. The lane at ff_cold ended at 35.8 minutes, its read
decks at 15.2 ngspice seconds a simulated ns against 12.3 in the run of commit 9bb79d4; bench
blocks ended at 15.8 minutes against 12.7, and the blocks bench on the driver fault took 9.3
minutes against 8.3.

