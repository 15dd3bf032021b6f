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
