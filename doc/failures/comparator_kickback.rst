Comparator kickback moved the ladder and the residue
====================================================

Seen in the whole core at tt (schematic), with the first comparator cut
(pairs W = 12 um, L = 1 um, nf = 4, on the taps and the amplifier outputs directly).

When the seven coarse comparators fired, every tap dropped by up to 0.3 V and took
about 5 ns to recover, and at x = -31.9 LSB c1 decided 1. When the fifteen fine
comparators fired, the amplifier outputs fell by 0.3 to 0.4 V in common mode.
The tail edge pulls the channel charge of all four pair devices from their gates.
On a ladder tap (up to 2.3 kOhm) and on the amplifier output (high common-mode
impedance) this charge does not return within the decision, so the two pairs of a
comparator saw common modes tens of mV apart. The threshold then scales with the
ratio of the pairs' overdrives, and the fine code came out compressed towards 8
(F = 5 where 1 was right).

Fix: pairs of W = 6 um, L = 1 um, nf = 2 (WL 6 um2, about 5 mV sigma), a W = 2 um tail,
and the same 10 kOhm res_high_po plus 20 fF MIM on every gate. The kick now lands
alike on both pairs and reaches the ladder and the amplifier filtered. The lag
replica in front of the coarse flash was removed, because the gate RC of 0.3 ns
now plays its part. A triode-input (Lewis-Gray) latch was also tried: its kick was
a few mV, but its threshold at 375 mV reference difference was off by more than
30 mV, so it was not kept.
