Common-mode sweep of the cmfb bench past its time-out
=====================================================

Seen in the clean-clone run of ``.ci/run`` (``doc/results/ci.txt``): cmfb at slow_cold had not
finished after 30 minutes, so cmfb_stability could not be judged there.

The loop-gain probe opens the metal separator R1 with alter, and the bench then ran its static
sweep over r = -8..8 with the separator still open. With the held amplifier's loop open, every
point of the 233-point sweep needed gmin stepping under the sign-off command.

Fix: the separator is closed again (one square of metal1) before the sweep, and the sweep takes
1 LSB steps with its end measures just inside the ends. ``signoff sim signoff/coulisse.toml cmfb
--corner slow_cold`` (schematic) then finished in about 9 minutes with 84.4 deg and 1.24 mV.

The closed separator was not the whole cause. With every comparator of the core on the
outputs and taps, the 17-point sweep still fell back to gmin stepping at each point, and one
run at slow_cold took about 5 minutes of CPU. A DC sweep starts its first point afresh, and at
-40 C the nodes of the 22 comparators held in reset are tied to the rest of the circuit only by
leakage, so Newton's method found no way back from a step without gmin. Raising gmin to
1e-10 S made each point converge, but moved the output common mode by 0.6 mV, and an rshunt of
1 GOhm converged on a state with the outputs at 1.6 V. Neither was kept.

Fix: the bench solves the operating point once, from nodesets on the amplifier and on every
latch, and then runs a 3.45 us transient in which the held residue steps through r = -8..8,
200 ns a step, with the plates held through 1 kOhm. The capacitors keep each time point next
to the last, so no point needs gmin stepping. At slow_cold, 1.62 V a separate operating point
at r = -8 and r = -7 gave 1.944 and 5.089 mV, the transient 1.912 and 5.047 mV. With
``signoff sim signoff/coulisse.toml cmfb --corner slow_cold`` (schematic) the bench took
77 CPU-seconds (47 at 1.98 V), with 85.87 deg and 4.107 mV at ss, -40 C, 1.98 V.
