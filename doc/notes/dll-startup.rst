DLL start-up through the flat top of the delay curve
===================================================

What was seen
-------------

The cell delay hardly changes between VCTRL = VDD and about 1.0 V, because the starving
devices are four times wider than the switches and stay in triode there. The useful range lies
between about 0.95 V and 0.8 V at every corner. At ff_cold the line starts at 0.43 UI, so the
forced-slow phase must first cross about 0.9 V of that flat top before the detector reads
"early". The logic then needs eight early samples on CK125 (up to 64 ns) before it closes the
loop, and the line must stay between 0.5 and 1 UI for all of them, or it runs on to the next
period. At ff_cold that window is only about 140 mV wide. A pump slow enough to stay in it for
64 ns would have taken about 700 ns to cross the flat top, which is more than the bench allows
and more than the training budget assumes.

Cause
-----

A current-starved cell with its nMOS gate on VCTRL has a delay curve that is flat near VDD and
steep near the threshold of the starving device. Narrower starving devices shorten the flat top
only a little and cost the fast end at ss_hot.

Fix
---

The charge pump takes ``pd`` and ``force_slow`` itself and adds a boost sink while
``force_slow`` is high and ``pd`` reads late. The boost is an nMOS with its gate on VCTRL, so
its current falls as VCTRL approaches the lock range, and it stops within one or two clock
cycles of the detector reading early. The window is then crossed at code 1 only. After the
loop closes, the acquisition code (15) applies and the boost is off.

At tt and ss_hot the line already reads early at VDD (0.56 and 0.73 UI), so the boost is not
used there.

What was run
------------

Bench ``dll`` locked at tt and ss_hot with the boost in place. The ff_cold run of the full
bench did not finish within the 30 minute time-out, so the boost has not yet been shown to
stop inside the window at ff_cold. An earlier run of the master line alone at ff_cold (before
the detector offset was fixed) started at 0.43 UI and settled near one period.

Faster boost
------------

With the boost nMOS at 0.42 um the split bench at ff_cold released ``force_slow`` at 177 ns and
ended the acquisition code at 273 ns, and tracking at code 1 then needed another 20 to 40 ns to
remove the last excursion of the acquisition limit cycle. Whether ``locked`` read 1 at 300 ns
depended on where that cycle ended. Two runs of the same start-up (one 450 ns long) gave
``lock_d8_ps`` of 951 and 1052 ps over the 280 to 300 ns window, and the longer run settled at
0.845 V by 290 ns.

We widened the boost nMOS (``MNX2``) to 1 um. It still falls with VCTRL and still stops with
``pd``, so the window is crossed at code 1 as before. At ff_cold the flat top is now crossed by
60 ns, ``force_slow`` falls at 129 ns, the acquisition ends at 225 ns and tracking has settled by
about 235 ns (a 450 ns run of the start-up deck). Bench ``dll`` at ff_cold then gave ``locked``
= 1 in two runs, with ``lock_d8_ps`` of 1012.3 and 1006.6 ps and VCTRL at 0.8445 V. At tt and ss_hot the line reads early at
VDD, so the boost is not used and their start-up is unchanged.
