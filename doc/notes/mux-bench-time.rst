Run time of the tap mux benches
===============================

The register mux made bench ``muxdeser`` cost about 3.4 CPU hours a corner (2400 devices,
353 ns). The deck now runs in about 4 CPU minutes a corner, so it can run in CI.

Bench ``muxdeser``
------------------

The deck holds 1044 MOS devices: ``mux15`` (460), the sampler (23), ``deser4`` as committed
before the leaner flops (547) and seven ``inv4`` inputs for the edge deserialiser's clock pins
(14). It simulates 183 ns: the deserialiser is released at 10 ns, the first enable change comes
at 22 ns, the 40 changes follow 4.025 ns apart, and 4 ns of tail close the run.

.. list-table:: Bench ``muxdeser``, schematic
   :header-rows: 1

   * - corner
     - iterations
     - CPU (s)
     - CPU a simulated ns (s)
   * - tt
     - 68859
     - 232
     - 1.27
   * - ss_hot
     - 64947
     - 217
     - 1.19
   * - ff_cold
     - 76320
     - 283
     - 1.55

Each run shared the machine with other ngspice jobs, and an earlier tt run on a busier machine
took 289 s. A device costs 3.2 to 3.6 us an iteration, and the run needs 880 MB.

What made it short:

- The mux without a register has 460 devices in place of 1541, and the request
  synchronisers and their 8 ns spacing are gone.
- A step needs only two enable changes one CK250 cycle apart, so 20 steps give the 40 phases of
  the sweep, and the run is 183 ns in place of 353 ns.
- A CK250 source stands in for the divider (182 devices).
- ``.option bypass=1`` took bench ``mux15`` at tt (with an earlier tap gate of 24 devices)
  from 50.1 s to 39.2 s, and its delays moved by less than 0.1 ps.
- A 25 ps limit on the time step (the default is the 5 ps print step) took the same run from
  10032 to 4574 iterations and 16.4 s, and lengthened its delays by 3 to 5 ps. The stepping
  deck only counts edges and checks words, so it uses the limit. Bench ``mux15`` measures
  delays and keeps the 5 ps limit.

With the leaner deserialiser flops the deck will hold fewer devices and run faster still.

Other benches
-------------

Bench ``mux15`` holds two muxes, two samplers and the load stand-ins, 994 MOS devices for
12 ns. It took 38 s at tt, 47 s at ss_hot and 39 s at ff_cold, about 3.5 CPU s a simulated ns.
Bench ``tapgate_tau`` runs the DLL's start-up deck and then, for each direction of the enable,
sweeps of 29, 15 and 21 tap gates for 4.5 ns each with tight tolerances, each tap gate with its
own launch flop, slaved cell and second tap gate. It took 24 minutes of wall time at ss_hot,
of which ngspice spent 1,265 s in the six sweeps and 120 s in the start-up deck.
