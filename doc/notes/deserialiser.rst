Lean deserialiser and clock divider
===================================

Design
------

``deser4`` shifts the data in on the rising edge of ``sck`` through four ``dffq``.
A per-bit divide by four, a two-flop Johnson counter on the falling edge of ``sck``, makes ``count_a`` (CK250_b).
``count_a`` clocks a word register of four ``dffq``, so the word is taken half a UI away from every shift and held for 4 UI.
Four ``dffq`` on the common ``ck250`` capture the word.
Slot ``q0`` holds the oldest bit and ``q3`` the newest.

The release is a ``dffrq`` on ``ck250`` with its input tied high (launch), followed by a ``dffrq`` on the falling edge of ``sck`` (take), whose inverted output releases the counter.
Every bit whose ``sck`` has the same phase against CK250 therefore starts its counter on the same ``sck`` edge, and nothing slips the counter afterwards.
Only these four flops have a reset.
The data flops have none, so the words captured before the first word clock after the release carry no data.

``deser4e`` retimes the edge sample with one ``dffq`` on the falling edge of the data ``sck`` and deserialises it with a ``deser4`` of its own, which is released on the same edges as the data one.
Edge slot j then holds the sample of the boundary just before the data bit in slot j, whether the edge tap is k-4 or k+4.

``ckdiv`` divides ``ck1g`` by four with a two-flop Johnson counter.
A third ``dffrq`` on ``ck1g`` toggles ``ck125`` on the edge that takes the counter out of its all-zero state, which is the edge on which ``ck250`` rises.
The toggle is a ``nor2`` of the counter and a ``mux2`` between ``q125`` and its inverse.

.. list-table:: New leaf cells
   :header-rows: 1

   * - cell
     - ports
     - devices
     - design
   * - ``dffq``
     - ``d clk q vdd vss``
     - 16
     - pass-gate master and slave, each held by an nMOS keeper switched by the clock and a weak long pMOS keeper
   * - ``dffrq``
     - ``d clk rst q vdd vss``
     - 22
     - as ``dffq``, with a NAND in the master and a NOR at the output, and the slave's pMOS keeper setting the slave node while ``rst`` is high

The keepers are the reason for the cell sizes.
A pass gate writing a one never meets an nMOS keeper, and the pMOS keepers (0.42/0.5 um) are weak enough for the minimum nMOS pass gates.
The design note "Edge retime path of deser4e" gives the versions that failed.

Word timing
-----------

The release leaves the launch flop a clock to q after a CK250 edge, but ``sck`` can have any phase against CK250, so the take edge lands anywhere in one UI.
The word clock follows the take edge by a fixed count of ``sck`` edges, and the taps move it by -1.125 to +0.625 UI from tap 9.
Its phase against the capture edge therefore spreads over 2.75 of the 4 UI, and the counter phase was chosen so that the remaining 1.25 UI is shared between the two sides of the capture edge.
The bench prints both sides as figures:

- ``capture_lead_min_ps`` is the shortest time from a rising edge of ``count_a`` to the next ``ck250`` edge, and must exceed the clock to q of the word flop plus the setup time of the capture flop.
- ``capture_lag_min_ps`` is the shortest time from a ``ck250`` edge to the next rising edge of ``count_a``, and must exceed the hold time of the capture flop less the clock to q of the word flop.

The two add up to a constant at each corner, and a step of D9 moves 125 ps from one to the other until the take edge wraps by one UI.

The one half-cycle path is the retimed edge sample of ``deser4e``, launched on the falling edge of ``sck`` and taken on the next rising edge.
During a step down of the tap mux that edge comes 375 ps after the fall.
``retime_slack_min_ps`` is the shortest time from a change of the retimed sample to the next rising ``sck`` edge, and must exceed the setup time of ``dffq``.

Device counts
-------------

.. list-table::
   :header-rows: 1

   * - subcircuit
     - MOS devices before
     - MOS devices now
   * - ``deser4``
     - 547 (17 ``dffr``, 4 ``mux2``, ``inv1``, ``nor2``)
     - 286 (4 ``dffrq``, 12 ``dffq``, 3 ``inv1``)
   * - ``deser4e``
     - 578
     - 304
   * - ``ckdiv``
     - 182 (6 ``dffr``, 2 ``inv1``, 2 ``inv4``)
     - 94 (3 ``dffrq``, 4 ``inv1``, ``nor2``, ``mux2``, 2 ``inv4``)

A transistor lane holds one ``deser4``, one ``deser4e`` and one ``ckdiv``, which is 623 devices fewer.

Bench
-----

