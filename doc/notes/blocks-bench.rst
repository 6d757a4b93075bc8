Block bench
===========

Bench ``blocks`` runs once per corner with every cell as transistors. It simulates the blocks of
the read path, the DLL and the driver in short decks, writes the model's parameter file for that
corner from those runs, trains the logic on the model (``make -C tb blocks``) and prints the
figures of both. ``model/characterise.py`` holds the decks' drivers and the measurements, and
``bench/blocks.py`` adds the model run and the figures. Every deck includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, runs in ``$SIGNOFF_DIR`` with KLU and one thread, and two decks run at a time.

Decks
-----

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - gives
   * - ``bench/dll_startup.sp``
     - master DLL from reset to lock (300 ns), the dll bench's own deck
     - ``vctrl_lock``, ``lock_d8_ps``, ``duty_pct``; the run stops if the DLL did not lock or pd3 reads high
   * - ``bench/lane_codes.sp``
     - VREF ladder and filter, driver with the pad held at 0.4 and 0.6 VDD, an operating point per code
     - VREF, pull-down and pull-up impedance for codes 0 to 63
   * - ``blocks/slicer_offset.sp``
     - data and edge samplers on the pad (termination off) against VREF at code 32, eight filters on the ladder, next stages
     - slicer offset from a ramp of 25 mV either side, 1 mV a cycle, up and then down; the termination at a 0.4 VDD pad
   * - ``blocks/vref_step.sp``
     - ladder with eight filters, code 31 to 32 at 2 ns, 150 ns
     - ``vref_tau_ns``, the time to 63% of the step at a bit's filter output
   * - ``blocks/sampler_aperture.sp``
     - the aperture deck of the sampler-aperture note, unchanged
     - ``sampler_aperture_ps``, ``sampler_c2q_ps``
   * - ``blocks/pump.sp``
     - ``dllcp`` with VCTRL held at ``vctrl_lock``, an operating point per code and direction
     - unit current, and the boost at VCTRL = VDD
   * - ``blocks/vctrl_load.sp``
     - the DLL and eight slaved lines with their padding cells, AC at 1 MHz
     - ``filter_pf``, every capacitance on VCTRL of a byte lane
   * - ``blocks/floor.sp``
     - pump, filter, bias and start-up switch, forced slow at code 1 from ``vctrl_lock``, 150 ns
     - ``vctrl_floor_v``, the mean of the last 10 ns
   * - ``blocks/cell_delay.sp``
     - the DLL and one slaved line with both tap gates on every tap, sharing the DLL's bias, VCTRL held by a source; a 5 ns run at each point
     - the cell table, and the master line at ``vctrl_lock`` as a check
   * - ``blocks/clock_path.sp``
     - RCK sources (40 ohm, 80 ps edges) through the channel's RCK pair, ``fradq_rck``, the DLL, the ck1g loads, the padding cells and slaved line, both muxes (data at tap 9, edge at tap 5) with samplers and deserialisers on their outputs, the dividers; VCTRL held at ``vctrl_lock``, 10 ns
     - clock insertion, slaved step, mux delays, divider delay, the RCK channel delay

The cell table runs from the floor to VDD at the floor, +30, +70, +150, +300 and +600 mV and at
``vctrl_lock``. Each point is a transient that starts from its own operating point, and each
rising edge is followed from tap 0 to tap 14 through the next edge of every tap, so a line longer
than a period is not folded.

Delays are taken between crossings of VDD/2 (RCK as the crossing of its two pads) over the
edges between 4.5 and 9.5 ns, each edge chained through the path.

Parameters
----------

Measured in the corner's own run:

