DAC nodes coupled to each other and to a select line
====================================================

Seen in ``signoff sim signoff/ladder_dac.toml dac_step`` on the first extracted layout of
ladder_dac (Magic extraction, capacitance only).

The first layout ran dacp and dacn on neighbouring metal3 tracks, 0.5 um apart, with
sel0 next to dacn, all over the full 418 um of the row. Magic found 36 fF between dacp
and dacn and 35 fF between dacn and sel0, and dacn carried 173 fF against 153 fF on
dacp. The coupling between the two DAC nodes counts twice in the differential step,
and the DAC error 4 ns after the select edge rose from 0.003 LSB on the schematic to
0.067 LSB at tt and 0.188 LSB at slow_cold, close to the 0.25 LSB limit.

Fix: the DAC tracks sit 3 um apart and 3 um from the first select track, and they end
at the outermost DAC gates. Both nodes now carry 133 fF of wiring, 11 fF of it between
them. With the select and precharge tracks also cut to the gates they serve, the error
in ``signoff run signoff/ladder_dac.toml`` is 0.038 LSB at tt and 0.120 LSB at slow_cold.
