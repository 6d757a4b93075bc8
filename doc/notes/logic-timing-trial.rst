Logic timing trial
==================

What was seen
-------------

A first trial that registered the reductions across the bits, the sequencer's controls and the tap
goals met timing at both corners, but on the model it tracked worse (1085 errors at tt and 554 at
ss_hot at 0 degrees of wander, block parameters of the CI run of commit 9bb79d4), and the logic
bench cases ``gearbox_random``, ``mode_change`` and ``xtalk_wander_180`` failed. The same three
cases failed again when the registers went into the logic, before the eye scan's reference votes
were merged.

Cause
-----

- ``gearbox_random`` and ``mode_change`` stopped on 16 model assertions, "no edge sample in the UI"
  on bits 2 and 7 during the scan. With the targets registered, the data tap walked on toward a
  target one cycle old (offset +2, anchor one tap above the edge) while the loop turned, and the
  edge tap stepped down, so the data tap sat eight taps past the edge position.
- ``xtalk_wander_180`` failed training with no common VREF range. Bit 4 opened 1, 5, 5, 51 and 34
  codes at offsets -2 to +2 and took 0 on a tie, and bit 2 opened 1 code at offset 0: the scan's
  loop had lost its edge (design review, R35) and the tie went to the smaller opening (R36).
- Each cycle added between a window's last word and the step it decides widens the spread of the
  sampling instants under tracking. At tt the range of the eight bits' instants, averaged over the
  four wander phases, was 492 ps in the logic before the registers, and 502, 507 and 520 ps with
  one, two and three added cycles.

Fix
---

The steppers hold any step that would leave the data tap eight taps or more past the edge position
(logic note, Targets and taps), the scan votes from the PRBS7 reference with the rank of R36, and
the loop's decision takes one registered stage on a lead of early over late votes summed word by
word, so the registers add two cycles to the loop. The logic then meets timing and passes the
logic bench as before, but the tracking run still gives a few errors at ff_cold (pending
``review_r30``), where the common VREF code moves with the event timing. A build with one cycle
less, the decision taken in the window's last cycle, gave 6 errors at tt and 0 degrees and 3569 at
ff_cold and 90 degrees, where bit 4's opening at +1 measured 12 codes and the common code fell to
27, so it was not kept.
