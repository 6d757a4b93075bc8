Block benches at the crossed corners
====================================

The sign-off carries three corners, tt, ss_hot (ss, 1.71 V, 100 C, res and cap high) and
ff_cold (ff, 1.89 V, -30 C, res and cap low). The specification allows any supply from 1.71 to
1.89 V and any temperature from -30 to 100 C, so we also ran the shortest bench of each block
once at four crossed corners that the lock does not carry.

.. list-table:: Crossed corners
   :header-rows: 1

   * - corner
     - process
     - supply (V)
     - temperature (C)
     - res and cap
   * - ss_cold
     - ss
     - 1.71
     - -30
     - high
   * - ff_hot
     - ff
     - 1.71
     - 100
     - low
   * - ss_passive_low
     - ss
     - 1.71
     - 100
     - low
   * - ff_passive_high
     - ff
     - 1.89
     - -30
     - high

The corners sit in ``bench/crossed.toml``, which includes the locked limits and holds the
benches ``slicer``, ``vref``, ``dll`` and ``muxdeser`` of the sign-off and ``deser`` and
``dffq`` of the long benches, with their decks, cells and KLU unchanged. Each run is
``make crossed BENCH=NAME CORNER=C`` (``signoff sim bench/crossed.toml BENCH --corner C
--samples 0``), one thread, on the schematics with junction areas and estimated wire loads.
The runs recorded here were made in folders ``build/signoff/crossed-BENCH-C``. The
configuration does not carry the project's own rows, so every printed figure was compared with
its row by reading it.

Summary
-------

Two corners fail one row, both in bench ``dll`` and both at the VCTRL floor. Every other row
that these benches carry holds at all four corners, except ``vref_settle_full``, which fails at
every corner, locked or crossed, and is already on the pending list.

.. list-table:: Rows at the crossed corners, schematic
   :header-rows: 1

   * - bench
     - row
     - ss_cold
     - ff_hot
     - ss_passive_low
     - ff_passive_high
   * - ``dll``
     - ``dll_lock``, ``tap_step_min``, ``tap_step_max``, ``dll_pd3_at_lock``, ``dll_duty_min``, ``dll_duty_max``
     - hold
     - hold
     - hold
     - hold
   * - ``dll``
     - ``dll_floor_passes``
     - **fails**
     - holds
     - holds
     - **fails**
   * - ``vref``
     - ``vref_source``, ``vref_settle_step``
     - hold
     - hold
     - hold
     - hold
   * - ``vref``
     - ``vref_settle_full``
     - fails (pending)
     - fails (pending)
     - fails (pending)
     - fails (pending)
   * - ``muxdeser``
     - ``mux_edge_count``, ``mux_steps``, ``deser_word_errors``
     - hold
     - hold
     - hold
     - hold
   * - ``slicer``
     - ``slicer_offset``
     - not judged
     - not judged
     - not judged
     - not judged
   * - ``deser``, ``dffq``
     - none
     - no failure
     - no failure
     - no failure
     - no failure

``slicer_offset`` is a stretch row on mean plus three sigma over ten mismatch samples. These runs
had no mismatch, so they give only the nominal offset, which stays within 0.5 mV of the locked
corners. ``deser`` and ``dffq`` carry no row, and their outcome here is their word errors and the
retime margins against the setup time of ``dffq``.

DLL
---

.. list-table:: Bench ``dll``, schematic
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot
     - ss_passive_low
     - ff_passive_high
     - tt, ss_hot, ff_cold
   * - ``d8_vdd_ui``
     - 0.726
     - 0.531
     - 0.735
     - 0.427
     - 0.561, 0.735, 0.427
   * - ``locked``, ``pd3_lock``
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0 at each
   * - ``lock_d8_ps``
     - 1000.5
     - 1005.8
     - 995.1
     - 1006.7
     - 1002.2, 994.2, 1006.6
   * - ``vctrl_lock`` (V)
     - 0.977
     - 0.807
     - 0.911
     - 0.845
     - 0.877, 0.911, 0.845
   * - ``duty_pct``
     - 49.6
     - 49.1
     - 48.6
     - 48.8
     - 48.9, 48.6, 48.8
   * - ``step_min_ps``, ``step_max_ps``
     - 125.3, 125.8
     - 124.8, 125.4
     - 125.1, 125.7
     - 125.6, 126.0
     - 125.0 to 125.9
   * - ``vctrl_floor`` (V)
     - 0.869
     - 0.745
     - 0.822
     - 0.784
     - 0.806, 0.797, 0.799
   * - ``d8_floor_ps``
     - none (master stops)
     - 1460
     - 1434
     - 1563
     - 1520, 1618, 1395
   * - ``floor_step_min_ps``, ``floor_step_max_ps``
     - not run
     - 180.3, 181.7
     - 178.5, 179.7
     - 11 (see below), 194.7
     - 187.6 to 201.2
   * - ``floor_passes``
     - **0**
     - 1
     - 1
     - **0**
     - 1 at each
   * - CPU (s)
     - 171
     - 283
     - 238
     - 314
     -

