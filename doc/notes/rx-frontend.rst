Read front end
==============

The DQ pad carries the kit's ESD diodes, the 60 ohm termination to VDD and the two StrongARM
samplers. VREF comes from a shared res_high_po ladder and reaches each bit's two samplers
through that bit's own RC filter.

Pad and ESD
-----------

``padesd`` holds one ``diode_pw2nd_05v5_esd`` to VSS and one ``diode_pd2nw_05v5_esd`` to VDD,
each drawn as four 12 x 0.65 um stripes (area 31.2 um2, perimeter 101 um), and 60 fF of
estimated pad metal. We use the kit's ESD flavours rather than the plain junction diodes (see
``rx-esd-convergence``).

With the termination on, the pad with ESD, termination, both sampler inputs and 8 fF of wire
comes to 191 to 212 fF at 500 MHz over the three corners, against the 200 fF of pad and ESD
that the specification gives the channel. The driver legs are not part of this figure.

Termination
-----------

``rterm`` is four res_generic_po legs (W 4 um, L 13.7 um) in series with a 250 um pMOS switch
on the VDD side, so the switch drain is shunted by its own on-resistance while the
termination is on. The kit's res_generic_po model has no contact heads. Each head gets four
rows of ten contacts, about 2 ohm for the whole resistor, so the simulated value is set to
58 ohm and the drawn one comes to about 60 ohm. The switch takes about a quarter of the total.

VREF ladder
-----------

The ladder is 63 equal steps between code 0 and code 63, with a bottom and a top resistor
that place VREF between 0.55 and 0.85 VDD. We did not cover 0.5 VDD because 6 bits over
0.35 VDD would give 10.5 mV steps at 1.89 V. A two-level 8 by 8 selector of native nMOS
switches behind one-hot predecoders connects the chosen tap to ``vref`` with a source
impedance of at most 7.3 kohm. The ladder draws 177 uW at the typical corner (the energy
budget allows about 0.2 mW). The design, its bench and its figures are in the VREF ladder and decoder note.

VREF filter
-----------

``vreffilt`` is a 0.54 kohm res_high_po (W 2.85 um, L 3.5 um) and about 0.63 pF of nMOS gate
capacitance (three 5 x 5 um devices). VREF is above 0.9 V, so the capacitor is in inversion.
The capacitor is sized for kickback, and a single code step settles to within 1 mV in 13 ns
or less. Kickback from one bit reaches the shared ladder node through the resistor and is
filtered again by its neighbours' capacitors. This was not simulated with eight samplers
running.

Sampler
-------

``sampler`` is a StrongARM latch with an nMOS input pair (W 4 um, L 0.5 um), nMOS and pMOS
cross-coupled pairs, four reset pMOS on the outputs and the input drains, and a tail switch
driven by ``clk``. It evaluates while ``clk`` is high. Each output drives an inverter, and the
inverters set and clear a NOR latch, so ``q`` and ``qb`` hold for the whole UI (see
``rx-sampler-hysteresis``). ``q`` goes high when ``in`` is above ``ref``.

Slicer bench
------------

``bench/slicer.sp`` holds the data sampler and the edge sampler (clocked half a UI earlier) on
one pad and one filtered VREF at code 32, as in the lane. The other seven bits' filters load
the ladder. Clocks come through 200 ohm with 40 ps edges and the pad through 40 ohm. The data
sampler's ``q`` drives a ``dffr`` and ``qb`` an ``inv1``. The termination is held off during
the offset runs so that the pad follows the source at DC at every corner. The pad also carries
the idle driver's legs as in the lane, and ``driver_cap_ff`` gives their share of
``pad_cap_ff`` (design note "Driver ballast capacitance").

The deck makes three transient runs. A coarse ramp (5 mV per decision) finds the threshold,
a fine ramp (0.9 mV per decision) crosses it up and then down after the first kicks have
settled for 4 ns, and a last run toggles the pad
10 mV either side of it. ``offset_mv`` is the mean of the input minus VREF, taken 20 ps before
the deciding clock edge, on the rising and the falling ramp. ``kickback_mv`` is the
peak-to-peak ripple of the filtered VREF over the last three clock cycles of the fine run.
``tclk_q_ps`` is the slower of the rising and falling ``q`` delays from the clock at half VDD.

VREF starts from the DC point with the clocks stopped, and the first evaluations pull it down
by up to 18 mV, which decays with the filter. The runs are centred on VREF as it stands at the
same time after the start, and the offset is always taken against the instantaneous VREF.

Results
-------

All figures are from the schematic (bench ``slicer``), one run per corner with
``signoff sim signoff/fradq.toml slicer --corner C --samples 0``, with the idle driver on the pad.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - termination at 0.7 VDD (ohm)
     - 58.1
     - 70.7
     - 48.7
   * - termination at 0.4 VDD (ohm)
     - 59.7
     - 72.3
     - 50.1
   * - VREF code 0 (mV)
     - 990.0
     - 944.0
     - 1035.7
   * - VREF code 32 (mV)
     - 1264.2
     - 1202.6
     - 1325.6
   * - VREF code 63 (mV)
     - 1529.9
     - 1453.2
     - 1606.5
   * - VREF step (mV)
     - 8.57
     - 8.08
     - 9.06
   * - ladder power (uW)
     - 177
     - 136
     - 231
   * - pad capacitance (fF)
     - 1179
     - 1345
     - 1008
   * - of which the idle driver (fF)
     - 975
     - 1133
     - 816
   * - offset, nominal (mV)
     - -2.87
     - -2.35
     - -3.15
   * - hysteresis (mV)
     - 1.1
     - 1.3
     - 1.2
   * - kickback (mV)
     - 7.5
     - 7.0
     - 8.5
   * - clock to q at 10 mV (ps)
     - 315
     - 416
     - 244

The mismatch run (10 samples at tt, seeds 1 to 10, ``--samples 10``) gives offsets from -5.0 to
5.5 mV, a standard deviation of 3.5 mV and a mean of -1.4 mV, so mean plus three sigma is
9.0 mV and mean less three sigma is -11.8 mV against 30 mV. Over the samples kickback stayed
between 7.6 and 8.0 mV and clock to q between 307 and 320 ps. Before the idle driver was on
the pad the same run gave offsets from -9.3 to 4.3 mV and a standard deviation of 4.2 mV. The
run with the first VREF filter (5 kohm, 1 pF) gave a standard deviation of 9.1 mV with the same
sampler. We have not traced why the spread halved, and ten samples estimate sigma only to about
25%.

The termination moves from 48.7 to 70.7 ohm over the corners because it is not trimmed.

Open points
-----------

- Clock to q at ss_hot (416 ps) leaves little of the half UI in which the edge sample is
  retimed on the falling data clock. A faster latch would need wider cross-coupled devices,
  which raises kickback and offset.
- The offset margin should be checked with more samples, and a wider input pair considered
  if it holds.
