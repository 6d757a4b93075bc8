DLL floor
=========

The pump never lets the master line grow much beyond 1.35 UI. A third detector flip-flop in
``dll`` (``xslow``) samples tap 0, through one inverter, on the rising edge of tap 3. Its output
``slow`` is high once tap 0 has fallen by the time tap 3 rises, that is once three cells take longer
than tap 0's high time plus the inverter, about 1.35 UI for the eight cells. While ``slow`` is high
``dllcp`` cuts both sinks (DAC and boost) and sources at the code instead, so a loop forced slow
dithers about the floor and comes back by itself once ``force_slow`` falls. At lock the line is
1 UI long and ``slow`` stays low, so the floor adds nothing to the bang-bang loop there.

The detector reads tap 0's falling edge against tap 3's rising edge, so up to 8/3 UI it has no alias
at the fast end, and the floor follows the line itself over process, supply, temperature and
mismatch. Tap 8 carries two ``inv1`` dummies so that it loads as tap 0 does (three flip-flop
inputs each).

Failing case
------------

The floor used to be a comparator in ``dllcp``: a replica of the starving nMOS on VCTRL against twelve
legs of the pump's reference current, which a res_high_po resistor sets from VDD. Forced slow from
lock at code 1, it stopped the master line at ss_cold (ss, 1.71 V, -30 C, res and cap high), where
the floor of 0.869 V lay 3 mV below the point where tap 8 stops, so the detectors froze. At
ff_passive_high (ff, 1.89 V, -30 C, res and cap high) the floor fell to 0.784 V and slaved tap 14
stopped. At tt four of ten mismatch samples lost slaved tap 14 at the floor.

Cause
-----

The bias current that the line needs for a given delay hardly moves over the corners, while the
reference current moved by about 50% with the resistor, the supply and the reference device's
threshold. A ramp of VCTRL at 2 mV/ns with the pump idle (scratch decks, schematic) gave the replica
current at lock between 89 and 131 uA and at the slaved line's stop between 24 and 49 uA over
seven corners, so no one current fits every corner with margin on both sides.

Fix and figures
---------------

Bench ``dll`` at each corner (``signoff sim``, schematic, the crossed corners through
``bench/crossed.toml``). ``floor_passes`` needs the master line to run at the floor and
slaved tap 14 to give at least 11 rising edges in 12 ns there.

.. list-table:: Floor, bench dll, schematic
   :header-rows: 1

   * - corner
     - lock VCTRL (V)
     - floor VCTRL (V)
     - tap 0 to 8 at the floor (ps)
     - slaved steps at the floor (ps)
     - ``floor_passes``
   * - tt
     - 0.877
     - 0.822
     - 1367
     - 171.6 to 173.0
     - 1
   * - ss_hot
     - 0.911
     - 0.828
     - 1403
     - 173.1 to 174.3
     - 1
   * - ff_cold
     - 0.845
     - 0.802
     - 1368
     - 165.3 to 171.9
     - 1
   * - ss_cold
     - 0.978
     - 0.907
     - 1392
     - 176.1 to 177.8
     - 1
   * - ff_passive_high
     - 0.845
     - 0.802
     - 1370
     - 162.7 to 172.5
     - 1

Ten mismatch samples at tt (seeds 1 to 10, sample headers as signoff writes them) ran in a scratch
deck that holds the master DLL forced slow at code 1 from 0.873 V for 200 ns beside one slaved line
with its tap loads. Over the last 40 ns the floor averaged 0.817 to 0.833 V and the master line
1313 to 1394 ps (1287 ps at its shortest), and slaved tap 14 gave 12 rising edges in the last
12 ns in every sample.

``pd3`` out of ``dll`` is the tap-3 detector ORed with ``slow``, so the logic's tap-3 check also
fails a loop held at the floor. With the detector's inputs swapped (the planted fault of bench
``dll``) the loop went to the floor, the logic set ``dll_fail`` 0.70 us after the release, and the
slaved steps there, 170.6 to 171.7 ps, miss row ``tap_step_max`` (tt). Before the merge the same
fault let the logic declare lock on that line, because at the floor the tap-3 detector alone reads
low.

Against the comparator floor (README, CI run of commit 90e8d75), the slaved steps in tracking moved
by at most 0.7 ps, the lock time by at most 0.02 us and the duty cycle of tap 0 by at most 0.3
points. The comparator's reference branch drew about 80 uW all the time.