- ``vdd_v``, ``divider_delay_ps``, ``data_path_ps``, ``vctrl_floor_v``, ``pump_unit_ua``, ``pump_boost_ua``,
  ``filter_pf``, ``tap0_duty``, ``dll_pd_offset_ps``, ``cell_vctrl_v``, ``cell_delay_ps``,
  ``clock_insertion_ps``, ``mux_delay_ps``, ``sampler_aperture_ps``, ``sampler_c2q_ps``,
  ``data_offset_mv`` and ``edge_offset_mv`` (the nominal offset on all eight bits),
  ``termination_ohm``, ``vref_codes``, ``vref_mv``, ``vref_tau_ns``, ``drv_pd_ohm``.

The unit current is the mean of the source and sink slopes over codes 1 to 15, fitted through
zero. The boost is the extra sink with ``force_slow`` high and the detector reading late, taken at
VCTRL = VDD, where the forced-slow phase starts.

``dll_pd_offset_ps`` is UI - 8 t_cell(``vctrl_lock``), with t_cell from the slaved table. The model
then locks at the VCTRL and slaved step of the transistor DLL, and the offset carries the detector's
own offset and the difference of master and slaved cells.

The test's settings (seed, jitter, noise, wander, skew, word phases, PRBS seeds, memory side, ZQ
resistor and pad state) come from the specification's tracking row and the read-timing budget,
and ``make -C tb blocks`` sets its own over them. The channel pulses come from
``model/pulses.py`` in the run folder.

These are not measured here and carry the nominal set's values: ``cell_mismatch_pct`` (needs a
mismatch run), ``sampler_noise_mv`` (ngspice's devices are silent in transient),
``deser_release_ps``, ``deser_capture_ps``, ``tx_delay_ps``, ``tx_edge_ps``,
``serialiser_load_ui`` (no deck for them yet), ``zq_pad_pf`` and ``zq_offset_mv`` (the ZQ block is
not built). The bench names each on its error output at every run.

Centre tap
----------

With every time taken from the RCK crossing at the pads, tap k samples at
T_ins + k Δ + T_mux + T_ap, where T_ins is the clock insertion to tap 0, Δ the slaved step,
T_mux the data mux delay and T_ap the sampler aperture. A skew-free bit crosses at the slicer input
T_data = T_dq - T_rck later, where T_dq is the DQ channel's delay from the memory driver's crossing
to the half swing of the victim step at the pad (from the pulses) and T_rck the RCK pair's delay
from the memory end to the pad crossing (from the clock-path deck). ``centre_tap`` is

   k = (n UI + UI/2 + T_data - T_ins - T_mux - T_ap) / Δ

with the whole number n that puts k nearest 9.

Findings
--------

- With ``bypass=1`` the quiet VCTRL node of the floor deck rose by 0.4 mV/ns at tt while the pump
  sank 3.4 uA at DC, and without it VCTRL fell to 0.805 V, as in the dll bench. The floor, cell and
  VREF decks run without bypass.
- A line with a bias of its own ran 110.7 ps a cell at ``vctrl_lock`` (tt), against 123.6 ps for
  the same line sharing the DLL's bias, and the tolerances do not explain it (110.6 ps in a tight
  run). The cell table is therefore taken beside the DLL.
- VREF settles with a 20.9 ns time constant after a one-code step at tt, four times the 5 ns of
  the nominal set.
- RCK at the pads to ``ck250`` takes 729 ps at tt (385 ps to ck1g). The model took the divided
  edges inside the half period after each RCK edge and stopped on a parameter error above 500 ps.
  Its dividers now run apart from RCK and accept 0 to 3 UI from the crossing at the pads, which is
  what this bench measures.
- The model had DQ and RCK crossing the pads together, while the DQ channel is 133.8 ps slower
  than the RCK pair at tt. The bench now writes that difference as ``data_path_ps``, so the model's
  centre tap is the lane's.

Results
-------

