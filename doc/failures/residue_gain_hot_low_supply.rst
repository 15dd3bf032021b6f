Residue gain at ff, 125 C, 1.62 V
=================================

Seen in ``make crossings`` (``benches/char/amp_settle.sp``, schematic,
``doc/results/crossings.txt``): the gain at the fine decision is 3.27 at ff, 125 C and
1.62 V, against 3.71 at fast_hot and 4.00 nominal.

The PMOS load devices have only 0.52 V across them there. The common-mode loop holds the
outputs, but the static differential gain falls. A scratch run with load devices of
L = 3 um (W scaled to keep their overdrive) gave only 3.48, so their output resistance is not
the whole cause.

Not fixed. The case is listed in ``signoff/pending`` as crossing_fast_hot_low_supply.
