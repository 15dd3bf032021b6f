Sampling edges later than the timing table
==========================================

Seen in ``make clock-timing`` on the clock_gen of commit ee7e575 (schematic, clock_gen among
the real comparators, decoder, ladder and sampler, ``doc/results/clock_gen_timing_before.txt``).

The top-plate reset must open within 0.3 ns of clk falling. rst fell 0.333 ns and rst_b rose
0.350 ns after clk at slow_cold, and rst_b rose 0.318 ns after clk at fast_hot. rst_b is
pulled up by the clk-gated PMOS of its NAND into two 32 um reset PMOS gates, and that PMOS
was 3 um wide. rst came two stages after clk through a 0.42/0.84 um clkb inverter that
also drove the latch and lclk.

Fix: both rst_b pull-ups are 5 um and the clkb inverter is 0.84/1.68 um. rst and rst_b now
follow clk by 0.228 and 0.230 ns at slow_cold, and the coarse clock moved with them.
