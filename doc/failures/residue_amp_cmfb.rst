Residue amplifier common mode and bias start-up
===============================================

Seen in ``benches/cmfb.sp``, ``benches/bias.sp`` and ``benches/char/amp_dc.sp`` (schematic).

A CMFB whose mirror diode drove the load gates left -59 mV of common-mode error at tt,
because the static error is about twice the triode overdrive times the current
mismatch whatever the mirror ratio. A high-gain first stage now drives the load gates
directly, compensated by MIM Miller capacitors from each output.

A triode sense with its sources on vss and no tail gave 35 to 56 mV of offset, since its
branch current did not track the load current. The sense tail from nbias was restored
and the mirror sized at the load's current density.

With loads to vdd, ss at -40 C and 1.98 V would need the loads to drop 0.88 V at the
lowest bias current, and PMOS devices that can only add current switch off there
(output common mode near 1.38 V). The loads now run to a floating midpoint and the PMOS
sources carry all the common-mode current.

The first bias core tracked the supply by about 17 %/V and took 8 us to settle on a
100 us ramp. A cascode gated by vcma on the multiplier's second branch and L = 4 um
PMOS mirrors brought it to 0.8 us at tt and 1.5 us at slow_cold; fast_hot still misses.

In .op the floating top plates leaked down to about 0.52 V and starved the pair, so the
cmfb and noise benches hold them at vcma through 1 GOhm bench resistors.
