Design review
=============

The findings below come from three reviews: two of the plan against the specification, one
before design and one after the first whole-converter run, and one of the design once its
corners were closed. The table keeps each finding with its
failing case, its severity, the fix taken, and the test or run that covers it. Figures come
from the schematic unless a row says otherwise, and each names its run. dac_settling and
ladder_midpoint are judged with ladder_dac extracted from its layout (C only).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 25 38

   * - id
     - failing case
     - severity
     - fix taken
     - test or run, and status
   * - R1
     - Plain CMOS gates do not conduct near 0.9 V at slow_cold (ss, 1.62 V, -40 C).
     - blocks conversion
     - Common mode at 1.1 V (ladder 0.85 to 1.35 V). Every switch in the signal path is an
       lvt gate with the PMOS body on its driven side: DAC gates W = 15 um, precharge gates
       W = 50 um, lvt PMOS at their shortest length of 0.35 um.
     - ``make switch-ron`` (``benches/char/switch_ron.sp``, ss, 1.62 V, -40 C, schematic devices):
       DAC gate at most 930 Ohm (budget 1 kOhm), precharge gate at most 277 Ohm (budget 300 Ohm),
       both worst at 0.90 V. Recorded in ``doc/results/switch_ron_slow_cold.txt``. Met.
       dac_settling and convert at slow_cold: see `Corner status`_.
   * - R2
     - A common-mode difference between the two pairs of a 4-input StrongArm becomes a
       threshold error.
     - blocks conversion
     - Residue amplifier output common mode held on tap32 by a triode CMFB. Each preamplifier
       pair compares one input with one reference, so the pairs of a comparator never see
       a common-mode difference between themselves at a threshold.
     - cmfb bench, output common mode minus tap32 over r = -8..8: see `Corner status`_.
       ``make crossings`` runs the kick and ladder benches at an input common mode of
       1.09 V and 1.11 V (``doc/results/crossings.txt``).
   * - R3
     - The residue arrives inverted; x = 7.8 LSB came out 32 instead of 39.
     - blocks every conversion
     - The residue amplifier is inverting: outp is the drain of the device on resp.
     - ladder bench, conversion at x = 7.8 LSB: code 39 (``code_at_7p8_lsb``), tt. Met.
   * - R4
     - The coarse skew budget left out the main path's lag and the StrongArm aperture.
     - costs 1 to 2 dB
     - The separate lag replica was removed. cclk fires one preamplifier delay after the
       sampling instant (see R4 (run)).
     - ``make skew-run``, see R4 (run).
   * - R5
     - Ending conversion 0.5 ns after fclk overlaps fine decisions.
     - blocks convert at slow_cold
     - Conversion ends on completion of all fifteen fine latches, with a fallback of 1.91 ns
       at slow_cold (1.30 ns at tt, 1.05 ns at fast_hot), in the order DAC open, reset close,
       precharge close (``make clock-timing``).
     - ladder bench, x = 4.01 LSB puts the residue 0.6 mV from f0's threshold at the amplifier
       output: code 36 at every corner (35 or 36 is a correct reading there). Sine at
       slow_cold: see `Corner status`_.
   * - R6
     - The ramp landed exactly on thresholds, and the decoder could give zero selects.
     - blocks agreement
     - Ramp at x = -32 + (n + 0.5)/2 LSB. The decoder reads the latched outputs and is enabled
       on completion or a fallback (select at 3.87 ns after clk falls at slow_cold).
     - ladder bench, both inputs exactly on c4's threshold: code 32 at tt, one select asserted
       (the bench fails the run on any other count). Kept as a case. Met. The ramp bench runs
       the model on the same 128 steps (agreement): see `Corner status`_.
   * - R7
     - Constant-gm bias and a pinned output common mode fight.
     - costs margin
     - Tail current from nbias alone. The CMFB acts through PMOS sources on the load nodes;
       the loads run to a floating midpoint, so the PMOS devices carry all the common-mode
       current.
     - The gain bench prints the overall gain at the fine decision instant at each corner and
       crossing, and the noise bench the hold gain. The model bench's
       residue run takes the overall gain at the fine decision from the whole core at each
       corner (residue_gain): see `Corner status`_.
   * - R8
     - The CPU budget per conversion was assumed.
     - can kill runs
     - Measured on the preamplified converter: see `Corner status`_. Transient decks bound the
       step at 0.1 ns and save only the nodes a figure needs.
     - slow_cold CPU: see `Corner status`_. CI wall time in ``doc/results/ci.txt``.
   * - R9
     - The 3 % residue-gain budget did not close.
     - costs margin
     - R_S, R_L and R_B are all res_high_po_1p41 units of L = 5.3 um. C_S is 15.8 um square.
       R_L is 2.5 units a side and the degeneration two units in parallel with a series pair
       of two, for a hold gain alpha x A of 4.00 at tt.
     - noise bench (alpha and hold gain), the gain bench and the model bench's
       residue_gain: see `Corner status`_.
       C_P/C_S stays above the 0.08 target: open.
   * - R10
     - The ladder's R_T range failed at both ends.
     - costs margin
     - 64 units of two 5.73 um strips in parallel, L = 1.24 um, 70 Ohm each, R_T = 4.5 kOhm.
       The first drawn ladder had one strip a unit (R_T = 9.0 kOhm), and its taps recovered
       from the DAC select too slowly for dac_settling at slow_cold
       (``doc/failures/precharge_injection.rst``).
     - ladder bench with ladder_dac extracted, and ``signoff run signoff/ladder_dac.toml``
       (dac_step, extracted, every corner): see `Corner status`_.
   * - R11
     - Two planted faults might not fail their rows.
     - faults check can fail
     - The bias fault removes the start-up device; the bias bench also starts from the
       zero-current state held by .ic and from a 100 us ramp.
     - ``tests/faults/bias_no_startup.patch`` and ``tests/faults/ladder_contact.patch`` are
       [[fault]] entries, judged by the faults check of each configuration.
       ``tests/faults/degeneration_long.patch`` draws both degeneration units 40 % long and
       names spec:residue_gain_low (see R27). The faults check of clean-clone run 6 passed 3 of
       3 items. Met.
   * - C1
     - Residue amplifier loses its output common mode when cold at high supply: at ss, -40 C
       and 1.98 V, loads to vdd must drop 0.88 V at the lowest bias current, and PMOS devices
       that can only add current switch off (about 280 mV of error).
     - blocks conversion at that crossing
     - First loads to a floating midpoint with PMOS sources; now strip pull-ups to a
       regulated node, with the CMFB acting on a bleed below the cascodes (R17).
     - Rows ``cm_cold_high_supply`` (cmfb at slow_cold with vdd = 1.98 V) and
       ``convert_cold_high_supply`` (sine at the same point) in ``signoff/coulisse.toml``.
       The sense gates sit on outp and outn (R18). Figures: see `Corner status`_.
   * - K1
     - Comparator kickback moves the whole ladder and the amplifier outputs: at tt tap32 fell
       113 mV when the coarse latches fired and 200 mV when the fine latches fired, and the
       amplifier outputs fell 270 mV in common mode at the fine decision.
     - blocks convert, missing_codes, ladder_midpoint, fine_offset
     - Every comparator has a static preamplifier in front of its StrongArm. Each of its two
       NMOS pairs compares one input with one reference on its own tail from nbias, the
       drains are cross-summed into res_high_po loads and cascoded, and the gate RC is gone.
     - ``benches/kick.sp`` (project row ``kick``, every tap and both amplifier outputs against
       their idle values while all 22 comparators fire and reset), ladder_midpoint (ladder)
       and fine_offset (offset, 30 seeds): see `Corner status`_.
   * - K2
     - Incomplete residue settling was made up by over-gain (hold gain 4.46, time constant
       about 3.2 ns, about 86 % settled at the fine decision).
     - blocks convert at the corners
     - Gain from whole units (R_L and R_S of the res_high_po_1p41 unit strip), never trimmed.
       The amplifier is loaded by the fifteen real fine comparators in every bench. Their
       pairs were halved to W = 15 um, and the common-mode Miller capacitors moved from the
       outputs to the load midpoint, which carries no differential signal
       (``doc/failures/residue_amp_real_load.rst``).
     - ``make amp-settle`` (``doc/results/amp_settle.txt``): gain at the fine decision 3.969 at
       tt, 4.022 at slow_cold and 3.706 at fast_hot, within 0.82 %, 1.26 % and 0.86 % of its
       final value. Settling misses 1 % at slow_cold by a quarter of a percent, and fast_hot
       misses the 3 % gain budget, because the static gain itself falls there. The converter
       meets convert and missing_codes at all three corners regardless (see `Corner status`_).
   * - K3
     - The ladder bench took its rest value at the sampling edge, which already held up to
       22 mV of kick.
     - hides a ladder_midpoint failure
     - The clock is held for the first 50 ns of ``benches/ladder.sp``, and the idle values
       are read there with the clock stopped (``tap32_idle_v``).
     - ladder bench, every corner: see `Corner status`_.
   * - R12
     - A four-input preamplifier cannot reach the outer thresholds at ff, 125 C, 1.62 V.
     - blocks conversion
     - inp is paired with refp and inn with refn, so each pair is balanced at every
       threshold. The cascode gate sits just under vdd, and two small lvt PMOS diodes clamp
       the outputs so a comparator far from its threshold cannot pull its cascode into triode.
     - ``make comparator-char`` (``doc/results/comparator_char.txt``): threshold at k = -7, 0
       and 7 at each corner and at ff, 125 C, 1.62 V. There the gain falls to 3.7 at k = 7
       (4.1 to 4.9 at the three corners), with no threshold error.
   * - R13
     - The preamplifier did not close its offset budget at 20 uA.
     - costs margin
     - Pairs of W = 15 um, L = 0.5 um (nf = 3) at about 11 uA a tail, loads of
       res_high_po_0p35, 37 kOhm, and StrongArm inputs of W = 2 um, L = 0.3 um, whose offset
       had dominated the cell at W = 0.5 um (``doc/failures/latch_offset.rst``).
     - fine_offset (offset, 30 seeds at tt) and power (sine at tt): see `Corner status`_.
   * - R14
     - The residue amplifier could not keep its first-run power at the faster settling.
     - costs the power or settling row
     - Fine decision 1 ns after clk rises, amplifier current from a 12.5 x tail, loads of
       2.5 units to a floating midpoint.
     - power (sine at tt) and the amplifier's own power (cmfb bench): see `Corner status`_.
   * - R15
     - The chain of DAC, amplifier and preamplifier misses 1 % settling at slow_cold.
     - costs margin
     - fclk is clk rising delayed by an RC of res_high_po and MIM, so it moves later at
       slow_cold (1.47 ns after clk rising in ``make clock-timing`` on the earlier cells) and
       buys settling time there. Tracking lasted 5.78 ns at slow_cold on those cells (at least
       5.5 ns); on the present cells only tt was run (7.11 ns).
     - gain bench and ``make clock-timing`` at slow_cold; sine at slow_cold.
   * - R16
     - Kick through an uncascoded preamplifier is divided by C_out/Cgd, not by the gain.
     - fails the 1 mV kick budget
     - Cascodes on the pair drains with a MIM-held gate, and output clamps (see R12). An
       nfet_01v8_lvt from vdd to each preamplifier output, gated from the cascode bias, keeps
       a loaded cascode in saturation.
     - kick bench at every corner: see `Corner status`_. ``doc/failures/comparator_preamp_kick.rst``
       keeps the three attempts.
   * - R4 (run)
     - The effective coarse-to-main skew must stay within 0.45 ns.
     - costs 1 to 2 dB
     - The skew run found the main path lagging, not the coarse one: each top plate reset
       to vcma through its own gate holds R_on C_S times the input slope, so the held input
       referred to 0.53 ns (tt) and 1.05 ns (slow_cold) before the edge, and the sine at
       slow_cold fell to 26.7 dB (``doc/failures/sampler_reset_lag.rst``). The reset gates
       are four times wider, and cclk now fires from rst_b through gates alone, with no RC.
     - ``make skew-run`` (``benches/char/skew.sp`` and ``scripts/skew.tcl``, ramp of 4 LSB/ns,
       recorded in ``doc/results/skew.txt``): 0.083 ns at slow_cold and 0.025 ns at fast_hot with
       the reworked clock_gen (0.29 and 0.13 ns before it), met.
       Scratch runs of the same bench on the earlier clock_gen gave
       0.07 ns at tt.

