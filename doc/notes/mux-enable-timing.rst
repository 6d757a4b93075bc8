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
     - tap enables from the logic, launched on CK250 at a fixed phase to each tap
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
- A second master-slave flop of the same devices takes the first one's output on the tap's next
  rising edge, so a first stage left unresolved has one more UI before the gate uses it (MTBF
  below). It delays every enable change by one UI, which make before break absorbs.
- A gate latch, open while the tap is low, passes the second flop's output to a NAND with the tap.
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

A mux holds 700 MOS devices: 42 in each tap gate, 60 in the tree and 10 in the output stages.
Before the second flop stage it held 460, and the register mux that it replaced 1541.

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

A change of an enable that meets its tap's rising edge can leave the sampling flop undecided.
With one flop stage the gate latch closed about one UI after the sampling edge, so the slave had
to cross by about 950 ps. How often it had not depends on the flop's time constant and on where
the changes land against the tap. The figures of this section up to the second flop stage are
those of the tap gate with one stage; the last part gives the gate as it now stands.

Enable phase
~~~~~~~~~~~~

The enables are not random against the taps. CK250 comes from ck1g through the divider and every
tap from ck1g through the padding cells and the slaved line, so at one corner every change of
tap k's enable lands at one point of tap k's period, spread only by jitter. Taps k and k+8 share
that point to within the line's error over eight cells, so there are eight phases 125 ps apart.
A launch on CK250's falling edge would not move them, because that edge comes 2 UI after the
rising one, 10 ps later than a whole number of UI at tt.

Bench ``mux_phase`` measures the phases on the lane's clock path. The memory end's RCK drivers
(40 ohm, 80 ps edges) reach ``fradq_clock`` through the channel's RCK pair, and fifteen
``sky130_fd_sc_hd__dfrtp_1`` flops of the logic on CK250 toggle on every rising edge and drive
the enables through 40 fF each (wire estimate, about 300 um). The data mux takes those enables,
and the edge mux sits at tap 5 as the second load on every tap, with both samplers, the
deserialisers' clock loads on ``sck_d`` and their CK250 flops on CK250. The flops are clocked by
CK250 as it leaves the divider, without the logic's clock tree, which the flow has not built yet.
Its insertion delay will move every arrival by the same amount. The DLL's pump is held and VCTRL
is set so that the master line takes the start-up run's lock delay (tap mux phase bench note).
For each tap and direction the bench prints the setup margin, from the enable's 50 % crossing
at the tap gate's pin to the tap's next 50 % rising crossing there, and the hold margin from the
edge before, over two changes each way from 18 ns.