The locked corners' figures are those of the design note "DLL control-voltage floor" (section
Figures) and of the project's results table.

Lock, duty cycle and the slaved steps in tracking hardly move. The lock point spans 0.807 V
(ff_hot) to 0.977 V (ss_cold), which is wider than the locked corners' 0.845 to 0.911 V, and
ss_cold needs the most VCTRL because the starving nMOS has its highest threshold there.

ss_cold: the master line stops at the floor
   The pump held at "slower" settles VCTRL at 0.869 V, 63 to 72 mV above the locked corners' floors,
   and there the master line passes the clock only to tap 5. In the ``dll_floor`` log the rising
   and falling edges reach taps 0 to 5 at 140 to 145 ns, and the measurements at tap 6 find no
   crossing, so ``d8_floor_ps`` is not printed and the slaved run at the floor is skipped.
   A scratch deck with VCTRL ramped down at 2 mV/ns through 100 ohm, the master DLL of the run
   folder and the pump idle (``build/signoff/crossed-diag-dll-ramp``) gave the last edges of
   taps 4, 6 and 8 at 0.846, 0.865 and 0.872 V at ss_cold, so the floor lies about 3 mV below
   the point where tap 8 stops. The same deck at ss_hot kept tap 8 running down to 0.80 V,
   the end of its ramp, and the floor note gives 0.751 V there. From ss_hot to ss_cold the
   floor therefore rose by 72 mV while the master's stop point rose by about 120 mV. The
   floor follows the threshold of its replica, but its current comes from the pump
   reference, a res_high_po resistor from VDD, and it does not follow the extra VCTRL that the
   cold line needs near its stop. We have not traced that difference to a device. With the
   master stopped the detectors freeze, which is the state the floor was added to prevent,
   and only the logic's time-out can end such a start-up.

ff_passive_high: the slaved line stops at the floor
   The floor settles at 0.784 V, 15 mV below ff_cold, and the master line still passes there
   (1563 ps from tap 0 to tap 8). The slaved line at the floor passes the clock to tap 11 only,
   with its steps shrinking from about 190 ps to 140 ps over taps 8 to 11 as the pulse narrows, so tap
   14 gives no edges and ``line_passes`` reads 0. This corner differs from ff_cold only in res
   and cap. The floor current comes from the reference resistor, which reads high here, so the
   floor drops, while the line holds no kit resistor or capacitor (its wire estimates are fixed) and keeps the slaved limit of
   about 0.780 V that the floor note gives at ff_cold. The floor thus lands on the slaved
   line's limit, the same failure that four of the ten mismatch samples at tt showed.

The ``floor_step_min_ps`` of 11 at ff_passive_high is not a step. When the slaved line stops
after tap 11, steps 12 to 14 of ``bench/dll_steps.sp`` cannot be evaluated, their entries
keep the index values that ``vector(14)`` gave them, and ``vecmin`` returns 11. In the
tracking run the same mistake would show as a step of 11 to 13 ps and still fail
``tap_step_min``, but ``step_max_ps`` would not show the stopped taps.

Both failures come from a floor current set by a resistor and a supply, while the VCTRL that
the line needs follows temperature and the transistors. That agrees with the floor note's
conclusion that a reference which varies less over the corners is needed. ss_passive_low and
ff_hot pass with 90 and 62 mV between lock and floor, and the floor gives 1.43 and 1.46 UI,
above the 1.25 UI that the start-up needs.

VREF
----

.. list-table:: Bench ``vref``, schematic
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot
     - ss_passive_low
     - ff_passive_high
     - tt, ss_hot, ff_cold
   * - ``source_kohm`` (row: at most 15)
     - 6.23
     - 5.67
     - 6.15
     - 6.02
     - 5.9, 7.3, 4.8
   * - ``settle_lsb_ns`` (row: at most 15)
     - 11.67
     - 9.75
     - 10.21
     - 11.87
     - 10.9, 12.9, 9.2
   * - ``settle_full_ns`` (row: at most 15)
     - 35.21
     - 28.91
     - 30.27
     - 34.85
     - 32.2, 39.1, 26.1
   * - ``lsb_mv``
     - 8.20
     - 8.08
     - 8.15
     - 8.99
     - 8.57 at tt
   * - ``ladder_uw``
     - 144
     - 180
     - 181
     - 174
     - 177 at tt
   * - CPU (s)
     - 35
     - 26
     - 25
     - 44
     -

The one-code step settles within 15 ns at every crossed corner, and the full-range step misses
it as it does at the locked corners, where ``vref_settle_full`` is pending. ss_hot stays the
slowest corner for both steps. The mid-range step (codes 31 to 32) settles in about 1 ns at the
two corners with low res and cap, against 5.5 to 6.9 ns at the others, but never sets the
figure.

