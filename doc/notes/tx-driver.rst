Write path
==========

The write path takes a 4-bit word from the CK250 logic, serialises it on the 1 GHz clock and
drives the DQ pad through a segmented pseudo-open-drain driver. The memory end terminates the
line with 60 ohm to VDD, so a driven low sits near 0.4 VDD and a high sits at VDD.

Serialiser
----------

``ser4`` is a 4-bit shift register with a parallel load, built from the leaf logic cells.

- Three flops on ck1g sample ck250. The load pulse is the second flop high and the third low,
  so a word is loaded on the third ck1g edge after the edge that raised ck250.
- The load edge comes about 2.75 ns after ck250 rises (3 UI less the divider's delay), so
  data launched by the logic on that ck250 edge may settle up to about 2.5 ns after it.
- The three phase flops reset to one (``dffs``). A ck250 that is already high when reset is
  released then cannot look like a rising edge, and no word is loaded at the wrong phase.
- The four data flops reset to zero, so the driver pulls low while ``rst`` is high and ``oe``
  is asserted.
- d0 leaves first. The shift input of the last stage is tied low.

Driver
------

``drv`` has six pull-down and six pull-up segments, binary weighted (1, 2, 4 ... 32 unit legs).

- ``oe`` and ``din`` are combined once into a low enable and a high enable, each buffered by an
  ``inv4`` because it fans out to six segment gates.
- A pull-down segment is on when the low enable and its ``p`` bit are both high (``nor2`` of
  the inverted signals). A pull-up segment is on when the high enable and its ``u`` bit are
  both high (``nand2``, active low at the pMOS gates).
- Every segment has its own ``predrv``, a two-stage non-inverting buffer. One size serves all
  segments, so the segments switch together and the pad edge has no staircase.
- With ``oe`` low every leg is off and the pad is left to the termination.

A leg is a ``res_generic_po`` body between two poly heads and the switch. Each head has four
contacts and is simulated with the PDK's poly contact model (``mrcp1``), because the body model
does not include the heads. The heads add about 73 ohm to a unit leg at tt and vary more over
corners than the body. Each body carries its estimated capacitance to the substrate, and the
bodies are as narrow as the leg current allows (design note "Driver ballast capacitance").

.. list-table::
   :header-rows: 1

   * - leg
     - switch
     - body
     - unit impedance at tt
   * - pull-down
     - nfet_01v8 2 um / 0.15 um
     - 1.6 um x 23.36 um
     - 1.36 kohm at 0.4 VDD
   * - pull-up
     - pfet_01v8 4 um / 0.15 um
     - 1.35 um x 19.58 um
     - 2.0 kohm across 0.4 VDD

The body is over half of the pull-down leg, which keeps the leg close to linear. Its spread
over corners still sets the code range. The unit leg was sized so that 40 ohm falls near code 34
at tt, which leaves 18 codes of margin at ss_hot. The pull-up unit gives 60 ohm at nearly the
same code at tt, so the pull-down code can be copied to the pull-up there.

Ports
-----

.. list-table::
   :header-rows: 1

   * - subcircuit
     - ports
   * - ``predrv`` (cell)
     - ``in out vdd vss``
   * - ``drvpd`` (cell)
     - ``on5 on4 on3 on2 on1 on0 pad vdd vss``, gates active high, ``vdd`` unused
   * - ``drvpu`` (cell)
     - ``onb5 onb4 onb3 onb2 onb1 onb0 pad vdd vss``, gates active low
   * - ``ser4``
     - ``ck1g ck250 d0 d1 d2 d3 rst out vdd vss``
   * - ``drv``
     - ``din oe p5 p4 p3 p2 p1 p0 u5 u4 u3 u2 u1 u0 pad vdd vss``
   * - ``tx``
     - ``ck1g ck250 d0 d1 d2 d3 rst oe p5 ... p0 u5 ... u0 pad vdd vss``

Testbench
---------

``bench/tx.sp`` measures the impedance and runs a short pattern in the same run.

- The leg arrays alone are swept over codes 0 to 63 in one dc analysis, with their gates at the
  rails as the pre-drivers leave them. The pull-down pad is held at 0.4 VDD and the pull-up pad
  at 0.6 VDD, and R = V/I.
- The code for 40 ohm (pull-down) and 60 ohm (pull-up) is interpolated between neighbouring
  codes. The step is the change in pull-down impedance between those two codes, as a share of
  40 ohm.
- With the pad at 0.4 VDD, the current of one unit leg is printed at the nearest codes
  (``pd_leg_ma``, ``pu_leg_ma``). It sets the width of the leg bodies.
- The pattern run uses ``tx`` at the nearest codes from the sweep, with ``ckdiv`` making ck250
  from a 1 GHz source (50 ohm, 30 ps edges). The pad is loaded with 200 fF and 60 ohm to VDD.
- Thirteen words (52 bits) are checked at the centre of each UI against the sent pattern. A
  first bit that does not reach the pad within one UI of its load edge counts every bit wrong.
- Edges are 20 to 80 percent of the swing measured in the same run. Two more words are sent
  with ``oe`` low to check that the pad stays at VDD.

Results
-------

Schematic with the shortened legs and their capacitance, one run per corner with
``signoff sim bench/long.toml tx --corner C --samples 0``, no mismatch.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - pull-down at code 32 (ohm)
     - 42.5
     - 56.5
     - 32.6
   * - code for 40 ohm
     - 34.04
     - 45.23
     - 26.12
   * - code step there (%)
     - 2.86
     - 2.19
     - 3.72
   * - codes where the pull-down does not fall
     - 0
     - 0
     - 0
   * - pull-down at the nearest code (ohm)
     - 40.04 (34)
     - 40.20 (45)
     - 40.18 (26)
   * - pull-up at code 32 (ohm)
     - 62.6
     - 74.9
     - 52.6
   * - code for 60 ohm pull-up
     - 33.4
     - 39.9
     - 28.1
   * - unit leg current, pull-down and pull-up (mA)
     - 0.529, 0.487
     - 0.378, 0.393
     - 0.724, 0.599
   * - pad rise, 20 to 80 % (ps)
     - 67
     - 85
     - 50
   * - pad fall, 20 to 80 % (ps)
     - 86
     - 104
     - 60
   * - ck1g edge at 8.5 ns to pad (ps)
     - 498
     - 621
     - 379
   * - serialiser bit errors (52 bits)
     - 52
     - 52
     - 52
   * - pad drop with oe low (mV)
     - 0
     - 0
     - 0

The bench times the first bit from a load at 9.5 ns. In a tt run of this bench ck250 first rises
at 1.83 ns, after the ck1g edge at 1.5 ns, and the load pulse rises at 3.81 and 7.79 ns, so
words are loaded on the third ck1g edge after a ck250 rise as described above, and the second
word on the edge at 8.5 ns. The first bit then reaches the pad before the load that the bench
expects, ``ser_delay_ps`` comes out negative, and the bench counts every bit wrong. The
edge-to-pad row is taken from the 8.5 ns edge (``first_high`` less 8.5 ns). The run at tt before
the ballast change shows the same offset.

Open points
-----------

- At ff_cold the code step is 3.72 percent, above the 3 percent that the impedance budget
  allows for it. Rounding to the nearest code halves that, but a calibration that stops at the
  first code past the comparator flip can be off by a whole step. The ZQ calibration should
  place its threshold half a step away or pick the nearer code.
- The pull-up is not calibrated. At the pull-down's calibrated code it comes to about 53 ohm
  at ss_hot and 65 ohm at ff_cold (scaled from the code 32 figures, not simulated).
- The impedance is measured at one pad voltage. The linearity between 0.4 VDD and the ZQ
  comparator's VDD/2 is not characterised here.
- The edges are much faster than 1 Gb/s needs at ff_cold. Slower pre-drivers (stage two
  halved) gave 132 ps falls at ss_hot, so the present size is a compromise, and edge-rate
  control was not attempted.
- The bench's load instant (9.5 ns) and its bit sampling times must move one ck1g cycle
  earlier before the serialiser rows can pass again.
- At ff_cold every dc point of the sweep needs gmin stepping, which makes the run about three
  times longer than at tt. Cells with ``pfet_01v8`` at 1.3 um and 5.2 um also show it alone.
  The model check reports negative Eta0 and Pdibl1 in those bins, which is the likely cause,
  not a confirmed one.
