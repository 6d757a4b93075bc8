Model and lane on one footing
=============================

The model's eye of the lane's bit and the transistor lane's eye are compared at the same tap, and
they are now taken the same way on both sides.

- A decision is taken at the data sampler clock's VDD/2 crossing plus the sampler's aperture, both
  from the same run (the aperture from the corner's block run). The model adds the aperture to its
  sampling clock in ``sampler.sv``; the lane adds it to every crossing of ``sck_d``
  (``decision_eye`` in ``bench/lanemeas.py``).
- A bit's centre lies half a UI after the 50 % crossing of a settled step at the slicer input. Both
  take that crossing from the step run of the written ladder into the corner's transistor pad
  (``blocks/dq_step.sp``): the model through the pulses it is given, the lane through
  ``ladder_step_ps`` of its own block runs.
- The model's DQ victim and crosstalk pulses, its DQ delay and its read swing come from that step
  run at each corner, not from the frequency-domain fit with a fixed 200 fF pad and 60 ohm.

Why the lane's eye was late
---------------------------

The lane used to take each bit's centre as the circular mean of every crossing of the pad and to
sample at the clock crossing alone. Both pulled its instants ahead of the model's, which is where
the "one tap late" of the model eye note came from.

In a 70 ns read at tt (schematic, dev run of the settled read deck at tap 9) the circular mean of
every crossing lay 33 ps ahead of the crossing of transitions that end runs of four or more equal
bits, and those in turn lay 66 ps ahead of the step run's crossing (808.5 ps against 874.6 ps, the
step run then without the ballast capacitance). The second gap is the line's skin loss: after a
run of seven bits the pad is still some 7 % of the swing short of its settled level, so even the
longest runs of PRBS7 cross the settled midpoint early. No crossing inside the PRBS is a settled
step, so the lane takes the step run's figure. The aperture adds 26 to 58 ps over the corners
(block runs).

The measurement test (``tests/test_lane_measure.py``) runs ``decision_eye`` on a one-pole line with
a known settled crossing and known clock instants: it gets the instant within 1 ps with the
aperture, 40 ps off without it, and more than 10 ps off with the centre taken from every crossing.

The written ladder into the real pad
------------------------------------

The step deck loads the slice end with ESD, the termination, both samplers (clocks held low) with
VREF, and the idle driver's legs with their ballast capacitance (driver ballast note). Each
neighbour's pad is loaded the same way but for its samplers (``fradq_pad_load``), as in the read
deck. Up to commit bfaaad4 they were 60 ohm and 200 fF. Figures at tt (bench ``blocks``, schematic):

.. list-table::
   :header-rows: 1

   * - pad load
     - DQ step delay from the driver's crossing (ps)
     - crosstalk peak per aggressor (mV)
   * - fit with 200 fF at each end (``model/pulses.py``)
     - 857.7
     - 111.8
   * - ladder into the transistor pad, driver legs without capacitance
     - 874.6
     - 107.2
   * - ladder into the transistor pad with the ballast capacitance
     - 901.3
     - 101.8
   * - the same, neighbours loaded as the slice pad
     - 902.1
     - 103.6

The pad with the idle driver holds about 1.2 pF at tt, so the step reaches the slicer 44 ps later
than the fit had it, and its crosstalk is a little smaller. The model takes all of it from the
run. Its own step delay (``dq_delay_ps``, from the pulses it was given) stays within 1 ps of the
ladder's at three corners (900.5 against 901.3, 903.7 against 904.3 and 898.6 against 899.6 ps at
tt, ss_hot and ff_cold, bench lane's block runs and the model's blocks case on their parameters),
and row ``dq_delay_agreement`` holds it within 5 ps.

Results
-------

Lane at three corners on the logic's codes, schematic, 128 bits each way, both aggressors
switching, ``signoff sim signoff/fradq.toml lane --corner C`` for the three corners run side by
side:

.. list-table::
   :header-rows: 1

   * - corner
     - tap
     - transistor eye (mV), instant from the centre
     - model eye (mV), instant
     - error
   * - tt
     - 9
     - 527.1 at -9.8 ps
     - 510.3 at -1.0 ps
     - 3.2 %
   * - ss_hot
     - 7
     - 563.6 at +27.4 ps
     - 543.9 at +31.5 ps
     - 3.5 %
   * - ff_cold
     - 11
     - 510.4 at +52.7 ps
     - 463.6 at +81.3 ps
     - 9.2 %

The instants now agree within 9 ps at tt and ss_hot, against 30 to 130 ps before, and row
``model_agreement`` is met at the three corners. At ff_cold the model's instant is 29 ps later
than the transistors', and its eye there is 47 mV smaller; the sampler clock's duty cycle, which
the model does not carry into the sampler, and the tap's own step are the first candidates, and
neither was traced.

Cost
----

The two step decks take 23 to 36 CPU s each at tt and ss_hot. At ff_cold KLU failed every stepping
method on the victim deck's operating points, and the deck took 318 s. With a 1 Tohm shunt on every
node (under 2 pA) dynamic gmin stepping converges, and a trial of the same deck cut to 3 ns of
transient took 20 s; the low level moved by 1.2 mV, to the value that Sparse also finds.