``bench/deser.sp`` runs ``ckdiv``, ``deser4`` and ``deser4e`` (700 MOS devices with the logic inputs that load the outputs).
A 1 GHz ``ck1g`` with 40 ps edges comes through 50 ohm, and ``ckdiv`` makes ``ck250`` from it.
``sck`` stands in for the line and the data mux, a PWL source through 300 ohm whose rising edges lag ``ck1g`` by the parameter ``d9`` at tap 9 and move 125 ps a tap.
The deck holds ``sck`` fixed and moves ``ck1g`` earlier by ``d9``, so one stimulus file (written by ``bench/deser/stimulus.py``) serves every D9.
``d`` carries PRBS7, changing 650 ps before the ``sck`` edge that shifts each bit in.
``e`` stands in for the edge sampler at tap k-4 and carries the same bits 500 ps earlier, so every edge word must equal its data word.
The deserialiser reset falls half a UI after the ``ck1g`` edge that raises CK250, with ``sck`` at tap 9.
From 32 ns the tap steps once per CK250 cycle from 9 up to 14 and down to 0, and the run ends after two words at tap 0 (112 ns).

Words are read at the CK250 falling edges from 24 ns on.
The first two, both at tap 9, fix their place in the sent sequence, and every word after them must hold the next four bits sent.

.. list-table:: Figures of ``bench/deser.sp``
   :header-rows: 1

   * - figure
     - meaning
   * - ``words``
     - words compared
   * - ``word_errors``, ``edge_word_errors``
     - data and edge words that differ from the bits sent
   * - ``latency_ps``
     - from the ``sck`` edge that shifts the newest bit (``q3``) into the first flop to the ``ck250`` edge that captures its word, at tap 9
   * - ``capture_lead_min_ps``, ``capture_lag_min_ps``
     - the two sides of the capture edge, defined above, over the whole tap sweep
   * - ``edge_phase_skew_ps``
     - the largest difference between the word clocks of ``deser4`` and ``deser4e``
   * - ``retime_slack_min_ps``
     - time left for the edge retime path, defined above
   * - ``ck_skew_ps``
     - rising edge of ``ck125`` less that of ``ck250``

Results
-------

We ran ``bench/deser.sp`` from the schematics at tt, ss_hot and ff_cold with ``d9`` from 1.4 to 2.4 ns in 125 ps steps, 27 runs in all (``signoff sim`` with ``--at d9=...``).
Every run compared 22 words with ``word_errors = 0``, ``edge_word_errors = 0`` and ``edge_phase_skew_ps = 0``.
All taps 0 to 14 therefore capture correctly over the whole D9 range of 1.4 to 2.4 ns at every corner, and the runs at 1.4 and 2.4 ns gave the same figures, because only D9 modulo 1 ns matters.

.. list-table:: Sweep of ``d9``, schematic
   :header-rows: 1

   * - corner
     - ``capture_lead_min_ps``
     - ``capture_lag_min_ps``
     - take edge wraps between
     - ``retime_slack_min_ps``
     - ``latency_ps``
     - ``ck_skew_ps``
   * - tt
     - 975 to 1850
     - 405 to 1280
     - 1.9 and 2.025 ns
     - 195
     - 2430 to 3305
     - -21
   * - ss_hot
     - 740 to 1615
     - 640 to 1515
     - 2.15 and 2.275 ns
     - 135
     - 2285 to 3160
     - -21
   * - ff_cold
     - 1090 to 1965
     - 295 to 1165
     - 1.775 and 1.9 ns
     - 235
     - 2485 to 3360
     - -21

Lead and lag add up to 2255 ps at every corner, about 4 UI less the 1.75 UI tap span.
Between two runs 125 ps apart the figures can fall by at most 125 ps, so over every D9 the lead stays above 850 ps (tt), 615 ps (ss_hot) and 965 ps (ff_cold), and the lag above 280, 515 and 170 ps.
The lead must cover the clock to q of ``dffq`` and its setup time, 290 ps at ss_hot from ``bench/dffq.sp`` (180 ps and 110 ps), and the lag only the hold time of ``dffq`` less its clock to q, which is below zero.
The window shifts toward the lag side at ff_cold because the release, the counter and the word flop are all faster there.

``ck_skew_ps`` is negative because ``ck250`` carries both deserialisers and ``ck125`` nothing.
With an ``inv4`` on each output, ``bench/clocks.sp`` at tt gives ``ckdiv_skew_ps`` = 19 (``ck125`` later), ``ckdiv_delay_ps`` = 348 and ``ckdiv_edges`` = 1 for both of its release phases, so both clocks rise on the first ``ck1g`` edge after ``rst`` falls, with periods of 4.000 and 8.002 ns.

The latency is measured at tap 9.
The sampler decides each bit one ``sck`` edge before the first flop takes it, so from the sampling edge to the capture edge it is one UI more, 3.43 to 4.31 ns at tt over the sweep.
A tap step of k - 9 shortens it by (k - 9) x 125 ps.

Run cost
--------

The 27 runs took 100.8 CPU minutes on one thread each (``time`` around ``signoff sim -j 2``), 224 CPU s a run for 112 ns, or 2.0 CPU s a simulated ns at about 730 Newton iterations a ns.
That is about 3.9 us a MOS device an iteration for the 700 devices.
With ``.option bypass=1`` a run at tt with d9 = 1.9 ns took 229 s against 240 s in the sweep and gave the same figures.
The run times of the sweep spread from 176 to 312 s on the shared machine, so we left the default in place.
``bench/dffq.sp`` (3.6 ns, 2 ps steps) takes 6 to 7.5 CPU s a corner, about 2 s a simulated ns.
