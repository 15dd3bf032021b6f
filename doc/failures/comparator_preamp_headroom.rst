Preamplifier headroom at ff, 125 C
==================================

Seen in a DC and AC scratch run of the first preamplifier cut (schematic, real bias cell), with
the pairs on 37 kOhm res_high_po loads and the cascode gates on vdd.

The constant-gm current rises to about 2.2 times its typical value at ff, 125 C, while gm/Id of
the weakly inverted pairs falls from 24 to 18, so the load drop at balance grew from 0.42 V at
tt to 0.65 V. The cascodes then sat in triode (Vds about 50 mV) at both 1.62 V and 1.98 V,
which passes the latch kick straight to the pair drains. A cascode gate set a fixed fraction of
the drop below vdd saved 1.98 V but left the pairs in triode at 1.62 V with 1.32 V inputs
(preamplifier gain 0.5 at k = 7).

Fix: PMOS bleed sources (1 uA reference, 3.4 uA a side at tt, about 0.3 of the tail current)
carry part of the pair current, so the loads drop 30% less at the same gain, and the cascode
gate is taken only 25 kOhm x 1 uA below vdd. At ff, 125 C, 1.62 V the gain at k = 7 is 3.7 and
the pairs keep about 0 V of Vds margin at 1.32 V inputs, so this crossing still has no margin.
A bleed of 0.45 of the tail current gave gain 4.0 there, but pushed the bleed devices to the
edge of triode at slow_cold and the preamplifier time constant to 0.56 ns.
