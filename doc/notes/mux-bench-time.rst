Run time of the mux and deserialiser bench
==========================================

The muxdeser deck steps ``mux15_d`` over 40 requests and checks the words of ``deser4`` while it does.
It was meant to run in under 3 CPU minutes at tt.
It needs hours, and the target is unmet.

What was seen
-------------

The deck holds about 2400 MOSFETs: ``mux15_d`` (about 1480), the fifteen clock gates that stand in for the edge mux's inputs, ``deser4`` and ``ckdiv``.
The runs below used the model files and ngspice settings that ``signoff sim`` writes (``ngbehavior=hsa``, ``ng_nomodcheck``) on this shared machine.

.. list-table::
   :header-rows: 1

   * - run
     - simulated
     - timepoints
     - CPU
   * - whole deck with ``deser4e``, tt
     - 2 ns
     - 501
     - 16 s to read, 79 s transient
   * - same, Sparse in place of KLU
     - 2 ns
     - 501
     - 123 s in all (KLU 111 s)
   * - ``mux15_d`` alone with its fifteen taps, tt
     - 6 ns
     - 1496
     - 129 s transient
   * - same, taps from smooth tanh sources
     - 6 ns
     - 1214
     - 117 s transient
   * - deck with four requests, tt
     - 64 ns
     - 16107
     - 8 s to read, 2220 s transient

Cause
-----

Fifteen 1 GHz taps give 30 edges every nanosecond, so the step is held near 4 ps (about 250 timepoints a nanosecond, three to four Newton iterations each).
Every iteration evaluates every BSIM4 instance, and with the kit's binned models that costs 20 to 40 ms for the whole deck on this machine.
Quiet flip-flops cost as much as switching ones.
Without ``ngbehavior=hsa`` the subcircuit expansion alone grows with the square of the device count (72 s for one mux, 252 s for two).

What was tried
--------------

- The requests come 8 ns apart, twice as close as the logic sends them, which halves the run.
- ``deser4e`` is left out of this deck, and ``sck`` carries one deserialiser and the flop that stands in for the sampler.
- Smooth tap sources without breakpoints saved 16% of the points and no time.
- Sparse was slower than KLU.

The 40 requests cannot be cut, because the request must walk over one RCK period in 25 ps steps, and the data tap must visit taps 0 and 14.
The deck takes 353 ns of simulated time, which at the 35 CPU seconds a nanosecond of the tt run above is about 3.4 CPU hours a corner.
The bench therefore needs a time allowance far above the 30 minutes that a signoff run allows by default.
