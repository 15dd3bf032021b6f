Co-simulated decks at half their truncation tolerance
=====================================================

Seen in the sine bench at tt (schematic, ladder_dac extracted): one run took 912 CPU-seconds
for 68 conversions, where the same transient without the output stage took about 0.28 s a
nanosecond.

ngspice lowers trtol from 7 to 1 as soon as a deck holds an XSPICE device (it says "Reducing
trtol to 1 for xspice 'A' devices" in the log). The output stage is co-simulated through one
d_cosim device, so every whole-converter deck ran with a truncation error bound seven times
tighter than the analog circuit needs, and took about twice the time steps.

Fix: every co-simulated deck sets ``xtrtol=7`` in its ``.control`` block before the transient,
and bounds the step at 0.5 ns. The sine at tt then took 437 CPU-seconds with the same 64 codes,
37.134 dB and 2.531 mW (2.524 mW before). The gain bench at tt went from 87 to 42 CPU-seconds,
with the overall gain 4.0207 to 4.0711 (4.0198 to 4.0697 before).
