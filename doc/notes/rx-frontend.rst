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

The ladder is 63 equal units (W 5.73 um, L 2.25 um) between code 0 and code 63, with a bottom
resistor of 116 units and a top resistor of 31 units drawn as single long devices of the same
width. VREF therefore runs from 0.55 to 0.85 VDD. We did not cover 0.5 VDD because 6 bits over
0.35 VDD would give 10.5 mV steps at 1.89 V. The mux is a six-level binary tree of single
pMOS pass gates, which is enough because VREF never goes below 0.5 VDD. A full transmission
gate tree with a chain of 210 unit resistors made the slicer deck about seven times slower.

The ladder draws 77 uW at the typical corner (the energy budget allows about 0.2 mW).

VREF filter
-----------

``vreffilt`` is a 5 kohm res_high_po (W 0.35 um, L 4 um) and about 1 pF of nMOS gate
capacitance (five 5 x 5 um devices). VREF is above 0.9 V, so the capacitor is in inversion.
The local time constant is about 5 ns. Kickback from one bit reaches the shared ladder node
through 5 kohm and is filtered again by its neighbours' capacitors, which leaves well under
0.1 mV at a neighbour's VREF by estimate. This was not simulated with eight samplers running.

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
the offset runs so that the pad follows the source at DC at every corner.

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

All figures are from the schematic (bench ``slicer``).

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
     - 990.1
     - 945.1
     - 1034.8
   * - VREF code 32 (mV)
     - 1264.4
     - 1202.8
     - 1325.9
   * - VREF code 63 (mV)
     - 1530.1
     - 1452.5
     - 1607.8
   * - VREF step (mV)
     - 8.57
     - 8.06
     - 9.10
   * - ladder power (uW)
     - 77
     - 59
     - 102
   * - pad capacitance (fF)
     - 204
     - 212
     - 191
   * - offset, nominal (mV)
     - -1.51
     - -1.89
     - -0.09
   * - hysteresis (mV)
     - 1.2
     - 2.1
     - 1.6
   * - kickback (mV)
     - 4.6
     - 4.3
     - 4.9
   * - clock to q at 10 mV (ps)
     - 316
     - 416
     - 244

The mismatch run (10 samples at tt) gives offsets from -15.5 to 12.7 mV, a mean of -1.8 mV
and a standard deviation of 9.1 mV. The slicer_offset row reads 25.7 mV (mean plus three
sigma) against 30 mV. Taken the other way, the mean less three sigma is -29.2 mV, so the
margin is thin, and ten samples estimate sigma only to about 25%. Over the samples kickback
stayed between 4.5 and 4.6 mV and clock to q between 313 and 322 ps.

The termination moves from 48.7 to 70.7 ohm over the corners because it is not trimmed.

Open points
-----------

- Clock to q at ss_hot (416 ps) leaves little of the half UI in which the edge sample is
  retimed on the falling data clock. A faster latch would need wider cross-coupled devices,
  which raises kickback and offset.
- The offset margin should be checked with more samples, and a wider input pair considered
  if it holds.