Figures from the schematic, ``signoff sim build/scratch-h6.toml blocks --corner tt --samples 0
--out build/signoff/h7-blocks-tt``, run folder ``build/signoff/h7-blocks-tt/spec/blocks/tt``. The
block figures equal those of the earlier run in ``build/signoff/h6-blocks-tt``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
   * - ``vctrl_lock`` (V)
     - 0.8768
   * - ``lock_d8_ps`` / ``master_d8_held_ps``
     - 1002.2 / 989.4
   * - ``cell_delay_lock_ps`` / ``slaved_step_ps``
     - 123.6 / 124.0
   * - ``clock_insertion_ps``
     - 1022.5
   * - ``mux_delay_ps`` (data, edge)
     - 500.5, 479.3
   * - ``ck1g_delay_ps``
     - 386.2
   * - ``sampler_aperture_ps`` / ``sampler_c2q_ps``
     - 41.6 / 236.0
   * - ``data_path_ps`` (DQ channel 857.7 less RCK pair 724.0)
     - 133.8
   * - ``centre_tap``
     - 8.62
   * - ``divider_delay_ps``
     - 729.3
   * - ``vctrl_floor``
     - 0.805
   * - ``pump_unit_ua`` (source, sink)
     - 3.74 (4.14, 3.35)
   * - ``pump_boost_ua``
     - 91.4
   * - ``filter_pf``
     - 7.74
   * - ``tap0_duty``
     - 0.489
   * - ``slicer_offset_mv``
     - -2.9
   * - ``termination_ohm``
     - 59.7
   * - ``vref_tau_ns``
     - 20.9

The centre tap lies inside 8.5 to 9.5 at tt.

The model then ran on these parameters under the tracking row's conditions (model figures):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
   * - ``drv_pd_code``, ``drv_pd_ohm`` (transistors at that code), ``drv_pu_ohm``
     - 34, 40.04, 58.94
   * - ``train_us``
     - 101.76
   * - ``vref_code``, ``data_tap_mean``
     - 34, 8.75
   * - ``track_errors`` of ``track_bits``
     - 781 of 8,000,192
   * - ``eye_mv``
     - -59.6
   * - ``xtalk_eye_ratio``
     - -0.1743
   * - ``dll_jitter_ps``
     - 3.136

Signoff printed ``tracking_errors`` and ``crosstalk_eye_ratio`` as missed, and every other row of
this bench as met. The read errors come from the tracking run's spread of sampling instants, which
reaches the crosstalk peak, and the model-eye note gives the cause bit by bit. The ss_hot and
ff_cold corners were not run.

At ss_hot the model's serialiser asserted eight times in the first CI runs, which stopped the bench
there (model serialiser note). After that fix and the lock detector's reversal counter,
``signoff sim signoff/fradq.toml blocks --corner ss_hot`` printed every figure (schematic blocks,
model from them):

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot
   * - ``drv_pd_ohm`` at the model's ZQ code
     - 40.07 (code 45)
   * - ``train_us``
     - 102.83
   * - ``track_errors`` of ``track_bits``
     - 1775 of 8,000,192
   * - ``xtalk_eye_ratio``
     - -0.4658
   * - ``dll_jitter_ps``
     - 2.064
   * - ``centre_tap``, ``vref_code``, ``data_tap_mean``
     - 6.38, 35, 5.625

Cost
----

CPU seconds of each deck at tt in the run above, two decks at a time:

.. list-table::
   :header-rows: 1

   * - deck
     - CPU s
   * - clock path
     - 132.7
   * - DLL start-up
     - 98.8
   * - cell table
     - 80.5
   * - sampler aperture
     - 55.0
   * - slicer offset
     - 26.8
   * - code sweep
     - 21.6
   * - VCTRL load
     - 12.7
   * - VREF step, floor, pump
     - 3.2
   * - total
     - 431.2

That is about 7.2 CPU minutes before the model run, which took about 2.5 CPU minutes more
(training and 1e6 bits on every bit). The whole bench took 5.4 minutes of wall time and 8.6 CPU
minutes on a busy machine. The clock path and the DLL start-up are the long decks.
