Block bench
===========

Bench ``blocks`` runs once per corner with every cell as transistors. It simulates the blocks of
the read path, the DLL and the driver in short decks, writes the model's parameter file for that
corner from those runs, trains the logic on the model (``make -C tb blocks``) and prints the
figures of both. ``model/characterise.py`` holds the decks' drivers and the measurements, and
``bench/blocks.py`` adds the model run and the figures. Every deck includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, runs in ``$SIGNOFF_DIR`` with one thread and with KLU (the noise deck with
Sparse), and three decks run at a time, in three branches balanced on their CPU times at tt: the
DLL start-up and the clock path; the sampler's aperture and the flops, then the pump, load, floor
and cell table at the locked VCTRL; the codes, the ladder's step runs and the slicer's decks, then
the cell mismatch and the write path at the locked VCTRL.

Bench ``lane`` needs the same block runs at the same corner. In one sign-off run the two benches
share them (``characterise_once``): the first bench of a corner to reach them makes them in its own
folder while the other waits on a lock, and the other reads their figures from a file in the
sign-off run's folder (``block_runs``), named by a digest of the corner's header and cells and of
every bench, channel, model and netlist source. The waiting bench prints where the runs were made.
The sign-off empties its folder before each run, so every run makes them afresh; a fault's copy has
its own folder and digest, so a planted fault's bench makes its own runs.

When the logic's training on the model fails, the bench still prints the block figures and the
driver's impedance at the code that the driver holds (``drv_pd_code`` is printed before the outcome
of training), and prints none of the model's other figures, whose rows then fail as not measured.
The reversed pull-down legs of the driver fault end that way: calibration stops by code 3, the
driver stays at its reset code, the eye scan finds no error-free code, and ``driver_z_max`` reads
80.1 ohm at tt (``signoff sim signoff/fradq.toml blocks --corner tt`` on a patched copy, 616 CPU s).

