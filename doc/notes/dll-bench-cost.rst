DLL bench cost
==============

The ``dll`` deck simulates the master DLL, one slaved line and its thirty clock gate loads for
300 ns. It takes 25 to 28 CPU minutes a run at tt, and the DLL rows need thirteen runs (three
corners and ten mismatch samples at tt), so it cannot run in CI. The command bench
``python3 bench/dll.py`` gives the same rows from two shorter decks, which run one after the
other in the run folder.

Split bench
-----------

* ``dll_startup.sp`` holds the master DLL with its own tap loads and the same clock, reset and
  sequencer stand-in as the full deck. It runs the full 300 ns and measures ``d8_vdd_ui``,
  ``lock_d8_ps``, ``vctrl_lock``, ``vctrl_drift_mv``, ``locked`` and ``lock_ns`` with the same
  windows and formulas.
* ``dll_steps.sp`` holds the master DLL and one ``line15`` with two ``tapload`` cells on every
  tap, the load of the data and the edge mux (before the mux lost its register, these were two
  ``clkgate`` cells, and until the tap gate took its second flop stage two ``tapgate`` cells; tap
  load note). Reset, ``force_slow`` and the code are held in the tracking state (code 1), and VCTRL
  starts by ``.ic`` at the ``vctrl_lock`` of the start-up deck. Both lines are clocked from
  0.5 ns, and the steps are averaged over the four edges after 12, 15, 18 and 21 ns of a 24 ns
  run, which mirrors the 12 ns that the full deck allows the line after its clock starts.

* ``dll_floor.sp`` holds the master DLL forced slow at code 1 from the ``vctrl_lock`` of the
  start-up deck for 150 ns and measures the floor, the tap 0 to tap 8 delay there and ``pd3``.
  The steps deck then runs a second time (27 ns) with VCTRL at that floor and ``force_slow``
  held. The note on the DLL control-voltage floor gives their figures.

The script writes the decks into ``$SIGNOFF_DIR`` with the corner's header and the leaf cells
by path, and it exits non-zero when a deck fails or a start-up or step figure is missing or not
finite. A line that stops at the floor is a result, so it gives ``floor_passes`` = 0 instead.

Two details are needed for the figures to match:

* ngspice cuts ``trtol`` to 1 whenever a deck contains XSPICE parts, so the start-up deck and
  the full deck run with a fine time step. The steps deck has no XSPICE part and sets
  ``trtol=1`` itself. With the default the single tap steps scattered by about 3 ps and the
  steps came out at 123.8 to 127.5 ps at tt.
* ngspice reads the ``.spiceinit`` of its working folder in place of the one that signoff
  provides, so the script copies signoff's file there and makes sure it sets
  ``ngbehavior=hsa``. The parse of the kit is very slow without it.

Cost
----

Every run was single-threaded, on a machine that was running other simulations at the time.

.. list-table:: CPU time of one run
   :header-rows: 1

   * - bench
     - corner
     - CPU
   * - ``dll`` deck
     - tt
     - 25 to 28 min
   * - ``dll.py``
     - tt
     - 316 s
   * - ``dll.py``
     - ss_hot
     - 273 s
   * - ``dll.py``
     - ff_cold
     - 353 s

At tt the start-up deck takes about 180 s and the steps deck about 130 s. These times predate
KLU in every deck. With KLU and the two floor runs added, the bench took 220 s of ngspice
analysis time at tt, 244 s at ss_hot and 269 s at ff_cold. The start-up deck
takes about as many time points as the full deck (31212 against 31378 at tt), so the saving
comes from the devices in each deck. In a 40 ns trial at tt the master alone took 32 s, the
master with the unclocked line 81 s, and the full deck more than 187 s. The thirty clock gates
therefore cost more than half of the full deck's time although they are idle until the line is
clocked.

Figures
-------

.. list-table:: Full deck against the split bench
   :header-rows: 1

   * - figure
     - deck, tt
     - split, tt
     - deck, ss_hot
     - split, ss_hot
     - split, ff_cold
   * - ``d8_vdd_ui``
     - 0.5611
     - 0.5608
     - 0.7348
     - 0.7347
     - 0.4267
   * - ``lock_d8_ps``
     - 1002.3
     - 1001.8
     - 1003.1
     - 1002.4
     - 951.3
   * - ``vctrl_lock`` (V)
     - 0.8755
     - 0.8763
     - 0.9094
     - 0.9107
     - 0.8559
   * - ``vctrl_drift_mv``
     - 1.29
     - 0.44
     - 2.17
     - 0.22
     - 0.72
   * - ``locked``
     - 1
     - 1
     - 1
     - 1
     - 0
   * - ``lock_ns``
     - 144.1
     - 136.4
     - 149.2
     - 141.9
     - 170.1
   * - ``step_min_ps``
     - 125.0
     - 124.8
     - 124.9
     - 125.4
     - 124.5
   * - ``step_max_ps``
     - 125.7
     - 125.4
     - 125.65
     - 125.8
     - 125.4