Findings after the corners were closed
--------------------------------------

A third review read the netlists, benches, model and CI once the three corners were met, and
worked the residue amplifier at its operating point. R17 to R34 are its findings, and R35
came from a later ramp of the whole converter. The figures below come from clean-clone run 8
unless a row names another run (schematic, ladder_dac extracted). R20 (fine offset), R24 and
R26 (the model at fast_hot), R29 (the ladder's first drawing), R31 (the amplifier's time
constant) and R35 (the ladder bench's segments) are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 25 38

   * - id
     - failing case
     - severity
     - fix taken
     - test or run, and status
   * - R17
     - The PMOS loads' r_o set the residue gain. At ff, 125 C, 1.62 V they had 0.29 V across
       them at the range end and the gain fell to 3.13 to 3.27.
     - blocks convert over the supply range
     - Cascoded pair with strip pull-ups to a regulated top node and a CMFB bleed at the
       cascode sources (``doc/failures/residue_amp_load.rst``). No current source sits on an
       output. R_X of the bias cell cut from ten units to eight.
     - gain bench, clean-clone run 8, lowest to highest overall gain over r = -7.5..7.5: tt
       4.011 to 4.064, slow_cold 3.889 to 3.976, fast_hot 3.941 to 3.998, ss, -40 C, 1.98 V
       3.918 to 3.994, ff, 125 C, 1.62 V 3.885 to 3.955. Met, with 0.005 of margin at the last
       point and 0.009 at slow_cold.
   * - R18
     - The CMFB sensed the load taps, and the loop took about 10 ns to restore the output
       common mode at ff, 125 C, 1.62 V.
     - costs margin
     - The triode devices sense outp and outn. The pull-ups now give the common mode a path
       of their own, so a kick on it decays with the differential time constant. The loop
       only holds the DC level.
     - cmfb bench on the front end as the core holds it, clean-clone run 8: phase margin 84.5,
       86.5 and 76.0 deg at tt, slow_cold and fast_hot; output common mode within 4.11 mV of
       tap32 over r = -8..8 at ss, -40 C, 1.98 V. Met. The 2 ns recovery after the fine
       latches' reset is not measured as a figure; open.
   * - R19
     - The fine latches' reset kicks through the preamplifier cascodes.
     - blocks kick
     - The kick bench on coulisse_core showed that the latch reset was not what missed. When
       the top-plate reset gates open, their charge lifts the amplifier's source nodes, whose
       tail overlap lifts nbias, and every fine preamplifier tail then pulls charge off its tap
       (``doc/failures/comparator_preamp_kick.rst``). Four 30 x 30 um MIM units hold nbias
       (7.2 pF) in the bias cell. The planned dummy devices on the preamplifier outputs would
       not act on this path and were not built; dummy switches on the top plates cut the kick
       more but load them by about 50 fF each, which the gain rows cannot take.
     - kick bench, clean-clone run 8: 0.43, 0.31 and 0.70 mV at tt, slow_cold and fast_hot,
       0.44 mV at ss, -40 C, 1.98 V and 0.81 mV at ff, 125 C, 1.62 V (1.165 and 1.483 mV on
       the same bench before the fix). Met.
   * - R20
     - The offset bench holds fourteen fine comparators in reset and drives PWL clocks.
     - blocks fine_offset
     - The offset bench instantiates coulisse_core with clock_gen's phases and the coarse
       input held at x = 4 LSB, so all fifteen fine comparators fire on the real sampler,
       amplifier and ladder. The input pairs were left at W = 15 um: the cell's sigma on the
       first run of this bench, 4.0 mV at f12's pins, was inside the 4.5 mV it is allowed, and
       wider pairs add to the amplifier's output load.
     - offset bench, 30 seeds: -0.188 to +0.197 LSB (sigma 0.064 LSB) on the first run,
       before the nbias hold of R19; clean-clone run 8, with the hold, -0.301 to +0.281 LSB
       (sigma 0.097 LSB, 6.1 mV at f12's pins), missed. The added capacitors changed every
       later device's mismatch draw (``doc/failures/fine_offset.rst``). Open.
   * - R21
     - Benches load the blocks differently from the core.
     - hides failures
     - Every bench instantiates coulisse_core or the front end as the core holds it
       (``benches/hold.spice``: ladder_dac with DAC level 4, sampler, residue_amp and all 22
       comparators in reset with the core's wire loads). kick and offset run on the core with
       its clock phases; cmfb, noise and bias on the held front end. The behavioural amplifier
       decks (``benches/char/amp_settle.sp`` with a behavioural DAC on an ideal 9 kOhm ladder,
       ``amp_dc.sp`` with a VCVS) are retired: the gain bench gives the gain at the fine
       decision and the cmfb bench the amplifier's power.
     - Figures before and after, each on the same design: cmfb phase margin 82.9, 85.1,
       74.0 deg (run 6) against 83.8, 85.9, 75.3 deg (signoff sim, before the nbias hold);
       noise 0.219, 0.187, 0.257 mV (run 6) against 0.195, 0.169, 0.225 mV; kick 0.45, 0.31,
       0.96 mV (run 6) against 0.48, 0.23, 1.17 mV; bias start-up 1.00, 0.35, 1.00 us (run 6)
       against 0.38, 0.40, 0.36 us; amplifier power 0.95, 0.55, 1.75 mW (last ``amp_settle.txt``)
       against 0.93, 0.54, 1.67 mW (run 8). Met.
   * - R22
     - Gain at the outer fine thresholds was not checked.
     - hides a failure of convert
     - The gain bench sets r = -7.5, -4, 0, 4 and 7.5 through the DAC.
     - gain bench, rows residue_gain_low and residue_gain_high and their crossing rows. Met.
   * - R23
     - The sign-off runs near the CI limit of a 2-core machine.
     - can block landing
     - Each run prints its own CPU (``scripts/cpu_seconds.tcl``) and ``.ci/run`` ends with
       the CPU of every bench (``scripts/cpu_table.tcl``) and of the whole run. The cmfb sweep
       became one transient from a converged operating point, the bias bench runs its 100 us
       ramp in a coarser transient of its own, co-simulated decks keep ``xtrtol=7``
       (``doc/failures/xspice_truncation.rst``), and clock_gen and dac_decoder shrank from 376
       to 252 MOS.
     - clean-clone run 8: 111.3 CPU-minutes and 19 minutes of wall on 8 cores, with every
       row of the earlier runs and the new kick and code-mismatch rows (``doc/results/ci.txt``).
       Met.
   * - R24
     - The model has no per-segment residue offset.
     - costs agreement margin
     - The residue block run takes the gain and offset of each of the 8 coarse segments on the
       whole core, from its DAC level and two residues (r = -3 and +3 LSB) read at the fine
       decision, and the model applies them per segment.
     - ramp, code_mismatches in clean-clone run 8: 1 of 128 steps at tt, 0 at slow_cold
       and 10 at fast_hot, where the transistors give one code more across segment 6 and part
       of segment 1 (``doc/failures/model_segment_offset_fast_hot.rst``). Open at fast_hot.
   * - R25
     - The model's DAC-settling term cannot act.
     - misleads
     - dac_tau_ns and dac_settle_ns are gone. What the DAC has not settled at the fine decision
       is inside each segment's measured gain and offset.
     - model bench and its parameter file. Met.
   * - R26
     - The agreement row cannot fail an ideal quantiser.
     - hides a model failure
     - Row model_code_mismatches, at most 4 of the 128 ramp steps whose model and transistor
       codes differ, at every corner. The ramp runs the model without noise, since the
       transistor transient has none.
     - ``tests/ramp.test`` agree-5: +0.3 LSB in segment 6 of the model gives 8 mismatches of
       1 LSB against an ideal converter, which fails the row and passes agreement. The row is met
       at tt and slow_cold and missed at fast_hot (R24).
   * - R27
     - The degeneration fault lengthened one of three branches and failed nothing.
     - faults check fails
     - Both degeneration units drawn 40 % long, aimed at spec:residue_gain_low.
     - faults check of clean-clone run 6: 3 of 3 items passed, the gain row at tt caught it.
       Met.
   * - R28
     - The hot, low-supply crossing was never converted.
     - hides a failure of convert
     - Row convert_hot_low_supply, the sine at ff, 125 C, 1.62 V.
     - sine bench, clean-clone run 8: 38.61 dB at ff, 125 C, 1.62 V. Met.
   * - R29
     - The drawn ladder is one 13:1 row with unequal neighbours on dacp and dacn.
     - costs margin
     - None yet.
     - Open.
   * - R30
     - A single PMOS current source cannot hold the gain at 1.62 V.
     - blocks the gain row at 1.62 V
     - As R17. A DC sweep of one lvt PMOS at 400 uA, ff, 125 C, gave 1.5 to 5.4 kOhm at 0.29 V
       across it for W = 100 to 800 um and L = 1 to 4 um.
     - gain bench at ff, 125 C, 1.62 V, see R17. Met.
   * - R31
     - Residue settling misses 1 % with the plan's time constants.
     - blocks settling at slow_cold
     - None yet. The fifteen fine comparators carry about 415 of the 540 fF on each output.
     - noise bench, the hold gain's -3 dB point (clean-clone run 8): 1.81 ns at slow_cold,
       1.69 ns at tt, 1.58 ns at fast_hot, against 1.3 ns. The gain rows, read at the fine
       decision, are met with it. Open.
   * - R32
     - alpha moved with the MIM corner at C_P/C_S = 0.25.
     - costs gain margin
     - The cascode removes the pair's Miller multiplication, and 2 x 2 um MIM capacitors from
       each input to the opposite output cancel the rest of Cgd.
     - gain bench, capacitive share: 0.867 at tt (C_P/C_S = 0.154), 0.889 at slow_cold and
       0.834 at fast_hot. Met.
   * - R33
     - The CPU budget would not close at 20 s a conversion.
     - costs margin
     - The ramp's parts follow ``nproc``, one core left for its block runs and at most four
       parts, with one warm-up conversion a part; on one core the block runs wait for the part.
       The ramp and model benches and every deck they run print ``cpu_s``.
     - whole-converter decks on an idle core: the sine's 68 conversions took 188 to 273
       CPU-seconds (about 4 s a conversion), and a whole-core deck reaches its first time point
       in 5 to 8 s, not 90 s. The ramp at tt took 766.6 CPU-seconds with its block runs.
       Clean-clone runs 8 and 10: 111.3 and 105.3 CPU-minutes in all. Clean-clone run 11, the
       same benches on another host: 247.8 CPU-minutes, over the 180 allowed. Open.
   * - R34
     - Bisection over too narrow a window gives a false offset.
     - can void fine_offset
     - Bisection over 8 +- 1.28 LSB in eight conversions of one run per seed, to 0.01 LSB. A
       seed whose decision never flips prints no figure and fails its run.
     - offset bench: with the window moved to 11 +- 1.28 LSB, ``signoff sim`` reported the
       row as not measured and exited 1. Met.
   * - R35
     - The ladder bench's inputs select coarse segments 0, 3, 4 and 7 only. The DAC settles
       slowest in segments 1 and 6.
     - can hide a dac_settling failure
     - None yet. Both ladder figures name their four segments.
     - Open.

Corner status
-------------

The whole sign-off configuration was run on a clean clone through ``.ci/run``
(``doc/results/ci.txt``, run 8), schematic throughout except ladder_dac, which is extracted
from its layout with C only. Model rows come from the real-number model with block parameters
from the same corner. Runs 9 and 10 gave the same figures.

.. list-table::
   :header-rows: 1

   * - row (bench)
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - convert (sine), dB
     - 37.94
     - 36.44
     - 37.22
     - at least 35
   * - convert_cold_high_supply (sine at ss, -40 C, 1.98 V), dB
     - -
     - 36.89
     - -
     - at least 35
   * - convert_hot_low_supply (sine at ff, 125 C, 1.62 V), dB
     - -
     - -
     - 38.61
     - at least 35
   * - codes of the 64 unlike an ideal quantiser of the sine's fit (sine, printed only)
     - 4
     - 9 (6 at 1.98 V)
     - 4 (2 at 1.62 V)
     - no row
   * - power (sine), mW
     - 2.47
     - -
     - -
     - at most 3 (tt)
   * - missing_codes (ramp)
     - 0
     - 0
     - 0
     - 0
   * - agreement (ramp, model against transistors), LSB
     - 1
     - 0
     - 1
     - at most 1
   * - model_code_mismatches (ramp), steps of 128
     - 1
     - 0
     - 10 (open)
     - at most 4
   * - sndr (model), dB
     - 37.62
     - 37.52
     - 37.63
     - at least 35 (36.5 stretch)
   * - dnl_stretch (model), LSB
     - 0.074
     - 0.058
     - 0.106
     - at most 0.5 (stretch)
   * - residue_gain_low and residue_gain_high (gain), lowest to highest
     - 4.011 to 4.064
     - 3.889 to 3.976
     - 3.941 to 3.998
     - 3.88 to 4.12
   * - the same at ss, -40 C, 1.98 V and ff, 125 C, 1.62 V (gain)
     - -
     - 3.918 to 3.994
     - 3.885 to 3.955
     - 3.88 to 4.12
   * - residue gain of the 8 coarse segments at the fine decision (model bench's block run, whole core)
     - 4.057 to 4.068
     - 3.942 to 3.966
     - 3.980 to 4.008
     - 4.00 within 3 %
   * - dac_settling (ladder, extracted, segments 0, 3, 4 and 7), LSB
     - 0.025
     - 0.040
     - 0.029
     - at most 0.25
   * - ladder_midpoint (ladder, extracted, segments 0, 3, 4 and 7), LSB
     - 0.018
     - 0.022
     - 0.015
     - at most 0.25
   * - kick (kick), mV
     - 0.43
     - 0.31
     - 0.70
     - at most 1
   * - kick at ss, -40 C, 1.98 V and ff, 125 C, 1.62 V (kick), mV
     - -
     - 0.44
     - 0.81
     - at most 1
   * - noise (noise, estimate), mV rms
     - 0.195
     - 0.169
     - 0.225
     - at most 2
   * - amplifier time constant (noise, hold gain's -3 dB point), ns
     - 1.69
     - 1.81 (open)
     - 1.58
     - 1.3 budget
   * - cmfb_stability (cmfb), deg
     - 84.5
     - 86.5
     - 76.0
     - at least 60
   * - output common mode minus tap32, largest over r = -8..8 (cmfb), mV
     - 9.20
     - 4.59 (4.11 at 1.98 V)
     - 11.53
     - at most 5 at ss, -40 C, 1.98 V
   * - residue amplifier power (cmfb, in hold), mW
     - 0.93
     - 0.54
     - 1.67
     - no row
   * - regulator_stability (cmfb), deg
     - fails at tt (open), not yet in sign-off
     - not yet in sign-off
     - not yet in sign-off
     - at least 60
   * - bias_startup (bias), us
     - 0.69
     - 0.71
     - 0.68 (0.84 at 1.62 V)
     - at most 2
   * - fine_offset (offset, 30 seeds, mean plus or minus three sigma), LSB
     - -0.301 to +0.281 (open)
     - -
     - -
     - at most 0.25
   * - flow_setup, flow_hold (flow, ss and ff libraries, 5 % derate), ns
     - 3.062, 0.288
     - -
     - -
     - at least 0
   * - flow_routing (flow), violations
     - 0
     - -
     - -
     - 0

The fine offset is f12's own threshold between its input and reference pins at the fine
decision, found by bisection inside the converter, over 62.5 mV (one LSB at the input times the
nominal gain of 4). The output common mode at r = +-8 lies outside the fine range of +-7.5 LSB,
and no row holds it at tt or fast_hot.

The block runs outside CI are recorded in ``doc/results/``: ``skew.txt`` (R4),
``crossings.txt`` (the crossings and the input common mode), ``gain.txt`` (R17, R22, R32),
``amp_settle.txt`` (K2, the last run of the retired behavioural amplifier deck),
``clock_gen_timing.txt`` and ``comparator_char.txt`` (R12, R13).

What was not run
----------------

The measurements written inside the decks' ``.control`` blocks (the worst DAC error and midpoint
of the ladder bench, the trip point of the offset bench, the kick bench's departures, the
bisection of the threshold deck, the gain, time constant and settling of the residue deck,
and the gain bench's gains, capacitive share and settling extrapolation) have no tests of
their own. The Tcl code reader, spectrum script, skew script, logic bench,
block-parameter reader, model runner, flow report reader and the CPU reader and table have
tcltest cases in ``tests/``.
The 2 ns recovery of the output common mode after the fine latches' reset (R18) is not measured
as a figure.
