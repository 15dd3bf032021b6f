Preamplifier kick through a cascode in triode
=============================================

Seen in ``benches/kick.sp`` (scratch runs through plain ngspice, schematic, tt and fast_hot).

With minimum-length cascodes and a 100 fF cascode gate capacitor the taps moved 2.5 mV at tt
when the fine flash fired and reset. Cascodes of L = 0.5 um, a 400 fF gate capacitor and a
StrongArm input of W = 1 um brought the balanced case down to about 0.1 mV a comparator, but
the bench still gave 1.7 mV, mostly on the upper taps and on the amplifier outputs. A
comparator far from its threshold steers both tail currents into one load, so that node drops
about 0.7 V at tt, its cascode falls into triode, and the kick reaches the gates of the two
devices that carry the whole tail (refp above the input, refn above inn).

Fix: two minimum pfet_01v8_lvt diodes with the body on the source clamp the preamplifier
outputs to about 0.6 V apart. ``signoff sim signoff/coulisse.toml kick`` (schematic) then gave
kick_mv = 0.61 at tt and 0.22 at slow_cold. At fast_hot the clamp still leaves the loaded
cascode without margin and the bench gave 3.67 mV (0.57 mV at the fine decision instants), so
the kick row is not met there. A lower cascode gate (100 kOhm) halved it to 1.9 mV
but broke the pairs at ff, 125 C, 1.62 V, so it was not kept.

Second fix: an nfet_01v8_lvt of W = 4 um, L = 0.15 um from vdd to each preamplifier output,
with its gate on the cascode bias, takes the surplus current once an output falls a threshold
below the cascode gate. The loaded cascode then stays in saturation, and the StrongArm input
devices were cut from W = 1 um to W = 0.5 um (L = 0.3 um). ``signoff sim`` (schematic) gave
the following.

=============================================  =========  =========
Cell                                           tt (mV)    fast_hot (mV)
=============================================  =========  =========
clamp, StrongArm input W = 0.5 um, L = 0.3 um  0.26       1.14
clamp, StrongArm input W = 0.42, L = 0.15 um   0.17       0.995
=============================================  =========  =========

With the clamp the taps move less than 0.4 mV at fast_hot, and the residue amplifier outputs
carry the remaining kick (about 0.77 mV of it at the fine decision instants). A wider clamp
(W = 8 um, StrongArm input W = 1 um) gave 1.36 mV against 1.38 mV, so the rest does not come
from the cascodes. The minimum StrongArm input also met slow_cold (0.056 mV) but was not kept, because its latch
offset has not been checked against the fine_offset row. The cell keeps W = 0.5 um, L = 0.3 um,
and the kick row is still not met at fast_hot.

Third attempt: the StrongArm input grew to W = 2 um, L = 0.3 um for offset
(``latch_offset.rst``), with the pairs halved to W = 15 um and the residue amplifier's
C_C moved to its load midpoint. A scratch run of the kick bench at fast_hot gave 1.21 mV,
now shared by the taps (1.11 mV on tap48) and the amplifier outputs (1.21 mV), with 0.11 mV
left at the fine decision instants. The waveforms showed the worst departure at the reset edge:
the StrongArm's drains return to vdd and lift both preamplifier outputs by about 150 mV through
the input devices' overlap, the cascode gate moves 4 mV, and the pair tails follow. A narrower
StrongArm input of the same area (W = 1 um, L = 0.6 um) gave 1.11 mV and a 20 x 20 um cascode
gate capacitor 1.02 mV in scratch runs, and the cell keeps both. With the wider sampler reset
gates of ``sampler_reset_lag.rst`` the clean-clone run gave 0.55 mV at tt, 0.26 mV at slow_cold
and 1.35 mV at fast_hot. The kick row stayed open at fast_hot.

The residue amplifier was then redrawn with strip pull-ups to a regulated node
(``residue_amp_load.rst``). Those pull-ups give the output common mode a resistive path of its
own, so the reset charge no longer waits for the CMFB loop. The kick bench gives 0.45, 0.31
and 0.96 mV at tt, slow_cold and fast_hot (clean-clone run 6), and 0.96 mV at ff, 125 C,
1.62 V (``make crossings``). The comparator itself is unchanged.

The first version of the bench stopped with "Timestep too small" at the first clock edge
after the 200 ns quiet stretch. The transient now has a 0.2 ns maximum step, and the clocks are
piecewise-linear sources.

Kick on the converter core
--------------------------