Decks
-----

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - gives
   * - ``bench/dll_startup.sp``
     - master DLL from reset to lock (300 ns) under the XSPICE stand-in for the logic's sequencer
     - ``vctrl_lock``, ``lock_d8_ps``, ``duty_pct``; the run stops if the DLL did not lock or pd3 reads high
   * - ``bench/lane_codes.sp``
     - VREF ladder and filter, driver with the pad held at 0.4 and 0.6 VDD, an operating point per code
     - VREF, pull-down and pull-up impedance for codes 0 to 63
   * - ``blocks/slicer_offset.sp``
     - data and edge samplers on the pad (termination off) against VREF at code 32, eight filters on the ladder, next stages
     - slicer offset from a ramp of 25 mV either side, 1 mV a cycle, up and then down; the termination at a 0.4 VDD pad
   * - ``blocks/vref_step.sp``
     - ladder with the data decoder and eight filters, code 31 to 32 at 2 ns, and the edge decoder at code 0 with eight filters, 150 ns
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
   * - ``blocks/dll_dither.sp``
     - master DLL at the acquisition code (15), out of reset, from 20 mV above ``vctrl_lock``, 100 ns, ``trtol`` = 1 as the start-up deck has it
     - the detector's mean rise spacing after 40 ns, and from it ``dll_latency_rck`` (model note, DLL)
   * - ``blocks/floor.sp``
     - master DLL forced slow at code 1 from ``vctrl_lock``, 100 ns, ``trtol`` = 1 and bypass as the start-up run
     - ``vctrl_floor_v``, the mean of the last 20 ns, about which VCTRL dithers
   * - ``blocks/cell_delay.sp``
     - the DLL and one slaved line with the load of both tap gates on every tap (``tapload``, tap load note), sharing the DLL's bias, VCTRL held by a source; a 5 ns run at each point
     - the cell table, and the master line at ``vctrl_lock`` as a check
   * - ``blocks/clock_path.sp``
     - RCK sources (40 ohm, 80 ps edges) through the channel's RCK pair, ``fradq_rck``, the DLL, the ck1g loads, the padding cells and slaved line, both muxes (data at tap 9, edge at tap 5) with samplers and deserialisers on their outputs, the dividers; VCTRL held at ``vctrl_lock``, 10 ns from the settled state with the operating point skipped (clock path start note)
     - clock insertion, slaved step, the data and edge mux delays, divider delay, the RCK channel delay
   * - ``blocks/sampler_offsets.sp``
     - sixteen samplers with mismatch: eight pads (ESD, termination held off) on one ramp through 40 ohm each, both decoders at code 32 with eight data and eight edge filters, each bit on its own pad and each sampler on its own filter, each q into a ``dffq``
     - ``data_offset_mv`` and ``edge_offset_mv``, from a ramp of 39 mV either side of VREF, 3 mV a cycle, down and then up (sampler offset ramp note)
   * - ``blocks/sampler_noise.sp``
     - one sampler clocked through 200 ohm with its next stage, and one held in its integration phase for ``.noise``, with Sparse
     - ``sampler_noise_mv``
   * - ``blocks/cell_mismatch.sp``
     - the circuit of the cell table with mismatch, VCTRL held at ``vctrl_lock``, 4 ns
     - ``cell_mismatch_pct``
   * - ``blocks/dq_step.sp``
     - the written channel's three lines, 40 ohm and 200 fF at the memory end, the slice pad with ESD, termination on, both samplers (clocks held low) and VREF, and the idle driver's legs; each neighbour's pad loaded the same way but for its samplers (``fradq_pad_load``); a falling step of the victim, then of one aggressor, 80 ps edges, 33 ns each
     - ``pulse_victim``, ``pulse_xtalk`` and ``channel_dc_ohm`` for the model; ``ladder_step_ps``, ``dq_swing_mv``, ``dq_xtalk_peak_mv``
   * - ``blocks/pin_cap.sp``
     - the slice pad loaded as in the step deck and one ``fradq_pad_load``, each held through 40 ohm at code 32's VREF level, AC at 500 MHz
     - ``pin_cap_ff``, the slice's pin capacitance, and ``neighbour_cap_ff``
   * - ``blocks/flop_timing.sp``
     - nineteen ``dffrq`` and ``dffq`` pairs, each on its own ``inv1`` clock from a common ``inv4``, data edges 0 to 450 ps ahead of the clock, rising then falling
     - setup, capture boundary and clock to q of both flops; ``deser_take_ps`` and ``deser_capture_ps``
   * - ``blocks/write_path.sp``
     - RCK sources on the pads, ``fradq_rck``, the ck1g loads of the lane's write deck, ``ckdiv``, ``ser4``, ``drv`` at the code nearest 40 ohm, the pad's receive loads, the channel's three lines with 60 ohm and 200 fF at the memory end, the word 1100 taken on the first ``ck250`` edge, 8.8 ns
     - ``serialiser_load_ui``, ``tx_delay_ps``, ``tx_edge_ps``

The cell table runs from the floor to VDD at the floor, +30, +70, +150, +300 and +600 mV and at
``vctrl_lock``. Each point is a transient that starts from its own operating point, and each
rising edge is followed from tap 0 to tap 14 through the next edge of every tap, so a line longer
than a period is not folded.

Delays are taken between crossings of VDD/2 (RCK as the crossing of its two pads) over the
edges between 4.5 and 9.5 ns, each edge chained through the path.

Parameters
----------

Measured in the corner's own run:

