Logic timing trial
==================

What was seen
-------------

The logic misses timing on CK125 at the slow corner (design review R30). A trial on the tracking
logic registered the reductions across the bits (the common VREF code and ``eye_fail``), drove the
sequencer's controls and the tap goals from flops, staged the reset tree and added OpenROAD's repair
and OpenSTA at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate to ``make -C rtl synth``. It met
setup, hold, recovery and removal at both corners, the worst being CK125 setup at the slow corner
(+0.273 ns), with 28,399 cells and 5,330 flops.

On the model the same trial tracked worse. With the block parameters of the CI run of commit
9bb79d4, the tracking run gave 1085 errors at tt and 554 at ss_hot at 0 degrees of wander, where
the logic without it gives none, and at ff_cold 78,687 at 0 degrees. The logic bench cases
``gearbox_random``, ``mode_change`` and ``xtalk_wander_180`` failed with read bit errors after
training.

Cause
-----

Not found. At tt and 0 degrees one bit measured openings of 0, 3, 1, 20 and 31 codes over the scan's
offsets, tied between offsets 0 and +1 and took 0, which is what the scan gives when the edge loop
loses the edge during the scan. The trial adds two CK125 cycles to each edge loop decision and one
to the release of the reset, and a build that took the data tap's anchor without its register (and
so missed timing) still gave 2242 errors there, so the goal registers alone do not explain it.

Fix
---

None yet. The trial is not in the logic, which still misses timing at the slow corner (pending
``review_r30``). The next step is to trace the loop through the scan at tt and 0 degrees with and
without the added latency.
