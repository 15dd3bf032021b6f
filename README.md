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

The figures below come from the clean-clone run of `.ci/run` recorded in
`doc/results/ci.txt` (run 8; runs 9 and 10 gave the same figures), which runs `signoff run` on
both configurations. The bench
behind each figure is named in the second column. Transistor figures come from the xschem
schematics with junction areas and estimated wire loads, and from ladder_dac's layout,
extracted with C only (marked extracted). Model figures come from the real-number model in
`model/`, with its parameters taken by block runs at the same corner inside the bench.

| figure | bench | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| SNDR, 64 samples at 24.2 MHz, -0.5 dBFS, transistors | sine | 37.936 dB | 36.440 dB | 37.222 dB | at least 35 dB |
| SNDR at ss, -40 C, 1.98 V and at ff, 125 C, 1.62 V, transistors | sine | | 36.888 dB | 38.613 dB | at least 35 dB |
| codes of the 64 that differ from an ideal quantiser of the sine's own fit | sine | 4 | 9 (6 at 1.98 V) | 4 (2 at 1.62 V) | printed only |
| SNDR, 4096 samples at 24.9 MHz, -0.5 dBFS, model | model | 37.623 dB | 37.522 dB | 37.632 dB | at least 35 dB (36.5 dB stretch) |
| largest DNL from a 4096-sample ramp, model | model | 0.074 LSB | 0.058 LSB | 0.106 LSB | within 0.5 LSB (stretch) |
| missing codes on the 128-step ramp, transistors | ramp | 0 | 0 | 0 | 0 |
| largest model against transistor code difference, same ramp | ramp | 1 LSB | 0 LSB | 1 LSB | at most 1 LSB |
| ramp steps whose model and transistor codes differ | ramp | 1 of 128 | 0 of 128 | 10 of 128 (open) | at most 4 |
| power from supply and references | sine | 2.465 mW | | | at most 3 mW at tt |
| overall residue gain over r = -7.5..7.5 at the fine decision | gain | 4.011 to 4.064 | 3.889 to 3.976 | 3.941 to 3.998 | 3.88 to 4.12 |
| the same at ss, -40 C, 1.98 V and at ff, 125 C, 1.62 V | gain | | 3.918 to 3.994 | 3.885 to 3.955 | 3.88 to 4.12 |
| DAC error 4 ns after the coarse decision, segments 0, 3, 4 and 7, extracted | ladder | 0.025 LSB | 0.040 LSB | 0.029 LSB | at most 0.25 LSB |
| ladder midpoint at the fine decision, segments 0, 3, 4 and 7, extracted | ladder | 0.018 LSB | 0.022 LSB | 0.015 LSB | at most 0.25 LSB |
| fine comparator offset, mean plus or minus three sigma of 30 seeds | offset | -0.301 to +0.281 LSB (open) | | | at most 0.25 LSB |
| input-referred noise, estimate from .noise plus kT/C | noise | 0.195 mV | 0.169 mV | 0.225 mV | at most 2 mV rms |
| residue amplifier time constant, from the hold gain's -3 dB point | noise | 1.69 ns | 1.81 ns (open) | 1.58 ns | 1.3 ns budget |
| common-mode loop phase margin | cmfb | 84.5 deg | 86.5 deg | 76.0 deg | at least 60 deg |
| output common mode at ss, -40 C, 1.98 V | cmfb | | 4.11 mV | | at most 5 mV |
| residue amplifier power | cmfb | 0.93 mW | 0.54 mW | 1.67 mW | within the power row |
| bias start-up | bias | 0.69 us | 0.71 us | 0.68 us | at most 2 us |
| bias start-up at ff, 125 C, 1.62 V | bias | | | 0.84 us | at most 2 us |
| largest tap or amplifier-output kick | kick | 0.43 mV | 0.31 mV | 0.70 mV | at most 1 mV |
| the same at ss, -40 C, 1.98 V and at ff, 125 C, 1.62 V | kick | | 0.44 mV | 0.81 mV | at most 1 mV |
| interstage DAC step, ladder_dac alone, extracted (ladder_dac.toml) | dac_step | 0.004 LSB | 0.026 LSB | 0.006 LSB | at most 0.25 LSB |
| output stage bench failures, unknown outputs (Icarus) | logic | 0, 0 | | | 0, 0 |
| output stage setup and hold slack, slow and fast, 5 % derate | flow | 3.062 ns, 0.288 ns | | | at least 0 |
| output stage routing violations | flow | 0 | | | 0 |

