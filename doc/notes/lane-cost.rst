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
     - the short decks of bench ``blocks`` (block bench note), three at a time
     - up to 2400
     - about 6 minutes of wall time on an idle machine
   * - ``write``
     - RCK path, ck1g loads, dividers, serialiser, driver, the DQ pad with both samplers (clocks low) and VREF, the channel
     - 875
     - 146 ns
   * - ``read0``, ``read1``
     - the whole read path: RCK path, DLL with its loop closed at the tracking code, padding and slaved line, both muxes, both samplers, VREF, both deserialisers, dividers, the idle driver's legs, the channel
     - 2529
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
  deck to 2,529 devices.
* The cost of a deck a simulated nanosecond depends on what else runs. A read deck alone took
  about 11 s a simulated ns at tt, three lanes side by side 16 to 22 s, and the whole sign-off,
  with up to 16 simulations on eight cores, 30 s. The continuous device models hold about 0.8 MB
  a device, so the decks compete for memory bandwidth as well as for cores.

Sign-off time
-------------

The read deck used to power up from zero, release at 48 ns, align on three words and compare 32
more, 220 to 233 ns in one deck. Starting settled, comparing at the model's latency and splitting
the words over two decks brings each read deck to 101 to 117 ns. Three lanes side by side at tt,
ss_hot and ff_cold (``signoff sim signoff/fradq.toml lane``, each corner its own command, with one
other worker's simulations on the machine) took 37 to 54 minutes from start to figures.

In the whole sign-off of a clean clone of commit 9b6a6b0 (``signoff run signoff/fradq.toml``,
eight cores, with up to four other simulations on the machine during its first 50 minutes), the spec check
took 4817 s (80 minutes). The lane at tt reached its decks after 15 minutes of block runs and the
model, and its read decks took 52 minutes at 30 s a simulated ns. That is far from the 60 minutes
that the plan allows for the spec and faults checks together, and the whole sign-off is bound by
the CPU that its simulations need, not by one chain.

.. list-table:: Analysis time of each bench's decks in that run, summed over its runs (ngspice's own times, which count the time a deck waited for a core)
   :header-rows: 1

   * - bench
     - runs
     - deck seconds
   * - lane
     - 3
     - 31,845
   * - dll
     - 3 corners and 10 mismatch samples
     - 11,308
   * - blocks
     - 3
     - 5,809
   * - muxdeser
     - 3
     - 1,686
   * - vref
     - 3
     - 282

Since that run the mismatch samples of bench ``dll`` stop after the slaved steps, which are all
their rows read, rather than also running the floor deck and the floor's step deck (about 150 of
340 CPU s a sample at tt), and the read decks run with device bypass.