- ``vdd_v``, ``divider_delay_ps``, ``data_path_ps``, ``rck_channel_ps``, ``vctrl_floor_v``,
  ``pump_unit_ua``, ``pump_boost_ua``, ``filter_pf``, ``tap0_duty``, ``sck_duty``, ``dll_pd_offset_ps``,
  ``cell_vctrl_v``, ``cell_delay_ps``, ``clock_insertion_ps``, ``mux_delay_ps``, ``edge_mux_delay_ps``,
  ``deser_take_ps``, ``deser_capture_ps``, ``cell_mismatch_pct``, ``channel_dc_ohm``, the pulses,
  ``sampler_aperture_ps``, ``sampler_c2q_ps``, ``sampler_noise_mv``, ``data_offset_mv`` and
  ``edge_offset_mv`` (each sampler its own), ``termination_ohm``, ``vref_codes``, ``vref_mv``,
  ``vref_tau_ns``, ``drv_pd_ohm``, ``tx_delay_ps``, ``tx_edge_ps``, ``serialiser_load_ui``.

The unit current is the mean of the source and sink slopes over codes 1 to 15, fitted through
zero. The boost is the extra sink with ``force_slow`` high and the detector reading late, taken at
VCTRL = VDD, where the forced-slow phase starts.

``dll_pd_offset_ps`` is UI - 8 t_cell(``vctrl_lock``), with t_cell from the slaved table. The model
then locks at the VCTRL and slaved step of the transistor DLL, and the offset carries the detector's
own offset and the difference of master and slaved cells.

The test's settings (seed, jitter, noise, wander, skew, word phases, PRBS seeds, memory side, ZQ
resistor and pad state) come from the specification's tracking row and the read-timing budget,
and ``make -C tb blocks`` sets its own over them.

The channel pulses come from the step deck, not from the frequency-domain fit. The victim pulse
is the falling step's share of the settled swing, less itself one UI later, sampled every 10 ps
from the start of the driver's ramp for 32 ns, and the crosstalk pulse the same for the
aggressor's step taken against the victim's swing. ``ladder_step_ps`` is the time from the
driver's 50 % crossing to the pad's crossing of the midpoint of its two settled levels, and
the model prints its own step delay from the pulses it was given (``dq_delay_ps``); row
``dq_delay_agreement`` holds the two within 5 ps. ``channel_dc_ohm`` is the series resistance
that gives the model's read swing, VDD R_term / (R_mem + R_line + R_term), the settled swing of the
step run.

The deserialiser's thresholds follow ``deser4``: the release is launched on CK250 by a ``dffrq``
and taken on the falling ``sck`` edge by another, so ``deser_take_ps`` is the launch flop's clock
to q plus the take flop's capture boundary. The word register follows the counter on ``sck_b``
and the capture flops take it on CK250, so ``deser_capture_ps`` is the counter's clock to q, the
word flop's and the capture flop's boundary. The boundary, the data-to-clock offset under which a
flop stops taking its data, decides which edge takes a change; the setup, where clock to q has
grown by 10 %, is printed beside it (deserialiser model note).

``zq_pad_pf`` and ``zq_offset_mv`` are not measured here, because the ZQ block is not built, and
carry the nominal set's values. The bench names each on its error output at every run.

Mismatch decks
--------------

The offset and cell mismatch decks set ``MC_MM_SWITCH=1`` after the header and give their own
``.option seed=1`` ahead of it, because ngspice keeps the first seed that it reads. Every device
instance takes its own draw, so the draws are fixed by the seed and the netlist, and any change to
a deck's netlist draws a new set. The slicer deck stays at the nominal sampler and still prints
``slicer_offset_mv``.

Each sampler's threshold is the input (its pad less its own filtered VREF at its clock edge)
midway between the last cycle decided low and the first decided high, on each of the two ramps,
and its offset is the mean of the two. The model takes bit b's data sampler as
``data_offset_mv[b]`` and its edge sampler as ``edge_offset_mv[b]``.

