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
