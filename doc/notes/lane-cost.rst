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

- The dividers leave reset at 4.5 ns, half a UI ahead of a ``ck1g`` edge. The pump leaves code 0
  at 6 ns, and the deserialisers leave reset at 9 ns at the reset taps, after a steady ``sck_d``
  over the four UI before (lane release note).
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
against 0.5 mV in a tight reference run (read deck bypass note); in the write deck it saved 6 %.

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
the words over two decks brings each read deck to 101 to 117 ns. Bench ``blocks`` reads the block
runs that each lane made in the same sign-off run (block bench note).

In the CI run of commit c149183 on a clean clone (eight cores, nothing else running) the spec
check took 2353 s and the faults check 611 s (2164 s and 608 s for the same decks in the run of
commit 25a800c). The spec check's end is set by the lane at
ff_cold, whose read decks are the longest and the slowest a ns.

.. list-table:: Each bench of that spec check, minutes from the check's start (first and last file written in its run folders)
   :header-rows: 1

   * - bench
     - runs
     - started
     - finished
   * - lane
     - 3 corners
     - 0
     - 31.5 (tt), 32.6 (ss_hot), 39.2 (ff_cold)
   * - dll
     - 3 corners and 10 mismatch samples at tt
     - 0 to 8.6
     - 4.1 to 13.5
   * - blocks
     - 3 corners, block runs read from the lane's, tracking at four phases
     - 10.0 to 14.0
     - 13.9 to 18.7
   * - slicer
     - 10 mismatch samples at tt
     - 11.4 to 13.5
     - 12.2 to 14.4
   * - logic
     - once
     - 14.1
     - 18.0
   * - muxdeser
     - 3 corners
     - 14.1 to 18.0
     - 21.5 to 23.2
   * - vref
     - 3 corners
     - 18.5 to 21.5
     - 21.6 to 24.6
   * - channel
     - once
     - 21.6
     - 22.2

ngspice's own analysis time, summed over the runs of that spec check (it counts the time a deck
waited for a core): lane 16,003 s (block runs 2,447, read decks 9,749, write decks 3,808), dll
3,371 s, muxdeser 1,203 s, vref 469 s. The read decks took 14.2, 13.7 and 16.6 ngspice seconds a
simulated ns at tt, ss_hot and ff_cold, and the write decks 8.1, 8.0 and 9.1.

The faults check runs the blocks bench on the driver fault at three corners (its own block runs,
since a patched copy has its own folder and digest), the dll bench on the detector fault at three
corners and the logic bench on the logic fault, side by side.