The cell mismatch deck is the circuit of the cell table at ``vctrl_lock``, so each of cells 1 to
14 of the slaved line is one draw. A cell's delay is the mean over the rising edges that pass the
whole line after 1 ns (two in 4 ns), and ``cell_mismatch_pct`` is the sample standard deviation of
the fourteen delays over their mean, which ``delay_line.sv`` takes as the sigma of each cell's
scale factor. Each step from tap k-1 to tap k also carries the mismatch of the two tap buffers.
Fourteen draws give the sigma to about 20% (one sigma).

Sampler noise
-------------

The free sampler gives the integration time T, from its clock's VDD/2 crossing to the instant at
which the common mode of its outputs has fallen by the threshold of the cross-coupled pMOS, read
at reset from the operating point of ``xmp1``. There the pMOS start to regenerate. The held
sampler has its clock high and both outputs held at VDD less half that threshold, so the input
pair and the tail carry their integration currents, and ``.noise`` gives the input-referred
density of the difference of the two held currents. Its inputs are ideal sources, because any
source resistance would add noise of its own.

A sampler that integrates its input current for T weights the noise by |sinc(pi f T)|^2, whose
noise bandwidth is 1/(2T), so ``sampler_noise_mv`` is the input-referred density integrated from
1 MHz to 1/(2T), with the power taken as a power law between the swept points. Slower noise acts
as a drift of the offset. At tt a lower limit of 100 MHz gives 3% less, and ngspice's own total
from 10 kHz gave 1% more.

KLU breaks ``.noise``, and the header carries ``.option klu``. The deck sets ``.option sparse``
after the header, and its log reads "Using SPARSE 1.3 as Direct Linear Solver" for all three
analyses. With the header's KLU alone ngspice aborted the noise analysis.

Write path
----------

``ser4`` loads on the third ``ck1g`` edge after the edge that raises ``ck250`` and sends bit 0 on
that edge, each later bit on the next. ``serialiser_load_ui`` counts ``ck1g`` edges from the last
one before the first ``ck250`` rise to the last one before the serialiser's output sends bit 0.
For bit 0 (rising) and bit 2 (falling) the pad's levels are taken at the ``ck1g`` edge that sends
the bit and one UI later. The edge is the 20 to 80% time over 0.6, the full length of a linear
ramp of the same slope, and the delay runs from that ``ck1g`` edge to the ramp's start, so the
model's ramp crosses 50% where the pad does. ``tx_delay_ps`` and ``tx_edge_ps`` are the means of
the two edges. The driver runs at the code nearest 40 ohm in the same run's code sweep, with the
pull-up at the same code.

On the channel the pad steps to about VDD and then creeps on with the line's loss and the far
end's reflection (to 1.95 V at tt), so the ramp fitted over the UI is longer than on a lumped
load. With the lumped 60 ohm and 200 fF of bench ``tx`` in place of the channel, the deck gave a
delay of 450.5 ps and an edge of 104.1 ps at tt, against 429.5 and 165.2 ps on the channel, and
the 50% crossings moved by 3 ps (rising) and 16 ps (falling).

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

- With ``bypass=1`` a quiet VCTRL node held by the pump alone rose by 0.4 mV/ns at tt while the
  pump sank 3.4 uA at DC. The cell and VREF decks run without bypass.
- A line with a bias of its own ran 110.7 ps a cell at ``vctrl_lock`` (tt), against 123.6 ps for
  the same line sharing the DLL's bias, and the tolerances do not explain it (110.6 ps in a tight
  run). The cell table is therefore taken beside the DLL.
- VREF settles with a 20.9 ns time constant after a one-code step at tt, four times the 5 ns of
  the nominal set. With the edge decoder and its filters on the ladder it is 16.9 ns (edge VREF
  note).
- RCK at the pads to ``ck250`` takes 729 ps at tt (385 ps to ck1g). The model took the divided
  edges inside the half period after each RCK edge and stopped on a parameter error above 500 ps.
  Its dividers now run apart from RCK and accept 0 to 3 UI from the crossing at the pads, which is
  what this bench measures.
