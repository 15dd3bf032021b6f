Residue gain at ff, 125 C, 1.62 V
=================================

Seen in ``make crossings`` (``benches/char/amp_settle.sp``, schematic,
``doc/results/crossings.txt``): the gain at the fine decision is 3.27 at ff, 125 C and
1.62 V, against 3.71 at fast_hot and 4.00 nominal.

The PMOS load devices have only 0.52 V across them there. The common-mode loop holds the
outputs, but the static differential gain falls. A scratch run with load devices of
L = 3 um (W scaled to keep their overdrive) gave only 3.48, so their output resistance is not
the whole cause.

Fixed by a new amplifier load (``residue_amp_load.rst``). The gain bench now holds this
crossing as a row, and gives 3.885 to 3.955 there (clean-clone run 6).
