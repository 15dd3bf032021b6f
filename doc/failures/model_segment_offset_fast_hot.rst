Model codes one low in segment 6 at fast_hot
============================================

Seen in the ramp bench (schematic, ladder extracted,
``signoff sim --out build/signoff/final.ramp.fast_hot signoff/coulisse.toml ramp --corner fast_hot``).
The transistors give one code more than the model at 12 of the 128 steps, against at most 4
for the row model_code_mismatches: every .75 step of segment 6 (16.75 to 23.75 LSB) and the
steps -22.75 to -19.75 LSB of segment 1. Missing codes are 0 and the largest difference is
1 LSB, so the agreement row passes. At tt 1 step differs and at slow_cold 3, all in segment 7.

The model's thresholds sit 0.08 LSB above the step at 16.75 LSB, so in segment 6 the
transistors' residue is offset by at least that much more than the residue block run measured
(+0.029 LSB there, from r = -3 and +3 LSB read at the fine decision with the coarse inputs held
at the segment's centre). A scratch copy of the residue deck with the coarse inputs joined to
the main ones, as in the top level, moved that offset by only 0.01 LSB, and its ramp gave 13 mismatches, so the comparators'
kick on the sampled input is not the cause. That copy was not kept.

Not fixed yet. The next things to check are the fine comparators' thresholds with the residue
still settling at the fine decision, against the static sources of the thresholds deck, and a
third residue in each segment.

Clean-clone run 8, after the smaller clock_gen and the nbias hold, gave 10 differing steps at
fast_hot, 1 at tt and 0 at slow_cold, with the same pattern in segment 6.
