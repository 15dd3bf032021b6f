Precharge charge injection on the DAC node
==========================================

Seen in ``signoff run signoff/coulisse.toml`` (ladder bench at slow_cold, ladder_dac
extracted): dac_error_lsb = 0.362 against 0.25. The schematic ladder gave 0.231 in a scratch
run of the same bench.

The worst case is the conversion at x = 23.9 LSB, 0.1 LSB under c7's threshold, where c7
decides low and the DAC selects tap52 and tap12 (C = 6). The waveforms of a scratch copy of
the bench show the DAC node jump from 23.9 to 29.4 LSB as trk finishes falling, 1.3 ns after
the clk edge. The 50 um precharge gates leave their channel charge on the floating DAC node,
and because dacp and dacn sit at different voltages the NMOS and PMOS shares do not cancel.
The DAC then has to move 9.4 LSB rather than 3.9 LSB, and the select edge pulls tap12 down by
3 LSB, which recovers through the ladder with a time constant of a few nanoseconds. At the
fine decision the residue is settled (0.10 LSB at 9 ns after the clk edge), which is why the
sine and ramp rows hold at slow_cold.

Opening the precharge gates earlier (the trk delay stage at L = 0.3 um in place of 1 um)
did not change the jump, so it is charge injection and not the coarse comparators'
kick on the input. The earlier figure of 0.11 LSB came from a run in which c7 decided high at
this input, so the DAC stepped towards the injected charge.

Not fixed. The precharge gates are part of the drawn ladder_dac, and their charge can only
be kept off the DAC node by slower trk edges, which must still end before the first select at
fast_hot, or by a smaller gate with a larger on-resistance than the 300 Ohm budget allows.
The row stays in ``signoff/pending``.
