Multiplier on a leg subcircuit
==============================

While the driver legs were sized, a trial unit leg (res_generic_po 2 um by 36 um, two poly
heads of five contacts, nfet_01v8 2 um) measured 1421 ohm at tt with its pad at 0.4 VDD.
The same leg instantiated once with ``m=32`` on the subcircuit line measured 852 ohm, where
44 ohm was expected.

Cause
-----

In the PDK's combined models, ``sky130_fd_pr__res_generic_po`` is a subcircuit that takes
``m`` but ignores its own ``mult`` parameter. A multiplier on an enclosing subcircuit reached
the MOS and the contact resistors but not the nested poly body, so the leg came out as 32
transistors in series with a single body. A direct instance with ``mult=32`` is ignored as
well, while one with ``m=32`` gives exactly 1/32.

Fix
---

Every segment of ``drvpd`` and ``drvpu`` is drawn as its own devices, each with its own
multiplier (xschem writes ``m=`` for the poly body and ``mult= m=`` for the MOS). No
subcircuit of the write path is instantiated with ``m``. The bench checks the result at every
code, and the pull-down sweep is monotonic with a step of 1/code at all three corners.

Note that a replica built from these legs (for example at one sixth of their width) must
scale each device, not the instance.
