Residue amplifier settling into the real fine comparators
=========================================================

The amplifier settling testbench (benches/char/amp_settle.sp) now loads the outputs with fifteen
comparator cells on their own fine taps, clock held low, in place of the small pair that
stood in for them. Each cell puts a W = 30 um, L = 0.5 um pair gate on outp or outn, and the
outputs settle far slower than they did with the stand-in.

The table gives the gain at the fine decision instant (31 ns in the testbench) for r = 4 LSB, with
the schematic cells as committed before this change.

============  ==============  ===================  ==========
Corner        Settled gain    Settling error (%)   Power (mW)
============  ==============  ===================  ==========
tt            3.657           -8.99                0.964
slow_cold     3.622           -11.14               0.611
fast_hot      3.544           -6.67                1.689
============  ==============  ===================  ==========

The tt figure agrees with the gain of about 3.8 seen by the fine flash in the ladder run. The
gain falls short because the amplifier has not settled, not because R_L/R_S is wrong, so the
ratio was left alone. Reaching 1 % settling needs roughly twice the output bandwidth, which at
the present R_L means about twice the amplifier current and breaks the 1 mW budget. Smaller
pairs in the comparator cell, a later fine clock or a lower R_L with more pair current must
be traded against each other at the converter level before the cell is resized.

The cmfb, noise and bias testbenches and the clock_gen timing testbench also carry the real
comparator cells now. In cmfb.sp and noise.sp their references sit at cmref rather than on
the fine taps.

Fix: two changes, each tried alone first with ``make amp-settle`` cells in scratch runs at tt.

=====================================================  =====================
Change                                                 settling error at tt
=====================================================  =====================
none (as committed)                                    -9.0 %
C_C moved from the outputs to the load midpoint        -5.6 %
comparator pairs halved to W = 15 um                   -2.6 %
both                                                   -0.86 %
=====================================================  =====================

The common-mode Miller capacitors C1 and C2 ran from each output to the cmfb node. For a
differential signal the cmfb node stands still, so each output carried their full 160 fF.
They now run from the midpoint of R_L, which carries only the common mode, so the
differential output no longer sees them and they act through R_L/2 in the common-mode loop.
The comparator pairs were halved to W = 15 um, L = 0.5 um, and the StrongArm grew to keep
the offset (``latch_offset.rst``).

With both, the scratch runs gave a settled gain at the fine decision of 4.024 at slow_cold
(-1.29 %) and 3.776 at fast_hot (-0.59 %), and the common-mode loop kept 86.5 deg of phase
margin at tt, 84.4 deg at slow_cold and 83.3 deg at fast_hot. The 9 x 9 um capacitors at
the midpoint with the W = 30 um pairs had left only 43.4 deg at fast_hot. Note that fast_hot
settles within 1 % of a lower static gain, about 3.80, because the PMOS load devices' output
resistance (about 15 R_L there) shunts R_L.
