Channel model
=============

The DQ channel is three coupled lines, aggressor A, victim V and aggressor B. A and B are each coupled to V and not to each other.
The RCK channel is a pair of uncoupled lines with the victim's own values.
Both are RLGC ladders written by ``channel/gen_channel.py``, which takes its model from ``channel/ladder.py``.
The build writes them with::

    python3 channel/gen_channel.py build/channel

The near end of every line is the slice (pad) end and the far end is the memory end.
The pads and ESD at both ends are not part of the ladder. The lane adds them (the ``padesd`` cell at the slice, a 200 fF bench capacitor at the memory end).

.. list-table::
   :header-rows: 1

   * - subcircuit
     - ports
   * - ``chan3``
     - ``an vn bn af vf bf ref`` (near ends A, V, B, far ends A, V, B, reference)
   * - ``chanck``
     - ``tn cn tf cf ref`` (near ends true and complement, far ends, reference)

Per-unit-length model
---------------------

Each line has a series arm of a DC resistance, an external inductance and five R-L sections, and a shunt arm of a capacitance and three R-C sections.
The R-L sections make R rise as the square root of frequency (skin loss), and the R-C sections make G rise in proportion to frequency (dielectric loss).
Their corners are log-spaced and their weights come from a non-negative least-squares fit, so each section is passive.
The mutual inductance and the coupling capacitance act on the external inductance and the capacitance only.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - set by
   * - length
     - 80 mm
     - choice, only names the per-metre values
   * - lossless impedance and delay
     - 37 ohm, 500 ps
     - choice
   * - DC resistance
     - 2 ohm
     - choice
   * - skin term
     - R(f) = 2 ohm + 4.48 ohm (Re sqrt(1 + j f / 1 MHz) - 1)
     - scale fitted
   * - dielectric
     - loss tangent 0.02
     - choice
   * - inductive coupling kL
     - 0.405
     - fitted
   * - capacitive coupling kC
     - 0.0405
     - a tenth of kL
   * - segments
     - 104
     - 7.5 ps of phase delay each at 500 MHz

The fit solves the skin scale and kL so that the victim loss is 6 dB and the FEXT from one aggressor is -22 dB at 500 MHz.
Both are taken between 50 ohm ports on the bare line, with every port that is not driven ended in 50 ohm.
The sections follow their targets within 5% for R and 15% for G from 50 MHz to 5 GHz.

The ladder is made of symmetric T sections, so each line starts and ends with a half arm.
It holds 10,367 lines. In ngspice with KLU, ``chan3`` alone is 5,037 equations and ``chanck`` is 3,359.
A 3 ns transient of ``chan3`` with 2 ps steps took 5.6 s, and ``chanck`` took 3.7 s, so the lane should expect about 6 ms of channel work for every time point.

What the numbers imply
----------------------

The specification asks for 6 dB at 500 MHz on a trace of a few hundred picoseconds.
On a line this short that loss can only come from a resistive conductor, and R reaches 71 ohm over the whole line at 500 MHz.
The skin sections carry an internal reactance of the same size, so:

- the phase delay is 1.03 ns at 100 MHz, 780 ps at 500 MHz and 620 ps at 3 GHz,
- the magnitude of Zc falls from 74 ohm at 100 MHz to 56 ohm at 500 MHz, 50 ohm at 1 GHz and 45 ohm at 3 GHz, which is why the lossless impedance is set to 37 ohm,
- the inductive coupling is diluted by the internal inductance, and kL must reach 0.405 for the specified FEXT.

We keep kC at a tenth of kL. The FEXT needs kL - kC near 0.365, and a larger kC would push kL towards 0.707, where the inductance matrix of three lines stops being positive.

A FEXT of -22 dB over a loss of 6 dB means that the coupled modes differ in delay by about 140 ps.
The victim's through response and the FEXT therefore cross near 1.7 GHz, and S21 has a minimum of -25 dB near 2.6 GHz.
This follows from the two targets, not from the details of the ladder. Most of a 1 Gb/s signal lies below 1 GHz.

.. image:: ../channel_loss.png
   :alt: victim S21 and one-aggressor FEXT of the written ladder in ngspice, with scikit-rf dotted, up to 3 GHz

Check
-----

``channel/check.py`` is the bench ``channel``.
It writes the ladder into the run folder and runs ngspice twice, once for the AC sweeps and once for the transients.
It compares the ladder with scikit-rf and with its own spectrum:

- The AC magnitudes of the victim's S21, the one-aggressor FEXT and the RCK line's S21 are compared with scikit-rf from 1 MHz to 3 GHz. scikit-rf's ``DistributedCircuit`` gives the single line, and the coupled lines come from the chain matrix of the same per-unit-length model converted by ``skrf.network.y2s``.
- A 1 V, 1 UI pulse with 80 ps edges drives the victim between 50 ohm ports. The transient at the far end is compared with the inverse FFT of the ladder's own AC transfer (10 MHz steps to 20 GHz, with the DC point from a DC sweep).
- The segment delay is the RCK line's phase delay at 500 MHz in the ngspice AC, divided by the segment count.

The read crosstalk uses the lane's ends. Aggressor A switches from 0 to 1.8 V in 80 ps behind 40 ohm at the memory end, and the victim and aggressor B are held low behind 40 ohm there.
Every slice end has 60 ohm to VDD, and all six ends carry 200 fF.
``xtalk_peak_mv`` is the victim's largest excursion at the slice end.
``coupling_ps`` is that peak divided by the steepest slope of aggressor A at its own slice end, which is the coupling that turns an edge into far-end crosstalk.

Results of ``signoff sim signoff/fradq.toml channel --corner tt`` (the channel has no corner):

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - ``loss_db``
     - 6.0005
     - 5.7 to 6.3
   * - ``fext_db``
     - -22.0
     - -22.5 to -21.5
   * - ``ac_error_db``
     - 0.036
     - at most 0.2
   * - ``pulse_error_pct``
     - 0.035
     - at most 3
   * - ``segment_ps``
     - 7.43
     - at most 8
   * - ``coupling_ps``
     - 57.6
     - goal, printed
   * - ``xtalk_peak_mv``
     - 111.7
     - goal, printed

The crosstalk is negative-going for a rising aggressor and peaks 680 ps after the aggressor's edge starts at the memory end.
The aggressor's edge at the slice end is 1.94 mV/ps at its steepest.
In the frequency domain the same ladder gives a FEXT-to-S21 magnitude ratio of 2 pi f times 50 ps at 500 MHz. The effective coupling of the edge is larger (57.6 ps), because the FEXT ratio keeps rising above 500 MHz, where much of the edge lies.

Crosstalk against the budget
----------------------------

The read voltage budget (fradq architecture, Budgets) carries 80 to 115 mV of far-end crosstalk per aggressor, from a 50 ps coupling and far-end edges of 1.6 to 2.3 mV/ps.
The check gives 111.7 mV, near the top of that range.
With both aggressors 0.5 UI from the victim, four times this (447 mV) comes off the 460 mV eye at the edge-centred tap, so the read eye depends on the eye scan moving the data tap off the crosstalk peak.
The lane's read eye at ss_hot is the test of that.

What this check does not cover
------------------------------

- The pads are lumped 200 fF capacitors here. The ``padesd`` cell is not in this check.
- The check runs one aggressor at a time. The two-aggressor case is left to the lane.
- The ladder is checked to 3 GHz against scikit-rf. Above that it is compared only with its own spectrum in the pulse check.
