Clock path block run: its start
===============================

What was seen
-------------

With the tap gate's second flop stage in, a whole sign-off run stopped at ff_cold in the clock
path block run: the data mux passed no sampler clock edge from 3.6 to 8.7 ns, so too few tap 9
edges in the 4.5 to 9.5 ns window had a ``sck_d`` edge after them (tap mux note, second flop
stage).

Cause
-----

The deck started from ngspice's operating point, with the taps at rest. In each tap gate the two
latches that hold while the tap is at its start level have no input there, and the operating point
left them at one level in every gate: in a 2 ns copy of the deck at ff_cold all thirty gates of
both muxes started enabled, whatever their enables, so every tap met in the mux tree and held
``sck_d`` high. With one flop stage a gate
cleared after one tap cycle, before the window; with two it took two, and the taps only ran from
4.4 ns.

Starting the gates' storage nodes with ``.ic`` lines from the operating point did start them right,
but ngspice then spent 732 s of a 965 s run in the operating point at ff_cold (the transient took
233 s). ``.nodeset`` lines were lost in the operating point's gmin stepping and changed nothing.

The same run showed that the old start had also left the clock receiver unsettled in the window.
The operating point put the RCK pair at its resting levels (0.86 V on ``rck_t``), and the pair's
common level then rose for tens of ns as the clock ran, towards the 1.36 to 1.43 V that it takes
running. At ff_cold the clock path runs of the CI run of commit bb902e4 show, from 6 to 9.5 ns:

- ``ck1g`` high for 436, 444 and 452 ps of its 1 ns cycles, still growing;
- the RCK pair's differential crossing against the memory end drifting by 3 to 7 ps a cycle (854 ps
  in the first cycle, 718 ps in the ninth);
- ``sck_d`` pulses of 779, 331 and 348 ps, so the duty cycle that the model took (43.2 %) was an
  average over a transient.

Fix
---

The clock path block run now starts as the lane's read deck does: the operating point is skipped
(``uic``), both RCK lines at the memory end start high, so the channel's RCK pair starts settled at
VDD and takes its first differential edge at 0.5 ns, and the supplies, the DLL's pMOS bias and every
channel node start at their values. Every tap gate starts with its storage nodes at the levels
that its steady enable leaves (``mux_start`` in ``bench/decks.py``, checked against the schematic
by ``tests/test_decks.py``). The lane's read deck and bench ``muxdeser`` take the same tap gate
start values.

Single run at ff_cold, tap gate with two stages, before the lane's run below: 288 s of ngspice
instead of 467 s for the old start in the CI run (160 s of them in its operating point); from 6 to
9.5 ns ``ck1g`` was high for 522 ps in every cycle, tap 9 for 515 to 518 ps, the RCK crossing
moved by less than 1 ps from the seventh cycle on (687.8 to 688.8 ps), and ``sck_d`` pulses were
472 to 474 ps.

.. list-table:: Clock path block run, schematic: the CI run of commit bb902e4 (old start, one stage) against bench lane's block runs of the tap gate with two stages (``signoff sim signoff/fradq.toml lane --corner tt,ss_hot,ff_cold --samples 0``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - RCK channel, memory end to the pads (ps)
     - 724.0 / 691.1
     - 722.1 / 693.6
     - 725.9 / 688.8
   * - pads to tap 0 (ps)
     - 1022.5 / 1027.0
     - 1146.3 / 1158.2
     - 942.1 / 931.1
   * - tap 9 to ``sck_d`` (ps)
     - 500.5 / 500.5
     - 641.4 / 642.1
     - 402.8 / 402.5
   * - ``sck_d`` duty cycle (%)
     - 36.7 / 45.8
     - 36.4 / 44.0
     - 43.2 / 48.0
   * - ngspice analysis (s), of which operating point
     - 322 (3) / 264 (0)
     - 277 (2) / 228 (0)
     - 445 (160) / 269 (0)

The mux delays did not move; the RCK channel delay fell by 29 to 37 ps and the duty cycle rose by
4.8 to 9.4 points, both because the window is now settled. The model takes both from this run, so
its data path against the clock moved by the same amounts. The deck seconds come from runs with
other decks beside them and are not a like-for-like time comparison.
