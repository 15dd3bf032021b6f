Coulisse datasheet
==================

Coulisse is a 6-bit, 50 MS/s two-step ADC hard macro on sky130 at 1.8 V. A 3-bit coarse
flash and a 4-bit fine flash with one bit of redundancy share one 64-segment res_high_po
ladder, which also serves as the interstage DAC. The DAC node is the bottom plate of the
sampling capacitor and is precharged to the input while the converter tracks.

Every figure here comes from the schematic, simulated with junction areas and estimated
wire loads, except where it says extracted: ladder_dac is simulated from its layout,
extracted with C only. No figure comes from a model. The run is named with each figure;
``signoff run`` is the whole configuration ``signoff/coulisse.toml``, run on a clean clone
by ``.ci/run`` (the first run in ``doc/results/ci.txt``), and ``make clock-timing`` and
``make crossings`` are the make targets of the same names.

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
     - ladder references, 1.35 V and 0.85 V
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
15.625 mV.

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
     - tt
     - slow_cold
     - fast_hot
     - limit
     - run
   * - SNDR, 24.2 MHz, -0.5 dBFS, 64 samples
     - 37.1 dB
     - 37.4 dB
     - 40.3 dB
     - at least 35 dB
     - signoff run, sine
   * - missing codes, 128-step ramp
     - 0
     - 0
     - 0
     - 0
     - signoff run, ramp
   * - power, supply and references
     - 2.52 mW
     - 1.54 mW
     - 4.58 mW
     - at most 3 mW at tt
     - signoff run, sine
   * - input-referred noise (estimate from .noise plus kT/C)
     - 0.23 mV rms
     - 0.19 mV rms
     - 0.27 mV rms
     - at most 2 mV rms
     - signoff run, noise
   * - DAC error 4 ns after the coarse decision, extracted
     - 0.08 LSB
     - 0.36 LSB
     - 0.04 LSB
     - at most 0.25 LSB
     - signoff run, ladder
   * - ladder midpoint at the fine decision, extracted
     - 0.05 LSB
     - 0.05 LSB
     - 0.04 LSB
     - at most 0.25 LSB
     - signoff run, ladder
   * - fine comparator offset, mean plus or minus three sigma, 30 seeds
     - -0.24 to +0.22 LSB
     -
     -
     - at most 0.25 LSB
     - signoff run, offset
   * - comparator kick on the taps and amplifier outputs
     - 0.55 mV
     - 0.26 mV
     - 1.35 mV
     - at most 1 mV
     - signoff run, kick
   * - bias start-up
     - 0.33 us
     - 1.00 us
     - 0.32 us
     - at most 2 us
     - signoff run, bias
   * - latency
     - 1.5 cycles
     - 1.5 cycles
     - 1.5 cycles
     -
     - by design

Rows that miss their limit are listed, with their cause, in ``signoff/pending`` and
``doc/design_review.rst``. At ff, 125 C and 1.62 V the residue gain falls to 3.27
(``make crossings``), so the converter is not characterised at that crossing.

Area
----

ladder_dac is drawn: 417.9 um by 62.75 um, 26,239 um2, from its layout. The other blocks are
not drawn. Their device area read from the schematic netlists, as an estimate, is 3,920 um2
of gate, 10,410 um2 of MIM capacitor and 1,010 um2 of poly resistor body. Of the MIM,
8,800 um2 is the comparators' cascode-gate capacitors, which can sit over the comparator
devices, and 900 um2 the vcma decoupling capacitor.

Timing
------

All times are from the falling clk edge at tt, from ``make clock-timing``
(``doc/results/clock_gen_timing.txt``), which was run at tt only on the present cells.

.. list-table::
   :header-rows: 1

   * - event
     - time
   * - top-plate reset opens (sampling instant, rst_b)
     - 0.31 ns
   * - coarse comparators fire
     - 0.40 ns after the sampling instant
   * - precharge gates open
     - 0.65 ns after the sampling instant
   * - fine comparators fire
     - 0.94 ns after clk rises
   * - end of conversion
     - fine completion, or 1.48 ns after fclk as a fallback
   * - tracking
     - 7.11 ns
   * - code registered
     - clk rising, 30 ns
