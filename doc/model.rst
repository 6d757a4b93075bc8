Real-number model
=================

The model in ``model/`` stands in for the slice's analog side, eight bits wide, together with the channel and the memory side.
It is SystemVerilog with real numbers, one block a file, and runs in Verilator 5 with ``--timing`` at a 1 ps time unit.
``fradq_model`` connects to the analog-side ports of ``fradq_logic`` and to a memory side that sends each bit's read data and captures writes.

The model is cycle based.
On every rising RCK edge the memory side sends its bits six UIs ahead, the serialiser sends the slice's write bits two UIs ahead to the slice's own pad, the write bit of two UIs back goes on to the line, the DLL updates VCTRL and each tap mux works out the rising edges of its OR for that cycle.
On the falling RCK edge every sampler takes its sample at the instant that its mux found, so each voltage is evaluated at its own time from bits that are already known.

Blocks
------

.. list-table::
   :header-rows: 1

   * - file
     - block
   * - ``fradq_params.sv``
     - parameter reader, assertion count, seeded random sources, table interpolation
   * - ``rck_source.sv``
     - RCK at the pad with random jitter, dividers for ``ck250`` and ``ck125`` held by ``divider_rst``
   * - ``dll.sv``
     - bang-bang detector, tap-3 detector, pump and filter, cell delay against VCTRL
   * - ``delay_line.sv``
     - one slaved 15-tap line
   * - ``tap_mux.sv``
     - one 15:1 tap mux (data or edge)
   * - ``sampler.sv``
     - one StrongARM sampler
   * - ``deserialiser.sv``
     - one bit's 1:4 deserialiser for data and edge samples
   * - ``vref.sv``
     - VREF ladder by code and one bit's filters, data and edge sampler
   * - ``channel.sv``
     - victim and far-end crosstalk steps of eight lanes, both directions
   * - ``pad.sv``
     - read and write swing at the DQ pad
   * - ``serialiser.sv``
     - 4:1 serialiser of ``tx_data``
   * - ``zq.sv``
     - ZQ replica, pad and comparator
   * - ``memory_side.sv``
     - read sources, skew, wander and data jitter, write capture
   * - ``fradq_model.sv``
     - the top, which wires the blocks and holds the driver's enable and the per-bit sampling
   * - ``pulses.py``
     - channel pulses from the channel generator for the logic bench's test sets, written at build time

Equations
---------

Clock.
RCK edge n lands at n UI plus a Gaussian jitter (clipped at 0.2 UI).
``ck250`` rises on edges n = 0 mod 4 and ``ck125`` on n = 0 mod 8, both ``divider_delay_ps`` after the edge, so every other ``ck250`` rising edge coincides with a ``ck125`` rising edge.
Both dividers are held low while ``divider_rst`` is high, and after its fall they start on the first RCK edge at the pads, which must then be a multiple of 8 (the model stops otherwise).
The circuit starts on the first ``ck1g`` edge, which lags the pads by the clock receiver, so a release within that lag after a pad edge starts the model one edge early.
The logic testbench drives ``divider_rst`` from the net that ``netlist/lane.spice`` gives the slice's dividers (logic bench note).
The delay is taken from the RCK crossing at the pads, as the block bench measures it, and may be up to 3 UI.
The divided edges are scheduled apart from RCK, and the serialiser, the deserialisers and the testbench count them by the RCK edge n that they follow, not by the last RCK edge.

