Tap mux
=======

Design
------

The logic owns the tap state. It drives each tap mux with fifteen enables on CK250, one-hot,
or two phase neighbours for at least one CK250 cycle during a step (make before break). For the
edge mux, taps 0 and 7 are neighbours. The mux holds no register, synchroniser, reset or
control, and one subcircuit serves as both the data and the edge mux.

``.subckt mux15 t0 t1 ... t14 e0 e1 ... e14 out vdd vss``

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - ``t0`` .. ``t14``
     - in
     - taps of the slaved line, 1 GHz, 125 ps apart
   * - ``e0`` .. ``e14``
     - in
     - tap enables from the logic (CK250, no phase relation to the taps)
   * - ``out``
     - out
     - sampler clock (``sck_d`` or ``sck_e``)
   * - ``vdd``, ``vss``
     - supply
     - ``vddrx`` and ``vss`` in the lane

Each tap has its own ``tapgate`` leaf cell:

- Two minimum inverters make the local phases ``tap_b`` and ``tap_d``.
- A master-slave flop takes ``en`` on the rising edge of its own tap. The master is open while
  the tap is low and the slave while it is high. Both keepers are clocked inverters at full
  strength, so a sample that meets the edge goes on resolving for close to one UI.
- A gate latch, open while the tap is low, passes the flop output to a NAND with the tap.
  It is clocked by the local phases, so it opens only after the NAND has seen its tap fall,
  and it closes after the rising edge but before the slave's next output arrives.
- The gate latch is dynamic and holds only during the high phase of its tap (500 ps). If the
  taps stop while high, the next low phase refreshes it before the next rising edge.

Every enable change therefore reaches the NAND while its own tap is low, whatever its phase
against CK250. A change that meets the sampling edge is taken one cycle later, which make before
break absorbs.

The gated taps (active low) meet in a balanced tree of NAND2, NOR2, NAND2 and NOR2 gates, and
three inverter stages (``inv1``, ``inv4``, three ``inv4`` in parallel) drive ``out``. Tap 14
shares its first NAND with a tied-high input, so every tap passes one tap gate, four tree gates
and the three output stages.

A mux holds 460 MOS devices: 26 in each tap gate, 60 in the tree and 10 in the output stages.
The register mux that it replaces held 1541.

Delay and duty cycle
--------------------

Bench ``mux15`` holds both muxes on one set of taps. The taps are 1 GHz sources behind
1.5 kohm with 20 fF of wire, which gives 62 ps (20 to 80 %) at every corner. The data mux drives
a sampler, 20 fF of wire, and the clock pins of ``deser4`` and ``deser4e``, which are stood in
for by fourteen ``inv4`` inputs of the same gate area (22 ``dffr`` clock pins and three
inverters). The edge mux drives a sampler and 10 fF. The data mux starts at tap 9 and makes tap
10 at 6.4 ns. The edge mux starts at tap 0 and makes tap 7 at the same time.

.. list-table:: Bench ``mux15``, schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - tap 9 to ``sck_d`` rising (ps)
     - 544
     - 687
     - 446
   * - tap 0 to ``sck_e`` rising (ps)
     - 447
     - 569
     - 360
   * - ``sck_d`` duty cycle, tap 9 (%)
     - 44.6
     - 43.3
     - 45.1
   * - ``sck_e`` duty cycle, tap 0 (%)
     - 48.0
     - 47.1
     - 48.2
   * - ``sck_d`` duty cycle, taps 9 and 10 (%)
     - 58.0
     - 57.1
     - 58.4
   * - ``sck_e`` duty cycle, taps 0 and 7 (%)
     - 56.4
     - 55.9
     - 56.8
   * - rising edges in 7 UI across the make, data and edge
     - 7 and 7
     - 7 and 7
     - 7 and 7
   * - made enable at the gate after its tap falls (ps)
     - 155
     - 195
     - 128
   * - made enable at the gate before its tap rises (ps)
     - 346
     - 307
     - 374

