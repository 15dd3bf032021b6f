Top-node regulator phase margin
===============================

Seen in a loop-break run of the residue amplifier inside coulisse_core (schematic), on the
amplifier's own bias, ladder and loads, in the track state. That run is not one of the
project's benches and was not repeated in this repository. The loop was broken at the gate of
the pass device Mt with the CMFB closed and read by Middlebrook's double injection. The
phase margin misses the 60 deg of regulator_stability at tt, and the DC loop gain is lower
at fast_hot.

Not fixed yet, and the cause is not isolated. The cmfb bench does not print
regulator_phase_margin_deg, so the row fails in sign-off and stands in ``signoff/pending``.