DLL.
With the master line delay D = 8 t_cell(VCTRL) + ``dll_pd_offset_ps`` and the actual RCK period T, ``dll_pd`` is 1 (line early) when frac(D/T) > 1 - ``tap0_duty``, that is when tap 8 is still high at the next tap 0 edge.
``dll_pd3`` is the same test on 3 t_cell, so it reads high for a line between 4/3 and 8/3 UI at 50% duty, and it also reads high while the line sees VCTRL below the floor.
Once an RCK cycle VCTRL moves by I T / C, with I = ``dll_cp_code`` times ``pump_unit_ua``, down (slower) when the line is early or ``dll_force_slow`` is high and up otherwise.
While forced slow and reading late, ``pump_boost_ua`` adds to the sink.
While the line sees VCTRL below ``vctrl_floor_v``, the pump sources I T / C whatever the detector and ``dll_force_slow`` say, as the transistor pump does while its slow detector reads high, and ``dll_rst`` sets VCTRL to VDD.
The line and the detectors take t_cell at VCTRL as it stood L = ``dll_latency_rck`` RCK cycles before the last pump step, for the lag of the bias and the line behind the pump; L is a whole or half number, and a half takes the mean of two steps.
A steady dither then lasts 4 L + 2 RCK cycles.
The block bench sets L from the block run ``dll_dither.sp``, the transistor loop at the acquisition code from just above its lock point: L is the shortest, in half cycles, with 4 L + 2 at least the detector's mean rise spacing there, so the model never dithers faster than the transistors.
t_cell(VCTRL) is interpolated in the table ``cell_vctrl_v``, ``cell_delay_ps``, and the slaved lines take the same delayed t_cell.
Both detectors are registered on every RCK rising edge, as the flip-flop of the transistor detector is.
Because the detector sees the period jitter, its dither at lock is irregular; without jitter it is steady, and the logic counts the rises of ``dll_pd`` in a ripple counter clocked by ``dll_pd`` (logic note, Lock detector).
The logic bench's start-up failure cases replace the ``dll_pd`` that the logic reads in the testbench, not in the model (logic bench note).

Slaved line.
Tap k of bit b lies at ``clock_insertion_ps`` plus the sum of k cells, each t_cell (1 + m), with m a Gaussian mismatch of ``cell_mismatch_pct`` drawn once for every cell of every bit.

Tap mux.
Each tap's gate is the enable as sampled two RCK edges before, as the tap gate's two flop stages take it.
A gated tap edge at tap time plus the mux delay (``mux_delay_ps`` for the data mux, ``edge_mux_delay_ps`` for the edge mux) is a rising edge of the OR unless another gated tap (this cycle or the last) is high at that moment, high meaning within ``tap0_duty`` UI after its own edge.
The data mux must give one rising edge a cycle once its deserialiser runs, and the edge mux may give two in the cycle in which it steps between taps 0 and 7.

Sampler.
The sampling instant is the mux edge plus ``sampler_aperture_ps``.
The decision is v_pad - v_ref - offset + n > 0, where n is Gaussian with ``sampler_noise_mv`` rms and the channel noise (``noise_mv``) is added to v_pad.
The data sampler takes v_ref from ``vref_code`` and the edge sampler from ``vref_edge_code``.
For the logic bench's scan cases the testbench can invert every data decision (``data_wrong``) and let the memory side send random bits in place of its training streams (``no_pattern`` in ``memory_side``), neither a parameter of a set.
While ``trace_on`` is set, the model follows each bit's data sampling instants less the bit centre without wrapping at the bit boundaries, for the testbench's scan trace.

Channel.
The victim step s_v and the crosstalk step s_x are sums of the generated pulses over whole UIs.
The share of the read swing pulled low at the slice pad of lane b is

   u_b(t) = L_b + sum over transitions i of lane b of d_i s_v(t - t_i) + sum over transitions i of lanes b-1 and b+1 of d_i s_x(t - t_i),

