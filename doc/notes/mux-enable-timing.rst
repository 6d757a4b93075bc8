Enable timing of the tap mux at the slow corner
===============================================

The select register of ``mux15_d`` and ``mux15_e`` runs on the mux's own output.
Its flops drive the enables of the fifteen clock gates directly, and each gate's latch closes on the rising edge of its own tap.
An enable must therefore not change near the rising edge of the taps that a step touches.
Counted from the rising edge of the reference tap (the earliest enabled tap), those edges lie at -125 ps, 0 and +125 ps, so the enables must change between about 150 ps and 850 ps after it.

What was seen
-------------

We ran the muxdeser deck at tt and ss_hot with its plan cut to four requests (steps 9 to 8, 8 to 7, 7 to 8, 8 to 9), 64 ns in all.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
   * - tap 9 to ``sck`` rising
     - 519 ps
     - 662 ps
   * - ``sck`` to select flop change
     - 231 to 275 ps
     - 295 to 350 ps
   * - reference tap to enable change
     - 750 to 794 ps
     - 957 to 1012 ps
   * - shortest ``sck`` high and low
     - 438 ps and 414 ps
     - 406 ps and 418 ps
   * - single steps taken
     - 4 of 4
     - 4 of 4
   * - edges added or lost
     - 0
     - 0

All eight steps were clean, but the margins are thin.
At tt the enables change about 80 ps before the rising edge of the tap below the reference, which is the tap that a make down enables.
At ss_hot they change within about 45 ps of the reference tap's next rising edge, where a break up can clip the reference pulse.

Cause
-----

The change lands one mux delay, one register clock buffer and one clock to q after the reference tap.
That sum is 0.77 UI at tt and about one UI at ss_hot, and it will be shorter at ff_cold (not run), so no single edge of ``sck`` keeps it inside the window at every corner.

Proposed fix
------------

Each enable is retimed by a flop on the rising edge of its own tap, so the gate's latch always sees the change just after it has closed, whatever the register delay.
A retime flop that meets its tap edge only slips the change by one cycle, so the break is moved to two register cycles after the make, and make before break holds with either flop slipping.
The reset tap's retime flop must be a set flop so that the clock still starts under reset.
This costs fifteen flops a mux and one more flop in each request chain.

The fix is not built yet, because one corner of the full deck takes hours of CPU.
The hazard stays open until the retimed mux has been run at all three corners.
