DLL control-voltage floor
=========================

The charge pump stops sinking current from VCTRL at a floor near 0.80 V, so a clock passes the
master line and the slaved lines at every corner, and the detectors never freeze. Before the floor,
the pump held at "slower" pulled VCTRL to 0 V, the line stopped below about 0.76 V and only
the logic's time-out could end a start-up.

Design
------

The floor sits in ``dllcp`` and uses five devices.

- ``MNFR`` is a replica of the bias starving nMOS, four separate devices of 1 um by 0.15 um with
  their gates on VCTRL. It works against ``MPFR``, twelve unit legs of the pump reference (4.8
  times the 10 uA reference, about 43 uA at tt).
- Above the floor the replica wins, ``fs`` is low and ``en`` is high. Below it ``fs`` rises and
  the inverter ``MPFI``/``MNFI`` pulls ``en`` low.
- ``MNEN`` sits between VCTRL and both sinks (the DAC sink ``MNSD`` and the boost ``MNX1``), so
  ``en`` low stops every path that pulls VCTRL down.

The floor only cuts the sinks. It never sources current into VCTRL, so it adds no offset to the
bang-bang loop at lock, and the pump's source still works below the floor, so the loop can always
move VCTRL up again. Because the floor is a current taken from the pump reference, the floor voltage
stays near 0.80 V at every corner, while the lock point moves from 0.845 V to 0.911 V. The
comparator draws its reference current all the time, about 80 uW at tt (estimated from the
reference current of a DC run).

.. list-table:: Ports of ``dllcp`` (unchanged)
   :header-rows: 1

   * - port
     - direction
     - use
   * - ``pd``
     - in
     - detector, high when the line is early
   * - ``force_slow``
     - in
     - holds the pump at "slower"
   * - ``c3`` .. ``c0``
     - in
     - DAC code, unit leg 4 uA
   * - ``vctrl``
     - inout
     - filter node
   * - ``vdd``, ``vss``
     - inout
     - supply

``dllcp`` now holds 52 MOS devices and the reference resistor, and the ``dll`` subcircuit 297
devices.

Forced-slow phase
-----------------

The sequencer stand-in of the start-up deck holds code 1 while ``force_slow`` is high, which is
the lowest code that moves VCTRL (code 0 turns every leg off). The boost sink adds current only
while ``pd`` reads late, that is before the line enters the lock window and after an overshoot. In
the window the pump therefore runs at code 1 alone, about 1 mV/ns. Note that the sequencer
stand-in of the lane deck still forces slow at code 2.

At the floor the line is 1.39 UI long at ff_cold, so ``pd`` reads late and ``pd3`` low, and a closed
loop returns to lock by itself. At tt and ss_hot the floor lies beyond 1.5 UI, where ``pd`` reads
early and ``pd3`` reads high, so the logic sees a line that is too slow and can restart.

Where the clock stops
---------------------

We ramped VCTRL down at 2 mV/ns in a scratch deck holding the master DLL and one ``line15``, with
the pump idle and a bench source on VCTRL through 100 ohm, and counted the rising edges at each
tap. The long slaved line loses pulses at its last taps 10 to 25 mV before the master line stops.
We take this to be pulse shrinkage adding up over the longer line, and did not trace it further.

.. list-table:: VCTRL at which the clock stops, ramp deck, schematic
   :header-rows: 1

   * - corner
     - master tap 8
     - slaved tap 14
     - floor
   * - tt
     - 0.767 V
     - about 0.785 V
     - 0.806 V
   * - ss_hot
     - 0.751 V
     - about 0.760 V
     - 0.797 V
   * - ff_cold
     - 0.755 V
     - about 0.780 V
     - 0.799 V

At ff_cold the floor has about 20 mV to the slaved line's limit and 45 mV to the lock point,
which is the narrowest place at the corners.

Figures
-------

Bench ``dll`` now runs four decks in its run folder: the start-up, the slaved steps in tracking,
``dll_floor.sp`` (the master forced slow at code 1 from its lock point for 150 ns) and the slaved
steps deck again with VCTRL at the floor and ``force_slow`` held.

.. list-table:: Bench ``dll``, signoff sim signoff/fradq.toml dll --samples 0, schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ``d8_vdd_ui``
     - 0.5608
     - 0.7347
     - 0.4271
   * - ``lock_d8_ps``
     - 1002.2
     - 994.2
     - 1006.6
   * - ``vctrl_lock`` (V)
     - 0.8768
     - 0.9111
     - 0.8445
   * - ``locked``
     - 1
     - 1
     - 1
   * - ``pd3_lock``
     - 0
     - 0
     - 0
   * - ``duty_pct``
     - 48.9
     - 48.6
     - 48.8
   * - ``step_min_ps``
     - 125.13
     - 125.33
     - 125.56
   * - ``step_max_ps``
     - 125.71
     - 125.87
     - 126.06
   * - ``vctrl_floor`` (V)
     - 0.8064
     - 0.7974
     - 0.7991
   * - ``floor_margin_mv``
     - 70.4
     - 113.7
     - 45.4
   * - ``d8_floor_ps``
     - 1520.3
     - 1618.5
     - 1394.6
   * - ``pd3_floor``
     - 1
     - 1
     - 0
   * - ``floor_step_min_ps``
     - 187.6
     - 191.5
     - 163.5
   * - ``floor_step_max_ps``
     - 189.8
     - 201.2
     - 173.8
   * - ``floor_passes``
     - 1
     - 1
     - 1