with d_i = +1 for a transition to low and -1 for one to high, and L_b the lane's level from transitions older than the pulse span.
A read transition's origin t_i lies ``delay`` before its 50% crossing at the pad, where the delay is the victim step's half-swing time.
The pad voltage is v = VDD - V_swing,read u_b - V_swing,write w_b, where w_b is the slice's own driver ramped over ``tx_edge_ps`` while it writes.
The pulses are normalised to the DC gain of the line with both ends, so u_b settles at exactly 0 or 1.
The pulses hold about 98% of their area in their 32 ns span, because of the channel's skin loss, so the missing tail is added to the victim step as a straight ramp and a transition older than the span counts as settled, with its whole step on its own lane and none on a neighbour.
The samplers of all eight bits ask the channel in the simulator's order of processes, not in time order, so u_b(t) must be a function of t alone.
A transition is therefore folded into L_b only once it is older than the span before the earliest instant that a caller can still ask, which is the present less 3 UI for read samples and less 10 UI for write captures.
Until then it adds exactly what L_b would, so the figure does not depend on when it is folded in.

Pad.
The read swing is VDD R_term / (R_mem + R_line + R_term) with ODT on, and VDD with ODT off, where R_line is the line's DC resistance (``channel_dc_ohm``).
The write swing at the memory pad is VDD R_mt / (R_pd(code) + R_line + R_mt), with R_pd from ``drv_pd_ohm``.

VREF.
The code's level is interpolated in ``vref_codes``, ``vref_mv``, and each bit's filtered VREF approaches it with the time constant ``vref_tau_ns``, updated once an RCK cycle.
The edge sampler's VREF comes from ``vref_edge_code`` through a filter of its own with the same table and time constant, updated in the same process as the data VREF.

Deserialiser.
The release follows ``deser4``.
It is launched on the first ``ck250`` rising edge after ``rx_rst`` falls, and taken on the first falling edge of the data ``sck`` at least ``deser_take_ps`` after that edge, where the falling edge lies ``sck_duty`` UI after the rising one.
The enables must then sit at data tap 9 and edge tap 5.
The word clock rises on the falling edge one UI after the take, and word 0 holds the four decisions up to the one whose clock edge took the release, because the shift register already holds them.
The bit's own ``deser_release_phase`` (0 to 3, a test setting) delays the word clock by that many decisions, so that a test can exercise other word phases; the lane's training sets it to 0.
From there every four data decisions form a word, index 0 the oldest, so a tap step never adds or drops a bit.
The edge slot of a data bit holds the last edge sample taken within the UI before that bit's sampling instant, which is the boundary just before it whether the edge tap lies four taps before or after the data tap.
Word 0 is captured on the first ``ck250`` edge at least ``deser_capture_ps`` after its word clock, and each later word on the next edge; a word whose clock comes after its capture edge is a model assertion.
The lane's word latency is counted in UI from the launch of word 0's first bit at the memory end (``rck_channel_ps`` ahead of its RCK edge at the pads) to the ``ck250`` edge after the capture, at which the logic takes the word, and the edge slot is the edge sample's boundary against its data bit.

Write path.
The serialiser takes the ``tx_data`` word that the logic launches on the ``ck250`` edge that follows RCK edge n.
Bit 0 leaves first, on RCK edge n + ``serialiser_load_ui`` + ceil(``divider_delay_ps`` / UI), and each bit leaves ``tx_delay_ps`` after its edge (at its nominal time, without the RCK jitter).
The circuit counts its load edges on ``ck1g``, which lags RCK at the pads by the clock receiver, and the model has only the whole pad-to-``ck250`` delay, so it rounds that delay up to whole UIs.

The driver's enable is ``tx_oe`` as the logic launches it, and it changes at the ``ck250`` edge itself, ``divider_delay_ps`` after its RCK edge plus that edge's jitter.
It is not tied to any word of the serialiser.
The enable's path to the pad is taken to be as long as a bit's, so a bit that leaves on RCK edge k is driven when the enable is on at k UI + 0.5 UI, and the driver pulls the line low for a zero only then.
The line to the memory side gets each bit two UIs after its span has ended, once every enable change within it is known.
The slice's own pad gets the bit two UIs ahead, for the read samplers, with the enable known at that time, so there it can trail ``tx_oe`` by up to three UIs.