The earlier kick bench drove the comparators with its own clocks, held the DAC and the
sampler still and added its own tap capacitance, so it did not judge the converter as built.
``benches/kick.sp`` now instantiates ``coulisse_core`` with clock_gen's phases, with both inputs
at x = 4 LSB (DAC level 4, so the residue is zero). Read from the waveforms at tt (scratch run
of the same deck), the end of each conversion lifts tap28, tap32 and tap36 by about 50 mV as the
DAC gates open and the fine latches reset at the same instant, and the taps are back within
0.5 mV before the next sampling instant. The sampling instant moves the amplifier outputs by up
to 15 mV in common mode. Neither can be told apart from the comparators in time, so the bench
reads the taps at every coarse and fine decision instant against their value with clk held high
(every comparator in reset), and every tap and both amplifier outputs while the fine latches
fire (fclk rising to cnv falling) against their value just before, less the slope of the
nanosecond before. ``kick_mv`` is the larger of the two.

``signoff sim signoff/coulisse.toml kick --corner C`` (schematic, comparator unchanged) gave
the following.

===========================  ===================  =================  =========
point                        taps at a decision   fine latches fire  kick_mv
===========================  ===================  =================  =========
tt                           0.481 mV             0.470 mV           0.481 mV
slow_cold                    0.228 mV             0.159 mV           0.228 mV
fast_hot                     1.165 mV             0.632 mV           1.165 mV
ss, -40 C, 1.98 V            0.425 mV             0.299 mV           0.425 mV
ff, 125 C, 1.62 V            1.483 mV             0.639 mV           1.483 mV
===========================  ===================  =================  =========

The row is missed at fast_hot and at ff, 125 C, 1.62 V. There the mid-ladder taps move most
(tap20 1.48 mV, tap4 and tap60 about 0.5 mV), and a scratch run of the same deck shows every
tap lowest at the coarse decision. The coarse latches cannot be the cause, since the taps are read as
cclk crosses half the supply, before the latches have moved. The fine latches' reset is not the
cause either, because the taps are back within 0.3 mV before each sampling instant. After the top-plate reset gates open, the
top plates rise by about 40 mV in common mode and the DAC nodes follow by up to 13 mV, then
fall to 22 mV below idle as the precharge gates open. The taps follow the DAC nodes at about a
sixth of their swing (dacp falls 11 mV and tap32 2.1 mV between 70.6 and 71.0 ns, cclk
crossing half the supply at 70.94 ns), which points at the DAC gates' capacitance to the
taps. That path was not isolated further. The comparators' own share is small: with the pairs at W = 7.5, 15 and 24 um (scratch
runs, seven taps read) the worst tap at a decision was 1.45, 1.38 and 1.08 mV, so more gate on
the taps lowers it rather than raises it. The dummy devices on the preamplifier outputs that
were planned against the latch reset would not act on this path, and were not tried.

Reset step on the bias lines
----------------------------

The path was isolated with scratch copies of the fast_hot deck run at ff, 125 C, 1.62 V
through plain ngspice, ladder_dac extracted. Each copy ran two conversions, where the
unchanged deck gives 1.22 mV at a decision. The ideal sources below exist only in those
copies.

===========================================================  =======================
scratch change                                               taps at a decision
===========================================================  =======================
none                                                         1.22 mV
fine comparators on a fixed copy of the outputs' idle level  0.72 mV (tap20 0.27 mV)
DAC gate PMOS bodies on vdd in place of their taps           1.39 mV
residue amplifier tails on a fixed nbias                     0.72 mV
sampler reset gates to a fixed vcma                          0.73 mV
both of the last two                                         0.42 mV
vcma held by 7.2 pF in place of 1.8 pF                       0.88 mV
reset PMOS bodies on vdd in place of vcma                    1.01 mV
reset PMOS at W = 16 um in place of 32 um                    0.47 mV
half-size PMOS dummies on the top plates, gate on rst        0.28 mV
the same with half-size NMOS dummies, gate on rst_b          0.19 mV
===========================================================  =======================

The DAC nodes are not the path. The fine comparators are, through the amplifier outputs.
When the reset gates open at ff, 125 C, 1.62 V, the PMOS channel charge lifts the top plates
by 52 mV in common mode and vcma by 57 mV, since vcma carried only 1.8 pF for both gates.
The amplifier's source nodes follow by 45 mV. The charge for their capacitance is drawn
through the input pair from the outputs, and the overlap of the tail devices lifts nbias by
1.2 mV, which raises every tail current on the line. The outputs fall 6 mV in common mode by
the coarse decision. In each fine preamplifier an output and a tap share a tail, so the tail
follows the output down and the tap device draws charge from its tap. The ladder answers
with a time constant near 1 ns, so every tap reads low at the coarse decision, most at
mid-ladder.

