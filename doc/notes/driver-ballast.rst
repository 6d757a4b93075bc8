Driver ballast capacitance
==========================

Every unit leg of ``drvpd`` and ``drvpu`` holds a ``res_generic_po`` body between two poly
heads and its switch. The kit models that body as a bare resistor, so the cells add its
capacitance to the substrate as an estimate: one capacitor at each end of the body (nodes
``hp`` and ``hd``), each holding half of it, with the segment's multiplier.

Estimate
--------

The body lies on STI. For a body W wide and L long, each end carries

    C = 0.5 (W (L + 0.66) ca + 2 (W + L + 0.66) cf) sw_fox_poly_cap

with W and L in um and these figures from the kit:

- ca = 1.06e-4 F/m\ :sup:`2` (0.106 fF/um\ :sup:`2`), the area figure of the kit's
  substrate capacitance under poly resistors (``sky130_fd_pr__model__parasitic__cap_p2ps``,
  poly on 3262 A of STI). The kit attaches that device to its ``res_high_po`` and
  ``res_xhigh_po`` bodies but not to ``res_generic_po``, and it has no perimeter term.
- cf = 5.04e-11 F/m (0.050 fF/um), the perimeter figure ``crpfsw_precision_1_1`` of the kit's
  typical res/cap table, which its own poly resistor parasitic subcircuit uses.
- 0.66 um of length for the two contact heads (licon 0.17 um with 0.08 um of poly enclosure on
  each side).
- ``sw_fox_poly_cap``, the kit's corner factor for this capacitance: 1.0 at tt, 1.19 with the
  capacitances high (ss_hot) and 0.81 with them low (ff_cold).

Magic's extraction rules in the kit give 0.106 fF/um\ :sup:`2` and 0.055 fF/um for poly over
field, which agrees within 10%. The kit's res/cap tables also carry a per-corner area figure
(``crpf_precision``), but in the combined models that signoff loads the high-capacitance table
does not define it, and a first version of the cells that used it stopped ngspice at ss_hot.
The corner factor is defined at every corner.

For the original 2 um by 30 um body this comes to 9.8 fF a unit leg at tt, or 1.23 pF for the
126 legs on the pad.

Pad capacitance
---------------

``bench/slicer.sp`` now loads its pad with the idle driver as the lane's read path does: both
leg arrays with every gate at the rail its pre-driver holds, and the driver's 15 fF wire
estimate. ``pad_cap_ff`` is the whole pad so loaded. ``driver_cap_ff`` comes from a second idle
driver on its own node, which follows the pad voltage through its own 40 ohm, so it is the
driver's share at the pad's bias. Both are read at 500 MHz with the termination on.

.. list-table:: Bench ``slicer``, schematic, ``signoff sim signoff/fradq.toml slicer --corner C --samples 0`` (fF)
   :header-rows: 1

   * - pad
     - tt
     - ss_hot
     - ff_cold
   * - without the driver (bench before this change)
     - 203.5
     - 212.2
     - 191.5
   * - idle driver, legs without capacitance
     - 439.6
     - 466.2
     - 409.1
   * - legs of 2 x 30 um with their capacitance
     - 1673.2
     - 1933.8
     - 1408.4
   * - shortened legs with their capacitance
     - 1178.5
     - 1345.3
     - 1007.6
   * - driver's share with the shortened legs
     - 975.0
     - 1133.1
     - 816.0

The idle driver's switches and wiring alone add 218 to 254 fF, which the lane's read deck
already held. The ballast capacitance adds 1234 fF at tt with the original legs (1468 at
ss_hot, 999 at ff_cold), as the estimate predicts, and 739 fF with the shortened legs (879 at
ss_hot, 599 at ff_cold). The mismatch run at tt (10 samples) gives ``pad_cap_ff`` from 1177.2
to 1180.1 fF, and ``slicer_offset`` is met at 9.0 mV.

Shortened legs
--------------

A leg keeps its resistance and loses area, down to the width that carries its current. The
tx bench now prints the current of one unit leg with the pad at the write low (0.4 VDD): the
pull-down at its code for 40 ohm, which it holds for as long as the data stays low, and the
pull-up at its code for 60 ohm, which is where every rise starts.

