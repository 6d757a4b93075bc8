VREF tree settling
==================

The first ladder reached VREF through a six-level binary tree of 0.42 um pMOS pass gates. Its
source impedance was about 130 kohm, so with the 5 kohm and 1 pF filter a code step settled
with a 140 ns time constant, and a lane deck that started VREF at 0 V read all ones.

Cause
-----

Two effects made the tree slow, and widening its switches cured only the first.

* A pMOS pass gate with its well at VDD is weak at the bottom of the VREF range. At 0.55 VDD
  the body effect leaves little overdrive, and a one-device operating-point deck of ours gave
  24 to 27 kohm um over the three corners. A six-level tree of such devices is about
  47 kohm at code 0 even at 4 um.
* A binary tree keeps 31 of its 62 switches on at every code. Their channel capacitance hangs
  on the ladder taps, and at every code step the switches that change state inject their
  channel charge into the ladder. With native nMOS switches tapered from 10 um at the taps to
  56 um at VREF the source impedance fell to 4.3 to 6 kohm, but the ladder then carried about
  5 pF, and a single step still took 57 ns at tt to come within 1 mV, because the
  whole ladder recovered from the injected charge with a time constant of about 20 ns.

The original bottom resistor (W 5.73 um, L 407 um) added about 0.25 pF of poly capacitance of
its own to the ladder.

Fix
---

We replaced the tree with a two-level 8 by 8 selector of narrow native nMOS switches behind
one-hot predecoders, so that only 9 of the 72 switches are on and each path has two switches
in series. The top and bottom resistors were redrawn as narrow strips (W 1.41 um), which
removes nearly all of their capacitance and keeps their ratio to the unit chain. Wider
switches than the chosen 3 um and 6 um lowered the impedance further but slowed the single
step at ss_hot, because of their added charge. The design and its figures are in
the VREF ladder and decoder note.