Slicer
------

.. list-table:: Bench ``slicer``, schematic, no mismatch
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot
     - ss_passive_low
     - ff_passive_high
     - tt, ss_hot, ff_cold
   * - ``offset_mv``
     - -2.99
     - -2.67
     - -2.68
     - -2.56
     - -2.78, -3.74, -2.52
   * - ``hysteresis_mv``
     - 2.4
     - 1.4
     - 1.1
     - 1.5
     - 1.1, 2.0, 2.0
   * - ``kickback_mv``
     - 6.7
     - 7.4
     - 7.0
     - 8.6
     - 7.6, 7.0, 8.5
   * - ``tclk_q_ps`` at 10 mV
     - 374
     - 311
     - 416
     - 245
     - 315, 416, 245
   * - ``rterm_ohm``
     - 65.1
     - 54.7
     - 58.4
     - 59.6
     - 58.1, 70.7, 48.7
   * - ``pad_cap_ff``
     - 218
     - 197
     - 226
     - 180
     - 204, 212, 191
   * - CPU (s)
     - 24
     - 17
     - 16
     - 30
     -

The tt figures come from the same tree (``build/signoff/crossed-slicer-tt``) and agree with the
design note "Read front end" (section Results), from which the ss_hot and ff_cold figures
are taken. The slowest clock to q stays at ss_hot, and ss_passive_low matches it. The pad
capacitance is largest at ss_passive_low, 14 fF above ss_hot, and no row carries it.

Tap mux, deserialiser and flip-flop
-----------------------------------

.. list-table:: Benches ``muxdeser``, ``deser`` and ``dffq``, schematic
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot
     - ss_passive_low
     - ff_passive_high
     - tt, ss_hot, ff_cold
   * - ``muxdeser``: ``edge_errors``, ``steps``, ``word_errors``
     - 0, 20, 0
     - 0, 20, 0
     - 0, 20, 0
     - 0, 20, 0
     - 0, 20, 0 at each
   * - ``muxdeser``: ``mux_delay`` (ps), ``enable_late``
     - 660, 0
     - 500, 0
     - 665, 0
     - 425, 0
     -
   * - ``deser``: ``word_errors``, ``edge_word_errors`` of 22 words
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0 at each
   * - ``deser``: ``retime_delay_ps``
     - 149
     - 112
     - 151
     - 95
     - 118, 151, 95
   * - ``deser``: ``retime_setup_min_ps``
     - 175
     - 140
     - 180
     - 125
     - 145, 180, 125
   * - ``deser``: ``retime_slack_min_ps``
     - 545
     - 650
     - 550
     - 685
     - 630, 550, 685
   * - ``deser``: ``capture_lead_min_ps``, ``capture_lag_min_ps``
     - 965, 1290
     - 980, 1270
     - 990, 1265
     - 1965, 295
     -
   * - ``deser``: ``latency_ps``
     - 2530
     - 2400
     - 2535
     - 3360
     -
   * - ``dffq``: ``dffq_tcq_rise_ps``, ``dffq_tcq_fall_ps``
     - 147, 183
     - 96, 121
     - 154, 180
     - 83, 100
     - 110, 134 at tt
   * - ``dffq``: ``dffq_setup_ps``
     - 110
     - 50
     - 110
     - 50
     - 80, 110, 50
   * - CPU (s): ``muxdeser``, ``deser``, ``dffq``
     - 129, 175, 5
     - 181, 163, 5
     - 191, 193, 5
     - 185, 233, 5
     -

The locked corners' ``deser`` figures are those of the design note "Edge retime path of
deser4e" (section Retime moved to the delayed rising edge), with ``deser4`` as it now stands,
and the tt figures of ``dffq`` come from ``build/signoff/crossed-dffq-tt``.

Every step of the tap mux keeps its edges and words at all four corners. The edge retime keeps
at least 125 ps from the stand-in edge sample to the delayed ``sck`` edge, against a
``dffq`` setup time of at most 110 ps, and ss_passive_low gives the ss_hot margins within
1 ps. At ff_passive_high the take edge of the release falls on the other side of its
wrap at d9 = 1.9 ns, as it does at ff_cold, so the capture window moves to the lag side
(295 ps) and the latency grows by one UI against the other crossed corners. The lag only needs
to exceed the hold time of ``dffq`` less its clock to q, which is below zero.

What was not run
----------------

- No mismatch run, so ``slicer_offset`` and the mismatch rows of the DLL steps are not judged
  at these corners.
- ``lane``, ``mux15``, ``tapgate_tau``, ``clocks`` and ``tx`` were not run at the crossed
  corners.
- ``muxdeser`` and ``dll`` were not rerun at tt, and their locked-corner figures are from the
  project's results table and the DLL floor note.
