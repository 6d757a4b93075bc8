Tap gate keepers
================

What was seen
-------------

The first ``tapgate`` held each latch of its sampling flop with a plain feedback inverter
(W = 0.42 um, L = 0.5 um for both devices). In the first run of bench ``mux15`` at tt, a tap
whose enable was low still had its gate enabled, and ``sck_d`` stayed high. Inside the gate the
slave node, which should have followed ``master_b`` to 1.8 V while the tap was high, stopped at
0.57 V, and ``master_b`` sagged to 1.39 V.

Cause
-----

The operating point had left the slave holding the wrong value. To overwrite a low, the open
pass gate and the master's minimum pMOS had to pull the slave up against the keeper's nMOS.
That nMOS, even at L = 0.5 um, was about as strong as the pMOS pull-up in series with a
0.42 um pass gate, so the latch never crossed its threshold. The master had the same ratio
against a hard-driven enable.

A second version cut only the keeper nMOS with a clock device and kept the long keeper pMOS.
It switched correctly, but a sweep of the enable edge across the sampling edge at ss_hot
(schematic, default tolerances) gave a resolution time that grew by about 55 ps for each factor
of e closer to the balance point. The weak keeper sets the loop gain of the latch, so this was
the regeneration time constant, and it left too little margin in the one UI that the flop has.

Fix
---

Both keepers are now clocked inverters at full strength (n 0.42 um, p 0.84 um, minimum length,
each in series with a clock device of the same size). A keeper is off while its own pass gate
is open, so it never fights the pass gate, and it closes the loop as a plain cross-coupled pair
while the latch holds. This costs four devices a tap over the first version (26 in all). The
regeneration time constant of the final cell is given in the tap mux note.
