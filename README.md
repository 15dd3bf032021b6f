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

The figures below come from the first clean-clone run of `.ci/run`, which runs `signoff run`
(`doc/results/ci.txt`). That run stopped at `signoff/coulisse.toml`, so the dac_step row comes
from `signoff run signoff/ladder_dac.toml` in the working tree (SIGNOFF PASS). The bench that makes each figure is named in
the second column. Blocks are simulated from their xschem schematics with junction areas and
estimated wire loads, and ladder_dac from its layout, extracted with C only (marked
extracted). The real-number model does not exist yet.

| figure | bench | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| SNDR, 64 samples at 24.2 MHz, -0.5 dBFS | sine | 37.11 dB | 37.36 dB | 40.29 dB | at least 35 dB |
| SNDR at ss, -40 C, 1.98 V | sine | | 36.72 dB | | at least 35 dB |
| missing codes on the 128-step ramp | ramp | 0 | 0 | 0 | 0 |
| power from supply and references | sine | 2.52 mW | 1.54 mW | 4.58 mW | at most 3 mW at tt |
| DAC error 4 ns after the coarse decision, extracted | ladder | 0.083 LSB | 0.362 LSB | 0.042 LSB | at most 0.25 LSB |
| ladder midpoint at the fine decision, extracted | ladder | 0.053 LSB | 0.046 LSB | 0.039 LSB | at most 0.25 LSB |
| fine comparator offset, mean plus or minus three sigma of 30 seeds | offset | -0.237 to +0.220 LSB | | | at most 0.25 LSB |
| input-referred noise, estimate from .noise plus kT/C | noise | 0.227 mV | 0.195 mV | 0.271 mV | at most 2 mV rms |
| common-mode loop phase margin | cmfb | 86.4 deg | 84.4 deg | 83.6 deg | at least 60 deg |
| output common mode at ss, -40 C, 1.98 V | cmfb | | 1.23 mV | | at most 5 mV |
| bias start-up | bias | 0.33 us | 1.00 us | 0.32 us | at most 2 us |
| bias start-up at ff, 125 C, 1.62 V | bias | | | 0.39 us | at most 2 us |
| largest tap or amplifier-output kick | kick | 0.55 mV | 0.26 mV | 1.35 mV | at most 1 mV |
| interstage DAC step, ladder_dac alone, extracted (ladder_dac.toml, working tree) | dac_step | 0.038 LSB | 0.120 LSB | 0.011 LSB | at most 0.25 LSB |
| output stage bench failures, unknown outputs (Icarus) | logic | 0, 0 | | | 0, 0 |

ladder_dac has zero DRC errors and matches its schematic in LVS (`signoff/ladder_dac.toml`,
26,239 um2). Two rows miss their limit. The kick reaches 1.35 mV at fast_hot, and the DAC
error reaches 0.362 LSB at slow_cold, where the precharge gates' charge enlarges the DAC
step (`doc/failures/precharge_injection.rst`). Both stand in `signoff/pending` with the
parts not built yet (the model and its rows, the logic flow and the degeneration fault),
and the verdict of `signoff/coulisse.toml` is SIGNOFF OPEN until they are closed.
`doc/design_review.rst` has the review findings and the corner table, `doc/datasheet.rst` the
datasheet, and `doc/failures/` the design failures met so far.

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

One conversion of the whole converter, with the output stage co-simulated, takes about 23 s
of wall time on one thread while eight runs share the machine (sine: 27 min for 68
conversions; ramp: 52 min for 132). The ramp is therefore the longest run of CI, and a
clean-clone run of `.ci/run` takes over an hour (`doc/results/ci.txt`), against the 30
minutes CI aims at. The offset bench's ramp was narrowed to half its length for the same
reason.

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
