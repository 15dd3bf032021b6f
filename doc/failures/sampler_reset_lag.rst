Held input lagging the sampling edge
====================================

Seen in ``signoff run signoff/coulisse.toml`` (sine at slow_cold, schematic with ladder_dac
extracted): 26.7 dB, while tt gave 38.4 dB and fast_hot 36.6 dB. Codes were off by 4 to 9
LSB, with the sign of the input's slope.

The waveforms of the first thirteen conversions at slow_cold (a scratch copy of the sine
bench that writes them) showed the top plates 3.5 to 5.5 LSB apart while reset was still
closed. Each top plate goes to vcma through its own reset gate, so with the bottom plate
following the input the plate sits R_on C_S times the input's slope away from vcma. With
NMOS gates of W = 4 um and PMOS gates of W = 8 um, R_on was about 1.4 kOhm at tt and more at
slow_cold, where rst reaches only 0.65 V above vcma. The held residue therefore referred to
the input about a nanosecond before the edge. ``make skew-run`` (``benches/char/skew.sp``)
measured the main-path instant at -0.53 ns at tt and -1.05 ns at slow_cold, with the coarse
instant at +0.35 ns and +0.65 ns, a skew of 0.88 ns and 1.70 ns against 0.45 ns. The coarse
decision then landed outside the 4 LSB redundancy at the steep parts of the sine.

Fix: reset gates four times wider (NMOS W = 16 um, PMOS W = 32 um), and the coarse clock
now fires a few gate delays after the sampling instant, with the four-unit poly RC and its
gate capacitor taken out. The wider gates lowered alpha from 0.846 to 0.817, so one series
unit was taken out of the degeneration (two units in parallel with two in series) and the
hold gain returned to 4.02 at tt. Scratch runs of the skew bench gave the following.

=====================================  ===========  ===========  ===========
Coarse clock                           tt           slow_cold    fast_hot
=====================================  ===========  ===========  ===========
one poly unit and C_D                  0.26 ns      0.66 ns      0.31 ns
C_D alone                              0.26 ns      0.57 ns      0.31 ns
neither (kept)                         0.07 ns      0.27 ns      0.13 ns
=====================================  ===========  ===========  ===========

With the wider gates the main-path instant moved to -0.12 ns at tt and -0.32 ns at
slow_cold. The coarse latches now fire before the preamplifier has settled on the input of
the sampling instant, and the preamplifier's own lag makes the coarse decision refer to an
instant close to the one the top plates hold. ``doc/results/skew.txt`` holds the committed
run.
