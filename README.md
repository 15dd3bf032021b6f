# Coulisse

Coulisse is a 6-bit, 50 MS/s two-step ADC hard macro on sky130 at 1.8 V. It digitises the
output-voltage error of a digitally controlled buck converter on a power-management chip.
Full scale is 1.0 V peak-to-peak differential around a 1.1 V common mode, so one LSB is
15.625 mV.

A 3-bit coarse flash and a 4-bit fine flash with one bit of redundancy share one
64-segment res_high_po ladder. The interstage DAC is the ladder itself: its output node
is the bottom plate of the sampling capacitor and is precharged to the input while the
converter tracks, so it moves by at most one coarse step when the coarse decision picks a
tap. An open-loop residue amplifier of gain 4 drives the fine flash, and a SystemVerilog
output stage corrects bubbles and registers the 6-bit code.

```
 vinp ─┬─[precharge TG]─ dacp ─┤C_S├─ resp ─┐                ┌─ outp ─┐
 vinn ─┼─[precharge TG]─ dacn ─┤C_S├─ resn ─┤ residue_amp  ├─ outn ─┤ 15 x comparator (fine)
       │                  ▲ ▲      reset TG to vcma  ▲ nbias └────────┘     │ fine[14:0]
       │      8+8 DAC TGs │ │ sel[7:0]          bias ┘  ▲ cm reference    │
       │    ladder_dac ───┘ └── dac_decoder ◄── up/down │ (tap32)         ▼
       └─ 7 x comparator (coarse) ── coarse[6:0] ──────────────────► output_stage ─► code[5:0]
          refs: tap8..tap56      clk ─► clock_gen ─► rst trk cnv cclk fclk lclk
 vrefp/vrefn ─► ladder: 64 x R_u, taps every 4 units (tap4 .. tap60)
```

## Results

Every figure below comes from the schematic (xschem cells with junction areas and
estimated wire loads). Nothing is extracted yet, and the real-number model does not exist
yet. The run is the whole configuration, `signoff run signoff/coulisse.toml`, except the
fine offset, which is `signoff sim signoff/coulisse.toml offset --corner tt`.

| figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| SNDR, 64 samples at 24.2 MHz, -0.5 dBFS (sine) | 35.41 dB | 30.92 dB | 31.61 dB | at least 35 dB |
| missing codes on the 128-step ramp (ramp) | 2 | 5 | 8 | 0 |
| power from supply and references (sine) | 1.41 mW | 0.98 mW | 2.31 mW | at most 3 mW at tt |
| DAC error 4 ns after the coarse decision (ladder) | 0.079 LSB | 0.073 LSB | 0.133 LSB | at most 0.25 LSB |
| ladder midpoint at the fine decision (ladder) | 2.55 LSB | 3.75 LSB | 1.89 LSB | at most 0.25 LSB |
| fine comparator offset, three sigma of 30 seeds (offset) | 0.997 LSB | | | at most 0.25 LSB |
| input-referred noise, estimate from .noise plus kT/C (noise) | 0.21 mV | 0.18 mV | 0.25 mV | at most 2 mV rms |
| common-mode loop phase margin (cmfb) | 79.0 deg | 82.5 deg | 78.6 deg | at least 60 deg |
| bias start-up, worst of three cases (bias) | 0.42 us | 0.57 us | 0.30 us | at most 2 us |
| output stage bench failures, unknown outputs (logic, Icarus) | 0, 0 | | | 0, 0 |

The converter meets its typical-corner row (convert_typical). The rows it misses, and the
parts not built yet (the model, the ladder layout, the logic flow and two planted faults),
are listed with their reasons in `signoff/pending`, which `signoff run` prints; the verdict
is SIGNOFF OPEN until they are closed. `doc/design_review.rst` has the review findings and
the corner table, `doc/datasheet.rst` the datasheet, and `doc/failures/` the design
failures met so far.

## Using it

You need the machine's EDA tools on PATH (ngspice 45 with its d_cosim Icarus shim, xschem,
Magic, Icarus Verilog, tclsh with tcllib), the sky130A PDK under `$PDK_ROOT`, and `signoff`,
the project's sign-off command. `signoff` is installed on the machine and is not part of this
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

Run the converter at the typical corner and print its codes and SNDR:

    make sim

Build everything from source, run the script tests and sign off every configuration:

    make test

`.ci/run` installs the Debian packages the build uses and runs `make test`.

The runs that are too long for CI, or that look at a design question rather than a row, are
make targets whose results are committed under `doc/results/`, failures included.

| target | what it runs |
|---|---|
| `make skew-run` | effective coarse-to-main skew on a 4 LSB/ns ramp at slow_cold and fast_hot |
| `make crossings` | bias, cmfb, amplifier settling, clock timing and kick benches at the supply, temperature and passive crossings, kick and ladder at a 1.09 V and 1.11 V input common mode |
| `make amp-settle` | residue amplifier gain at the fine decision instant, three corners |
| `make clock-timing` | clock_gen phases, three corners |
| `make comparator-char` | comparator thresholds, preamplifier, current and decision time |
| `make switch-ron` | DAC and precharge gate on-resistance at slow_cold |
| `make layout-png` | the picture of ladder_dac in `doc/` |

@@CPU@@

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf cells (.sch), the sources of every block |
| layout/ | `ladder_dac.tcl`, the Magic script that draws ladder_dac (`make layout`) |
| netlist/ | hand-written top levels, `coulisse_core.spice` and `coulisse.spice` |
| benches/ | signoff decks, the output-stage testbench, and characterisation decks in `benches/char/` with their corner headers in `benches/char/corners/` |
| rtl/ | output_stage.sv and its d_cosim wrapper |
| scripts/ | Tcl: code reader, spectrum, skew, logic bench, characterisation runner; the layout picture |
| signoff/ | configurations, the copied limits, the pending list |
| tests/ | tcltest files, `cases/` and `faults/` |
| doc/ | datasheet, design review, design failure notes, results |
