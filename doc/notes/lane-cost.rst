Lane decks and their cost
=========================

Bench ``lane`` runs at each corner from one script (``bench/lane.py``), in the corner's own run
folder. It first makes the block runs of bench ``blocks`` (``model/characterise.py``) in a
subfolder, writes the model's parameters from them, and runs the logic's static training on the
model on the lane's footing (``make -C tb lane``): even bits skew-free with both neighbours 0.5 UI
late, no wander, jitter or channel noise. Bit 2 stands for the lane's victim. Its trained data tap,
the VREF code and the driver codes that the logic's ZQ calibration found go to the two transistor
decks, which then run side by side.

.. list-table::
   :header-rows: 1

   * - deck
     - holds
     - MOS devices
     - simulated
   * - block runs
     - the ten short decks of bench ``blocks``, the DLL start-up and the code sweep among them
     - up to 1108
     - about 6 minutes of wall time on two threads
   * - ``write``
     - RCK path, ck1g loads, dividers, serialiser, driver, the DQ pad with both samplers (clocks low) and VREF, the channel
     - 875
     - 152 ns
   * - ``read``
     - the whole read path: RCK path, DLL with its loop closed at the tracking code, padding and slaved line, both muxes, both samplers, VREF, both deserialisers, dividers, the idle driver's legs, the channel
     - 2529
     - 170 to 210 ns

The device counts come from the netlists as they stand. The model's fixed-tap eye of bit 2 at the
trained tap (``tb/model_eye.sv``, same footing, sixteen PRBS7 periods) is printed beside the
lane's read eye as ``model_eye_mv``, and ``eye_model_error_pct`` is their difference over the
lane's eye.

Read run
--------

The read deck starts with both muxes at the reset taps (9 and 5), VCTRL and its pMOS bias at the
DLL start-up's lock values and VREF with every ladder tap at its value from the code sweep.
The deck powers up from zero. The master line runs from about 30 ns, and the muxes' outputs run
steadily only from about 37 ns at tt and 40 ns at ff_cold, so the deserialisers and dividers leave
reset at 48 ns, with a running sampler clock (lane release note). The read fails when the data
sampler's clock does not run steadily over the four UI before the release.
From 56 ns the enables step both muxes one tap at a time to the logic's taps (make, the break
4.5 ns later, the next make 8 ns after the last).
Three words taken 16 ns after the last break stand in for the logic's word alignment: the script
finds the word latency and the edge slot on them, and stops when no latency matches all twelve
bits. The next 32 words are compared bit by bit at that latency, with no search.
Edge samples are compared where the data holds across their boundary.
The run fails when the DLL did not lock, the tap-3 detector reads high, the master line is not
within 30 ps of one period over the compared bits, or VREF is more than 5 mV off its code's value
over the first compared word.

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
  now drives the logic's words from bench sources timed to the CK250 that the dividers start.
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

Figures
-------

ngspice's own analysis time a simulated nanosecond, one thread a deck, in the whole CI run of
commit dde6360 (three lanes, bench blocks and the other benches side by side on eight cores). The
read deck there runs 220 to 233 ns (release at 48 ns, steps from 56 ns, alignment after a 16 ns
settle) and the write deck 152 ns.

.. list-table::
   :header-rows: 1

   * - deck
     - tt
     - ss_hot
     - ff_cold
   * - read
     - 17.0 s
     - 16.4 s
     - 19.9 s
   * - write
     - 11.7 s
     - 11.6 s
     - 12.9 s

The read deck is the long pole: the lane at ff_cold finished 89 minutes after the spec check
began, after 9 to 14 minutes of block runs and the model at each corner, and the spec check took 89 minutes of
wall time in all, over the 75 minutes that the plan allows. The decks ran 24 to 41 % slower a
simulated nanosecond than in the CI run before; the cause was not measured.
Every 1,000 devices cut from the read deck would save about 15 minutes of it.
