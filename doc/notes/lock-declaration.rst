DLL lock declared before the tap-3 check
========================================

What was seen
-------------

The logic bench case ``dll_two_periods`` runs the nominal set with every cell twice as slow, so eight cells take 1.12 to 3.2 UI over the VCTRL range.
The forced-slow phase ended with the master line at 1973 ps, the loop closed, and acquisition ended with the line at 1991 ps, that is locked at two periods.
The tap-3 check then set ``dll_fail`` 5 cycles after it began, as it should, but ``locked`` had risen on entry to the check and stayed high for those 5 cycles (40 ns).
The case failed on that alone: ``locked rose with the line at two periods`` (case run alone on the testbench binary, logic before the fix, model figures).
The run simulated 0.58 us in 0.04 CPU s, about 7e-5 CPU s a simulated ns.

Cause
-----

The sequencer set ``locked`` on its way into ``DLL_CHECK``, together with the drop to the tracking code, and cleared it only if the check failed.
A controller that polls STATUS between the end of acquisition and the first tap-3 sample can therefore read ``locked`` = 1 for a line locked at two periods, which the tap-3 detector exists to reject.

Fix
---

``locked`` now rises when the sequencer leaves ``DLL_CHECK`` for ``ZQ``, that is after 16 samples of the tap-3 detector in a row have read low.
The pump still drops to ``cp_track`` on entry to the check, and no time-out, state or register changed.
The STATUS field and the logic note's training sequence say so.

Results
-------

After the fix ``make -C tb logic JOBS=2`` gave ``failures = 0``, ``cases = 21`` and ``reset_unknowns = 0``.
``dll_two_periods`` passed with ``dll_fail`` 5 cycles into the tap-3 check and ``locked`` never high, and ``dll_no_jitter`` still locked and trained in 99.7 us.
Every case that trains gave the same figures as before the change, because ``locked`` steers nothing but the STATUS register.
``make -C rtl lint`` is clean, and ``make -C rtl synth`` gives 25595 cells without a latch, against 25547 for the logic before the change.

What was not run
----------------

- The tap-3 detector on the transistor DLL at two periods. The logic change needs no deck, because ``locked`` does not reach the analog blocks.
