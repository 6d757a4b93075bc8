Logic
=====

The logic is not built yet.
This note holds the rules that it must keep, so that they are in place when the SystemVerilog is written.

Training order
--------------

#. DLL start-up from the fastest setting, forced slow until the detector reads early for 8 CK125 samples in a row, then closed loop with the acquisition code and, after lock, the tracking code.
   A time-out or a line outside 4/3 to 8/3 UI on the tap-3 detector sets ``dll_fail``.
#. ZQ calibration.
   The comparator must read high at code 0 before stepping starts, and the final code must lie in the window taken from the corners.
   Otherwise ``cal_fail`` is set and the driver keeps its reset code.
#. Read training of all eight bits at once.
   The edge loop runs first, from the reset taps.
   When the mean edge-centred data tap lies outside 5 to 12, the data and edge targets move eight taps to the neighbouring bit, through single steps.
   Word alignment in the gearbox is done only after that, at the trained tap.
   The eye scan then steps the data tap's offset from the edge tap and the VREF code with the aggressors running, and ranks every choice by its smallest opening over the budgeted timing error.
#. Static or tracking mode.

Tracking
--------

Tracking updates every 16 CK125 cycles on a majority of early and late votes, moves one tap an update and stays within three taps of the trained tap and within 0 to 14.
Votes are counted only from words marked as read data, after the receive latency.
During writes, turnarounds and idle the tap is held and partial votes are cleared, because both samplers then see the slice's own driver, whose edges have no set phase to read data.

Cases owed to the logic bench
-----------------------------

- A DLL that cannot lock, which must time out with ``dll_fail``.
- Calibration that cannot succeed: ZQ open (starting high and low), shorted to VSS and shorted to VDD, each with ``cal_fail``.
- A random gearbox offset with tracking across three taps, at constant latency.
- Training under wander with a mode change at a trough, with single steps and no errors.
- Read, then a write of at least 400 ns, then read again in tracking mode, with the tap unchanged across the write and no read errors.
- Skew of -0.25 UI at ss_hot, where tap 9 lies on a bit boundary, trained at several phases of the wander, with the same word alignment every time.
