Coulisse datasheet
==================

Coulisse is a 6-bit, 50 MS/s two-step ADC hard macro on sky130 at 1.8 V. A 3-bit coarse
flash and a 4-bit fine flash with one bit of redundancy share one 64-segment res_high_po
ladder, which also serves as the interstage DAC. The DAC node is the bottom plate of the
sampling capacitor and is precharged to the input while the converter tracks.

Every figure here comes from the schematic, simulated with junction areas and estimated
wire loads. Nothing is extracted yet, and no figure comes from a model. The run is named
with each figure; ``signoff run`` is the whole configuration ``signoff/coulisse.toml``.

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
     - 35.4 dB
     - 30.9 dB
     - 31.6 dB
     - at least 35 dB
     - signoff run, sine
   * - missing codes, 128-step ramp
     - 2
     - 5
     - 8
     - 0
     - signoff run, ramp
   * - power, supply and references
     - 1.41 mW
     - 0.98 mW
     - 2.31 mW
     - at most 3 mW at tt
     - signoff run, sine
   * - input-referred noise (estimate from .noise plus kT/C)
     - 0.21 mV rms
     - 0.18 mV rms
     - 0.25 mV rms
     - at most 2 mV rms
     - signoff run, noise
   * - DAC error 4 ns after the coarse decision
     - 0.08 LSB
     - 0.07 LSB
     - 0.13 LSB
     - at most 0.25 LSB
     - signoff run, ladder
   * - ladder midpoint at the fine decision
     - 2.55 LSB
     - 3.75 LSB
     - 1.89 LSB
     - at most 0.25 LSB
     - signoff run, ladder
   * - fine comparator offset, three sigma, 30 seeds
     - 1.0 LSB
     -
     -
     - at most 0.25 LSB
     - signoff sim, offset
   * - bias start-up
     - 0.42 us
     - 0.57 us
     - 0.30 us
     - at most 2 us
     - signoff run, bias
   * - latency
     - 1.5 cycles
     - 1.5 cycles
     - 1.5 cycles
     -
     - by design

Rows that miss their limit are listed, with their cause, in ``signoff/pending`` and
``doc/design_review.rst``.

Area
----

The macro is not drawn yet. The device area read from the schematic netlists is about
5,100 um2: 1,790 um2 of gate, 2,320 um2 of MIM capacitor and 1,000 um2 of poly resistor
body. Of the MIM, 900 um2 is the vcma decoupling capacitor and 790 um2 the comparators'
gate capacitors.

Timing
------

All times are from the falling clk edge at tt, from ``benches/char/clock_gen_timing.sp``
and the ladder bench.

.. list-table::
   :header-rows: 1

   * - event
     - time
   * - top-plate reset opens (sampling instant)
     - 0.62 ns
   * - coarse comparators fire
     - 0.06 ns after the sampling instant
   * - last coarse decision
     - 1.6 to 1.9 ns after the sampling edge
   * - fine comparators fire
     - clk rising, 10 ns
   * - end of conversion
     - fine completion, or 1.8 ns after fclk as a fallback
   * - code registered
     - clk rising, 30 ns
