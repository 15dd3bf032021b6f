Fine fallback too slow, coarse clock too late
=============================================

Seen in ``benches/char/clock_gen_timing.sp`` (clock_gen alone with a stand-in completion,
schematic, tt, slow_cold and fast_hot).

The first cut ended a hung conversion 5.45 ns after fclk at slow_cold, against a 2.5 ns
target, because the fallback chain had eight long-channel (L = 1 um) stages. The same cut
fired cclk 228 ps after the sampling instant at slow_cold, over the 50 to 150 ps window,
because cclk followed rst through four inverters.

Fix: four long-channel stages (2.47 ns at slow_cold, 1.82 ns at tt, 1.59 ns at fast_hot)
and a two-stage cclk driver (154 ps at slow_cold, 58 ps at tt, 19 ps at fast_hot).
At fast_hot cclk now fires 19 ps after the sampling instant, under the 50 ps floor, which
costs coarse skew budget but stays within the redundancy.
