Comparator latch hysteresis and early completion
================================================

Seen in ``benches/char/comparator_decision.sp`` and ``benches/char/dac_decoder_timing.sp``
(schematic, tt and slow_cold).

The StrongArm nodes first drove a NAND SR latch whose load on xp and xn depended on
its state. At slow_cold, inputs of 1 and 3 mV always gave "down" and only 10 mV
flipped it. The nodes now see two equal small inverters, and a NOR latch runs on
set and clear.

The first up and down flags came from inverters on xp and xn, two gates ahead of q.
At tt the decoder enabled while q7 still held its old value, and sel6 and sel7 were
high together. The flags are now up = NOR(xp, qb) and down = NOR(xn, q), so
completion is seen only once the latch has set.

The decoder's fallback chain first had an even number of inverters, which enabled
the decoder at the start of conversion. It must invert.