``floor_margin_mv`` is the lock VCTRL less the floor. ``floor_passes`` is 1 when the master line
has a tap 0 to tap 8 delay at the floor and slaved tap 14 gives at least 11 rising edges in
12 ns there. ``line_passes`` is the same edge check in tracking and read 1 at every corner. The
slowest setting is now the floor, at 1.39 UI at ff_cold against the 1.25 UI that the start-up
needs. Against the split bench before the floor (tt and ss_hot), the lock VCTRL moved by at most
0.5 mV, the fast end by less than 0.0001 UI and the slaved steps by at most 0.35 ps.
``lock_d8_ps`` at ss_hot came out at 1001.8, 996.5 and 994.2 ps in three runs with the floor,
against 1002.4 ps before, which is inside the bang-bang ripple at the moment of measurement.

Mismatch
--------

We ran bench ``dll`` on ten mismatch samples at tt (seeds 1 to 10, the sample headers that signoff
writes, two samples at a time outside signoff), with the final replica. Every sample locked, with
``pd3_lock`` = 0, the duty cycle at 48.0 to 49.6% and the slaved steps at 117.7 to 133.1 ps. The
floor came out at 0.772 to 0.816 V (mean 0.799 V, standard deviation 14 mV), at least 51 mV
below the sample's own lock point. The master line passed a clock at the floor in all ten
samples (``d8_floor_ps`` 1384 to 1827 ps), so the detectors kept running.

The slaved line did not. In four samples (floors of 0.772, 0.781, 0.796 and 0.798 V) slaved tap
14 gave fewer than 11 rising edges in 12 ns at the floor, so ``floor_passes`` read 0, while
another sample passed at 0.796 V. Under mismatch the slaved line's limit rises from about
0.785 V towards 0.80 V, and the floor spreads by 14 mV around a point only 20 mV above the
nominal limit. The same run with the first replica (a single 1 um device, five samples) spread
the floor from 0.764 to 0.826 V and stopped the master line once.

This is not fixed. The floor cannot move up at tt without moving up at ff_cold, where it would
fall below 1.25 UI, because a floor current taken from the pump reference is about 50% larger
at ff_cold than at ss_hot while the bias current that the line needs hardly changes (a DC run
gave 36 uA at 0.80 V at ff_cold and 33 uA at 0.83 V at ss_hot, both about 1.35 UI). A reference that
varies less over the corners would let the floor sit near 1.4 UI at every corner and clear the
slaved line's limit by 30 mV or more at tt. The training order puts the DLL first, so the slaved
lines carry no data while the loop sits at the floor. What the start-up needs is the master
line, and it ran in every sample.

Sizing
------

The first floor had a single 1 um replica and four unit legs, sized from a DC run of the bias
current and the reference current. A DC sweep of the pump then put the floor at 0.83 V at every
corner, which at ff_cold is only 15 mV below the lock point and shorter than 1.25 UI. We did not
trace the error to one device and set the leg count from the sweep instead. Three legs gave
about 0.80 to 0.81 V in the same sweep.

That floor met every corner but spread too far under mismatch (next section), because a single
1 um by 0.15 um replica has a large threshold spread. A single 4 um replica with twelve legs put
the floor 30 to 44 mV lower, and lowest at ff_cold, because a narrow device has a higher
threshold than a wide one. Four separate 1 um devices keep the narrow-device threshold of the
first replica, so with four times the legs the DC sweep gave the same floor as before at all
three corners, and the threshold spread falls by half.

Cost
----

CPU time is ngspice's analysis time of each deck, single-threaded, on a loaded machine.

.. list-table:: CPU per simulated ns, bench ``dll``
   :header-rows: 1

   * - deck
     - devices
     - simulated
     - tt
     - ss_hot
     - ff_cold
   * - ``dll_startup``
     - 297
     - 300 ns
     - 0.32 s
     - 0.37 s
     - 0.38 s
   * - ``dll_steps``
     - 1061
     - 24 ns
     - 1.72 s
     - 1.91 s
     - 1.90 s
   * - ``dll_floor``
     - 297
     - 150 ns
     - 0.27 s
     - 0.29 s
     - 0.33 s
   * - ``dll_steps``, at the floor
     - 1061
     - 27 ns
     - 1.59 s
     - 1.58 s
     - 2.26 s

The whole bench took 220 s of analysis at tt, 244 s at ss_hot and 269 s at ff_cold, of which the
two floor runs take 84 to 111 s. Other runs of the same decks on the same machine differed by up
to 25%, with the load.