The testbench marks each write word by the RCK edge behind the ``ck250`` edge on which the logic is to launch its bits 0 to 3, from the write latency in the logic note.
The memory side samples every bit of a marked word at the memory pad half a UI after its 50% crossing, against the middle of the write swing, whether the driver is on or not, so a bit sent with the driver off reads as one.
Bits that are not marked, such as the idle zeros of the preamble and postamble, are not captured.

ZQ.
The replica is the driver's pull-down at one sixth of its width, 6 R_pd(code), against ``zq_resistor_ohm`` to VDD, and ``zq_cmp`` is 1 when the pad is above VDD/2 plus ``zq_offset_mv``.
Code 0 turns every leg off.
``zq_pad`` selects the pad: 0 normal, 1 open starting at VDD, 2 open starting at VSS, 3 shorted to VSS, 4 shorted to VDD.
An open pad holds its charge on ``zq_pad_pf`` until a replica leg drains it.

Memory side.
Bit m of lane b crosses 50% at the slice pad at m UI + ``data_path_ps`` + skew_b UI + A UI sin(2 pi f m UI + phi) + a Gaussian jitter, where RCK edge m crosses at the pads at m UI.
``mem_train`` chooses the source: 0 read data queued by the testbench (idle high otherwise), 1 PRBS7 (x^7 + x^6 + 1) from each lane's own seed, 2 the alignment word 8'h17, bit 0 first, 3 PRBS31 (x^31 + x^28 + 1) from each lane's own seed, the eye scan's pattern.
Word c of the controller (``ck125`` cycle c) occupies bits 8c to 8c + 7 of every lane, and the alignment word is framed the same way.

Eye figures
-----------

While ``eye_on`` is set, every data sample adds its pad voltage without the random channel and sampler noise to the lowest one or the highest zero of its bit, with the bit taken from the memory side's record of the bits it sent.
The same voltage without the neighbours' crosstalk gives the quiet eye.
An eye height is the lowest one less the highest zero at the instants that the slicer actually used.
The master line's jitter is the rms of ``line_ps`` sampled on every RCK edge, because a dither of one RCK cycle aliases at ``ck125``.

Assertions
----------

Every block checks its inputs for unknown values and its state against its range, and counts a miss in ``fradq_params::assertion_errors``, which the testbench reports.
Beyond those:

- each mux enable vector holds one tap or two phase neighbours (taps 0 and 7 count as neighbours for the edge mux), every change is a single step, and a pair is seen on at least one ``ck250`` cycle;
- the deserialiser is released only at data tap 9 and edge tap 5, every word is complete before its capture edge, and words never pile up;
- the data mux gives exactly one sampling edge a cycle while its deserialiser runs;
- the channel receives bits in order, keeps enough transitions and is never asked for an instant further back than its look-back;
- every bit of a marked write word leaves the serialiser with the driver's enable on over its whole span (k UI to k UI + 1 UI for RCK edge k);
- the line's taps stay in order and VCTRL stays between 50 mV below its floor and VDD.

A parameter error (missing, unknown, given twice, unparsed or out of range) stops the run.

Parameters
----------

