Detector setup offset
=====================

What was seen
-------------

With a plain master-slave flip-flop as the detector, the loop settled with the tap 0 to tap 8
delay at 930 ps at ss_hot and 950 ps at ff_cold (bench ``dll``, runs at ss_hot and ff_cold).
That is outside the 30 ps that the lock criterion allows. In a stand-alone run of the
flip-flop, with both inputs driven through delay cells, the decision moved from 0 to 1 when the
data edge led the clock edge by 64 ps at tt, 83 ps at ss_hot and 45 ps at ff_cold.

Cause
-----

The master latch closes one to two inverter delays after the clock edge, but the data must
first pass the input inverter and charge the master node through the transmission gate. The
flip-flop therefore decides on the data as it was about one setup time before the clock edge,
and the loop locks that much short of one period.

Fix
---

Two more inverters, the same size as the data input inverter, now delay the clock inside
``bbpd``. The decision point in the stand-alone run moved to within 8 ps of the clock edge at
all three corners, which is at most one sixteenth of a cell step. Because the data and clock
inputs still enter through equal inverters, tap 0 and tap 8 see the same pin load.

After the fix the loop settled with the tap 0 to tap 8 delay at 1002 ps at tt and 1003 ps at
ss_hot (bench ``dll``).
