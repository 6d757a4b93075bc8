Eye scan data tap and the deserialiser's capture
================================================

With the edge loop running in the eye scan, the first version let the data tap follow the loop's
anchor plus 4 plus the scan offset anywhere in 0..14. The logic bench case ``gearbox_random``
then raised 1,369 model assertions, all "word completes after its capture edge" on deserialiser 2,
from 91.6 us to 99.4 us of the scan. That bit is released at word phase 2, and at offset +2 with the
wander at its peak its data tap reached five taps above the centre. The deserialiser's capture
cadence is fixed at the release on tap 9, so a decision that late completes its word after the
CK250 edge that takes it. In the circuit that is a setup failure of the capture flops.

A limit of four taps either side of the centre still gave 55 such assertions at 101.3 us. The scan
now holds the data tap within three taps of the centre, and the case passed without an assertion
in the last logic bench run (logic bench note, Results). The old scan, with its taps frozen at the centre plus or minus
two, never came near this limit.

Each case run costs about 0.04 CPU seconds a simulated microsecond on the Verilator model
(``gearbox_random``: 5.6 s for 133 us).
