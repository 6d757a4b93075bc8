Read deck device bypass
=======================

Failing case: in the CI run of commit fef21db the lane at ss_hot trained to data code 30 and
stopped on its own check that the edge VREF lies within 5 mV of its code's value at the first
compared bit: it read 5.3 mV. In the CI run of commit 656e638 the same check read 2.5 and 4.2 mV
(VREF, edge VREF), and over the compared bits both sat 0 to 4 mV high in 4 ns means, moving
together.

Cause: device bypass (``.option bypass=1``), which reuses a device's last evaluation while its
terminals hardly move. The second read deck of the 656e638 run at ss_hot, cut to 46 ns, one
thread each, gave at the first compared bit (means over 39 to 43 ns):

.. list-table::
   :header-rows: 1

   * - read deck, ss_hot
     - VREF, edge VREF off their codes (mV)
     - ngspice seconds
   * - default tolerances, bypass (as in CI)
     - 1.80, 3.07
     - 375
   * - default tolerances, no bypass
     - 0.49, 0.55
     - 424
   * - reltol 1e-4, chgtol 1e-16, 2 ps steps, no bypass (reference)
     - 0.49, 0.54
     - 1528

With bypass, trtol 1 gave 3.8 and 4.2 mV, chgtol 1e-16 2.1 and 2.8 mV, and Gear integration 1.5
and 1.7 mV with clock edges 10.6 ps off the reference. Why the error builds up on the VREF nodes,
where both samplers' kicks meet a 7 kohm source, was not traced further.

Fix: the read decks run without bypass (ngspice's default, as in the write deck). Against the
reference the deck without bypass moved ``sck_d`` by 3.2 ps on average (4.6 ps at most),
``sck_e`` by 2.3 ps, master taps 0 and 8 by 3.4 ps at most, CK250 by 1.3 ps and the pad by
2.0 mV over 30 to 46 ns. The 5 mV check is unchanged. In the CI run of commit c149183 both VREFs
lay within 0.9 mV of their codes at every corner, and the lane at ss_hot passed at data code 30.
