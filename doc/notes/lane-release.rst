Deserialiser release in the read deck
=====================================

Failure
-------

The first lane run on the logic's codes (``signoff sim signoff/fradq.toml lane --corner ff_cold``,
schematic) sampled at the model's tap 10 and stopped in the word alignment with two bits wrong at
the best latency. Read again with the alignment keeping its best latency, the same waves give 12
wrong bits of 128 and 22 wrong edge samples of 63, while the eye at the data sampler's clock edges
was open by 406 mV. Every wrong bit was a one read as zero, and every one of them was a bit that had
been zero in the word before. The word register and the capture on CK250 were taking a word that had
not fully formed.

Cause
-----

The release of ``deser4`` is launched on CK250 and taken on the next falling edge of the data
``sck``. The design places the take within one UI of the launch, and the counter phase was chosen
so that the word clock and the capture edge keep their distance over that UI and the whole tap span
(deserialiser note).

The read deck released the deserialisers at 28 ns. In that deck the master line runs from about
30 ns, but both mux outputs stay high until about 37 ns at tt and 40 ns at ff_cold before they run
steadily. The launch came at the first CK250 edge at 29.3 ns, and the take waited for the first
falling edge of ``sck_d`` at 39.9 ns, more than two CK250 cycles later. The word clock's phase
against CK250 then lay outside the range that the counter phase was chosen for. The last CI run
at ff_cold had the same late take (first falling edge of ``sck_d`` at 39.87 ns), but its own eye
scan had chosen tap 11, where the capture cleared with a word latency of 14 UI.

Fix
---

The read deck now releases the deserialisers and dividers at 48 ns, with both mux outputs running,
as the logic releases them after lock, and steps to the trained taps from 56 ns. The pump still
leaves code 0 at 28 ns. The read fails when the data sampler's clock does not run steadily over the
four UI before the release, so a late clock can no longer hide behind a lucky tap.

Settled start
-------------

Since the read deck starts from its settled state (lane-cost note), the master line, the slaved
line and both muxes run within 4 ns of the first RCK edge at 0.5 ns, and ``sck_d`` runs steadily
from about 4.4 ns at tt. The deserialisers are released at 9 ns, the dividers at 4.5 ns, and the
steps start at 15 ns, and the check of a steady clock over the four UI before the release stands as
before. In the pre-run at three corners every word matched the latency that the model gave, so
the release was taken on the same ``sck`` edge as in the model; at tt the internal nodes show it
on the first falling edge after the launch (deserialiser model note).
