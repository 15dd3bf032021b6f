Coulisse datasheet
==================

Coulisse is a 6-bit, 50 MS/s two-step ADC hard macro on sky130 at 1.8 V. A 3-bit coarse
flash and a 4-bit fine flash with one bit of redundancy share one 64-segment res_high_po
ladder, which also serves as the interstage DAC. The DAC node is the bottom plate of the
sampling capacitor and is precharged to the input while the converter tracks.

Every figure names its source. Transistor figures come from the schematics, simulated with
junction areas and estimated wire loads, with ladder_dac extracted from its layout (C only).
Model figures come from the real-number model in ``model/``, whose parameters are taken at
the same corner by block runs inside the model and ramp benches. Unless a row says otherwise
the run is ``signoff run signoff/coulisse.toml`` on a clean clone by ``.ci/run``
(``doc/results/ci.txt``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vinp, vinn
     - analog in
     - differential input, 0.85 to 1.35 V each, common mode 1.1 V, 1.0 V peak-to-peak
       differential full scale
   * - vrefp, vrefn
     - analog in
     - ladder references, 1.35 V and 0.85 V, about 111 uA through the ladder
   * - clk
     - in
     - 50 MHz, 50 % duty; the falling edge samples
   * - rst_n
     - in
     - asynchronous active-low reset of the output registers
   * - code[5:0]
     - out
     - registered code, valid from the clk rising edge 30 ns after the sampling edge
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

The code is clamp(floor(x) + 32, 0, 63) for a differential input of x LSB, one LSB being
15.625 mV. The benches drive the inputs through 200 Ohm and the references through 20 Ohm.
The reference resistance compresses the ladder by about 0.9 %, which the model carries in its
DAC levels and thresholds.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
   * - tt
     - tt
     - 1.80 V
     - 27 C
   * - slow_cold
     - ss, resistors and capacitors high
     - 1.62 V
     - -40 C
   * - fast_hot
     - ff, resistors and capacitors low
     - 1.98 V
     - 125 C

Performance
-----------

.. list-table::
   :header-rows: 1

   * - parameter
     - source
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - SNDR, 24.2 MHz, -0.5 dBFS, 64 samples (sine)
     - transistors
     - 37.13 dB
     - 36.88 dB
     - 37.24 dB
     - at least 35 dB
   * - SNDR, 24.9 MHz, -0.5 dBFS, 4096 samples (model)
     - model
     - 37.64 dB
     - 37.53 dB
     - 37.72 dB
     - at least 35 dB (36.5 dB stretch)
   * - largest DNL, 4096-sample ramp histogram (model)
     - model
     - 0.074 LSB
     - 0.058 LSB
     - 0.054 LSB
     - within 0.5 LSB (stretch)
   * - missing codes, 128-step ramp (ramp)
     - transistors
     - 0
     - 0
     - 0
     - 0
   * - largest model and transistor code difference on the same ramp (ramp)
     - both
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - at most 1 LSB
   * - ramp steps whose model and transistor codes differ (ramp)
     - both
     - 1 of 128
     - 3 of 128
     - 12 of 128
     - at most 4
   * - power, supply and references (sine)
     - transistors
     - 2.52 mW
     -
     - 4.55 mW
     - at most 3 mW at tt
   * - input-referred noise, estimate from .noise plus kT/C (noise)
     - transistors
     - 0.219 mV rms
     - 0.187 mV rms
     - 0.257 mV rms
     - at most 2 mV rms
   * - DAC error 4 ns after the coarse decision (ladder)
     - extracted ladder
     - 0.037 LSB
     - 0.038 LSB
     - 0.025 LSB
     - at most 0.25 LSB
   * - ladder midpoint at the fine decision (ladder)
     - extracted ladder
     - 0.025 LSB
     - 0.023 LSB
     - 0.006 LSB
     - at most 0.25 LSB
   * - fine comparator offset, mean plus or minus three sigma, 30 seeds (offset)
     - transistors
     - -0.232 to +0.234 LSB
     -
     -
     - at most 0.25 LSB
   * - comparator kick on the taps and amplifier outputs (kick)
     - transistors
     - 0.45 mV
     - 0.31 mV
     - 0.96 mV
     - at most 1 mV
   * - common-mode loop phase margin (cmfb)
     - transistors
     - 82.9 deg
     - 85.1 deg
     - 74.0 deg
     - at least 60 deg
   * - bias start-up (bias)
     - transistors
     - 1.00 us
     - 0.35 us
     - 1.00 us
     - at most 2 us
   * - overall residue gain over r = -7.5..7.5 at the fine decision (gain)
     - transistors
     - 4.020 to 4.070
     - 3.897 to 3.982
     - 3.947 to 4.001
     - 3.88 to 4.12
   * - latency
     - design
     - 1.5 cycles
     - 1.5 cycles
     - 1.5 cycles
     -

The power at slow_cold is not printed by the sign-off run, which holds the power row at tt.

At ss, -40 C and 1.98 V the sine gives 36.81 dB, the output common mode stays within
4.12 mV of tap32 over r = -8..8, and the residue gain is 3.927 to 4.001. At ff, 125 C and
1.62 V the sine gives 37.06 dB, the residue gain is 3.885 to 3.955 and the bias starts in
0.39 us, and the kick is 0.96 mV in ``make crossings`` (``doc/results/crossings.txt``,
schematic ladder). At the passive crossings of the same run the residue gain leaves its
window (4.079 to 4.137 with ff devices and R and C high, 3.837 to 3.890 with ss devices and
R and C low); this stands in ``signoff/pending`` with the amplifier's settling time constant.

Residue amplifier
-----------------

The residue amplifier is an inverting, source-degenerated lvt pair on split tails from the
constant-gm bias (250 uA a side at tt). Each drain feeds its output through an lvt cascode
whose gate comes from tap56 through an RC. Each output is pulled up by 2.17 units of the
same res_high_po strip to a common top node, so the differential gain is R_P over R_S + 1/gm,
a ratio of strip resistors and the constant-gm pair, and no current source sits on an output.
A small regulator holds the top node 0.35 V above tap32 at every supply, which fixes the
cascode current at 0.35 V over R_P. A PMOS bleed at each cascode source carries the rest of
the tail current. The CMFB drives the bleed, sensing outp and outn with triode devices against
tap32. Capacitors of 2 x 2 um from each input to the opposite output cancel the pair's Cgd.

The gain bench holds the coarse code on segment 4 and sets the residue r through the DAC,
and reads the amplifier output just before the fine latches fire. ``doc/residue_gain.png``
(``make gain-plot``) shows the overall gain against r at the three corners and both crossings.

.. list-table::
   :header-rows: 1

   * - point
     - overall gain, r = -7.5..7.5
     - capacitive share alpha
     - amplifier gain A
   * - tt
     - 4.020 to 4.070
     - 0.866
     - 4.67
   * - slow_cold
     - 3.897 to 3.982
     - 0.889
     - 4.42
   * - fast_hot
     - 3.947 to 4.001
     - 0.834
     - 4.77
   * - ss, -40 C, 1.98 V
     - 3.927 to 4.001
     - 0.890
     - 4.45
   * - ff, 125 C, 1.62 V
     - 3.885 to 3.955
     - 0.831
     - 4.72

The capacitive share and the amplifier gain are averages over the four residues. The lowest
point has 0.005 of margin. The amplifier's small-signal time constant is 1.93 ns at slow_cold,
1.74 ns at tt and 1.60 ns at fast_hot (scratch AC run with the bias cell and the fifteen fine
comparators, ``doc/failures/residue_amp_load.rst``), above the 1.3 ns of its budget. The gain
figures above include whatever settling is left at the fine decision. The amplifier draws
0.95 mW at tt (``make amp-settle``).

Model
-----

The model converts each sample with the block parameters of its own corner, which the model
and ramp benches take by block runs before they run it (``parameters.txt`` in the run folder).
The 22 thresholds are found by bisection in one deck, with the comparators on the ladder and
clocked by clock_gen. The residue gain and offset of each coarse segment come from the whole
core: the coarse inputs hold the segment, the main input sets r = -3 and then +3 LSB, and the
amplifier output is read just before the fine latches fire. Whatever the DAC has not settled
at that instant is inside each segment's gain and offset, so the model has no settling term.
The offset is taken at the segment's DAC level read at rest.

The ramp bench compares the model with the transistors step by step. Its steps sit a quarter
LSB from the ideal thresholds, so a model that is off by up to 1.25 LSB still agrees within
1 LSB. The row model_code_mismatches therefore also counts the steps whose codes differ, at
most 4 of 128. A model with +0.3 LSB of offset in segment 6 differs from an ideal converter at
8 steps by 1 LSB, which fails that row and passes the 1 LSB row (``tests/ramp.test``). The
sine bench prints ``code_mismatches`` too, the samples of 64 that differ from an ideal 6-bit
quantiser of the codes' own four-parameter sine fit.

The parameters below come from the ramp runs at each corner (schematic, ladder extracted).

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow_cold
     - fast_hot
     - ideal
   * - noise_mv
     - 0.219
     - 0.187
     - 0.257
     -
   * - coarse_threshold_lsb_1
     - -23.803
     - -23.814
     - -23.658
     - -24
   * - coarse_threshold_lsb_4
     - -0.014
     - -0.002
     - 0.111
     - 0
   * - coarse_threshold_lsb_7
     - 23.791
     - 23.814
     - 23.877
     - 24
   * - fine_threshold_mv_0
     - -432.877
     - -434.189
     - -435.532
     - -437.5
   * - fine_threshold_mv_7
     - -0.168
     - 0.015
     - 1.816
     - 0
   * - fine_threshold_mv_14
     - 432.877
     - 434.189
     - 435.532
     - 437.5
   * - dac_level_lsb_0
     - -27.757
     - -27.782
     - -27.722
     - -28
   * - dac_level_lsb_7
     - 27.757
     - 27.782
     - 27.722
     - 28
   * - residue_gain_0
     - 4.0677
     - 3.9632
     - 3.9855
     - 4.00
   * - residue_gain_3
     - 4.0736
     - 3.9650
     - 4.0104
     - 4.00
   * - residue_gain_4
     - 4.0730
     - 3.9650
     - 4.0112
     - 4.00
   * - residue_gain_7
     - 4.0667
     - 3.9633
     - 4.0025
     - 4.00
   * - residue_offset_mv_0
     - -1.681
     - 1.751
     - -2.529
     - 0
   * - residue_offset_mv_3
     - -0.360
     - 0.586
     - -0.276
     - 0
   * - residue_offset_mv_4
     - 0.367
     - 0.052
     - 0.336
     - 0
   * - residue_offset_mv_7
     - 2.038
     - -0.845
     - 2.885
     - 0

At slow_cold the transistors give one code more than the model at three steps of segment 7
(24.75, 25.75 and 27.75 LSB), which lie 0.04 to 0.045 LSB below the model's thresholds there,
so the transistors' offset in that segment is at least that much above the measured one. At tt
the one differing step (-26.75 LSB) lies 0.003 LSB from the model's threshold. The transistors
gave code 4 there in this run and code 5 in an earlier run with two warm-up conversions, so a
step this close to a threshold can move with the time grid.
At fast_hot 12 steps differ, which misses the row: the transistors give one code more at every
.75 step of segment 6 and at four steps of segment 1 (``doc/failures/model_segment_offset_fast_hot.rst``).

The plots show the model at tt (``make plots``, from the tt runs of the CI run):
``doc/model_spectrum.png``, ``doc/model_dnl_inl.png`` and ``doc/ramp_model.png`` (each
step's code error against the ideal code, transistors and model).

Power by block
--------------

The figures at tt are estimates from block benches, except the total.

.. list-table::
   :header-rows: 1

   * - block
     - power at tt
     - source
   * - residue amplifier
     - 0.95 mW
     - ``make amp-settle``, supply current of the amplifier (``doc/results/amp_settle.txt``)
   * - 22 comparator preamplifiers and the bias generator
     - 1.06 mW
     - bias bench at tt by ``scripts/run_char.tcl`` (1196 uA with every tail and the
       amplifier as load), less the amplifier and the bench's 67 uA divider, from a run made before
       ``scripts/run_char.tcl`` had the kit's compatibility mode
       (``doc/failures/char_compatibility_mode.rst``)
   * - ladder, from the references
     - 0.06 mW
     - (0.5 V) squared over R_T = 4.5 kOhm
   * - clocks, latches, switches and output stage
     - 0.45 mW
     - the rest of the total
   * - total, supply and references
     - 2.52 mW
     - sine bench at tt

Output stage
------------

The output stage goes through the stock OpenROAD flow on sky130hd (flow bench, ``make
flow``), timed at the ss 100 C 1.60 V and ff -40 C 1.95 V libraries with a 5 % derate.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - worst setup slack
     - 3.062 ns
   * - worst hold slack
     - 0.288 ns
   * - routing violations
     - 0
   * - die, cell area
     - 90 um by 90 um, 2,796 um2 of cells at 38 % utilisation

Area
----

ladder_dac is drawn: 833.7 um by 62.75 um, 52,330 um2, measured from its layout
(``signoff/ladder_dac.toml``). The output stage's die from the flow is 8,100 um2. The other
blocks are not drawn. Their device area read from the schematic netlists is 3,920 um2 of gate,
10,410 um2 of MIM capacitor and 1,010 um2 of poly resistor body. Of the MIM, 8,800 um2 is the
comparators' cascode-gate capacitors, which can sit over the comparator devices. Taking four
times the gate and resistor area for diffusion, wells and wiring, and the 1,610 um2 of MIM
that cannot sit over devices, those blocks need about 21,000 um2. The macro is therefore
estimated at about 82,000 um2 (0.08 mm2), of which only ladder_dac is measured. The residue amplifier's
present form was counted the same way: its gate area is about the same as the first cut's,
since the bleed devices replace the PMOS loads, and it adds about 450 um2 of MIM and
180 um2 of resistor strip, which leaves the estimate at about 82,000 um2.

Timing
------

All times below are from ``make clock-timing`` (``doc/results/clock_gen_timing.txt``), on the
schematics. The bench runs clock_gen among the converter's own comparators, dac_decoder,
ladder_dac, sampler and bias with the core's wire loads, at x = 12 LSB and a residue 1 mV
above f0's threshold. A second copy never hears from comparators f-7 and c4, so its
conversion ends on both fallbacks. Times are from the falling clk edge unless the row names
another.

.. list-table::
   :header-rows: 1

   * - event
     - tt
     - slow_cold
     - fast_hot
     - timing table
   * - reset opens, rst falls
     - 0.17 ns
     - 0.23 ns
     - 0.15 ns
     - 0 to 0.3 ns
   * - reset opens, rst_b rises
     - 0.19 ns
     - 0.23 ns
     - 0.18 ns
     - 0 to 0.3 ns
   * - coarse comparators fire, after rst falls
     - 0.31 ns
     - 0.45 ns
     - 0.27 ns
     - see ``make skew-run``
   * - precharge gates open, after rst falls
     - 0.67 ns
     - 0.83 ns
     - 0.64 ns
     - at least 0.2 ns
   * - all seven coarse latches set
     - 0.82 ns
     - 1.14 ns
     - 0.74 ns
     - at most 2.5 ns
   * - DAC select asserted
     - 1.32 ns
     - 1.90 ns
     - 1.12 ns
     - at most 3.0 ns
   * - DAC select asserted on the decoder's fallback
     - 2.71 ns
     - 3.87 ns
     - 2.05 ns
     - about 3.0 ns
   * - fine comparators fire, after clk rises
     - 0.93 ns
     - 1.46 ns
     - 0.72 ns
     - 1 ns
   * - end of conversion after fclk, on completion
     - 1.02 ns
     - 1.67 ns
     - 0.96 ns
     -
   * - end of conversion after fclk, fallback
     - 1.30 ns
     - 1.91 ns
     - 1.05 ns
     - at most 2.5 ns at slow_cold
   * - reset closes, after the DAC opens
     - 0.16 ns
     - 0.33 ns
     - 0.08 ns
     - DAC opens first
   * - precharge closes, after the reset closes
     - 0.21 ns
     - 0.32 ns
     - 0.16 ns
     - reset closes first
   * - tracking after a fallback
     - 7.21 ns
     - 5.65 ns
     - 7.84 ns
     - at least 5.5 ns
   * - code registered
     - clk rising, 30 ns
     - clk rising, 30 ns
     - clk rising, 30 ns
     -

The fine fallback ends a conversion 0.28 ns (tt), 0.25 ns (slow_cold) and 0.10 ns (fast_hot)
after the completion of a comparator 1 mV from its threshold. The coarse clock follows the
sample by two gate delays, and ``make skew-run`` gives an effective coarse-to-main skew of
0.083 ns at slow_cold and 0.025 ns at fast_hot (``doc/results/skew.txt``).

clock_gen has 140 MOS and dac_decoder 112, against 190 and 186 before
(``doc/results/clock_gen_timing_before.txt`` has the figures of those blocks). The ladder
bench at tt took 51.6 CPU-seconds in ``signoff sim -j 1`` against 67.1 for the design before,
both run side by side and measured as user and system time of the command with everything it
started (``doc/results/ladder_gain.txt``). ``benches/char/dac_decoder_timing.sp``
times the decoder alone with driven comparator outputs (``doc/results/dac_decoder_timing.txt``).
