Residue gain spread and common-mode sense
=========================================

Seen in scratch runs of the amplifier with the sampler in hold and fifteen preamplifier
front ends as its load (schematic, tt, slow_cold, fast_hot).

With the pair at L = 0.5 um and four degeneration units in parallel, 1/gm made up 70 % of
the degeneration, and the overall gain alpha x A read 3.89, 3.68 and 3.33. The noise bench
then showed alpha at 0.81, because the Miller-multiplied Cgd of a W = 32 um pair adds about
50 fF to C_P. A cascode on the pair drains gated from cmref left the pair in triode at tt
and fast_hot and was not kept. The gain spread at fast_hot came mostly from the PMOS loads
(ro about 5 x R_L). Now the pair is L = 0.35 um, the degeneration is two units in parallel
with three in series, R_L is 2.5 units a side and the PMOS loads are L = 1.5 um.

Triode sense devices on the outputs read the common mode low at r = +-8 (mobility
degradation), which gave 6 to 10 mV of error at tt and fast_hot. Their gates now sit on the
load taps half a unit from the midpoint, which swing a fifth as far, and the error is below
2 mV at every corner.

Scratch runs of amplifier changes must set the supply of each corner. One round ran
slow_cold and fast_hot at 1.8 V and blamed the pair for a compression caused by the PMOS
loads leaving saturation.
