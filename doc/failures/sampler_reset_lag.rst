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
now fires a few gate delays after the sampling instant instead of through a four-unit poly
RC. The wider gates lowered alpha from 0.846 to 0.817, so one series unit was taken out of
the degeneration (two units in parallel with two in series) and the hold gain returned to
4.02 at tt. Scratch runs of the skew bench then gave the following.

===========  =================  ===============  ==========
Corner       coarse instant     main instant     skew
===========  =================  ===============  ==========
tt           +0.15 ns           -0.11 ns         0.26 ns
slow_cold    +0.25 ns           -0.32 ns         0.57 ns
fast_hot     +0.35 ns           +0.04 ns         0.31 ns
===========  =================  ===============  ==========

slow_cold still exceeds the 0.45 ns budget. ``doc/results/skew.txt`` holds the committed
run.
