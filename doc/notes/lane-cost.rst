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
     - the whole read path: RCK path, DLL with its loop closed at the tracking code, padding and slaved line, both muxes, both samplers, VREF, both deserialisers, dividers, the idle driver's legs, the channel
     - 3009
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
within 30 ps of one period over the compared bits, or VREF is more than 5 mV off its code's value
over the first compared word. Device bypass is on in the read decks: in a 20 ns trial at tt it cut
the analysis time from 216 s to 189 s and moved no edge of ``sck_d``, ``sck_e``, master tap 8 or
CK250 by more than 5.4 ps, and the pad by no more than 1.5 mV. In the write deck it saved only 6 %
(476 s against 447 s for 30 ns), and the write deck runs without it.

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

The whole ``.ci/run`` on a clean clone of commit 4b5febf (eight cores, nothing else running) took
3928 s (65 minutes): the spec check 2871 s (48 minutes) and the faults check 884 s (15 minutes), so
``signoff run signoff/fradq.toml`` took 62.6 minutes from its first file (18:34:33) to its report
(19:37:08), over the 60 minutes that it must stay under. It ended SIGNOFF OPEN with every failed
row pending, 3 of 3 faults caught, and 166 tests passed. The run of commit bb902e4, before the tap
gate's second flop stage, took 53.5 minutes (spec 2424 s, faults 754 s).

A run of commit cacb7b7 between them, which had the second stage but not yet the tap load cell
(tap load note), took 3156 s in its spec check, its lane at ff_cold ending at 52.6 minutes; its
faults check was spoilt by a DLL step deck stopped from outside the run and is not counted.

.. list-table:: Each bench of the spec check, minutes from the check's start (first and last file written in its run folders)
   :header-rows: 1

   * - bench
     - runs
     - started, finished: commit 4b5febf
     - started, finished: commit bb902e4
   * - lane
     - 3 corners
     - 0, then 41.5 (tt), 40.7 (ss_hot), 47.8 (ff_cold)
     - 0, then 33.0, 32.5, 40.9
   * - dll
     - 3 corners and 10 mismatch samples at tt
     - 0 to 12.5, finished 5.8 to 18.2
     - 0 to 15.1, finished 7.4 to 18.9
   * - blocks
     - 3 corners, block runs read from the lane's
     - 14.0 to 18.3, finished 16.9 to 21.3
     - 16.2 to 18.8, finished 18.1 to 20.6
   * - slicer
     - 10 mismatch samples at tt
     - 15.4 to 17.9, finished 16.5 to 18.9
     - 17.2 to 18.7, finished 17.8 to 19.4
   * - logic
     - once
     - 18.4, finished 19.8
     - 18.9, finished 19.8
   * - muxdeser
     - 3 corners
     - 18.7 to 19.8, finished 28.1 to 29.2
     - 19.1 to 19.8, finished 22.2 to 23.0
   * - vref
     - 3 corners
     - 21.1 to 22.9, finished 22.9 to 24.7
     - 20.6 to 21.2, finished 21.2 to 22.2
   * - channel
     - once
     - 23.0, finished 24.5
     - 21.3, finished 21.9

.. list-table:: The lane's stages in the run of commit 4b5febf, minutes (commit bb902e4 in brackets)
   :header-rows: 1

   * - stage
     - tt
     - ss_hot
     - ff_cold
   * - block runs and the logic on the model
     - 10.7 (11.2)
     - 9.1 (9.5)
     - 11.8 (14.0)
   * - read decks (101, 113.5 and 113.5 ns)
     - 29.9, 30.8 (21.6, 21.8)
     - 31.5, 31.6 (22.7, 23.0)
     - 36.0, 35.6 (26.9, 26.8)
   * - write deck (146 ns)
     - 24.1 (16.6)
     - 22.9 (16.5)
     - 25.9 (18.0)
   * - ngspice seconds a simulated ns, read and write
     - 17.8, 9.9 (12.3, 6.5)
     - 16.5, 9.4 (11.6, 6.5)
     - 18.6, 10.6 (13.8, 7.1)

.. list-table:: Analysis time of each bench's decks in the spec check, summed over its runs (ngspice's own times, which count the time a deck waited for a core)
   :header-rows: 1

   * - bench
     - runs
     - deck seconds, commit 4b5febf
     - deck seconds, commit bb902e4
     - deck seconds, commit 9b6a6b0
   * - lane
     - 3
     - 19,489 (block runs 3,565, read decks 11,573, write decks 4,351)
     - 15,361 (block runs 4,179, read decks 8,236, write decks 2,946)
     - 31,845
   * - dll
     - 3 corners and 10 mismatch samples
     - 4,692
     - 5,059
     - 11,308
   * - blocks
     - 3
     - 0 (read from the lane's)
     - 0 (read from the lane's)
     - 5,809
   * - muxdeser
     - 3
     - 1,685
     - 532
     - 1,686
   * - vref
     - 3
     - 270
     - 117
     - 282

In the run of commit 4b5febf the faults check ran the blocks bench on the driver fault at three
corners (14.7 minutes, its own block runs, since a patched copy has its own folder and digest), the
dll bench on the detector fault at three corners (9.4 minutes) and the logic bench on the logic
fault (3.5 minutes), side by side (12.5, 9.6 and 3.1 minutes for commit bb902e4).

The spec check's end is set by the lane at ff_cold, whose block runs take longest and whose read
decks are the longest and the slowest a ns. Against commit bb902e4 the
lane's block runs ended sooner (the clock path run no longer spends 160 s at ff_cold in its
operating point, clock path start note), but every read deck took about 45 % more seconds a
simulated ns: the second flop stage added 480 devices to its 2,529, and the heavier muxdeser and
read decks kept the eight cores full for longer. The read decks and the faults check's driver run
are where the next minutes must come from.
