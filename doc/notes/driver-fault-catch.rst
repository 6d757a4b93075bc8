Driver fault and a failed training
==================================

Failure
-------

The ``[[fault]]`` entry ``drv_pd_legs_reversed`` (the pull-down legs take their enables in reverse
order) must fail row ``driver_z_max``, the transistor pull-down impedance at the code that the
logic's calibration found on the model. In the CI run of commit 971a8e7 the faults check failed
on it: bench blocks at tt exited with 1, so every row of the bench had no value and no item went
from pass to fail. A crash is no catch.

Cause
-----

With the legs reversed, the calibration stops by code 3, sets ``cal_fail`` and leaves the driver
at its reset code 34, where the pull-down is 80 ohm. The write level then sits too high for the
eye scan, whose writes find no error-free VREF code, so the sequencer ends in its fail state at
98 us (``+trace`` run of the blocks case on the patched copy's parameters). The blocks case of the
logic bench printed ``drv_pd_code`` only after a finished training, and ``bench/blocks.py`` gave
up on the whole bench when the model run failed, block figures included.

Fix
---

- The blocks case prints the code that the driver holds before it looks at the training's
  outcome.
- ``bench/blocks.py`` prints the block figures, then, when the model run fails, the driver's
  impedances at that code and none of the model's other figures, whose rows fail as not
  measured; the reason goes to the error output. The bench still exits 1 when a block run or a
  measurement fails, or when a model run that passed prints a figure twice, garbled or not at
  all.

Run on a patched copy, ``signoff sim signoff/fradq.toml blocks --corner tt`` then gave
``driver_z_max`` missed at 80.1 ohm (at most 44) and ``driver_z_min`` met, with the tracking,
training and model rows not measured. Unpatched, the same command gave 40.0 ohm and every
figure of the bench.

In the CI run of commit bb902e4 the faults check passed 3 of 3 items, this one among them, with
the blocks bench on the patched copy taking 12.5 minutes at three corners.
