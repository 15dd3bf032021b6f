Fine comparator offset from the gate RC
=======================================

Seen in ``signoff sim signoff/coulisse.toml offset --corner tt`` (30 fixed seeds, schematic).

f12's own threshold spreads by 0.33 LSB sigma at the input (about 21 mV at its pins), where
the pair area alone predicts about 5 mV. The 10 kOhm gate resistors (res_high_po, 0.35 um
wide, 9.1 um long) and 20 fF gate capacitors mismatch by a few percent, so the 0.3 V common
kick of the tail edge lands unequally on the two pairs and becomes offset. The first version
of the bench also folded the residue amplifier's offset into the figure; it now takes the
comparator's own trip point between its pins and prints the whole front end apart.

Fix: the gate RC was removed with the whole 4-input StrongArm front. Every comparator now has
a static, cascoded preamplifier whose pairs each compare one input with one reference
(``xschem/comparator.sch``), so no clocked edge reaches the gates and nothing in front of them
can mismatch. The same bench over the same 30 seeds then gave 0.195 LSB at three sigma
(0.065 LSB sigma, about 4.1 mV at the comparator pins), inside the 0.25 LSB limit.
That figure was for StrongArm inputs of W = 1 um. Cutting them for kick later broke the row
again, see ``latch_offset.rst``.

After the ladder units became two strips in parallel (``precharge_injection.rst``), the
clean-clone run of ``.ci/run`` gave -0.219 to +0.257 LSB over the same 30 seeds (mean +0.019,
three sigma 0.238), against -0.237 to +0.220 before. ladder_dac is the only cell of the
offset bench that changed, so the halved tap resistance behind f12's reference pins moved its
systematic offset by about +0.028 LSB and its spread by 4 %. The cause inside the comparator
was not isolated, and no fix was tried. The bench reads the trip on a ramp of 0.05 LSB a
cycle, so each sample also carries up to 0.025 LSB of quantisation.

With the residue amplifier redrawn (``residue_amp_load.rst``) the same bench gives -0.232 to
+0.234 LSB (clean-clone run 6), inside the limit. The comparator did not change. The
amplifier's output common mode and source impedance are what changed at f12's inputs; which
of them moved the offset was not isolated. The
row is met, and the bench itself is still the one R20 finds unlike the converter.

Offset on the converter core
----------------------------

The ramp bench above held the other fourteen fine comparators in reset, had no coarse flash and
drove its own clocks, so it missed the offset that comes from every latch firing on the real
amplifier and ladder sources. ``benches/offset.sp`` now instantiates ``coulisse_core`` with
clock_gen's phases and the coarse input at x = 4 LSB, and bisects the main input over
8 +- 1.28 LSB in eight conversions of one run (0.01 LSB at the end). The figure is f12's
differential input at the decision instants of the final bracket, over 62.5 mV. A seed whose
decision never flips prints no figure and exits with an error, and ``signoff sim`` then reports
the row as not measured and exits 1 (checked with the window moved to 11 +- 1.28 LSB).

``signoff sim signoff/coulisse.toml offset --corner tt`` (30 seeds, schematic, comparator
unchanged) gave a mean of +0.004 LSB and a sigma of 0.064 LSB (4.0 mV at the comparator's
pins), so mean plus or minus three sigma spans -0.188 to +0.197 LSB, inside the 0.25 LSB limit.
The seeds ran 38 to 60 CPU-s each (47.7 on average). The whole trip at the converter input,
front end included, spans -0.555 to +0.535 LSB over the same seeds.

A DC run of the comparator alone with the bias cell over the same 30 seeds puts 3.6 mV of
sigma in the preamplifier, of which about 3.5 mV is the two input pairs (doubling their width
gave 2.6 mV). The in-circuit 4.0 mV is within the 4.5 mV the cell is allowed, so the pairs
were not enlarged. Larger pairs would add to the 415 fF of comparator gate on each amplifier
output that already keeps the amplifier from settling in its budget
(``residue_amp_load.rst``), and their gate capacitance carries the amplifier's common-mode
step into the ladder (``comparator_preamp_kick.rst``).

Offset after the nbias hold
---------------------------

The kick fix put four 30 x 30 um MIM units on nbias inside the bias cell
(``doc/failures/comparator_preamp_kick.rst``). The bias cell comes first in coulisse_core, and
each added capacitor takes mismatch draws of its own, so from then on every device of the core
draws differently under the same seed. ``signoff sim signoff/coulisse.toml offset --corner tt``
(30 seeds, schematic, ladder_dac extracted) then gave a mean of -0.010 LSB and a sigma of
0.097 LSB (6.1 mV at f12's pins), so mean plus or minus three sigma spans -0.301 to +0.281 LSB
and the row is missed. One seed trips at -0.303 LSB with its bisection converging normally
(x = 7.96 to 7.97 LSB, f12's input -18.9 mV at the trip); without it the sigma would be about
0.08 LSB. The two 30-seed runs, 0.064 and 0.097 LSB, differ by more than 30 samples usually
allow, so part of the change may be real; it was not isolated. Not fixed: wider input pairs
would lower the cell's share, but they add to the amplifier's output load, and the gain rows
keep only 0.003 (ff, 125 C, 1.62 V) to 0.010 (slow_cold) of margin. The row stays on the
open list with these figures.

A second attempt enlarged the StrongArm's input devices M1 and M3 from W = 1, L = 0.6 um to
W = 2, L = 1 um, which cuts their mismatch by 0.55 and puts it further below the preamplifier
gain. The same offset bench (30 seeds, tt, schematic, nbias hold in place) gave a sigma of
0.089 LSB and a mean of -0.002 LSB, so three sigma reached 0.264 LSB, still missed. The seed at
-0.303 LSB moved only to -0.275 LSB, so its offset does not come from the StrongArm. The
change was not kept, since it still misses and the kick, gain and sine rows were not run with
it. The preamplifier's input pairs carry most of the rest, and doubling their width adds roughly 40 fF (an estimate from the gate area)
a comparator to each amplifier output, which the gain rows' margin does not allow; this
belongs with the gain budget of the residue amplifier.
