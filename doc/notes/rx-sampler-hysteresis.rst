Sampler hysteresis from the output latch
========================================

What was seen
-------------

With the StrongARM outputs driving a NAND set-reset latch directly, the slicer bench at tt
found the rising threshold between +12 and +22 mV and the falling threshold below +5 mV, so
the sampler had about 10 mV of hysteresis and the fine ramp never crossed the threshold.

Cause
-----

The input capacitance of each NAND gate depends on the state of the latch, so the two
StrongARM outputs were loaded unequally, and the inequality followed the previous decision.

Fix
---

Each StrongARM output now drives an inverter, and the inverters set and clear a NOR latch. An
inverter's input sees the same load on both sides at every decision, because both outputs are
reset high. The hysteresis fell to 1.5 mV at tt (run ``slicer``, tt), which is one step of the
fine ramp plus a residue.
