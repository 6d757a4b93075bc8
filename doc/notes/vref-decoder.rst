VREF ladder and decoder
=======================

``vrefladder`` divides VDD with a res_high_po ladder, and ``vrefdec`` connects one of its 64
taps to ``vref`` through two native nMOS switches in series. ``vreffilt`` then filters VREF for
each sampler. The data code and the edge code each have a decoder on the one ladder (edge VREF
note), and ``fradq_vref`` in ``netlist/vref.spice`` joins the ladder and one decoder for the
benches that hold one VREF. The source impedance at ``vref`` is at most 7.3 kohm, and a
single-code step settles to within 1 mV in 13 ns or less at every corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - direction
     - function
   * - ``vrefladder``
     - ``k[63]`` .. ``k[0]``
     - inout
     - ladder taps, ``k[0]`` the lowest
   * - ``vrefdec``
     - ``c5`` .. ``c0``
     - in
     - VREF code, ``c5`` the most significant bit
   * - ``vrefdec``
     - ``k[63]`` .. ``k[0]``
     - in
     - ladder taps
   * - ``vrefdec``
     - ``vref``
     - out
     - selected tap
   * - ``vreffilt``
     - ``in``, ``out``
     - in, out
     - shared VREF in, one sampler's filtered VREF out
   * - all three
     - ``vdd``, ``vss``
     - supply
     - receive supply and ground

Ladder
------

The ladder keeps the range and the step of the first design. It is a chain of 63 equal steps
between code 0 (``k[0]``) and code 63 (``k[63]``), a bottom resistor to VSS and a top resistor
to VDD, so VREF runs from 0.55 to 0.85 VDD in steps of 0.3 VDD / 63.

* Each step is two res_high_po strips (W 5.73 um, L 1.8 um) in parallel, about 87 ohm.
* The bottom (W 1.41 um, L 42.61 um) and top (W 1.41 um, L 10.75 um) resistors are narrow
  strips, so their poly capacitance is about 7 fF and 2 fF instead of 0.25 pF and 0.07 pF at
  the unit width. Their lengths were set so that codes 0 and 63 land at the old levels at tt.

The source impedance of a passive ladder at a tap is the tap's fraction times its complement
times the total resistance, so it is fixed by the ladder current. We halved every resistor of
the first design and then lowered them by a further 13%, which gives 177 uW at tt against the
0.2 mW that the energy budget allows.

Decoder
-------

The decoder is a two-level 8 by 8 selector.

* ``c2`` .. ``c0`` are decoded into eight one-hot lines ``s[7:0]`` and ``c5`` .. ``c3`` into
  ``h[7:0]``, each line a NOR3 of the code bits and their complements.
* 64 switches (native nMOS ``nfet_03v3_nvt``, W 3 um, L 0.5 um) connect tap ``k[8j+i]`` to
  group node ``g[j]`` under ``s[i]``.
* 8 switches (W 6 um, L 0.5 um) connect ``g[j]`` to ``vref`` under ``h[j]``.

Only 9 of the 72 switches are on at any code, which keeps both the capacitance that the
switches hang on the ladder and the charge they inject at a code step small (see
the VREF tree settling note). The switches are native devices because VREF sits between 0.55 and
0.85 VDD, where both plain 1.8 V devices are weak. We ran a one-device operating-point deck
with 10 mV across each candidate (W 1 um, gate at VDD for the nMOS and at VSS for the pMOS):

.. list-table:: On-resistance for 1 um of width (kohm um), ss_hot
   :header-rows: 1

   * - device
     - 0.55 VDD
     - 0.7 VDD
     - 0.85 VDD
   * - ``pfet_01v8``, L 0.15 um, well at VDD
     - 25.2
     - 9.2
     - 5.7
   * - ``pfet_01v8_lvt``, L 0.35 um, well at VDD
     - 17.2
     - 10.1
     - 7.3
   * - ``nfet_01v8_lvt``, L 0.15 um
     - 23.0
     - 3100
     - off
   * - ``nfet_03v3_nvt``, L 0.5 um
     - 4.2
     - 5.6
     - 9.5

The native switch is weakest at the top codes, where the ladder's own impedance is lowest.
In an ss_hot run with the ladder at 154 uW, wider switches (4 um and 10 um) lowered the
impedance by 8% but slowed the single-code steps by up to 8 ns, because of their added
charge, so we kept 3 um and 6 um.

Filter
------

``vreffilt`` is a 0.54 kohm res_high_po (W 2.85 um, L 3.5 um) and about 0.63 pF of nMOS gate
capacitance (three 5 x 5 um devices, in inversion because VREF is above 0.9 V). The
capacitor is set by kickback, which is a fixed charge from each evaluation. At 0.63 pF the
slicer bench shows 7.0 to 8.5 mV of kickback against the 10 mV limit, and the settling time
of a code step scales with this capacitor. The resistor is small, because most of the
settling budget is taken by the ladder.

VREF bench
----------

