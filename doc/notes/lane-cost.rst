Lane simulation cost
====================

The lane bench runs four decks at each corner: the clock path and DLL from start-up, an eye scan at the reset taps, the read with the chosen codes and the write.
The plan allowed about one CPU second per simulated nanosecond for the whole lane, which puts the script near 10 CPU minutes a corner.
The transistor lane is far slower than that, and the first runs at tt did not finish inside the time we had.

What was seen
-------------

We ran each piece at tt with the cells as they stood and timed it on one thread.

.. list-table::
   :header-rows: 1

   * - deck
     - simulated
     - CPU time
   * - ``chan3`` and ``chanck`` alone, 1 Gb/s pattern
     - 100 ns
     - 118 s
   * - clock path, DLL and slaved line, no channel, with the operating point
     - 450 ns
     - more than 27 min, stopped
   * - the same from a supply ramp without the operating point
     - 450 ns
     - 44 min
   * - whole lane, read at the reset taps
     - 40 ns
     - more than 7 min, stopped
   * - whole lane, write
     - 166 ns
     - more than 52 min, stopped
   * - ``fradq_clock`` alone, with the padesd that used the plain junction diodes
     - 10 ns
     - 94 s

Cause
-----

* The lane holds 4778 MOS devices, and 3082 of them are in the two tap muxes (1541 each).
  The clock path with the DLL, the 15-tap line and the dividers holds 843.
* The channel ladder has 104 segments on three coupled lines and two clock lines.
  On its own it costs about 1.2 CPU s per simulated ns, which already is the whole allowance.
* The DLL alone is slow to simulate. The dll bench's single 300 ns deck took about 26 CPU minutes at tt on this machine.
* The operating point of the whole lane converged only through true gmin stepping, which took minutes before the transient began.
* An earlier padesd with the plain junction diodes took 23 to 33 Newton iterations a time point on the RCK pads.
  The cell now uses the kit's ESD diodes and takes about 2.5.

What we changed
---------------

* The decks skip the operating point (``uic``) and ramp every supply from zero in 2 ns with all resets held.
* The transient keeps a 5 ps print step for the waveforms but lets the time step grow to 50 ps.
  Only the vectors that the script reads are saved, and the supply current is integrated inside ngspice before the waveforms are resampled.
* The DLL start-up deck drives the RCK pads without the channel, because the lock point depends on the period alone.
* The DLL start-up runs beside the code sweep and the eye scan beside the write, so the wall time is well under the CPU time.

Still open
----------

The budget of 20 CPU minutes a corner is not met, and the lane figures at tt were not produced in this round.
The DLL start-up now stops at 320 ns, where the dll bench shows lock at about 144 ns, but that run has not been timed.
The DLL run at tt settled VCTRL at 0.875 V (9 mV ripple) and released force_slow at 86 ns. It put tap 0 498 ps after the RCK edge with seven insertion cells, so the lane now has four, which centres a skew-free bit near tap 9 if the tap mux takes about 250 ps. The scan has not yet measured the centre tap on transistors.
Faster options, which change other blocks, are a tap mux with fewer devices per tap and a channel ladder with fewer, longer segments where its check allows.
