Channel sum and the order of its callers
========================================

Failing case
------------

In the logic timing trial the edge sampler's VREF first came from a second instance of the VREF model.
With every switch off and the two VREFs equal at every sample, the model's figures at ff_cold changed (design review, R38).
We reproduced the effect without touching the model.
The testbench's ``+ask_ahead`` asks the channel for every read sample of the coming falling RCK edge ahead of the samplers, latest instant first, and changes nothing else.
On the block run's case at wander phase 90 degrees with the nominal test set, the unchanged channel then printed six lines differently: one scan opening of bit 4 (9 codes in time order, 8 when asked ahead) and the eye lines of bits 0, 1, 4, 5 and 6, by up to 6.6 mV on the quiet eye of bit 4.

Cause
-----

``lane_share`` folded a lane's transitions into its settled level as soon as the calling sample's own instant lay a pulse span past them.
The samples of one RCK cycle lie up to about a UI apart (edge and data samplers, neighbours with their own skews), and Verilator runs the eight bits' processes in an order of its own.
A sample at a later instant could thus fold in a transition that a sample at an earlier instant still had to read on its step.
That sample then got the whole step, where the victim step one UI before the end of the span is 0.9987 (1.4 mV of the 1.056 V read swing at tt), and no crosstalk, where the crosstalk step is -9e-5.
Each such error is small, but it moves single decisions of the eye scan and of the tracking loop, and the run then takes another path.

Fix
---

A transition is now folded into the level only when it is older than the span before the earliest instant that a caller can still ask.
That instant is the present less a look-back of 3 UI for read samples, which trail their falling RCK edge by under 2 UI, and 10 UI for write captures, which trail by under 9 UI.
The folding is done as each bit is pushed, so ``lane_share`` only reads.
A transition older than the span that is not yet folded in adds its whole step to its own lane and none to a neighbour, exactly as the level does, and these transitions come first in the sum.
The sum up to them stays a whole number, so the figure is the same to the last bit whenever the folding is done.
A call for an instant less than a span after the last folded transition is a model assertion, and the ring holds 128 transitions a lane and direction.

``tests/test_channel_order.py`` runs the block run's case at wander phase 90 degrees on the nominal test set with and without ``+ask_ahead`` and requires every printed line to match.
It passes on the fixed channel (97 s, 172 CPU s, with the machine's load at 6 to 10 on 8 cores).
Run once against the unchanged channel, it failed on the six lines above (74 s, 130 CPU s).

Runs
----

Bench ``blocks`` at tt on the block parameters of the schematic run in ``/work/runs/blocks_tt``, with the unchanged model (that run) and the fixed one (``make -C tb blocks JOBS=1 PHASE_JOBS=2``, same parameters).
Both are model figures.

.. list-table::
   :header-rows: 1

   * - figure
     - unchanged
     - fixed
   * - ``train_us``
     - 127.78
     - 127.71
   * - ``track_errors``
     - 0
     - 0
   * - ``track_bits``
     - 8,000,192
     - 8,000,192
   * - ``vref_code``
     - 38
     - 38
   * - ``data_tap_mean``
     - 9.375
     - 9.375
   * - ``xtalk_eye_ratio`` (worst phase, 90 degrees)
     - 0.2716
     - 0.2712
   * - ``xtalk_eye_ratio`` at 0, 180 and 270 degrees
     - 0.3937, 0.3613, 0.3546
     - 0.3944, 0.4334, 0.3543
   * - ``eye_mv``
     - 70.2
     - 70.1
   * - ``dll_jitter_ps``
     - 3.138
     - 3.138

The eye of a single bit moves by up to 45 mV (the quiet eye of bit 4 at 90 degrees), because the extremes over a million samples depend on the path that the tracking takes.
No row of the block run changes between met and missed.

``make -C tb logic`` with the fixed channel passed 25 of 26 cases.
``xtalk_wander_0`` no longer trains: the eye scan fails at 122.9 us, where the unchanged channel trained at 125.3 us and read 20,003 words without error.
Every other case prints the same line as with the unchanged channel.
The fixed channel gives the channel's own figure, so this miss belongs to the design at that wander phase and is not an artefact of the order of the samplers.

We timed the block run's case at wander phase 90 degrees with the tt parameters, the fixed and the unchanged model side by side, three times on a loaded machine.
The fixed model took 78.1, 70.6 and 77.3 CPU s against 70.6, 66.9 and 78.2 CPU s, about 5% more on average, which is within the spread of the runs.
