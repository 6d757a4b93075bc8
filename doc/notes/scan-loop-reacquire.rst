Edge loop lost in the eye scan
==============================

The eye scan runs with the edge loop running, and a word that the PRBS checker flags at a scan
point clears the loop's vote window. At every VREF code outside the eye all words are wrong, so the
loop cannot vote there while the wander moves on. Three versions lost the edge this way. All figures
are from the model at tt on the block bench parameters of the last CI run, one run from reset at the
named wander phase (``tb_fradq +case=blocks``, about 0.065 CPU seconds a simulated microsecond,
72.7 s for 1.13 ms).

Codes swept from 0 to 63 and back
---------------------------------

The first version swept each offset's 64 codes in one direction, as the frozen-tap scan did, and
cleared the window on checker errors in the scan only. At 270 degrees the last offset ended below
the eye with the loop blind for about 3 us, and the wander had carried the edge 2.5 taps from the
loop. Tracking then started with the data tap three taps late, where the data bits were wrong, and
the loop ran three more taps the wrong way within 0.5 us, because wrong data bits turn its votes
round. Bits 1, 2 and 4 sampled across the whole UI, and the run gave 1,647 errors.

Fix: each offset is scanned in two halves from the middle code outward, and each half, and the end
of the scan, starts at the middle code and offset 0 with the loop voting. Only the error-free run
from each half's first code counts.

Clearing outside the scan points
--------------------------------

The second version also cleared the window on checker errors while the loop found the edge again
and in the 256 cycles of tracking on the training stream. A loop more than about two taps off its
edge then never got an error-free window, so it stayed off. Bits 1, 4 and 6 measured openings of 0
to 7 codes at offsets -2 to +1, and the run at 270 degrees gave 5,917 errors.

Fix: the checker clears the window only at the scan's points, where VREF is away from the middle.

A short reacquisition
---------------------

With 96 cycles at the middle code, about four updates of the loop, a loop that the wander had
carried three taps away was not back on its edge when the next half began. At 0 degrees bit 1
measured 0, 8, 3, 10 and 3 codes at offsets -2 to +2, no common VREF code was left and training
failed. With 256 cycles training finished at every phase at tt and ss_hot, and the scan takes about
23 us longer than the frozen-tap scan. At ff_cold one phase still fails (tracking attempts note).
