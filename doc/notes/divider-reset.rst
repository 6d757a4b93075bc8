Divider reset
=============

Failing case: with the dividers of ``fradq_clock`` and ``fradq_write`` reset by ``rx_rst``, every
case of the logic bench failed (the testbench of commit eb8bee9 on the netlist of d0cf4e7): no
CK125 edge after the release of ``rst_n``, the sequencer in ``RESET`` and ``rx_rst`` high.

Cause: the logic sets ``rx_rst`` with ``rst_n`` from a CK250 flop and lowers it only in
``RX_RELEASE``, after steps that all need CK125, so the dividers that clock it never started. Every
transistor deck drove ``rx_rst`` from a bench source and the model's dividers ignored it, so no
bench saw the loop.

Fix: ``rst_n`` resets the dividers through an inverter in the slice, and ``rx_rst`` releases only
the deserialisers and the serialiser. The model's dividers take the reset that the netlist gives
them (logic bench note), and case ``reset_retrain`` with rows ``divider_after_reset`` and
``divider_in_retrain`` holds it.

Retrain: ``reset_retrain`` then stopped on 8 model assertions (no sampling edge in one RCK cycle on
every bit) at the retrain, because ``dll_rst`` and ``rx_rst`` rose on the same CK125 edge and
``rx_rst`` reaches the deserialisers a CK250 register later, so the DLL reset moved the sampler
clocks while they still ran. The sequencer now raises ``rx_rst`` on entering ``RETURN``.

Deck releases: a divider release within a flop's recovery window of a ``ck1g`` edge may take either
edge and move CK250 by one UI, and a serialiser released while CK250 is low but about to rise never
sees it low and loses its first word (1 write error of 128 at ff_cold in a trial). The read deck
releases the dividers half a UI ahead of a ``ck1g`` edge, and the write deck releases the dividers
and the serialiser together, also half a UI ahead of an edge (lane release note).
