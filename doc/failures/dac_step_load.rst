DAC step with the top plates held
=================================

Seen in the first version of ``benches/dac_step.sp`` at tt (schematic of ladder_dac and
sampler).

That version kept the sampler's reset gates on through the DAC step, so the DAC had to
charge the whole 500 fF of C_S through the tap and DAC gate resistance. For C = 2 and 5
the differential source resistance of a tap is 7.5 units (1.05 kOhm a side). The error
4 ns after the select edge was 0.50 LSB of an 11.6 LSB step, twice the limit, which
corresponds to a time constant of about 1.3 ns.

In the converter the reset gates open at the sampling instant, before the precharge
gates, and the top plates float while the DAC moves. The DAC then charges C_S only in
series with the top-plate node. The bench now follows that order, and the error on the
schematic is 0.003 LSB at tt. Note that the DAC meets its 4 ns only while the top-plate
node stays small against C_S. A design that holds the top plates during the DAC step
needs a faster ladder or a later fine decision.
