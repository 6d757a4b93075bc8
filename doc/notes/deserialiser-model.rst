Deserialiser model and the lane's word latency
==============================================

The read deck compares its words at the word latency and edge slot that the logic's training on the
model found, with no search of its own. For that the model's deserialiser must form and capture its
words as ``deser4`` does, and its thresholds must come from block runs of the same corner.

Structure
---------

``deser4`` launches its release on the common CK250 with a ``dffrq`` whose input is tied high, and
takes it on the falling edge of its own ``sck`` with a second ``dffrq``. The counter leaves reset one
clock to q later and its ``count_a`` rises on the next falling edge of ``sck``, one UI after the
take. The word register loads the shift register on that edge. The shift flop samples the sampler's
output on each rising edge, a sampler clock to q after the decision before, so the first word holds
the four decisions up to the one whose clock edge took the release. The capture flops take the word
on the first CK250 edge at least a setup after the word register changed, and the logic takes it
from them one CK250 cycle later.

The model now follows that sequence (the Deserialiser paragraph of the model document). Two
thresholds carry the circuit:

- ``deser_take_ps``, from the launching CK250 edge to the earliest falling ``sck`` edge that takes
  the release: the launch flop's clock to q and the take flop's capture boundary.
- ``deser_capture_ps``, from the word clock to the earliest CK250 edge that captures the word: the
  counter's and the word flop's clock to q and the capture flop's capture boundary.

Bench ``blocks`` measures both flops in ``blocks/flop_timing.sp`` at each corner. The capture
boundary, the data-to-clock offset under which a flop no longer takes its data, decides which edge
takes a change, so the thresholds use it. The setup, where clock to q has grown by 10 %, is printed
beside it as a margin.

The model hands its sampler decisions to the deserialiser up to three UI before their instants,
because the slaved line and the mux delay the sampling clock by that much. The model therefore
works out the launch edge from the divider's phase as soon as ``rx_rst`` falls, keeps the last
eight decisions, and finds the take among them.

Latency
-------

The lane counts its word latency in UI from a bit's launch at the memory end to the CK250 edge at
which it reads the word, just before that edge. The model prints the same quantity for the lane's
bit (bit 2, skew-free with both neighbours 0.5 UI late) as ``lane_latency_ui``, taking word 0's
first bit, its launch ``rck_channel_ps`` ahead of its RCK edge at the pads, and the CK250 edge
after word 0's capture. The edge slot is the edge sample's boundary against its data bit, which is
0 by construction and is printed as ``lane_edge_slot``.

Failures on the way
-------------------

- The first version took the release from the first decision whose falling edge came after the
  launch plus the threshold. The decisions reach the deserialiser ahead of their instants, so the
  launch was not yet known when the right decision arrived, and the take moved about two UI late.
  The logic bench caught it: cases ``mode_change``, ``track_3_4`` and ``gearbox_random`` raised
  "word completes after its capture edge" once tracking moved the word clock by a tap or two. The
  launch is now worked out ahead and the take found among the kept decisions, and all 16 cases pass.
- The first lane run at tt on the model's latency (``signoff sim signoff/fradq.toml lane --corner
  tt``) read 65 of 128 bits wrong at the model's 8 UI, and a search over the same waves found every
  bit right at 12 UI. Internal nodes of a 24 ns rerun of the same deck showed the take on the
  falling edge at 10.761 ns, ``count_a`` rising at 12.072 ns and the capture on the CK250 edge at
  14.415 ns, as the model has it. The model had counted to the capture edge, while the lane reads
  the word just before the next CK250 edge. The model now counts to that edge.
- The same rerun showed the release taken with only 97 ps from ``release0`` to the falling ``sck``
  edge at tt, under the 120 ps setup of the first flop deck, with the take flop's clock to q
  stretched to 229 ps. The thresholds were first built from the setup and then moved to the capture
  boundary, and the flop deck now clocks each pair from an ``inv1`` of its own, because nineteen
  pairs on one ``inv4`` slowed its edge and lengthened clock to q by 25 ps.

Cost
----

``blocks/flop_timing.sp`` takes about 8 CPU s at tt (3.8 ns, 19 pairs of flops).