.. list-table:: Bench ``tx``, schematic, ``signoff sim bench/long.toml tx --corner C --samples 0``, legs of 2 x 30 um with their capacitance (mA)
   :header-rows: 1

   * - unit leg
     - tt
     - ss_hot
     - ff_cold
   * - pull-down (``pd_leg_ma``)
     - 0.529
     - 0.379
     - 0.719
   * - pull-up (``pu_leg_ma``)
     - 0.487
     - 0.394
     - 0.598

The SkyWater PDK documentation gives poly resistor models as valid up to 500 uA per um of
width (100 preferred), on its pages for the P+ and P- poly precision resistors. It gives no
figure for the generic poly resistor, so its legs are held to the same 500 uA/um. The kit's
width rule for ``res_generic_po`` (0.33 um, poly.3) lies far below.

- Pull-down: 1.6 um wide, 0.724 mA or 452 uA/um at ff_cold with the shortened legs.
- Pull-up: 1.35 um wide, 0.599 mA or 444 uA/um at ff_cold with the shortened legs.

Four licons fit across 1.35 um. A head of four licons is 36.3 ohm at tt against 29.1 ohm with
five, so the body keeps 15.13 squares of the kit's effective width (W - 0.056 um) and the leg's
802 ohm of poly at tt is unchanged. That makes the pull-down body 1.6 by 23.36 um and the
pull-up body 1.35 by 19.58 um, 4020 um\ :sup:`2` of body for the 126 legs against 7560. Heads
spread more over corners than bodies, so the impedance moves a little away from tt.

.. list-table:: Bench ``tx``, schematic, original legs with capacitance against shortened legs
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - pull-down at code 32 (ohm)
     - 42.545, 42.544
     - 56.342, 56.538
     - 32.877, 32.647
   * - code for 40 ohm
     - 34.04, 34.04
     - 45.08, 45.23
     - 26.31, 26.12
   * - pull-up at code 32 (ohm)
     - 62.62, 62.62
     - 74.62, 74.88
     - 52.84, 52.59
   * - pad rise, 20 to 80 % (ps)
     - 84, 67
     - 102, 85
     - 62, 50
   * - pad fall, 20 to 80 % (ps)
     - 103, 86
     - 121, 104
     - 73, 60

The tx bench's far end is a lumped 200 fF and 60 ohm. At tt the same bench without the
ballast capacitance gave a 45 ps rise and a 65 ps fall.

Cost
----

.. list-table:: CPU time with the shortened legs, schematic, one run each
   :header-rows: 1

   * - deck
     - tt
     - ss_hot
     - ff_cold
   * - ``slicer``, 80 ns of transient and 69 operating points (s)
     - 30.5
     - 28.6
     - 38.4
   * - ``slicer``, CPU s per simulated ns
     - 0.38
     - 0.36
     - 0.48
   * - ``tx``, 64 ns of transient and a 64-point dc sweep (s)
     - 45.0
     - 65.2
     - 94.2
   * - ``tx``, CPU s per simulated ns
     - 0.70
     - 1.02
     - 1.47

Before this change the slicer runs took 30.7, 29.1 and 42.8 s (0.38, 0.36 and 0.53 CPU s per
simulated ns). The added driver costs nothing
measurable at tt and ss_hot, and at ff_cold it needs the convergence setting of the design note
"Slicer operating points at ff_cold". The mismatch run of 10 samples took 272 CPU s on two
cores.

Open points
-----------

- The shortened legs still add 739 fF at tt, about five times the 150 fF that the read eye was
  judged to allow at 1 Gb/s with the 60 ohm termination. Neither the lane's read eye nor its
  write eye has been rerun with the capacitance.
- Within ``res_generic_po`` and 500 uA/um the legs cannot shrink further. What remains is to
  size the pull-up on the current it drives into the channel, which is smaller than the bound
  used here and lasts only while the line charges, to build the ballast from ``res_high_po``
  (319.8 ohm per square against 48.2, with its substrate capacitance in the kit's model), or to
  put less of the leg in poly at some cost in linearity.
- Bench ``blocks`` prints the pad so loaded as ``pin_cap_ff`` at every corner (1180.6 fF at tt), and
  the model's pulses come from the step run into it, with the neighbours' pads loaded the same way.
- The serialiser check of the tx bench fails at every corner, before and after this change
  (52 of 52 bits), because the bench expects the second word's load one ck1g cycle later than
  it happens (design note "Write path", section Results).
