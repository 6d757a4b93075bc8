Lane bring-up failures
======================

These are the failures we met while bringing the lane bench to its first finished runs, each
with its cause and the fix in ``bench/lane.py`` or the decks.

Code table cut by a note
------------------------

At ff_cold the bench stopped with "the code sweep printed no complete table".
The log held ``vref21 = 1.2259685225eNote: ...``: ngspice's note from an operating point landed
inside a printed number, because its messages and its printed values reach the log through
different buffers.
The sweep now prints its values with ``print ... >> codes.txt``, a file of their own, and the
script reads that file.

Junk words taken for the latency
--------------------------------

The first read at tt with the lean deserialiser compared 65 of 128 bits wrong, although the
slicer input had a 501 mV eye at the trained tap.
Every word from 30 ns on was right at one latency. The alignment had read the three words from
22 ns, which were taken before the sampling clock ran steadily: the deck powers up from zero, and
the receiver bias, the starving bias of the line and the mux gates settle only after about 20 ns
at tt, while the deserialisers were released at 10 ns.
At ss_hot the clock ran steadily only from 23 ns, and the words were right from 46 ns on.
The release is now at 28 ns and the alignment reads the words from 38 ns.
The bench also stops when no latency matches all twelve alignment bits, so a misaligned start can
no longer pass as bit errors or as a clean compare.

VREF judged at a kick
---------------------

The same run failed its VREF check by 12.4 mV.
VREF at the filter output swings by about 30 mV peak to peak around each sampler decision (two
samplers on one filter), and the check sampled it at the first sampling edge.
Its mean over the first compared word was 1.7 mV off its code's value, and 0.2 mV off after
150 ns.
The check now takes the mean over the four UI around the first compared bit.

VREF ladder starting from zero
------------------------------

With only VREF and the filter output set by ``.ic``, the filter's charge ran into the ladder taps,
which start at 0 V under ``uic``, and VREF was still 16 mV low at 22 ns (37 mV at ss_hot).
The decks now start every ladder tap at its value from the code sweep.

Latency moved by a step at ss_hot
---------------------------------

In the CI run at ss_hot, the three alignment words at the reset tap 9 matched at a latency of
11 UI, and every word after the data tap's step from 9 to 8 matched at 12, so 58 of the 128
compared bits differ at the latency found at tap 9.
The eye at tap 8 was 512 mV and the edge samples compared where the data holds were all right, so
the data itself arrives intact, but the read as the logic would see it fails.
A step from 9 to 10 at tt kept the latency.

The cause was the read deck's start, not the mux or the deserialiser.
The deck started VCTRL at the DLL run's value but left the delay cells' pMOS bias (``vbp``) to
find its own.
That node sits on a MOS capacitor to the receive supply, so it rose with the supply ramp and then
came down only through the starved bias current.
A scratch run of the read deck at ss_hot, stopped after four compared words, measured the master
line by chained crossings at 1177 ps from 20 to 28 ns, 1095 ps from 38 to 50 ns and 1061 ps from
60 to 70 ns, against 994 ps in the DLL run; a scratch run of the clock path alone showed ``vbp`` at
0.94 V at 12 to 24 ns and 0.79 V only after 50 ns.
The alignment words at tap 9 were therefore sampled late, on the far side of a bit boundary, and
the words after the step to tap 8, once the line had settled, one bit earlier.
The sampler's aperture (58 ps at ss_hot, sampler aperture note) moves the centre by half a tap
and was not the cause.

Two changes fix it.

- The receive supply is up from the first instant of the read, scan and write decks, and ``vbp``
  starts at the value that the DLL run settled to (figure ``vbp_lock`` of the start-up deck).
  With the supply ramped, an ``.ic`` on ``vbp`` is applied at 0 V of supply and the node then
  starts a supply's worth high. The same scratch run with both changes gave 1008 ps from 38 to
  50 ns and 993 ps from 50 to 60 ns.
- Words are aligned at the trained taps after the steps, as the logic aligns them after its edge
  loop. Even on a settled line, tap 9 lies within about 150 ps of the bit boundary at ss_hot
  (centre 6.7 from the scan, 6.2 with the aperture), and the alignment there left 2 of its 12
  bits wrong in the scratch run. The compared words follow the alignment words, and the master
  line, VREF and the tap-3 detector are checked from the alignment on.

The scan deck also starts its window at 40 ns now, after the clock path has settled.
The DLL pump stays at code 0 until the release at 28 ns, because the detector sees no steady
clock before it; that alone changed the line at 20 to 28 ns by 12 ps.

Edge slot moved by the steps at ff_cold
---------------------------------------

At ff_cold every data bit was right through the steps from 9 to 11, but 28 of the 64 edge samples
compared after the steps were wrong at the edge slot found at the reset taps (edge tap 5, then 6
and 7).
The edge sample was retimed on the falling edge of the data clock, which comes one UI after the
edge sampler's own clock edge, at the instant the sampler starts its next decision.
The retime held only by the sampler's clock to q, which is shortest at ff_cold, and a step up
delays the falling edge by a tap during the make.
The retime now takes the data clock's rising edge delayed by four inverters (deserialiser edge
retime note).