The dummies cancel the step where it arises, but each dummy's channel stays on through the
hold phase and adds about 50 fF to its top plate. The gain rows leave 0.4 % below the lowest
gain at slow_cold and 0.15 % at ff, 125 C, 1.62 V, so the dummies were not kept. A narrower
reset PMOS lowers the charge but sets the held input's lag at slow_cold
(``sampler_reset_lag.rst``) and raises alpha, so it was not kept either.

The first fix held vcma with four 30 x 30 um MIM units (7.2 pF) and nbias with two (3.6 pF).
The kick bench gave 0.454, 0.323 and 0.617 mV at tt, slow_cold and fast_hot, 0.496 mV at
ss, -40 C, 1.98 V and 0.678 mV at ff, 125 C, 1.62 V. vcma then sagged less over the
conversions, the top plates were held about 15 mV higher in common mode, and the gain bench
gave 3.872 at ff, 125 C, 1.62 V against 3.88 (3.886 before), 3.924 at fast_hot (3.947) and
3.892 at slow_cold (3.896). vcma was therefore left at 1.8 pF. Two vcma units with two nbias
units gave 3.876 in a scratch run of the gain bench, so the gain at that point moves with any
change to vcma.

Fix: four 30 x 30 um MIM units (7.2 pF) from nbias to vss in the bias cell. nbias then
rises 0.25 mV at the first coarse decision of a scratch run at ff, 125 C, 1.62 V in place of
1.2 mV, the outputs fall 4.6 mV in common mode in place of 6.2 mV, and tap20 reads 0.83 mV
low in place of 1.21 mV. Every tap is within 0.15 mV of idle at the fine decisions. The
top-plate step itself is unchanged.

``signoff sim -j 2 signoff/coulisse.toml kick --corner C`` (schematic, ladder_dac extracted)
gave the following.

===========================  ===================  =================  =========  =========
point                        taps at a decision   fine latches fire  kick_mv    before
===========================  ===================  =================  =========  =========
tt                           0.257 mV             0.453 mV           0.453 mV   0.481 mV
slow_cold                    0.323 mV             0.165 mV           0.323 mV   0.228 mV
fast_hot                     0.649 mV             0.613 mV           0.649 mV   1.165 mV
ss, -40 C, 1.98 V            0.419 mV             0.319 mV           0.419 mV   0.425 mV
ff, 125 C, 1.62 V            0.887 mV             0.640 mV           0.887 mV   1.483 mV
===========================  ===================  =================  =========  =========

The row is met at every corner and both crossings, with 0.11 mV to spare at ff, 125 C,
1.62 V. The fine latches' own firing is now the larger term at tt.

At slow_cold the top plates step by only 2 mV, and the taps already sit up to 0.6 mV above
idle just before each sampling instant. The nbias kick used to pull them down by about
0.3 mV before the coarse decision, and it now pulls them down by 0.15 mV, so the worst
departure there (tap20 at the second conversion) rose from 0.228 to 0.321 mV in a scratch
run of the same deck.

Without the nbias kick the amplifier's tails carry slightly less current at the fine
decision, so the gain bench reads a little lower.

===========================  ===============  ===============
point                        gain             before
===========================  ===============  ===============
slow_cold                    3.890 to 3.979   3.896 to 3.981
fast_hot                     3.941 to 3.998   3.947 to 4.001
ss, -40 C, 1.98 V            3.922 to 4.001   3.927 to 4.003
ff, 125 C, 1.62 V            3.883 to 3.954   3.886 to 3.956
===========================  ===============  ===============

The lowest gain at ff, 125 C, 1.62 V is 0.003 above its 3.88 limit.

``signoff sim -j 2 signoff/coulisse.toml offset --corner tt --samples 10`` put the mean plus or minus three sigma at -0.286 to
+0.303 LSB (sigma 0.098 LSB), where the same command before the change gave -0.226 to +0.123
LSB (sigma 0.058 LSB). The four added MIM instances each take a mismatch draw, so every seed
after the bias cell draws differently, and the front-end offsets of the ten seeds differ
seed by seed between the two runs. With mismatch off, the fine offset of the first seed's
deck moved from +0.003 to +0.020 LSB (scratch runs). The fine_offset row is judged on 30
seeds, which were not run here.