- The model had DQ and RCK crossing the pads together, while the DQ channel is 133.8 ps slower
  than the RCK pair at tt. The bench now writes that difference as ``data_path_ps``, so the model's
  centre tap is the lane's.
- A ``.option seed`` after the header's did not change the mismatch draws, because ngspice keeps
  the first seed that it reads (it warns of several). The mismatch decks give theirs ahead of the
  header.
- The first offset ramp ran up first and missed two samplers' thresholds, because VREF drops by
  about 20 mV when the samplers start (sampler offset ramp note).
- A ``save`` line ahead of ``.noise`` left the noise analysis with no vectors ("no data saved for
  Noise analysis"), so the noise deck saves everything.
- The deck filler takes every at sign for a field, so the pMOS threshold's device parameter
  (``@m.xfree.xmp1...[vth]``) is put into the noise deck after the fields are filled.
- Outside a run folder, without its ``.spiceinit`` (``ng_nomodcheck``, ``ngbehavior=hsa``), ngspice
  spent 46 s expanding the cell mismatch deck instead of 4 s. Every deck of this bench runs in the
  run folder.
- The write deck with the channel's RCK pair took 76 CPU s at tt and 28.5 s without it, with the
  same figures within 0.5 ps, because the pair nearly doubled the Newton iterations (9,202 against 4,947).

Results
-------

The bench's main figures at each corner stand in the README's results table, from the CI run that
it names. Every figure is printed in the run's log, and the model's parameter file of each corner
is written into the run folder (``blocks.params``).

Cost
----

CPU seconds of each deck at tt in the second run, two decks at a time:

.. list-table::
   :header-rows: 1

   * - deck
     - CPU s
     - simulated ns
   * - clock path
     - 151.2
     - 10
   * - cell table
     - 114.4
     - 35 (seven points)
   * - DLL start-up
     - 86.8
     - 300
   * - sampler aperture
     - 57.9
     - 133
   * - sampler offsets
     - 44.5
     - 60
   * - write path
     - 25.0
     - 8.8
   * - slicer offset
     - 22.1
     - 110
   * - cell mismatch
     - 17.4
     - 4
   * - code sweep
     - 15.4
     - operating points
   * - VCTRL load
     - 12.3
     - AC
   * - VREF step, floor, pump
     - 3.5
     - 
   * - sampler noise
     - 0.7
     - 2.4 and ``.noise``
   * - total
     - 551.3
     - 

The floor deck now holds the master DLL and took 26 CPU s alone at tt for its 100 ns, against
part of the 3.5 s above for the pump-only deck that it replaced.

The four new decks take 87.6 CPU s at tt: 0.74 CPU s a simulated ns for the offsets, 2.8 for the
write path and 4.4 for the cell mismatch deck, of which about 4 s is the expansion of its netlist.
At ss_hot and ff_cold, in runs beside other work, they took 120.0 and 110.7 CPU s. The block runs
took 284 s of wall time and the model run 79 s more. The clock branch (DLL start-up, clock path,
cell mismatch, write path) and the block branch ended 10 s apart.

In the CI run of commit bb902e4 the block runs, made by bench lane with the other benches on the
machine, took 944.6, 890.3 and 1193.3 CPU s at tt, ss_hot and ff_cold (the largest at tt: clock
path 203.9, DLL start-up 176.5, cell table 149.4, sampler aperture 116.6, sampler offsets 74.7),
and 9.2 to 13.8 minutes of wall time with the logic on the model. Alone at tt
(``signoff sim signoff/fradq.toml blocks --corner tt``) in an earlier arrangement, which ran the
cell mismatch and the write path at the end of the branch of the locked decks, they took 5.1
minutes of wall time: the DLL start-up and the clock path ended at 4.8 minutes, that branch at 5.1,
and the codes and slicer branch at 2.6; the model run took 1.4 minutes more. The cell mismatch and
the write path then moved to the end of the codes and slicer branch; that arrangement was not
timed alone.