.. list-table:: Bench ``mux_phase``, schematic (``signoff sim bench/long.toml mux_phase --corner C --samples 0``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ck1g to CK250 rising (ps)
     - 348.9
     - 458.6
     - 278.7
   * - CK250 to enable rising / falling at the mux (ps)
     - 546.9 / 390.5
     - 715.9 / 556.9
     - 462.6 / 284.6
   * - master line held / start-up lock (ps)
     - 1002.8 / 1002.2
     - 993.7 / 994.2
     - 1008.1 / 1006.6
   * - slaved tap 0 to tap 8 (ps)
     - 1002.6
     - 993.7
     - 1007.8

From ff_cold to ss_hot the enable's path from ck1g grows by 433 ps rising and 452 ps falling,
while the taps are slaved. Against tap 0 the rising enables move by 365 ps (hold margin 121 ps at
ff_cold, 246 ps at tt, 485 ps at ss_hot) and the falling ones by 393 ps.

Balance point and time constant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench ``tapgate_tau`` drives each tap gate's enable with the same flop and 40 fF and takes its
tap from a slaved cell at the corner's lock with a second tap gate on it, as in the lane. It
sweeps the launch over the tap edge in 10 ps steps on 29 tap gates and then across the balance
point in 1 ps and 0.1 ps steps, for a rising and for a falling enable, with tight tolerances (``reltol=1e-4``,
``chgtol=1e-16``, 1 ps steps). The time from the tap's 50 % crossing to the slave's follows
``resolve_1ps`` less tau times the natural log of the enable's distance from the balance point
in ps. The balance point is the enable's 50 % crossing at the pin less the tap's.

.. list-table:: Bench ``tapgate_tau``, schematic (``signoff sim bench/long.toml tapgate_tau --corner C --samples 0``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - tau, rising / falling enable (ps)
     - 26.9 / 24.2
     - 38.1 / 36.6
     - 18.3 / 15.5
   * - ``resolve_1ps``, rising / falling (ps)
     - 303.8 / 291.1
     - 453.1 / 425.4
     - 210.8 / 205.0
   * - balance point, rising / falling (ps)
     - -95.4 / -59.2
     - -157.4 / -89.9
     - -42.2 / -40.9
   * - fit rms, rising / falling (ps)
     - 0.07 / 1.01
     - 0.30 / 0.85
     - 0.60 / 0.76

The enable must cross 40 to 160 ps ahead of the tap to be taken. The logic's flop gives a slow
edge (510 ps from 20 to 80 % rising at tt), and the master trails it because its minimum pass
gate conducts weakly near mid-rail. With 100 ps enable edges the rising balance point lay 13.5 ps
after the tap's crossing at tt.

Margins and MTBF
~~~~~~~~~~~~~~~~

The margin of a phase is the distance from its enables' mean arrival to the nearer balance
point. It is positive when the enable arrives ahead of the balance point of the edge that takes
it, and negative when it arrives behind the balance point of the edge before. The arrival is
taken as normal about its mean with the 11 ps rms of the DLL and RCK path in the read timing
budget. A change is left unresolved when it falls within 2 exp((``resolve_1ps`` - 950 ps) / tau)
of a balance point, so its chance is that window times the normal density at the margin.

Tracking moves a tap at most once an update (16 CK125 cycles, 128 ns), and each step makes one
enable and breaks another. With the specification's wander (0.25 UI peak at 100 kHz) a tap inside
the swing is made and broken on the way up and again on the way down, four changes a period or
4e5 a second. The most one tap can see is one change an update, 7.8e6 a second. The MTBF below
is that of one mux tracking around a tap of the phase, half of its changes rising and half
falling, from ``python3 bench/mux_mtbf.py`` on the two benches' outputs at the corner. Where taps
k and k+8 differ, the worse is given.

.. list-table:: tt, schematic (runs of ``mux_phase`` and ``tapgate_tau`` above)
   :header-rows: 1

   * - phase (taps)
     - rising margin (ps)
     - falling margin (ps)
     - MTBF, wander (s)
     - MTBF, every update (s)
   * - 0 (0 and 8)
     - -338.6
     - -156.1
     - above 1e30
     - above 1e30
   * - 1 (1 and 9)
     - -223.1
     - -33.4
     - 4.7e9
     - 2.4e8
   * - 2 (2 and 10)
     - -107.3
     - 88.9
     - 7.1e21
     - 3.6e20
   * - 3 (3 and 11)
     - 19.0
     - 214.9
     - 8.4e6
     - 4.3e5
   * - 4 (4 and 12)
     - 141.8
     - 350.7
     - above 1e30
     - above 1e30
   * - 5 (5 and 13)
     - 269.5
     - 475.5
     - above 1e30
     - above 1e30
   * - 6 (6 and 14)
     - 425.3
     - -396.2
     - above 1e30
     - above 1e30
   * - 7 (7)
     - -455.3
     - -274.6
     - above 1e30
     - above 1e30

.. list-table:: ss_hot, schematic (runs of ``mux_phase`` and ``tapgate_tau`` above)
   :header-rows: 1

   * - phase (taps)
     - rising margin (ps)
     - falling margin (ps)
     - MTBF, wander (s)
     - MTBF, every update (s)
   * - 0 (0 and 8)
     - 351.0
     - -434.1
     - above 1e30
     - above 1e30
   * - 1 (1 and 9)
     - 473.1
     - -311.4
     - above 1e30
     - above 1e30
   * - 2 (2 and 10)
     - -411.5
     - -194.0
     - above 1e30
     - above 1e30
   * - 3 (3 and 11)
     - -295.9
     - -70.5
     - 9.7e10
     - 4.9e9
   * - 4 (4 and 12)
     - -181.2
     - 48.6
     - 2.0e6
     - 1.0e5
   * - 5 (5 and 13)
     - -54.7
     - 181.6
     - 7.5e6
     - 3.8e5
   * - 6 (6 and 14)
     - 61.1
     - 309.9
     - 1.6e8
     - 8.2e6
   * - 7 (7)
     - 207.2
     - 441.2
     - above 1e30
     - above 1e30

.. list-table:: ff_cold, schematic (runs of ``mux_phase`` and ``tapgate_tau`` above)
   :header-rows: 1

   * - phase (taps)
     - rising margin (ps)
     - falling margin (ps)
     - MTBF, wander (s)
     - MTBF, every update (s)
   * - 0 (0 and 8)
     - -163.0
     - 13.4
     - 9.6e16
     - 4.9e15
   * - 1 (1 and 9)
     - -36.3
     - 147.0
     - 5.1e15
     - 2.6e14
   * - 2 (2 and 10)
     - 82.6
     - 264.8
     - 3.9e25
     - 2.0e24
   * - 3 (3 and 11)
     - 204.3
     - 397.6
     - above 1e30
     - above 1e30
   * - 4 (4 and 12)
     - 330.8
     - -474.3
     - above 1e30
     - above 1e30
   * - 5 (5 and 13)
     - 495.4
     - -341.5
     - above 1e30
     - above 1e30
   * - 6 (6 and 14)
     - -381.7
     - -216.2
     - above 1e30
     - above 1e30
   * - 7 (7)
     - -272.5
     - -104.0
     - above 1e30
     - above 1e30

Every corner has a phase within 55 ps (5 sigma) of a balance point: the rising enables of taps 3
and 11 at tt (19.0 ps), the falling enables of taps 4 and 12 at ss_hot (48.6 ps, with the rising
ones of taps 5, 13, 6 and 14 at -54.7 and 61.1 ps), and the falling enables of taps 0 and 8 at
ff_cold (13.4 ps). A mux that tracks around tap 3 or 11 at tt leaves a change unresolved about
once in 97 days under the wander, and once in 5 days if it stepped at every update. Around tap 4
or 12 at ss_hot that is once in 23 days and once in 28 hours. At ff_cold the time constant is
16 to 18 ps and the event lies beyond any lifetime. A mux whose trained tap lies away from these
phases changes their enables only at the ends of its swing, and sees far fewer events.

These figures replace the earlier estimate, which took the enables as uniform over the tap's
period and gave one unresolved change in 1.7e9, about one event in 18 minutes a mux.

No choice of launch phase holds over process, supply and temperature. Eight phases 125 ps apart
always leave one within 62.5 ps of the balance point, and the enables sweep 365 to 393 ps
against the taps from ff_cold to ss_hot, so every phase in that range crosses the balance point
at some condition between the corners. A fixed delay on chosen taps can be tuned to clear 55 ps
at the three corners, but not between them, and the logic's clock tree will add its own sweep.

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

Second flop stage
~~~~~~~~~~~~~~~~~

The tap gate now holds a second master-slave flop of the same devices between the first flop
and the gate latch, clocked by the same local phases. A first stage left unresolved at the next
rising edge is taken by the second, which goes on resolving for one more UI before the gate
latch uses it. The MTBF then rises by about exp(1000 ps / tau) in each direction, which
``bench/mux_mtbf.py`` applies (``--stages 2``, its default): an estimate from the measured time
constant, since no run can place an arrival close enough to the balance point to show it. The
stage costs 16 devices a tap gate, 240 a mux, and delays every enable change by one UI, which make
before break absorbs.

The second stage loads the local phases ``tap_b`` and ``tap_d``, which now switch later, so the
first flop's balance point and resolution time moved:

.. list-table:: Bench ``tapgate_tau`` with the second stage, schematic (``signoff sim bench/long.toml tapgate_tau --corner C --samples 0``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - tau, rising / falling enable (ps)
     - 26.6 / 20.9
     - 36.6 / 32.4
     - 17.2 / 12.1
   * - ``resolve_1ps``, rising / falling (ps)
     - 347.3 / 330.6
     - 511.3 / 475.1
     - 240.3 / 238.0
   * - balance point, rising / falling (ps)
     - -68.4 / -50.6
     - -114.7 / -78.5
     - -28.4 / -34.4
   * - fit rms, rising / falling (ps)
     - 0.21 / 2.12
     - 0.54 / 1.23
     - 0.22 / 0.62

Bench ``mux_phase`` now starts from its operating point with both RCK lines high, so that the
channel, the receiver and the DLL's pump and filter start settled at the state from which the
first differential edge comes (tap mux phase bench note), and its margins were taken on the new
gate that way at three corners.

.. list-table:: Bench ``mux_phase`` with the second stage, schematic (``signoff sim bench/long.toml mux_phase --corner C --samples 0``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ck1g to CK250 rising (ps)
     - 348.9
     - 458.6
     - 278.6
   * - CK250 to enable rising / falling at the mux (ps)
     - 544.7 / 390.1
     - 716.0 / 555.9
     - 460.6 / 284.6
   * - master line held / start-up lock (ps)
     - 1001.6 / 1002.2
     - 994.3 / 994.2
     - 1004.8 / 1006.6
   * - slaved tap 0 to tap 8 (ps)
     - 1001.3
     - 994.1
     - 1003.9

The margins and MTBF a mux below come from ``python3 bench/mux_mtbf.py`` on these runs and those
of ``tapgate_tau`` with the second stage, with ``--stages 1`` for the last column. A margin is
measured on the gate as it stands, so the one-stage column shows what the new gate's moved balance
points would give without the second stage, not the old gate.

.. list-table:: tt, schematic, two flop stages
   :header-rows: 1

   * - phase (taps)
     - rising margin (ps)
     - falling margin (ps)
     - MTBF, wander, two stages (s)
     - the same with one stage (s)
   * - 0 (0 and 8)
     - -314.5
     - -149.9
     - above 1e30
     - above 1e30
   * - 1 (1 and 9)
     - -198.8
     - -26.5
     - above 1e30
     - 1e10
   * - 2 (2 and 10)
     - -79.2
     - 98.2
     - above 1e30
     - 8.9e16
   * - 3 (3 and 11)
     - 40.4
     - 225.4
     - 8.8e24
     - 4.1e8
   * - 4 (4 and 12)
     - 163.4
     - 358.2
     - above 1e30
     - above 1e30
   * - 5 (5 and 13)
     - 320.7
     - 482.7
     - above 1e30
     - above 1e30
   * - 6 (6 and 14)
     - 448.4
     - -391.1
     - above 1e30
     - above 1e30
   * - 7 (7)
     - -431.6
     - -269.4
     - above 1e30
     - above 1e30

.. list-table:: ss_hot, schematic, two flop stages
   :header-rows: 1

   * - phase (taps)
     - rising margin (ps)
     - falling margin (ps)
     - MTBF, wander, two stages (s)
     - the same with one stage (s)
   * - 0 (0 and 8)
     - 393.9
     - -423.3
     - above 1e30
     - above 1e30
   * - 1 (1 and 9)
     - -484.6
     - -302.0
     - above 1e30
     - above 1e30
   * - 2 (2 and 10)
     - -369.6
     - -182.2
     - above 1e30
     - above 1e30
   * - 3 (3 and 11)
     - -252.8
     - -58.3
     - 5.1e21
     - 2e8
   * - 4 (4 and 12)
     - -141.4
     - 61.8
     - 2.9e22
     - 1.1e9
   * - 5 (5 and 13)
     - -15.9
     - 203.3
     - 2.3e13
     - 31
   * - 6 (6 and 14)
     - 103.0
     - 322.2
     - above 1e30
     - 1.2e20
   * - 7 (7)
     - 272.1
     - 453.6
     - above 1e30
     - above 1e30

.. list-table:: ff_cold, schematic, two flop stages
   :header-rows: 1

   * - phase (taps)
     - rising margin (ps)
     - falling margin (ps)
     - MTBF, wander, two stages (s)
     - the same with one stage (s)
   * - 0 (0 and 8)
     - -151.1
     - 18.7
     - above 1e30
     - 8.7e21
   * - 1 (1 and 9)
     - -28.9
     - 148.3
     - above 1e30
     - 1.8e15
   * - 2 (2 and 10)
     - 90.7
     - 270.7
     - above 1e30
     - 3.3e28
   * - 3 (3 and 11)
     - 210.6
     - 401.8
     - above 1e30
     - above 1e30
   * - 4 (4 and 12)
     - 360.8
     - -471.1
     - above 1e30
     - above 1e30
   * - 5 (5 and 13)
     - 498.6
     - -344.8
     - above 1e30
     - above 1e30
   * - 6 (6 and 14)
     - -380.2
     - -220.8
     - above 1e30
     - above 1e30
   * - 7 (7)
     - -264.9
     - -102.5
     - above 1e30
     - above 1e30

With the second stage the worst phase lies at 8.8e24 s at tt (taps 3 and 11, 40.4 ps from the
balance point), 2.3e13 s at ss_hot (taps 5 and 13, 15.9 ps) and 3.4e40 s at ff_cold (taps 1 and
9, 28.9 ps) under the specification's wander. With one stage the ss_hot phase would give 31 s.

A lane holds sixteen muxes, a data and an edge mux for each bit. Its MTBF is at least a mux's over
sixteen, the case in which every mux tracks around the worst phase (``mtbf_lane_wander_s`` and
``mtbf_lane_most_s`` of ``bench/mux_mtbf.py``). That bound is loose, because an edge mux sits four
taps from its data mux and the bits' skews spread the data taps over the phases. The figures below
follow from the tables above and take the jitter as the read timing budget's 11 ps rms of the DLL
and RCK path. Bench ``lane`` does not yet print the sampler clock's measured phase rms (design
review, R34), so no measured jitter stands in for it.

.. list-table:: MTBF with two flop stages, schematic, 11 ps rms assumed (s)
   :header-rows: 1

   * - corner (worst taps, margin)
     - a mux, wander
     - a lane, wander
     - a lane, every update
   * - tt (3 and 11, 40.4 ps)
     - 8.8e24
     - 5.5e23
     - 2.8e22
   * - ss_hot (5 and 13, -15.9 ps)
     - 2.3e13
     - 1.4e12
     - 7.4e10
   * - ff_cold (1 and 9, -28.9 ps)
     - 3.4e40
     - 2.1e39
     - 1.1e38

The lane's worst case, ss_hot with every mux stepping at every update, comes to one unresolved
change in about 2,300 years.

Bench ``muxdeser`` with the new gate still meets its rows at three corners: no sampler clock edge
added or lost, 20 single steps, no word error, with the same mux delays as before (525, 665 and
425 ps at tt, ss_hot and ff_cold). In a 20 ns trial of the lane's read deck at tt, which holds two
muxes, ngspice took 256 s against 232 s without the stage.

A first whole sign-off run with the new gate stopped at ff_cold in the clock path block run: the
operating point had started every tap gate enabled, whatever its enable, and with two stages a
gate takes two tap cycles to clear, which ran into the run's window. A single tap gate at ff_cold
(a design deck, not kept) showed the other case: with its enable high, the operating point left
the first slave at the disabled level and the second at mid-rail, so the gate dropped its second
pulse. Every deck whose muxes pass taps from the start now starts each tap gate's storage nodes
at the levels that its enable's start level leaves (``mux_start`` in ``bench/decks.py``): the
clock path block run, which also skips its operating point now, the lane's read deck and bench
``muxdeser`` (clock path start note). The decks that hold tap gates only as loads on the taps,
with their enables tied low (the cell delay, cell mismatch and DLL step runs), keep the operating
point's state; there a gate's output drives nothing, and a gate that starts enabled only loads its
tap as a running one does until its flops clear. Bench ``mux15`` was not run
again with the new gate: its delay and duty cycle table above is of the gate with one stage.
