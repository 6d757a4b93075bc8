DLL lock window against the transistor loop's dither
====================================================

Failing case
------------

Bench ``dll`` runs the start-up deck ``dll_lock.sp``: the transistor master DLL with ``fradq_logic`` in Icarus at its register reset values, ``rst_n`` falling at 1.5 ns and released at 20 ns.
With ``lock_window`` = 32 at reset, ss_hot and the crossing ss, 1.71 V, -30 C never declared lock in a 1.4 us run: in acquisition ``dll_pd`` rose every 11.0 RCK cycles, 24 rises a window, and the rise counter's top bit changed at most 3 times a window against the 4 needed.
tt locked at 0.86 us after the release with a dither of 8.2 cycles, and ff_cold at 0.68 us.

Cause
-----

Each change of the top bit takes eight rises, so four changes whatever the counter's phase take 32, and in every run the fourth came with the 33rd rise of the acquisition.
A window of ``lock_window`` + 1 CK125 cycles therefore accepts a steady dither of at most (``lock_window`` + 1) / 4 RCK cycles, 8.25 at 32.
The transistor loop dithers more slowly, set by its latency through the pump, the bias and the line, not by the pump code: 8.2 to 8.3 cycles at tt, 11.0 at ss_hot and at ss, 1.71 V, -30 C, 6.5 to 6.8 at ff_cold.
The logic bench had not seen it, because the model's DLL moved the line's delay on the RCK edge after each decision and so dithered every two cycles.

Fix
---

``lock_window`` resets to 128, which accepts a steady dither of up to 32.25 RCK cycles, 2.9 times the slowest one measured.
A loop that is still slewing gives no rise, so the longer window cannot declare lock early, and a fast dither still locks after its 32 rises.
The model's DLL takes a latency of ``dll_latency_rck`` cycles from the block run ``dll_dither.sp`` of the same corner, so its dither is never faster than the transistors'.

Results
-------

Bench ``dll`` (``signoff sim``, one corner a run), lock declared after the release of ``rst_n``: 0.73 us at tt, 0.83 us at ss_hot and at ss, 1.71 V, -30 C, 0.68 us at ff_cold, each with 33 rises in the window; the CI runs of commits fba990a and 90e8d75 gave the same at the three corners (README).
The block run ``dll_dither.sp`` gave mean rise spacings of 8.33, 11.00, 6.50 and 11.00 RCK cycles at tt, ss_hot, ff_cold and ss, 1.71 V, -30 C (run alone on the headers of those runs), against 8.16, 11.0, 6.78 and 11.0 in the lock deck.
On a copy with ``lock_window`` back at 32, the logic bench case ``train_slow_no_jitter`` (slow set, no RCK jitter, a steady dither of 12 cycles) failed with ``dll_fail``, as the transistors do; with jitter the model's dither is irregular and the jittered cases locked there.
With the nominal set's latency of 2, ``track_3_4`` fails with one read bit error on bit 6, sampled up to 273 ps after its bit centre under tracking; over seeds 1 to 8 it failed at seed 1 alone, and at seeds 4 and 7 without the latency, so it is the tracking spread of design review R41 (pending ``logic_failures``).
