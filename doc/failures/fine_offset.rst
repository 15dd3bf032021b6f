Fine comparator offset from the gate RC
=======================================

Seen in ``signoff sim signoff/coulisse.toml offset --corner tt`` (30 fixed seeds, schematic).

f12's own threshold spreads by 0.33 LSB sigma at the input (about 21 mV at its pins), where
the pair area alone predicts about 5 mV. The 10 kOhm gate resistors (res_high_po, 0.35 um
wide, 9.1 um long) and 20 fF gate capacitors mismatch by a few percent, so the 0.3 V common
kick of the tail edge lands unequally on the two pairs and becomes offset. The first version
of the bench also folded the residue amplifier's offset into the figure; it now takes the
comparator's own trip point between its pins and prints the whole front end apart.

Fix: the gate RC was removed with the whole 4-input StrongArm front. Every comparator now has
a static, cascoded preamplifier whose pairs each compare one input with one reference
(``xschem/comparator.sch``), so no clocked edge reaches the gates and nothing in front of them
can mismatch. The same bench over the same 30 seeds then gave 0.195 LSB at three sigma
(0.065 LSB sigma, about 4.1 mV at the comparator pins), inside the 0.25 LSB limit.
That figure was for StrongArm inputs of W = 1 um. Cutting them for kick later broke the row
again, see ``latch_offset.rst``.
