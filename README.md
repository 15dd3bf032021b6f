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

The figures below come from the clean-clone runs of `.ci/run` recorded in
`doc/results/ci.txt` (runs 4 and 5), which run `signoff run` on both configurations. The bench behind each
figure is named in the second column. Transistor figures come from the xschem schematics
with junction areas and estimated wire loads, and from ladder_dac's layout, extracted with C
only (marked extracted). Model figures come from the real-number model in `model/`, with its
parameters taken by block runs at the same corner inside the bench.

| figure | bench | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| SNDR, 64 samples at 24.2 MHz, -0.5 dBFS, transistors | sine | 37.29 dB | 36.98 dB | 40.28 dB | at least 35 dB |
| SNDR at ss, -40 C, 1.98 V, transistors | sine | | 36.81 dB | | at least 35 dB |
| SNDR, 4096 samples at 24.9 MHz, -0.5 dBFS, model | model | 37.58 dB | 37.35 dB | 37.10 dB | at least 35 dB (36.5 dB stretch) |
| largest DNL from a 4096-sample ramp, model | model | 0.073 LSB | 0.140 LSB | 0.235 LSB | within 0.5 LSB (stretch) |
| missing codes on the 128-step ramp, transistors | ramp | 0 | 0 | 0 | 0 |
| largest model against transistor code difference, same ramp | ramp | 1 LSB | 1 LSB | 1 LSB | at most 1 LSB |
| power from supply and references | sine | 2.55 mW | 1.57 mW | 4.62 mW | at most 3 mW at tt |
| DAC error 4 ns after the coarse decision, extracted | ladder | 0.034 LSB | 0.063 LSB | 0.012 LSB | at most 0.25 LSB |
| ladder midpoint at the fine decision, extracted | ladder | 0.013 LSB | 0.015 LSB | 0.011 LSB | at most 0.25 LSB |
| fine comparator offset, mean plus or minus three sigma of 30 seeds | offset | -0.219 to +0.257 LSB | | | at most 0.25 LSB |
| input-referred noise, estimate from .noise plus kT/C | noise | 0.227 mV | 0.195 mV | 0.271 mV | at most 2 mV rms |
| common-mode loop phase margin | cmfb | 86.4 deg | 84.4 deg | 83.6 deg | at least 60 deg |
| output common mode at ss, -40 C, 1.98 V | cmfb | | 1.23 mV | | at most 5 mV |
| bias start-up | bias | 0.33 us | 1.00 us | 0.32 us | at most 2 us |
| bias start-up at ff, 125 C, 1.62 V | bias | | | 0.39 us | at most 2 us |
| largest tap or amplifier-output kick | kick | 0.53 mV | 0.25 mV | 1.39 mV | at most 1 mV |
| interstage DAC step, ladder_dac alone, extracted (ladder_dac.toml, working tree) | dac_step | 0.004 LSB | 0.026 LSB | 0.006 LSB | at most 0.25 LSB |
| output stage bench failures, unknown outputs (Icarus) | logic | 0, 0 | | | 0, 0 |
| output stage setup and hold slack, slow and fast, 5 % derate | flow | 3.062 ns, 0.288 ns | | | at least 0 |
| output stage routing violations | flow | 0 | | | 0 |

ladder_dac has zero DRC errors and matches its schematic in LVS (`signoff/ladder_dac.toml`,
833.7 um by 62.75 um, SIGNOFF PASS). Two rows miss their limit. The kick reaches 1.39 mV at
fast_hot, and the fine offset's upper three-sigma edge reaches +0.257 LSB since the ladder
resistance was halved to close the DAC settling. The degeneration fault does not make the
model's SNDR fail. All three stand in `signoff/pending` with the project's own open items, and
the verdict of `signoff/coulisse.toml` is SIGNOFF OPEN until they are closed.
`doc/datasheet.rst` is the datasheet, `doc/design_review.rst` has the review findings and the
corner table, and `doc/failures/` the design failures met so far.

## Using it

You need the machine's EDA tools on PATH (ngspice 45 with its d_cosim Icarus shim, xschem,
Magic, Icarus Verilog, OpenROAD and Yosys, tclsh with tcllib), the sky130A PDK under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`,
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
| `make flow` | the output stage through the stock OpenROAD flow on sky130hd into `build/flow`, with its worst slacks at the slow and fast corners and its routing violations |
| `make plots` | the model's spectrum, DNL and INL and the ramp against the model in `doc/`, from the tt runs of the last `make test` (matplotlib from PyPI, in `build/plot-venv`) |

One conversion of the whole converter, with the output stage co-simulated, takes about 23 s
of wall time on one thread while eight runs share the machine. The sine bench (68
conversions) is therefore the longest single run of CI. The ramp bench splits its 132
conversions into four ngspice runs side by side, each converting the four steps before its
first so that every step has the same history as in one run. A clean-clone run of `.ci/run`
still takes over an hour (`doc/results/ci.txt`), against the 30 minutes CI aims at, because
the simulations add up to about eight hours of CPU.

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf cells (.sch), the sources of every block |
| layout/ | `ladder_dac.tcl`, the Magic script that draws ladder_dac (`make layout`) |
| netlist/ | hand-written top levels, `coulisse_core.spice` and `coulisse.spice` |
| benches/ | signoff decks, the output-stage testbench, the model's block decks in `benches/model/`, and characterisation decks in `benches/char/` with their corner headers in `benches/char/corners/` |
| rtl/ | output_stage.sv and its d_cosim wrapper |
| model/ | the real-number model of the converter and its Icarus testbench |
| flow/ | the output stage's flow configuration, SDC, flow hooks and run script |
| scripts/ | Tcl: code reader, spectrum, skew, logic bench, characterisation runner, block parameters, model runner, model and ramp benches; Python for the plots and the layout picture |
| signoff/ | configurations, the copied limits, the pending list |
| tests/ | tcltest files, `cases/` and `faults/` |
| doc/ | datasheet, design review, design failure notes, results |
