ESD diodes and Newton iterations
================================

What was seen
-------------

With ``diode_pw2nd_05v5`` and ``diode_pd2nw_05v5`` on the pad, the slicer deck needed about
eleven Newton iterations per time point instead of three or four (20 ns at tt, 18100
iterations for 1557 points, against 4346 for 1276 points without the diodes). The whole deck
ran for about 14 CPU minutes.

Cause
-----

The plain junction models carry an internal series resistance of about 1e-9 ohm (``rs_int``
scaled by the area), which adds a node joined by a huge conductance and slows convergence.

Fix
---

``padesd`` uses ``diode_pw2nd_05v5_esd`` and ``diode_pd2nw_05v5_esd``. These are the kit's
I/O ESD devices, with no internal series resistance and an explicit 1.1 ohm resistor. The
same 20 ns deck then takes 4333 iterations for 1273 points. The area is entered as 31.2 um2
because the model multiplies it by 1.54.
