Slicer operating points at ff_cold
==================================

Once the idle driver's legs were placed on the pad of ``bench/slicer.sp``, the run at ff_cold
took 255 CPU s against 43 s before. Of its 69 operating points (the VREF code loop, the AC
point and the start of each transient run), all failed the first Newton attempt, 67 failed dynamic gmin
stepping as well, and 65 also failed true gmin stepping, which left them to source stepping.

Cause
-----

The leg node between each poly body and its off switch is what tips it. In the slicer deck
at ff_cold, an nfet drain placed directly on the pad converges under dynamic gmin stepping, as
the deck without the driver does at every operating point, while the same drain behind a 12 ohm
resistor fails both gmin methods. With ngspice's default Sparse solver in place of KLU, that
drain behind its resistor converges under dynamic gmin stepping again, so the failure comes with
KLU at -30 C rather than with the circuit itself. The driver alone on a pad
converges at the first attempt, and so does the deck with the resistor and drain once the
ladder is taken out. At tt and ss_hot no stepping is needed with or without the driver.

Fix
---

The deck sets ``.option gminsteps=0``, so a failed Newton attempt goes straight to source
stepping. The solution does not change (in a deck of the operating point alone the pad voltage
agrees to 10 digits), and the figures agree with the run that took the long path
(``pad_cap_ff`` 409.1 against 409.0 fF, ``offset_mv`` -2.494 against -2.492).

.. list-table:: Bench ``slicer`` at ff_cold, schematic, ``--samples 0``
   :header-rows: 1

   * - deck
     - CPU (s)
     - CPU s per simulated ns
   * - before the driver was added
     - 42.8
     - 0.53
   * - with the idle driver, default stepping
     - 254.8
     - 3.18
   * - with the idle driver, ``gminsteps=0``
     - 39.8
     - 0.50

The transient runs add up to 80 ns. The CPU time includes the 69 operating points.
