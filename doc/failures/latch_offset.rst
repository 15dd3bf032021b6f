StrongArm offset behind the preamplifier
========================================

Seen in ``signoff sim signoff/coulisse.toml offset --corner tt --samples 30`` (schematic)
after the StrongArm input devices were cut to W = 0.5 um, L = 0.3 um for kick.

fine_offset came to 0.324 LSB at three sigma (0.115 LSB sigma), against the 0.25 LSB
limit. A scratch Monte Carlo of the comparator cell alone (one cell, references at
1.1 V, a 0.5 mV-a-cycle ramp, 30 seeds at tt) split the spread between the parts.

=====================================================  ==================  ==================
Cell                                                   sigma at its pins   three sigma at the
                                                                           converter input
=====================================================  ==================  ==================
pairs W = 30 um, StrongArm W = 0.5 um (as it was)      5.97 mV             0.287 LSB
pairs W = 30 um, StrongArm W = 2 um                    3.09 mV             0.149 LSB
pairs W = 15 um, StrongArm W = 0.5 um                  6.20 mV             0.298 LSB
pairs W = 15 um, StrongArm W = 2 um                    3.84 mV             0.185 LSB
pairs W = 15 um, StrongArm W = 4 um                    3.51 mV             0.168 LSB
=====================================================  ==================  ==================

The StrongArm, not the pairs, set the offset. Its L = 0.3 um devices had a fifth of the
area the preamplifier gain of about 4.8 can hide.

Fix: StrongArm inputs of 0.6 um2, first W = 2 um, L = 0.3 um, and then W = 1 um, L = 0.6 um,
which gave the same spread in the scratch Monte Carlo (3.93 mV) with half the drain overlap
for kick (``comparator_preamp_kick.rst``). The pairs were halved to W = 15 um at the same time
to unload the residue amplifier (``residue_amp_real_load.rst``). The clean-clone run of
``signoff run`` then gave fine_offset from -0.237 to +0.220 LSB (mean plus or minus three
sigma of 30 seeds), inside the 0.25 LSB limit with little margin.
