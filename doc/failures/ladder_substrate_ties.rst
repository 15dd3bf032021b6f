NMOS too far from a substrate tie
=================================

Seen in ``signoff run signoff/ladder_dac.toml --only drc,lvs`` on the first layout of
ladder_dac (Magic full rules).

The first layout tied the substrate only in two rows, just above and just below the
ladder. The lower ends of the 15 um DAC NMOS devices lay about 17 um from the nearer
row, and the 50 um precharge NMOS devices reached more than 50 um away, so Magic
reported 36 violations of LU.2 (N-diffusion within 15 um of a P-tap).

Fix: a third tie row runs under the DAC gates, and a tie column stands beside each
precharge gate from the ladder down to its lower end. All ties are on vss.
