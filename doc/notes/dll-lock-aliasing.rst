DLL lock detector aliasing
==========================

What was seen
-------------

The logic bench case ``dll_no_jitter`` (nominal set, ``rck_jitter_ps`` = 0) failed with ``dll_fail`` at 8.4 us, because the start-up timed out in acquisition.
The other 14 cases passed, and the run printed ``failures = 1`` and ``cases = 15`` (``make -C tb logic JOBS=1``, logic before the fix, model figures).

Cause
-----

The detector is a flip-flop clocked by RCK, and the model registers ``dll_pd`` on every RCK rising edge in the same way.
We recorded ``dll_pd`` at every RCK edge of the acquisition with a monitor in a copy of the testbench, which was not kept.
The monitor ran on the logic after the fix, which drives the DLL the same way until lock.
Without jitter ``dll_pd`` read early for 212 RCK cycles while the line slewed, and from the crossing on it alternated early and late on every cycle.
CK125 samples every eighth RCK edge, an even number, so every sample lands on the same phase of the dither.
The synchronised ``dll_pd`` read early on every CK125 sample of the acquisition, and the old rule, which counted its reversals, never saw one.

The old lock rule counted reversals of the sampled ``dll_pd`` and also declared lock 32 cycles after the first one.
That second rule helps only when the aliased phase reads late, and here no reversal came at all.
With jitter the dither is irregular (same monitor on ``train_nominal``), and the sampled detector reverses often enough, which is why every other case locked.

Fix
---

The reversals are now counted in the detector's own domain:

- ``fradq_pd_counter`` is a 4-bit ripple counter clocked by the rising edges of ``dll_pd`` and reset asynchronously by ``rst_n``.
- Its top bit changes once every eight rises and goes through the two-flop synchroniser on CK125 with ``dll_pd``, ``dll_pd3`` and ``zq_cmp``.
- The sequencer declares lock at ``lock_reversals`` changes of that bit within one window of ``lock_window`` cycles.

``dll_pd`` rises at most once every two RCK cycles, so the top bit holds for at least two CK125 cycles and every change is sampled, whatever the dither period.
The rule of 32 cycles after the first reversal was removed, because it served only to work around the aliasing.
Every time-out is unchanged, and so are the forced-slow exit (eight early samples of the synchronised ``dll_pd``) and the tap-3 check.
The model needed no change, since it already presents ``dll_pd`` at RCK rate.
The counter and its synchroniser add six flops, the settle counter of the old rule is gone, and ``make -C rtl synth`` went from 25534 to 25579 cells with no latch.

Results
-------

.. list-table:: Logic bench, ``make -C tb logic JOBS=1``, model figures
   :header-rows: 1

   * - run
     - ``dll_no_jitter``
     - ``dll_timeout``
     - failures of 15
   * - before the fix
     - FAIL, ``dll_fail`` at 8.4 us
     - PASS, ``dll_fail`` at 8.4 us
     - 1
   * - after the fix
     - PASS, trained in 99.7 us, 503 words, no error
     - PASS, ``dll_fail`` at 8.4 us
     - 0

In the monitored run of ``dll_no_jitter`` after the fix, the top bit changed every two CK125 cycles once the loop dithered, and lock followed 0.31 us after acquisition began.
Both runs gave ``reset_unknowns = 0``.

What was not run
----------------

- The counter on the transistor detector, and any timing run of it, because the logic's flow is not built.
- A steady dither with a period above 8 RCK cycles, for which the reset lock window does not guarantee lock (logic note, Lock detector).
