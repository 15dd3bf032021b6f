Decoder fallback later than the timing table
============================================

Seen in ``make clock-timing`` on the dac_decoder of commit ee7e575, with comparator c4's
up and down left open in the hung copy (``doc/results/clock_gen_timing_before.txt``).

When a coarse comparator never completes, the decoder must enable the select on its
fallback at about 3.0 ns after clk falls. Five L = 0.8 um inverters from cnv enabled it
at 2.97 ns at tt but 4.17 ns at slow_cold, and 2.52 ns at fast_hot.

Fix: a 0.35 um res_high_po strip, 42 um long (43 kOhm at tt), and a 5 x 5 um MIM (53 fF)
on cnv set the fallback, two devices in place of ten. The select now comes 2.71 ns after
clk at tt, 3.87 ns at slow_cold and 2.05 ns at fast_hot. A first cut with a 1.41 um strip
of about 6 kOhm and a 10 x 10 um MIM drew up to 0.3 mA from cnv and slowed its falling
edge, so the reset closed 0.16 ns before the DAC opened at slow_cold. The narrow strip
draws under 45 uA.
