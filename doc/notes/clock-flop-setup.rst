Setup time of dffs
==================

What was seen
-------------

The setup time is taken as the smallest data-to-clock offset at which clock-to-q grows by no more than 10%, from a sweep of flops with staggered data edges in ``bench/clocks.sp``.
The sweep steps are 15 to 20 ps, so each figure is the offset of the last flop that passed.
With the master gate of ``dffs`` first sized like that of ``dffr`` (a NOR of 0.65 um nMOS and 2.6 um pMOS in series), the setup time at ss_hot was 166 ps against 122 ps for ``dffr``, above the 150 ps that the clock path allows.

Cause
-----

``dffs`` takes ``set`` in its master NOR, so the master output rises through two pMOS in series and falls through one nMOS that also has to discharge the slave node once the slave pass gate opens.
Both edges were slower than the NAND of ``dffr``.

Attempts
--------

All at ss_hot, ``bench/clocks.sp``:

.. list-table::
   :header-rows: 1

   * - master NOR (nMOS / pMOS, um)
     - master pass gate pMOS (um)
     - ``dffs_setup_ps``
   * - 0.65 / 2.6
     - 1.3
     - 166
   * - 0.42 / 4.0
     - 1.3
     - 318
   * - 0.65 / 3.4
     - 1.3
     - 318
   * - 1.0 / 3.4
     - 2.0
     - 154
   * - 1.3 / 3.4
     - 2.0
     - 134

The second and third attempts show that the falling edge matters as much as the rising one.
With a 0.42 um nMOS the master output fell to 0.8 V and was then pulled back up by charge sharing with the slave node when the pass gate opened.

Result
------

The last sizing is kept.
At ss_hot ``dffs_setup_ps = 134`` and ``dffr_setup_ps = 122``, and clock-to-q with a fanout of 4 is 163 ps for ``dffs`` and 177 ps for ``dffr``.
