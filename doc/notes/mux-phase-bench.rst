Tap mux phase bench
===================

Bench ``mux_phase`` (``bench/mux_phase.py``, in ``bench/long.toml``) measures where the logic's
enable changes land against the taps at each tap mux sampling flop. Bench ``tapgate_tau`` gives
that flop's balance point and time constant. Several things went wrong on the way to figures
that hold, and each is kept here with its cause and fix.

The DLL hunted at the tracking code
-----------------------------------

The first ``mux_phase`` run at tt ran the DLL loop at the tracking code from the start-up run's
VCTRL, as the lane's read deck does. Over 28 ns the master line's tap 0 to tap 8 delay went from
971 to 1012 ps and back to 994 ps while VCTRL moved between 0.873 and 0.881 V. Tap 0's margins
spread by 6.4 ps over two rising changes from 12 ns and by 17 ps over three falling ones from
5 ns, and the bench stopped on its 5 ps spread limit.

The bang-bang wander belongs to the jitter, which the MTBF takes as 11 ps rms, and averaging it
out would need hundreds of ns. The pump is now held at code 0, so the DLL's own filter capacitor
holds VCTRL.

The start-up run's VCTRL does not lock the lane's clock path
------------------------------------------------------------

With VCTRL held at the start-up run's ``vctrl_lock``, the master line in the lane's clock path
(receiver, buffer and the byte lane's ck1g loads) took 988.2 ps at tt, 989.8 ps at ss_hot and
994.4 ps at ff_cold, against 1002.2, 994.2 and 1006.6 ps at lock in the start-up run. Bench
``blocks`` shows the same at tt (``master_d8_held_ps`` 989.4). Each tap was early by its number
of cells from ck1g (four to tap 0) times the cell's error, up to 32 ps at tap 14 at tt.

The bench now runs the clock path alone (``bench/mux_phase_trim.sp``, 807 MOS devices, 26 ns)
twice, at ``vctrl_lock`` and 4 mV away, and interpolates VCTRL and the settled pMOS bias to the
start-up run's lock delay. The main deck then took 1002.8, 993.7 and 1008.1 ps, and the bench
fails when it lands more than 3 ps from the lock delay.

The clock path settles for about 18 ns
--------------------------------------

After the operating point releases them, VCTRL rises by 1.5 mV and the pMOS bias dips and
recovers over about 15 ns, and the receiver's ck1g period is still 999.5 ps at 20 ns. The tap
delay from ck1g moved by 4 ps over the first 20 ns. The margins are taken from 18 ns to 34.5 ns,
two changes each way, and the bench fails when one tap's margins spread by more than 5 ps.

The start
---------

With the tap gate's second flop stage, the run from the operating point stopped at tt on the
5 ps spread check (tap 5 rising, 6.0 ps). That operating point started the RCK pair at its resting
levels, from which its common level and the receiver's duty cycle settle for tens of ns (clock path
start note). A start as in the clock path block run, with the operating point skipped, passed at
tt and ff_cold but stopped at ss_hot on the same check (tap 13 rising, 5.1 ps; tap 14, 6.0 ps):
VCTRL rose by 0.27 mV over the window with the pump held, likely as the pump's and filter's inner
nodes, which that start leaves at 0 V, settle (not traced further).

Both decks now start from their operating point with both RCK lines high until the first
differential edge at 0.5 ns, as the lane's read deck's sources do, so that the channel, the
receiver and the DLL's pump and filter start settled together. The window is unchanged. The bench
then passed at all three corners, with the main deck's master line at 1001.6, 994.3 and 1004.8 ps
and VCTRL moving by 0.002 to 0.006 mV over the window.

The sampling flops started in an arbitrary state
------------------------------------------------

Bench ``tapgate_tau`` at tt gave no crossing for 40 of its 49 offsets. The tap rose for the
first time at the swept edge, so each slave started in whatever state the operating point left
it, and where that was already the new level the slave never crossed. The tap now rises once a
period ahead of the swept edge, so every slave holds the enable's old level.

The balance point depends on the enable's edge
----------------------------------------------

``tapgate_tau`` drove its enables with 100 ps ramps through 1 kohm and 10 fF. The logic's flop
(``sky130_fd_sc_hd__dfrtp_1``) into 40 fF of wire gives 510 ps (20 to 80 %) rising and 218 ps
falling at tt. The master node trails a slow enable by 0.1 to 0.25 V, because its minimum pass
gate conducts weakly near mid-rail, so the rising balance point moved from 13.5 ps after the
tap's 50 % crossing to about 100 ps before it at tt. A tap source of 2.1 kohm in place of
1.5 kohm, whose edge is nearer the lane's 82 ps (20 to 80 %) at tt, moved it by another 7 ps.

``tapgate_tau`` now drives each enable from that flop and wire and each tap from a slaved cell
at the corner's lock with both muxes' gates on it, as the lane does. The flop's clock to q
scatters by about 1 ps between decks with the tight tolerances, so the fit uses the enable's
crossing as measured at the pin, and each finer sweep reaches beyond the last bracket. Against
the first fit in source offsets, which mixed decks and gave a 16.4 ps time constant with 8.5 ps
rms at tt, the fit on the pin crossings gives 26.9 ps within 0.07 ps rms.

Cost
----

.. list-table:: CPU per simulated ns (ngspice analysis time, one thread)
   :header-rows: 1

   * - deck
     - MOS devices
     - simulated
     - tt
     - ss_hot
     - ff_cold
   * - ``mux_phase`` (first run, DLL at the tracking code)
     - 2421
     - 28 ns
     - 19.2 s
     -
     -
   * - ``mux_phase``
     - 2421
     - 36 ns
     - 18.6 s
     - 17.6 s
     - 19.2 s
   * - ``mux_phase_trim``
     - 807
     - 26 ns
     - 7.3 s
     - 6.0 s
     - 5.0 s

A whole ``mux_phase`` run (start-up, two trim runs and the main deck) takes 18 to 20 minutes of
wall time. ``tapgate_tau`` takes about 24 minutes at a corner. Its first version with the
logic's flop and a slaved cell swept 41, 31 and 31 tap gates a direction and ran into the
bench's 30-minute limit at tt and ss_hot, so the sweeps now reach 2 ps and 0.5 ps beyond the last
bracket (29, 15 and 21 tap gates).
