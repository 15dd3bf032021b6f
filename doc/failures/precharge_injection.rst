Precharge charge injection and ladder recovery
==============================================

Seen in ``signoff run signoff/coulisse.toml`` (ladder bench at slow_cold, ladder_dac
extracted): dac_error_lsb = 0.362 against 0.25. The schematic ladder gave 0.231 in a scratch
run of the same bench.

The worst case is the conversion at x = 23.9 LSB, 0.1 LSB under c7's threshold, where c7
decides low after 2.4 ns and the DAC selects tap52 and tap12 (C = 6). The waveforms of a
scratch copy of the bench show the DAC node jump from 23.9 to 29.4 LSB as trk finishes
falling. The 50 um precharge gates leave their channel charge on the floating DAC node, and
because dacp and dacn sit at different voltages the NMOS and PMOS shares do not cancel. The
DAC then has to move 9.4 LSB rather than 3.9 LSB. The select edge pulls tap12 down by about
2 LSB, and the tap recovers with a time constant of about 2.7 ns. That is the slowest mode of
the 9 kOhm ladder loaded by the reference gates of the 22 preamplifiers (about 0.2 pF a
tap). The earlier figure of 0.11 LSB came from a run in which c7 decided high at this input,
so the DAC stepped towards the injected charge.

Attempts, each a scratch run of the ladder bench at slow_cold:

1. trk delay stage at L = 0.3 um in place of 1 um, so the precharge gates open earlier. No
   change in the jump, so it is charge injection and not the coarse comparators' kick.
2. trk and trk_b drivers at W = 1 and 2 um in place of 4 and 8 um. The 0.5 ns gate edge
   lets most of the channel charge return to the input, and the jump falls to 1.6 LSB.
   dac_error_lsb 0.292 extracted (0.202 schematic). With 0.42 and 0.84 um drivers the gates
   were still closing when the select came, and the error rose to 0.527.
3. Decoder enable gated by trk_b in clock_gen, so that no select can come before the
   precharge gates are off. The select came later and the error rose to 0.351 (extracted).
   Dropped.
4. Ladder units of two strips in parallel (R_T 4.5 kOhm, 56 uW from the references), with
   the drivers of attempt 2. The tap recovery is twice as fast. dac_error_lsb 0.063 and
   ladder midpoint 0.015 LSB at slow_cold, extracted. The layout doubles in width
   (833.7 x 62.75 um).

Fixed by attempts 2 and 4, which the schematics and the layout script now carry.
