Write pad above VDD
===================

What was seen
-------------

In the write path block run of bench ``blocks`` (the word 1100 after a long low, driver at the code
nearest 40 ohm) the slice pad rises past VDD within about 0.4 ns of the rising edge and stays above
it until the next fall, while the far end stays well below VDD. The figures come from that deck as
the block runs of commit bfaaad4 wrote it at each corner, run again with the far end saved
(schematic, design runs, not kept):

.. list-table:: Rising bit of the write path block run, schematic
   :header-rows: 1

   * - corner
     - pad low (V)
     - pad peak (V)
     - above VDD, of a 2.3 ns high (ns)
     - far end before the fall (V)
   * - tt, 1.80 V
     - 0.705
     - 1.956
     - 1.65
     - 1.620
   * - ss_hot, 1.71 V
     - 0.672
     - 1.854
     - 1.63
     - 1.536
   * - ff_cold, 1.89 V
     - 0.742
     - 2.061
     - 1.65
     - 1.704

Cause
-----

During the low the memory's 60 ohm termination drives about 18 mA through the line into the
pull-down. After the rise that current decays slowly through the line's internal inductance, which
the ladder's skin sections hold: 352 nH at low frequency and still 21 nH at 500 MHz, against 18.5 nH
of external inductance. The current that still flows toward the pad leaves through the pull-up leg
(about 60 ohm), so the pad sits above VDD by that current times the leg (about 2.5 mA at tt), and
the far end stays below VDD while its termination still feeds the line (about 3 mA at tt).

The deck was run at tt with single skin sections of the written ladder dropped, and with the
generator's fit redone on other settings (scratch copies of the channel, none kept):

.. list-table:: Write path block run at tt, pad peak above VDD
   :header-rows: 1

   * - ladder
     - above VDD (mV)
     - loss, FEXT at 500 MHz (dB)
   * - as written (skin onset 1 MHz, loss tangent 0.02)
     - 156
     - 6.00, -22.00
   * - 3 MHz section dropped (L/R 53 ns)
     - 135
     - 5.72, -21.63
   * - 30 MHz section dropped (L/R 5.3 ns)
     - 75
     - 4.72, -20.30
   * - 300 MHz section dropped (L/R 0.53 ns)
     - 115
     - 3.31, -17.18
   * - 3 and 30 MHz sections dropped
     - 52
     - 4.42, -19.92
   * - fit redone, skin onset 10 MHz
     - 138
     - 6.00, -22.00
   * - fit redone, skin onset 30 MHz
     - 128
     - 6.00, -22.00
   * - fit redone, loss tangent 0.04
     - 133
     - 6.00, -22.00

The plateau follows the sections whose L/R lies between 0.5 and 5 ns, the 30 MHz one most, and
only a little the 53 ns tail of the lowest. With a skin onset of 100 MHz the fit leaves its
physical range (kL 0.54). A resistance that rises as the square root of frequency comes with an
internal reactance of about its own size, and the fit puts most of the 6 dB at 500 MHz into skin
resistance (about 69 ohm over the line, against 65 ohm of internal reactance there), so any fit of
this form that meets the loss row keeps most of the plateau.

Fix
---

None. No fit of the generator's form that keeps the loss and FEXT rows removed the plateau, so the
fit is unchanged. A driver that absorbs the tail (a lower pull-up impedance during the high, or a
clamp to VDDQ) has not been tried, and the 2.061 V at ff_cold on the driver's 1.8 V devices stands.
