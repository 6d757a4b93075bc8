Edge VREF
=========

The edge sampler compares against its own VREF (design review, R35). The eye scan moves the data
code to far codes, and an edge sampler on the same threshold then leaves the transitions'
crossing and gives the edge loop no votes. The edge code stays at the code of the scan's lead-in.

Design
------

A second ``vrefdec`` on the one ladder selects the tap of ``vref_edge_code``, and a ``vreffilt`` of
its own filters it for the edge sampler. To share the ladder, the former ``vrefladder`` was split
into two leaf cells: ``vrefladder`` holds the res_high_po chain with its 64 taps as ports, and
``vrefdec`` the predecoders and the two-level switch tree (vref-decoder note). ``netlist/vref.spice``
joins them as ``fradq_vref`` (one decoder, for the benches that hold one VREF) and
``fradq_vref_pair`` (data and edge decoder), which ``fradq_dq`` instantiates.

The edge decoder and filter are the data ones. The edge VREF needs the same range, step, source
impedance and one-code settling, and its filter carries one sampler's kickback, as the data
filter does. The decoders draw no DC current, so every code gives both VREFs the same level
(to within 1 pV in the operating points of bench ``vref``).

.. list-table:: Ports added
   :header-rows: 1

   * - level
     - port
     - function
   * - ``fradq_dq``, ``fradq_read``
     - ``vref_edge_code5`` .. ``vref_edge_code0``
     - edge sampler's VREF code
   * - ``fradq_write``
     - none
     - both decoders take the write's ``vref_code``

In a byte lane each decoder feeds the eight bits' filters of its sampler, so the ladder carries
sixteen filters. The lane netlist holds one bit, one filter on each decoder.

Results
-------

Schematic, bench ``vref``, one design run at each corner on this change. The data code steps with
the edge code at 31, then the edge code takes the same steps with the data code at 0.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - edge VREF source impedance, largest (kohm)
     - 5.90
     - 7.30
     - 4.76
   * - edge VREF one-code step, slowest (ns)
     - 12.4
     - 14.0
     - 10.8
   * - edge VREF full-range step, slower (ns)
     - 47.9
     - 57.1
     - 39.7
   * - data VREF one-code step, slowest (ns)
     - 11.3
     - 12.9
     - 9.7
   * - data VREF full-range step, slower (ns)
     - 43.5
     - 52.2
     - 35.7
   * - edge VREF move, data one-code steps (mV)
     - 3.6
     - 2.8
     - 4.6
   * - edge VREF move, data step of 32 codes (mV)
     - 39.2
     - 34.4
     - 44.1
   * - edge VREF back within 1 mV, after the data step of 32 codes (ns)
     - 37.3
     - 44.8
     - 30.7
   * - edge VREF move, data full-range steps (mV)
     - 79.7
     - 70.2
     - 89.7

The source impedance is the data VREF's. The slowest one-code step of the edge code is the step
from 1 to 0 with the data decoder on tap 0 as well. With one decoder the data VREF's slowest
one-code step took 10.9, 12.9 and 9.2 ns and its full-range step 32.2, 39.1 and 26.1 ns. The
second decoder's filter on the ladder slows the full-range step by about a third, and the
one-code step by up to 0.5 ns.

Shared ladder
-------------

A code step draws the filter's charge through the ladder, which moves every tap for as long as
the step settles. The other VREF follows through its decoder and filter. The one-code steps of
the eye scan move the edge VREF by 4.6 mV at most, under the 10 mV that the budget gives VREF
step and kickback. The scan returns to its middle code after each half, a step of 31 or 32
codes, which moves the edge VREF by 34 to 44 mV and leaves it more than 1 mV off for 31 to 45 ns.
In the logic as it stands that return starts a reacquisition period of 256 CK125 cycles (about
2 us), in which the edge loop runs at offset 0 and the middle code. A ladder for each VREF would
remove the coupling at twice the ladder power, beyond the budget. The edge code's own steps move
the data VREF by the same order (4.3 mV at most for one code, 143 mV for the full range), but the
edge code holds through the scan and in tracking.

Read deck
---------

The read deck sets the edge code's bits from the model's ``vref_edge_code``, and a run without that
figure fails. It starts every node of both VREF networks (ladder taps, decoder lines and group
nodes, wires, filters) at their operating point at the deck's two codes, from a small deck of the
network alone (``bench/lane_vref.sp``). A start that set only the ladder taps and the filtered
VREF left the decoders' nodes at 0 V, and in a 20 ns trial at tt both VREFs were still 26 mV low
at 16 to 20 ns. The lane checks the edge VREF at the first compared bit in the same 5 mV window
as VREF.

Device bypass once left both VREFs up to 4 mV above their codes' values in the read decks, and
the lane at ss_hot stopped on this check; the read decks now run without it (read deck bypass
note).

Block runs
----------

* The VREF step run, from which the model takes ``vref_tau_ns``, holds the edge decoder with the
  eight bits' edge filters. The edge filters supply part of a step's charge, so the time constant
  depends on where the edge code sits: at tt 16.9, 15.6, 13.9 and 16.8 ns with the edge code at 0,
  16, 31 and 48, against 20.9 ns without the edge decoder. The run holds code 0, the slowest.
  The model takes the edge VREF's levels and time constant from the same ``vref_codes``,
  ``vref_mv`` and ``vref_tau_ns``.
* The sixteen-sampler offset run puts each edge sampler on its own filter. With the same mismatch
  draws, the offsets at tt moved by -1.5 to -4.8 mV against a shared filter. On a shared filter
  (the run before this change, tt) each sampler decided with VREF about 12 mV low, from the other
  sampler's kickback half a UI earlier. The added devices also change which draw each sampler
  gets, so the offsets differ from the earlier run's by more than that.
* The DQ step run and the write path's pad hold both decoders at one code.

Cost
----

``vrefdec`` adds 180 MOS devices and ``vreffilt`` one, so the read deck at tap 9 holds 2,532 MOS
devices against 2,351. Two 20 ns trials of the read deck at tt at tap 9 (start values from one
block run, the decks before and after the change side by side, one thread each, on a shared
machine) took 10.7 and 10.5 CPU s a simulated ns in the first pair and 8.6 and 8.8 in the second,
so the difference lies within the spread between the pairs. Those trials ran with device bypass,
which the read decks no longer use (above).
