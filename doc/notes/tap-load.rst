Tap load
========

What was seen
-------------

With the tap gate's second flop stage (tap mux note), a whole sign-off run on a clean clone of
commit cacb7b7 took 3156 s in its spec check against 2424 s for commit bb902e4, so the sign-off
came out near 67 minutes against its 60. The lane at ff_cold, which sets the check's length,
ended 13 minutes later, its read decks running about 42 minutes against 27; the dll bench ended
6 minutes later.

Cause
-----

The DLL step runs of bench dll (its three corners and ten mismatch samples) and the cell delay
and cell mismatch runs of the block runs hold a tap gate of each mux on every tap of their slaved
line, only as the taps' load, with the enables tied low. The second stage took each gate from 26
to 42 MOS devices, so those thirty gates went from 780 to 1,260 devices, most of each deck. Every
device costs its evaluation at every iteration whether it switches or not, and the flops of a
disabled gate only hold state; the extra CPU on eight busy cores slowed the lane's read decks
beside them.

Fix
---

A leaf cell ``tapload`` stands for a disabled tap gate as its tap sees it, in 15 devices: the
same local inverters and NAND, and, for every clocked device of the gate's flops and latch, a
device of the same size on the same local phase whose channel sits at the level that a disabled
gate holds there (several of one size and level as one device with ``mult``). The decks that
need the taps' load but no mux take it in place of ``tapgate``. The read deck and the clock path
block run keep the real gate for every tap that one of their muxes passes and take the load cell
for the rest (bench/decks.py ``live_mux``, lane-cost note); every mux bench keeps the real gate
on all fifteen taps. ``tests/test_decks.py`` checks that each of
``tap``, ``tap_b`` and ``tap_d`` drives the same n and p widths in both cells, so a change of the
gate that is not carried into the load fails the tests. It caught one p pass gate on ``tap_d``
left out of the first version.

The cell delay run at tt from the CI run of commit cacb7b7, run again with the load cells in place
of the gates (a design run, not kept): the seven points of the cell table moved by 0.03 ps at most,
each of the slaved line's fourteen steps by 0.22 ps at most (at the slowest point, 195 ps cells)
and its tap 0 to tap 14 by 0.14 ps at most, while ngspice took 86 s against 303 s (the latter
beside other decks in the CI run, so not a like-for-like time).