`signoff/coulisse.toml` gives SIGNOFF OPEN: every row is met at every corner and crossing it
names except three, which stand in `signoff/pending`. The fine offset's three sigma is
0.281 LSB after the 7.2 pF hold on nbias that met the kick row changed every mismatch draw
(sigma 0.064 LSB before, 0.097 LSB after; `doc/failures/fine_offset.rst`). The model gives one
code less than the transistors at 10 ramp steps at fast_hot
(`doc/failures/model_segment_offset_fast_hot.rst`). The regulator_stability row fails. The
top-node regulator's loop, broken at its pass device's gate with the CMFB closed, misses 60 deg
at tt, and the cmfb bench does not print regulator_phase_margin_deg yet
(`doc/failures/regulator_phase_margin.rst`). `signoff/ladder_dac.toml` gives SIGNOFF PASS. The
sign-off run does not print the power at slow_cold or fast_hot, since the power row holds at tt
alone. The residue amplifier's gain is a ratio of strip resistors and the constant-gm pair: its
outputs are pulled up to a regulated node and no current source sits on them
(`doc/failures/residue_amp_load.rst`, `doc/residue_gain.png`). Four other project items stay
open in `signoff/pending`. residue_amp has no layout yet. The amplifier's time constant is 1.81 ns at slow_cold against its
1.3 ns budget. At the two passive crossings of `make crossings` the residue gain leaves its
window (4.137 with ff devices and R and C high, 3.837 with ss devices and R and C low), where no
row holds it. The last clean-clone run took more CPU than CI allows (see below).
`doc/datasheet.rst` is the datasheet, `doc/design_review.rst` has the review findings and the corner table, and `doc/failures/` the
design failures met so far.

## Using it

You need the machine's EDA tools on PATH (ngspice 45 with its d_cosim Icarus shim, xschem,
Magic, Icarus Verilog, OpenROAD and Yosys, tclsh with tcllib), the sky130A PDK under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`,
the project's sign-off command. `signoff` is installed on the machine and is not part of this
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

Run the converter at the typical corner and print its codes and SNDR:

    make sim

It simulates 68 conversions of a near-Nyquist sine through the whole converter at tt, 1.8 V and
27 C, reports every 30 s how many conversions the output stage has registered, and takes about
6 minutes of one core.

Build everything from source, run the script tests and sign off every configuration:

    make test

`.ci/run` installs the Debian packages the build uses and runs `make test`.

The runs that are too long for CI, or that look at a design question rather than a row, are
make targets whose results are committed under `doc/results/`, failures included.

| target | what it runs |
|---|---|
| `make skew-run` | effective coarse-to-main skew on a 4 LSB/ns ramp at slow_cold and fast_hot |
| `make crossings` | bias, cmfb, gain, clock timing and kick benches at the supply, temperature and passive crossings, kick and ladder at a 1.09 V and 1.11 V input common mode |
| `make clock-timing` | clock_gen and dac_decoder phases among the real comparators and ladder, three corners |
| `make comparator-char` | comparator thresholds, preamplifier, current and decision time |
| `make switch-ron` | DAC and precharge gate on-resistance at slow_cold |
| `make layout-png` | the picture of ladder_dac in `doc/` |
| `make flow` | the output stage through the stock OpenROAD flow on sky130hd into `build/flow`, with its worst slacks at the slow and fast corners and its routing violations |
| `make gain-plot` | the overall residue gain against r at the three corners and both crossings in `doc/residue_gain.png`, from the gain runs of the last `make test` (`GAIN_RUNS` names another run's folder) |
| `make plots` | the model's spectrum, DNL and INL and the ramp against the model in `doc/`, from the tt runs of the last `make test` (matplotlib from PyPI, in `build/plot-venv`) |

One conversion of the whole converter, with the output stage co-simulated, takes about 4 s of
CPU (the sine's 68 conversions took 188 to 273 CPU-seconds in run 8). Every co-simulated deck
sets `xtrtol=7`, since ngspice otherwise lowers the truncation tolerance for the digital
device and doubles the time steps (`doc/failures/xspice_truncation.rst`). The ramp bench
splits its 128 steps into as many ngspice runs side by side as `nproc` allows with one core
left for its block runs, at most four. Each part first converts the step before its own first
one, and the bench prints how many of these warm-up codes differ from the same step converted
on the ramp. Every run prints its own CPU as `cpu_s`, and `.ci/run` ends with a table of the
CPU of each bench and the CPU and wall time of the whole run. The project allows 35 minutes of
wall and 180 CPU-minutes. The last clean-clone run took 40 minutes of wall and 247.8
CPU-minutes on 8 cores (`doc/results/ci.txt`, run 11), so it misses both. Run 10 of the same
benches took 18 minutes and 105.3 CPU-minutes on another host. In run 11 the ramp (83.1), the
offset bench (47.3) and the sine (47.1) are most of it.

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
