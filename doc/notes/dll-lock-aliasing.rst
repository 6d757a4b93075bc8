DLL lock detector aliasing
==========================

Failing case
------------

The logic bench case ``dll_no_jitter`` (nominal set, ``rck_jitter_ps`` = 0) failed with ``dll_fail`` at 8.4 us, because the start-up timed out in acquisition (logic bench, logic before the fix, model figures; the model's DLL then had no loop latency).

Cause
-----

The detector is a flip-flop clocked by RCK, and the logic counted reversals of ``dll_pd`` as sampled on CK125.
Without jitter the model's loop alternated early and late on every RCK cycle from the crossing on (recorded with a monitor in a copy of the testbench, not kept).
CK125 samples every eighth RCK edge, so every sample landed on the same phase of the dither, the synchronised ``dll_pd`` read early throughout, and no reversal was seen.
The same happens to any steady dither whose period divides into the CK125 period.

Fix
---

The reversals are counted in the detector's own domain: ``fradq_pd_counter``, a 4-bit ripple counter clocked by the rising edges of ``dll_pd`` and reset by ``rst_n``, whose top bit goes through the CK125 synchroniser; the sequencer declares lock on changes of that bit in a window (logic note, Lock detector).
The rule that also declared lock 32 cycles after the first reversal went with it.
``dll_pd`` rises at most once every two RCK cycles, so the top bit holds for at least two CK125 cycles and every change is sampled.

After the fix ``dll_no_jitter`` trained in 99.7 us with no read error; ``dll_timeout`` still failed at 8.4 us as it must.
The case now runs with a loop latency of 3 RCK cycles, a steady dither of 8 cycles, the CK125 period.
Bench ``dll`` runs the counter on the transistor detector from reset (note on the DLL lock window).
