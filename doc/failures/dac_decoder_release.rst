DAC released after the reset closed
===================================

Seen in scratch runs of ``benches/char/clock_gen_timing.sp`` while dac_decoder was cut down
(schematic, slow_cold and fast_hot).

The first smaller decoder ended each select through an enable gate, an enable inverter,
a three-input NAND with 1.5 um pull-ups driving sel_b, and the sel inverter. At slow_cold
the select opened 1.0 ns after cnv fell, and the reset closed 0.15 ns before it. At
fast_hot the same path left the reset closing 0.05 ns before the DAC opened.

Fix: each select is a NOR of en_b, the inverted q_k and q_k+1, with a 2 um NMOS on en_b
and 6 um PMOS in the stack, and sel_b is its inverter. The enable inverter is gone, so a
select opens two stages after cnv falls. d3, which delays the reset behind cnv, has
L = 0.25 um.