The duty cycle of ``sck_d`` is lower than that of ``sck_e`` because the heavier load slows the
rising edge. A pair holds the output high for the 625 ps of the two taps' union, less the same
distortion, and gives one rising edge a UI.

Stepping and word capture
-------------------------

Bench ``muxdeser`` steps the data mux from tap 9 up to 14, down to 0, and across the 0/7 pair to
tap 7 (which samples as tap -1). That crosses 11/12 both ways and 7/8, 3/4 and 0/7 once. Each
step makes the new tap, waits 4.025 ns and breaks the old one, and the next step is made
4.025 ns later, so the 40 enable changes walk over one RCK period in 25 ps steps. The enables
are PWL sources with 100 ps edges behind 1 kohm. The deck holds the real sampler and
``deser4`` on ``sck``, the edge deserialiser's clock pins as seven ``inv4`` inputs, and a CK250
source in place of the divider. The data follows the sampling tap, and the words are checked
against the PRBS7 continuation from 23 ns on.

.. list-table:: Bench ``muxdeser``, schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ``edge_errors``
     - 0
     - 0
     - 0
   * - ``steps`` (of 20)
     - 20
     - 20
     - 20
   * - ``word_errors`` (of 39 words)
     - 0
     - 0
     - 0
   * - gate enable changes, all while the own tap was below 10 % of the supply
     - 40
     - 40
     - 40
   * - mux delay seen by the deck (ps)
     - 545
     - 685
     - 445

These runs used ``deser4`` as committed before the leaner flops, included from a copy of that
netlist.

Metastability
-------------

Bench ``tapgate_tau`` sweeps the enable edge of 49 tap gates over the sampling edge in 2.5 ps
steps and then over the balance point in 0.1 ps steps, with tight tolerances
(``reltol=1e-4``, ``chgtol=1e-16``, 1 ps steps). At ss_hot the time from the tap edge to the
slave output follows 402 ps less 36.4 ps times the natural log of the distance from the balance
point in ps, within 0.7 ps from 9 fs to 5 ps. The regeneration time constant is therefore
36.4 ps.

The gate latch closes about one UI after the sampling edge, so the slave must have crossed by
about 950 ps. That misses for an enable change within about 0.3 as either side of the balance
point, which is 5.9e-10 of the changes at a uniform phase. The logic changes an enable at most
twice in a 128 ns tracking update, and a wander of 0.25 UI at 100 kHz needs on average about 1.6e6 changes
a second. A mux then sees such an event about once in 18 minutes, and once in 110 s if it
stepped at every update.

An unresolved slave leaves the dynamic gate latch at a middle level for one high phase of its
tap. Every change happens while a neighbour is enabled, and the neighbour's pulse overlaps the
changing tap's pulse by at least 375 ps, so such an event should move one edge of ``out`` by
about one tap at most and neither add nor remove an edge. We checked this with a design deck
that was not kept as a bench. It held copies of ``mux15`` on one set of taps in which the NAND
of tap 9 or tap 10 took a fixed level in place of its latch, with the other tap of the pair
enabled and 150 fF on ``out``. Levels from 0.5 V to 1.3 V in 0.1 V steps at tt, and from
0.80 V to 1.05 V in 10 and 20 mV steps around the thresholds at tt, ss_hot and ff_cold, gave
exactly one rising and one falling edge in every UI. A level on tap 9 (the earlier tap, as at
the break of a step up) moved the rising edge by up to 117 ps at tt, and a level on tap 10 (as
at the break of a step down) moved the falling edge by up to 134 ps, both smoothly with the
level. An event therefore costs at most one sample taken up to about one tap from its place.

A second flop stage in each tap gate (16 devices, 700 a mux) would give about two UI to resolve
and put the event beyond any lifetime, and a partly dynamic one (12 devices, 640 a mux) about
1.5 UI.
