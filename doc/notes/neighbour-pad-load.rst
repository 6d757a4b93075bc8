Neighbour pad load
==================

The step runs of the ladder and the lane's read deck used to load each neighbour's slice end with
60 ohm and 200 fF, while the slice's own pad, with ESD, termination and the idle driver's legs,
holds about 1.2 pF. Each neighbour now carries ``fradq_pad_load`` (``netlist/lane.spice``), the
same ESD, termination and idle driver with the same wire estimates, termination on as in a read.
It leaves out the samplers' input gates, which bench ``blocks`` puts at 9 fF
(``pin_cap_ff`` less ``neighbour_cap_ff``).

Figures
-------

.. list-table:: Bench ``blocks``, schematic, ``signoff sim signoff/fradq.toml blocks --corner C``, commit bfaaad4 against this change
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ``dq_xtalk_peak_mv``
     - 101.8, 103.6
     - 102.7, 104.1
     - 100.0, 102.3
   * - ``ladder_step_ps``
     - 901.3, 902.1
     - 904.3, 905.5
     - 898.9, 899.5
   * - ``dq_delay_ps`` (model)
     - 940.5, 941.3
     - 943.7, 944.9
     - 938.0, 938.5
   * - ``pin_cap_ff``, ``neighbour_cap_ff`` (this change)
     - 1180.6, 1172.0
     - 1348.0, 1339.0
     - 1009.4, 1000.8
   * - ``eye_mv`` (model, worst phase)
     - 70.2, -97.6
     - 152.9, 121.9
     - -58.5, -50.9
   * - ``track_errors`` (model, worst phase)
     - 0, 5116
     - 0, 0
     - 8000000, 8000000

The model's parameter files carry the step run's ``pulse_xtalk`` (the same in ``blocks.params``
and in each wander phase's file, and not the frequency-domain pulses of ``model/pulses.py``).
The read deck holds 30 MOS devices more, and its cost did not change measurably (lane cost note).

Failing case
------------

At tt the tracking run at 0 degrees of wander went from 0 to 5116 errors. Bits 1 and 4 recorded
openings of 0, 3, 1, 51, 30 and 1, 3, 0, 21, 32 codes at offsets -2 to +2 and took offsets 0 and -1.
At ff_cold the phase at 180 degrees no longer trained, and 270 degrees gave 1 error.

Cause
-----

The change moved the crosstalk pulse by 0.27 % of the swing (2.8 mV) at most, the victim pulse by
0.19 % and the data path by 0.8 ps. Two runs of the
tt case at 0 degrees on mixed parameter files (design runs, not kept) show that the outcome flips on
changes of that size: the old parameters with only the new crosstalk pulse did not finish training,
and the new parameters with the old crosstalk pulse gave 0 errors. The openings are those of a
lost edge loop in the eye scan (design review, R35), and the offsets follow from the rank's tie
rule (design review, R36), so tt passed before by luck, as R35 says of it.

Fix
---

None here. The neighbours stay loaded as the slice pad, and the tracking rows wait for the design
change of R35 and R36.