The model reads every parameter from the file given by ``+params=FILE``, one ``name = value`` a line, arrays as values separated by spaces, ``#`` starting a comment.
Test sets are kept in ``tests/cases/logic/`` and the pulses are added at build time by ``model/pulses.py``.
The block characterisation of each corner will write the same names from its block simulations.

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``seed``
     - 
     - seed of every random source
   * - ``vdd_v``
     - V
     - supply
   * - ``rck_jitter_ps``
     - ps rms
     - random jitter of RCK at the sampler, clock path and DLL included
   * - ``divider_delay_ps``
     - ps
     - RCK crossing at the pads to the ``ck250`` and ``ck125`` edges, 0 to 3000
   * - ``vctrl_floor_v``
     - V
     - VCTRL below which the pump sources (the floor)
   * - ``pump_unit_ua``
     - uA
     - pump current per DAC code
   * - ``pump_boost_ua``
     - uA
     - extra sink while forced slow and reading late
   * - ``filter_pf``
     - pF
     - loop filter capacitance
   * - ``tap0_duty``
     - 
     - high share of a tap clock
   * - ``dll_pd_offset_ps``
     - ps
     - detector offset, added to the master line
   * - ``dll_latency_rck``
     - RCK cycles
     - lag of the line's delay behind the pump, 0 to 15 in half cycles
   * - ``cell_vctrl_v``
     - V
     - VCTRL points of the cell table, rising
   * - ``cell_delay_ps``
     - ps
     - delay of one cell at those points
   * - ``clock_insertion_ps``
     - ps
     - RCK pad to tap 0 at the mux input
   * - ``data_path_ps``
     - ps
     - a skew-free bit's crossing at the DQ pad after the RCK crossing at the pads, -1000 to 1000
   * - ``cell_mismatch_pct``
     - % rms
     - per-cell mismatch of the slaved lines
   * - ``mux_delay_ps``
     - ps
     - tap to sampler clock through the data mux
   * - ``edge_mux_delay_ps``
     - ps
     - tap to sampler clock through the edge mux
   * - ``sampler_aperture_ps``
     - ps
     - sampler clock edge to the effective sampling instant
   * - ``sampler_c2q_ps``
     - ps
     - sampler clock to q
   * - ``sampler_noise_mv``
     - mV rms
     - sampler input noise
   * - ``data_offset_mv``
     - mV
     - offset of each data slicer (8 values)
   * - ``edge_offset_mv``
     - mV
     - offset of each edge sampler (8 values)
   * - ``deser_take_ps``
     - ps
     - least time from the launching ``ck250`` edge to the ``sck`` falling edge that takes the release
   * - ``deser_capture_ps``
     - ps
     - least time from the word clock to the capture edge
   * - ``sck_duty``
     - share of UI
     - high time of the data sampler clock
   * - ``rck_channel_ps``
     - ps
     - RCK's delay from the memory end to the slice pads
   * - ``deser_release_phase``
     - UI
     - samples dropped after the release, each bit (8 values, 0 to 3)
   * - ``noise_mv``
     - mV rms
     - channel noise at the sampler input
   * - ``channel_dc_ohm``
     - ohm
     - DC resistance of one line of the channel (generated)
   * - ``pulse_step_ps``
     - ps
     - spacing of the pulse samples (generated)
   * - ``pulse_victim``
     - 
     - victim pulse at the slice pad, normalised to the DC gain (generated)
   * - ``pulse_xtalk``
     - 
     - far-end crosstalk pulse from one neighbour, same normalisation (generated)
   * - ``memory_driver_ohm``
     - ohm
     - memory-side pull-down
   * - ``termination_ohm``
     - ohm
     - slice termination to VDD
   * - ``memory_termination_ohm``
     - ohm
     - memory-side termination for writes
   * - ``vref_codes``
     - 
     - code points of the VREF table, covering 0 to 63
   * - ``vref_mv``
     - mV
     - VREF at those codes
   * - ``vref_tau_ns``
     - ns
     - time constant of a bit's VREF filter with the ladder
   * - ``drv_pd_ohm``
     - ohm
     - driver pull-down impedance at codes 0 to 63 (64 values)
   * - ``tx_delay_ps``
     - ps
     - ``ck1g`` edge to the start of the driver's edge at the pad, taken as a linear ramp of ``tx_edge_ps`` through the pad's 50% crossing
   * - ``tx_edge_ps``
     - ps
     - edge of the slice's own driver at its pad, as a linear ramp (20 to 80% over 0.6)
   * - ``serialiser_load_ui``
     - UI
     - ``ck1g`` edges from the one that raises ``ck250`` to the load of that edge's word (3 to 6)
   * - ``zq_resistor_ohm``
     - ohm
     - outside resistor on the ZQ pad
   * - ``zq_pad_pf``
     - pF
     - ZQ pad capacitance
   * - ``zq_offset_mv``
     - mV
     - ZQ comparator offset
   * - ``zq_pad``
     - 
     - ZQ pad state, 0 to 4 as above
   * - ``skew_ui``
     - UI
     - static skew of each lane (8 values, later is positive)
   * - ``prbs7_seed``
     - 
     - PRBS7 seed of each lane (8 values, 1 to 127)
   * - ``prbs31_seed``
     - 
     - PRBS31 seed of each lane (8 values, 1 to 2147483647)
   * - ``data_jitter_ps``
     - ps rms
     - random jitter of each data transition
   * - ``wander_ui``
     - UI
     - peak wander of the data against RCK
   * - ``wander_khz``
     - kHz
     - wander frequency
   * - ``wander_phase_deg``
     - degrees
     - wander phase at time 0

