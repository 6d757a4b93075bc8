DLL bench cost
==============

A single deck of the master DLL, one slaved line and its thirty clock gates took 25 to 28 CPU
minutes for 300 ns at tt, and the DLL rows need thirteen runs (three corners and ten mismatch
samples at tt), so bench ``dll`` (``python3 bench/dll.py``) splits the work into shorter decks,
run one after the other in the run folder.

Decks
-----

* ``dll_lock.sp``, at each corner: the master DLL with its own tap loads from reset, driven by
  ``fradq_logic`` at its register reset values, which the script compiles with Icarus from the
  logic's own source list (``make -C rtl sources``) and ngspice runs through ``d_cosim``. The
  bench's wrapper ``dll_logic.sv`` holds a behavioural copy of the slice's dividers (CK250 and
  CK125 from the ideal RCK source, held by ``rst_n``, not the transistor ``ckdiv``) and a monitor that prints the
  sequencer's states and, for each lock window of the acquisition, the detector's rises, their
  mean spacing and the top bit's changes. ``rst_n`` falls at 1.5 ns and is released at 20 ns. The
  run stops 44 ns after ``locked`` or ``dll_fail`` rises, at 1.4 us otherwise. ``locked`` is the
  logic's ``locked``, without ``dll_fail``, with the line within 30 ps of 1000 ps over the last
  12 ns and VCTRL within 3 mV over the last 40 ns.
* ``dll_steps.sp``: the master DLL and one ``line15`` with two ``tapload`` cells on every tap,
  reset, ``force_slow`` and the code held in tracking (code 1), VCTRL started by ``.ic`` at the
  ``vctrl_lock`` of the lock deck; the steps are averaged over four edges after 12 to 21 ns of a
  24 ns run.
* ``dll_floor.sp`` and the steps deck at the floor (DLL floor note).
* A mismatch sample feeds only the step rows, so it runs ``dll_startup.sp`` and the steps deck
  alone. ``dll_startup.sp`` is the master DLL for 300 ns under an XSPICE stand-in for the
  sequencer: forced slow until eight early samples, the acquisition code for twelve CK125 cycles,
  then tracking. The block bench takes its lock point from the same deck.

Every deck of the bench drives the master DLL from an ideal clock (40 ps edges through 100 ohm)
in place of the receiver and clock buffer, and the lock deck's logic reads the detectors through
XSPICE bridges. The lock deck and ``dll_startup.sp`` hold the same block of line and VCTRL
measurements, taken over the last 12 and 40 ns of each run.

Two details are needed for the figures to match the single deck:

* ngspice cuts ``trtol`` to 1 whenever a deck holds XSPICE parts, so the lock and start-up decks
  run with a fine time step; the steps deck has no XSPICE part and sets ``trtol=1`` itself.
* ngspice reads the ``.spiceinit`` of its working folder in place of the one that signoff
  provides, so the script copies signoff's there and makes sure that it sets ``ngbehavior=hsa``.

Cost
----

``signoff sim signoff/fradq.toml dll --corner C`` with the reset lock window of 128, four runs side
by side on eight cores (the fourth at ss, 1.71 V, -30 C from ``bench/crossed.toml``):

.. list-table:: The lock deck
   :header-rows: 1

   * - corner
     - ngspice analysis (s)
     - simulated (ns)
     - s a simulated ns
   * - tt
     - 308.7
     - 796
     - 0.39
   * - ss_hot
     - 284.1
     - 892
     - 0.32
   * - ff_cold
     - 337.3
     - 740
     - 0.46
   * - ss, 1.71 V, -30 C
     - 317.1
     - 892
     - 0.36

The 300 ns start-up deck under the stand-in took 117 s at tt, the steps deck 77 s and the floor
and its steps 68 and 81 s on a busy machine. The block run ``dll_dither.sp`` (100 ns) took 30 to
38 s at the four corners, 0.30 to 0.38 s a simulated ns.

Mismatch
--------

Under mismatch each deck draws its own devices. The master is placed first in both decks, but
whether a sample then draws the same master twice has not been checked. If it does not, the steps
deck starts a few millivolts away from its own lock point and relocks in tracking, so the steps
are still those of a locked line.
