Delay cell fast end
===================

What was seen
-------------

The first cell used LVT devices for every switch, as planned. The kit's LVT pMOS needs a
channel length of at least 0.35 um, so the pull-up switches were long and carried a large gate
load. A six-cell chain at VCTRL = VDD, with vbp from the replica bias and 25 fF on each tap,
gave 167 ps per cell at ss_hot. Eight such cells take 1.34 UI, so the DLL could only lock at
two periods.

Cause
-----

At ss_hot the cell delay is set by the pull-up. An LVT pMOS at 0.35 um is slower than a plain
pMOS at 0.15 um of the same width and loads the previous stage with about twice the gate area.

Fix
---

We kept LVT nMOS switches and used plain pMOS at the minimum length for the pull-up switches
and the pMOS starving devices. The switches were then widened against the fixed load of the
dummy and the tap buffer input, so the fanout is close to one. The tap buffer has a minimum
input stage and a second stage that drives the tap net. Both transitions of each inverter are
still starved, because the cell met the budget without one-sided starving.

.. list-table:: Cell delay at VCTRL = VDD, ss_hot
   :header-rows: 1

   * - attempt
     - switches n / p (um)
     - starving n / p (um)
     - delay (ps)
   * - all LVT, one-stage tap buffer
     - 1 / 2 (pMOS L = 0.35)
     - 4 / 8
     - 167
   * - plain pMOS at L = 0.15
     - 1 / 2
     - 4 / 8
     - 104
   * - wider switches, two-stage tap buffer
     - 2 / 4
     - 8 / 16
     - 91.8

The first two rows come from the six-cell chain. The last row is the master line itself, with
its detectors as load, during the reset phase of bench ``dll`` at ss_hot
(``d8_vdd_ui`` = 0.735).

Slow end
--------

The slow end at ff_cold was taken from the same six-cell chain, built from the final cells with
``dllbias``. One cell takes 121 ps at VCTRL = 0.85 V, 173 ps at 0.80 V and 201 ps at 0.78 V.
Below about 0.76 V a 1 GHz clock no longer passes the chain. The pump, held at "slower", used
to pull VCTRL to 0 V in the full ``dll`` subcircuit and freeze the detector. It now dithers about
a floor where the master line takes about 1.36 UI, near 0.80 V at ff_cold (DLL floor note).
