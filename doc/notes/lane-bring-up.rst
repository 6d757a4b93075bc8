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
The cause is not found yet.
A step from 9 to 10 at tt kept the latency.

At ff_cold every data bit was right through the steps from 9 to 11, but 28 of the 64 edge samples
compared after the steps were wrong at the edge slot found at the reset taps (edge tap 5, then 6
and 7). The edge path is retimed on the falling edge of the data clock, whose phase against the
edge clock changes with the steps, so this is the first place to look.
