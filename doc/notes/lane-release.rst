Deserialiser release in the read deck
=====================================

Failure
-------

The first lane run on the logic's codes at ff_cold (schematic) read 12 wrong bits of 128 and 22
wrong edge samples of 63 at the model's tap 10, with the eye at the data sampler's clock edges open
by 406 mV. Every wrong bit was a one read as zero after a zero, so the capture on CK250 took words
that had not fully formed.

Cause
-----

The release of ``deser4`` is launched on CK250 and taken on the next falling edge of the data
``sck``, and the counter phase holds the word clock clear of the capture edge only when the take
lies within one UI of the launch (deserialiser note). The deck released the deserialisers before
both muxes ran steadily, so the take waited more than two CK250 cycles.

Fix
---

The read deck releases the deserialisers at 9 ns, with both muxes running since about 4.4 ns at tt,
as the logic releases them after lock, and fails when the data sampler's clock does not run steadily
over the four UI before the release. The dividers leave reset with ``rst_n`` at 4.5 ns, half a UI
ahead of a ``ck1g`` edge, so CK250 runs while ``rx_rst`` holds the deserialisers, and the deck fails
when it does not. At three corners every word then matched the latency that the model gave.
