Sampler offset ramp
===================

What was seen
-------------

The first version of ``bench/blocks/sampler_offsets.sp`` ramped the pads from 30 mV below code
32's VREF to 30 mV above it and back, at 2 mV a clock cycle. At tt with mismatch on, two of the
sixteen samplers decided high on every cycle of the rising ramp and flipped only on the falling
one, at -15.9 and -17.9 mV, so the bench could not give their offsets. The deck took 59 CPU s for
68 ns (0.87 CPU s a simulated ns).

Cause
-----

VREF is not where the operating point leaves it once the samplers run. At the first clock edges
the kickback of the two samplers on each filter pulls the filtered VREF down by about 20 mV, and
it recovers with the ladder's and filter's time constant (about 20 ns at tt). The pad less VREF
therefore started the rising ramp at about -10 mV instead of -30 mV, and the two samplers with
offsets below that never saw a low input. The falling ramp came later, after VREF had
recovered, and covered the whole range.

The baseline deck ``slicer_offset.sp`` shows the same drop (VREF from 1.264 V to 1.250 V at tt),
but the nominal sampler's offset lies well inside its window.

Fix
---

The ramp now runs down first, from 39 mV above code 32's VREF to 39 mV below it, and then back
up, at 3 mV a cycle. The falling ramp starts while VREF is low, which only widens its upper end,
and both ramps reach their lower end after VREF has recovered. At tt the pad less VREF of the
sixteen samplers spans -31.3 to +56.7 mV on the falling ramp and -31.6 to +41.7 mV on the rising
one (run ``blocks``, tt, schematic). The threshold is
still taken against the sampled pad less VREF of each cycle, so the drift itself does not enter
the offset. The deck runs 60 ns, 53 CPU s alone at tt (0.9 CPU s a simulated ns) and 73 CPU s beside the
other decks of bench ``blocks`` on a busy machine (1.2 CPU s a simulated ns).

A sampler whose offset lies outside the window still fails the bench, as the decisions of one
ramp then never flip.