A later run of the former single deck at ff_cold (signoff sim, corner ff_cold, 60-minute limit) finished with ``locked`` = 1, ``lock_d8_ps`` = 1008.0, ``d8_vdd_ui`` = 0.432 and steps of 125.7 to 126.1 ps, so the master-only start-up settles more slowly than the full deck at ff_cold. We have not found why.

At tt and ss_hot the rows (``locked`` and the two steps) agree within 0.6 ps. The lock point agrees within 1 ps
and 1.3 mV, and the steps move by that much with the phase of the bang-bang ripple at the
moment of measurement.

The lock time comes out 7 to 8 ns short, because the start-up deck leaves out the gates of the
slaved line, which load VCTRL and vbp in the full deck. We confirmed this with the unclocked
line added to the start-up deck. The lock time was then 144.0 ns at tt and 149.0 ns at ss_hot,
and the other figures moved to within 0.8 mV and 0.8 ps of the full deck. That start-up deck
took 631 s at tt, which is more than three times the cost of the master alone, so we kept the
line out. The lock time is not a row. Where it is needed to the nanosecond, the start-up deck must carry the unclocked line.

ff_cold
-------

At ff_cold the 300 ns timeline is too short for either bench. In a rerun of the start-up deck
that also saved the sequencer outputs, ``force_slow`` was released at 177 ns, the acquisition
code ran until 273 ns with VCTRL swinging between 0.81 and 0.88 V, and at 300 ns the loop was
still slewing at code 1 with ``pd`` reading early. The tap 0 to tap 8 delay grew from 921 to
984 ps over the four measured edges, so ``lock_d8_ps`` (951.3) and ``locked`` (0) describe a loop
that has not settled. The steps deck then started from a VCTRL that was not the lock point.
Its ``pd`` read early for 19 ns and VCTRL fell from 0.856 to 0.841 V before the detector
reversed, so its steps were measured while the line was still slowing down.

The full deck has the same timeline and sequencer and can be expected to end in the same
state, but that has not been shown.

With the boost nMOS widened (see the note on the DLL start-up, section on the faster boost) the
forced-slow phase ends 48 ns earlier at ff_cold, tracking has settled well before 280 ns, and the
split bench gave ``locked`` = 1 there in two runs, with ``lock_d8_ps`` of 1012.3 and 1006.6 ps and
``vctrl_lock`` = 0.8445 V.

Mismatch
--------

Under mismatch each deck draws its own devices. The master is placed first in both decks, but
we have not checked that a sample then draws the same master twice. If it does not, the steps
deck starts a few millivolts away from its own lock point and relocks in tracking, so the steps
are still those of a locked line.

The ten mismatch samples at tt (seeds 1 to 10) were run with the split bench and the floor, two
at a time, outside signoff, with the headers that signoff writes for them. Every sample locked, and the
slaved steps came out at 117.7 to 133.1 ps. The note on the DLL control-voltage floor gives the
floor figures of these samples.

Fault check
-----------

We applied the ``dll_pd_inverted`` fault, which swaps the detector inputs, to a scratch copy of
the project and ran the split bench at tt. The loop settled at the next stable point of the
inverted detector, with ``lock_d8_ps`` = 1488.2 and VCTRL at 0.808 V, so ``locked`` = 0 and the
``dll_lock`` row failed. The slaved steps came out at 182.1 to 183.6 ps, so ``tap_step_max``
failed as well. The run took 295 CPU seconds.

With the floor in place (its first replica, which gave the same floor at tt) the same check at tt
gave ``lock_d8_ps`` = 1469.2 with VCTRL at 0.810 V, 4 mV above the floor, ``pd3_lock`` = 1, and
slaved steps of 182.3 to 184.0 ps, so ``dll_lock`` and ``tap_step_max`` failed as before. At
ff_cold the line starts at 0.43 UI, where the inverted detector already reads early, so the loop
closes at once and settles at half a period (``lock_d8_ps`` = 495.4, VCTRL at 1.044 V). There the
steps came out at 60.8 to 61.1 ps, so ``dll_lock`` and ``tap_step_min`` failed and
``tap_step_max`` was met. Neither the floor nor the wider boost decides where that loop settles,
because the inverted ``pd`` is high from the start.

Mismatch samples
----------------

The ten mismatch samples feed only the step rows (``tap_step_min_mismatch`` and
``tap_step_max_mismatch``). A sample run now stops after the slaved step deck and runs neither the
floor deck nor the floor's step deck, which took about 150 of its 340 CPU s at tt
(``signoff sim signoff/fradq.toml dll --corner tt``, 117 s start-up, 77 s steps, 68 s floor and
81 s floor steps on a busy machine). The floor rows hold at the three corners, and the floor in the
samples was last run for the DLL floor note.
