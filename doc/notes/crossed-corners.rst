Block benches at the crossed corners
====================================

The sign-off carries tt, ss_hot (ss, 1.71 V, 100 C, res and cap high) and ff_cold (ff, 1.89 V,
-30 C, res and cap low). The specification allows any supply from 1.71 to 1.89 V and any
temperature from -30 to 100 C, so we ran the shortest bench of each block once, outside CI, at four
crossings that the lock does not carry.

.. list-table:: Crossed corners (``bench/crossed.toml``)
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

``bench/crossed.toml`` includes ``signoff/fradq.toml``, so it carries the sign-off's benches, the
locked limits and the project's own rows, and adds the four corners and the long benches
``deser``, ``dffq`` and ``clocks``, with their decks, cells and KLU unchanged. Each run is
``make crossed BENCH=NAME CORNER=C``, one thread, on the schematics with junction areas and
estimated wire loads. Before the last two DLL runs named below, the configuration held copies of the benches
and only the locked limits, so the other figures here were compared with their rows by reading
them.

Result
------

The first round of these runs, on the comparator floor, found one failure: forced slow, the DLL's
VCTRL floor stopped the master line at ss_cold and slaved tap 14 at ff_passive_high (DLL floor
note). The floor now follows the line's own length. In the second round, on the design that
carries that floor, every row that these benches carry holds at all four corners, except
``vref_settle_full``, which misses at every corner, locked or crossed, and is pending.

.. list-table:: Second round, schematic
   :header-rows: 1

   * - bench
     - ss_cold
     - ff_hot
     - ss_passive_low
     - ff_passive_high
   * - ``dll``: lock declared by the logic (us), dither margin, slaved steps (ps)
     - 0.83, 2.93, 125.2 to 125.9
     - 0.72, 4.06, 125.0 to 125.5
     - 0.80, 2.99, 124.8 to 125.4
     - 0.68, 4.77, 125.8 to 126.0
   * - ``dll``: floor VCTRL (V), tap 0 to 8 there (ps), ``floor_passes``
     - 0.907, 1392, 1
     - 0.754, 1358, 1
     - 0.831, 1372, 1
     - 0.802, 1370, 1
   * - ``muxdeser``: edges added or lost, steps, word errors
     - 0, 20, 0
     - 0, 20, 0
     - 0, 20, 0
     - 0, 20, 0
   * - ``deser``: word errors, edge word errors of 22 words; retime slack (ps)
     - 0, 0; 545
     - 0, 0; 650
     - 0, 0; 550
     - 0, 0; 685
   * - ``vref``: source (kohm), one-code and full-range settling, data and edge (ns)
     - 6.2; 11.9, 13.1; 47.9, 52.7
     - 5.7; 10.0, 10.8; 38.5, 42.5
     - 6.1; 10.4, 11.2; 39.9, 43.7
     - 6.0; 12.5, 13.8; 47.7, 52.8
   * - ``slicer``: offset, hysteresis, kickback (mV); clock to q at 10 mV (ps)
     - -3.1, 2.4, 6.7; 379
     - -2.7, 1.4, 7.4; 312
     - -2.6, 1.6, 6.9; 415
     - -4.1, 1.1, 8.4; 246
   * - ``dffq``: clock to q rise, fall; setup (ps)
     - 147, 183; 110
     - 96, 121; 50
     - 154, 180; 110
     - 83, 100; 50
   * - ``clocks``: RCK pad to ck1g (ps), ck1g duty (%), divider periods (ns)
     - 557, 49.5, 4.000 and 8.002
     - 435, 51.8, 4.000 and 8.002
     - 545, 51.4, 4.000 and 8.002
     - 381, 50.7, 4.000 and 8.002

The DLL rows at ss_cold and ff_passive_high come from runs on the final netlist through the
configuration as it now stands, which printed every DLL row met there. Those at ff_hot and
ss_passive_low come from runs made before the floor detector's output was merged into ``pd3``,
which does not touch the pump. ss_cold is the slowest corner for the DLL's dither and shares ss_hot's margin of
2.93. The full-range VREF step is slowest at ss_cold and ff_passive_high, where the edge VREF
takes 52.7 and 52.8 ns against 52.2 ns at ss_hot. At ff_passive_high the deserialiser's take edge
falls on the other side of its wrap, as at ff_cold, so its latency is one UI longer (3360 ps); the
lag of 295 ps only needs to exceed the flop's hold time less its clock to q, which is below zero.

What was not run
----------------

- No mismatch run at these corners, so ``slicer_offset`` and the DLL's mismatch rows are not judged
  there.
- ``lane``, ``mux15``, ``tapgate_tau`` and ``mux_phase`` were not run at the crossed corners, and
  bench ``tx`` is broken at every corner (pending ``tx_bench``); the driver is judged only at the
  locked corners.