``bench/vref.sp`` holds the ladder with both decoders, 10 fF of wire and one ``vreffilt`` on
each decoder as in the lane netlist, and the data and edge samplers on their filtered VREFs with
their clocks held low, so that no kickback disturbs the steps. The code pins are driven through
1 kohm with 100 ps edges. The edge code's figures are in the edge VREF note.

* An operating point at every code gives the levels and the step.
* An AC current into ``vref`` at 1 kHz gives the source impedance at codes 0, 1, 31, 32, 62
  and 63.
* A 724 ns transient steps the data code 31, 32, 0, 63, 0, 1, 0 with the edge code at 31, and
  then the edge code through the same codes with the data code at 0. The settling time of a
  step is the last time after it at which the filtered VREF is more than 1 mV from the new
  code's level.

.. list-table:: Figures of the VREF bench
   :header-rows: 1

   * - figure
     - meaning
   * - ``settle_lsb_ns``
     - slowest single-code step (31 to 32, 0 to 1, 1 to 0)
   * - ``settle_full_ns``
     - slower of the full-range steps (0 to 63, 63 to 0)
   * - ``settle_mid_ns``, ``settle_bottom_up_ns``, ``settle_bottom_down_ns``, ``settle_up_ns``, ``settle_down_ns``
     - each step alone
   * - ``source_kohm``
     - largest source impedance at ``vref`` over the six codes
   * - ``vref_code0_mv``, ``vref_code32_mv``, ``vref_code63_mv``
     - filtered VREF at codes 0, 32 and 63
   * - ``lsb_mv``, ``lsb_min_mv``, ``lsb_max_mv``
     - mean, smallest and largest step
   * - ``ladder_uw``
     - ladder supply power at code 32

Results
-------

All figures are from the schematic (bench ``vref``, one run a corner), with one decoder on the
ladder. The second decoder's effect on them is in the edge VREF note.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - single-code step, slowest (ns)
     - 10.9
     - 12.9
     - 9.2
   * - step 31 to 32 (ns)
     - 5.5
     - 6.4
     - 4.0
   * - step 0 to 1 (ns)
     - 9.3
     - 11.3
     - 7.6
   * - step 1 to 0 (ns)
     - 10.9
     - 12.9
     - 9.2
   * - full-range step, slower (ns)
     - 32.2
     - 39.1
     - 26.1
   * - source impedance, largest (kohm)
     - 5.90
     - 7.30
     - 4.76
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
   * - step (mV)
     - 8.57
     - 8.08
     - 9.06
   * - ladder power (uW)
     - 177
     - 136
     - 231

The steps are equal to within 0.1 uV. The impedance is largest at codes 0 and 1 and smallest
at codes 62 and 63 (5.2 kohm at tt, 6.8 kohm at ss_hot).

The slicer bench, run at the three corners with this ladder and filter, gave the following
(schematic, bench ``slicer``).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - kickback (mV)
     - 7.57
     - 6.99
     - 8.51
   * - offset, nominal (mV)
     - -2.78
     - -3.74
     - -2.52
   * - hysteresis (mV)
     - 1.1
     - 2.0
     - 2.0
   * - clock to q at 10 mV (ps)
     - 315
     - 416
     - 245

Cost
----

``vrefdec`` holds 180 MOS devices (72 switches, 96 in the predecoders, 12 in the code
inverters) and 9 wire estimates, and ``vrefladder`` 65 resistors, against 74 MOS devices in the
tree they replace. ``vreffilt`` holds one MOS device and one resistor. With one decoder, the VREF
bench at tt spent 38.7 s (one thread) on a 362 ns transient, or 0.11 CPU s a simulated ns.

Open points
-----------

* A full-range step takes 26 to 39 ns. Settling 0.5 V to 1 mV takes about 6.2 time
  constants, so 15 ns needs a time constant of 2.4 ns, which with 0.63 pF means no more than
  about 3.8 kohm in total. A passive ladder would need roughly twice its present current for
  that, beyond the energy budget. The eye scan steps one code at a time, and the lane decks
  start VREF at its code's value, so only single steps need to be fast.
* The nominal slicer offset moved from -1.5 mV to -2.8 mV at tt, and from -0.1 mV to -2.5 mV
  at ff_cold, because the sampler's own kick is larger on the smaller capacitor at the moment
  of decision. The ten-sample mismatch run at tt is in the read front end note.
* A start that sets only the ladder taps and the filtered VREF leaves the decoder's group nodes
  and predecoder lines at 0 V, and the filter empties into them. With one decoder, in a copy of
  this bench at tt, VREF was 0.8 mV low at 20 ns; with two decoders in the read deck it was 26 mV
  low at 16 to 20 ns. The read deck therefore starts every node of the VREF networks at their
  operating point (edge VREF note).
* The figures hold for one ladder for each bit, as in the lane netlist. The slicer bench loads
  one ladder with eight filters, as in a byte lane. A ladder shared that way would carry eight
  filter capacitors and settle about eight times more slowly.
