Flip-flop reset while the clock is low
======================================

What was seen
-------------

In the first cut of ``dffr`` and ``dffs`` the asynchronous control reached the slave only through its clocked keeper (a clocked NAND in ``dffr``, a clocked NOR in ``dffs``).
While ``clk`` was high the control went through the master gate and the slave pass gate, and that path worked.
While ``clk`` was low only the keeper could move the slave, and its two long, minimum-width devices in series were far too weak.

In ``bench/clocks.sp`` at ss_hot a 200 ps ``rst`` pulse in the low phase moved the slave of ``dffr`` from 0.03 V to 0.15 V, and ``q`` stayed at 1.72 V (``dffr_reset_ok = 0``).
A ``set`` pulse in the low phase left ``q`` of ``dffs`` at 0.68 V (``dffs_set_ok = 0``).

Fix
---

Each flop now has one device that forces the slave node directly, a 1.0 um pMOS from ``rstb`` in ``dffr`` and a 0.65 um nMOS from ``set`` in ``dffs``.
It is never opposed, because under the same control the master gate drives the slave pass gate to the same level and the keeper's output agrees.
The device adds only drain capacitance to the slave node.
The ``rst`` inverter in ``dffr`` was raised from minimum to unit size, because it now drives this device as well.

Result
------

After the change ``dffr_reset_ok = 1`` and ``dffs_set_ok = 1`` in ``bench/clocks.sp`` at tt, ss_hot and ff_cold.
The check pulses the control once in each clock phase and also checks that ``q`` holds its forced value when the control falls while ``clk`` is high.