The block characterisation must supply every parameter above, ``data_path_ps``, ``channel_dc_ohm`` and the pulses included, except the seed and the memory-side settings (``skew_ui``, ``deser_release_phase``, ``prbs7_seed``, ``prbs31_seed``, ``data_jitter_ps``, ``wander_*``, ``zq_pad``), which belong to the test.

Channel pulses
--------------

Bench ``blocks`` and bench ``lane`` take the pulses from step runs of the written ladder into the corner's transistor pad (block bench note).
The logic bench's test sets, which have no corner, take them from ``model/pulses.py``.
``model/pulses.py`` fits the channel with ``channel/ladder.py`` and solves the coupled line's admittance with the pads (200 fF at each end), a 40 ohm memory driver on every lane and 60 ohm to VDD at every slice end, for a 1000 ps pulse with 80 ps linear edges.
The victim and crosstalk pulses at the victim's slice pad are normalised to the victim's DC gain and written at 10 ps spacing over 32 ns.
The line's DC resistance follows from the same DC gain and is written as ``channel_dc_ohm``.
The run of ``make -C tb pulses`` gave a victim peak of 0.724 at 1440 ps, a crosstalk peak of -0.106 at 680 ps and 2.0 ohm, so one aggressor puts 111.8 mV on the 1.059 V swing, against 111.7 mV from bench ``channel``.
The file is written into ``build/logic/`` and never kept in the repository.

Open-loop check
---------------

``make -C tb model`` runs ``tb/model_check.sv``, which drives the DLL controls itself, releases the deserialisers at the reset taps and checks PRBS7 words on every bit without the logic.
In its last run on the nominal set the master line held 1000.0 ps mean with 3.20 ps rms at the tracking code (the detector sees the RCK period jitter), VCTRL sat at 0.8455 V, and 0 to 3 of 3884 PRBS7 bits per bit failed the self-synchronising check at the reset tap 9, where the crosstalk of both neighbours lands. No model assertion fired.

Fixed-tap eye
-------------

``make -C tb eye`` runs ``tb/model_eye.sv`` on ``EYE_PARAMS`` (the nominal set unless given) on the transistor lane's footing: neighbours at -0.25 and +0.25 UI alternately, so 0.5 UI from each victim, PRBS7 on every lane, and no jitter, wander or noise.
It drives the DLL controls itself, keeps the deserialisers in reset and walks the data mux from tap 0 to tap 14.
At each tap it prints, for every bit, the sampling instant less the bit centre and the eye with and without the neighbours' crosstalk over sixteen PRBS7 periods.
It exits non-zero when a model assertion fires or a line is missing.
The model-eye note holds its results on the nominal set.

What the model leaves out
-------------------------

- Metastability of the tap gates and the deserialiser flops, and the timing of enable changes inside a cycle.
- Write launch jitter, the pull-up legs (``drv_pu_code`` is not used) and the linearity of the pull-down between 0.4 VDD and VDD/2.
- The delay of the driver's ``oe`` path apart from its data path. Because the model's bits leave up to one UI later than the circuit's, the enable check is stricter than the circuit at the end of a burst and up to one UI more lenient at its start.
- The dependence of RCK jitter on the DLL's dither beyond the master line's own period.
