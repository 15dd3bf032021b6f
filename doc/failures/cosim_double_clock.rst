Code registered twice in co-simulation
======================================

Seen in ``benches/char/cosim_smoke.sp`` (ngspice with the output stage in Icarus).

The smoke deck read codes 29, 31, 61 and 27 where 0, 39, 29 and 63 were driven.
Each clk edge crossed the adc_bridge's undefined band (0.7 to 1.1 V), so Icarus saw
0, x, 1, which Verilog counts as two rising edges. The code register fired twice and
took the next sample's coarse word.

Fix: the d_cosim wrapper (``rtl/output_stage_cosim.sv``) holds the last known level
of clk and rst_n while the bridge reports x. The smoke deck has read the right codes
since.
