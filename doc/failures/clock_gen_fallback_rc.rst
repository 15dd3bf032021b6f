RC fallback that did not follow the comparators
===============================================

Seen in scratch runs of ``benches/char/clock_gen_timing.sp`` while clock_gen was cut down
(schematic, slow_cold and fast_hot).

The fine fallback was first made with a res_high_po strip and a MIM from fc_d. At fast_hot
the strip and the MIM are both low, and the fallback ended the hung conversion 0.90 ns
after fclk, 0.6 ps after the normal completion at 1 mV of residue, while at slow_cold it
took 2.39 ns. The comparators' decision time follows the devices, not the passives. The
same cut drove the fclk RC from clkb, which slowed rst by 44 ps at tt.

Fix: two inverters with L = 1.2 um from fc_d set the fallback (1.91 ns at slow_cold and
1.05 ns at fast_hot, 0.25 and 0.10 ns after the normal completion), and fdrv drives the
fclk RC again.
