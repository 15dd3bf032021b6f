Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and reviewed again
by reading the plan against the specification. The table keeps each finding with its
failing case, its severity, the fix taken, and the test or run that covers it. Figures
come from the schematic unless a row says otherwise, and each names its run.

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
     - Residue amplifier output common mode held on tap32 by a triode CMFB. Comparator kickback
       turned out to be the larger source of common-mode difference (see
       ``doc/failures/comparator_kickback.rst``); every comparator gate now sits behind the
       same 10 kOhm and 20 fF, so the kick lands alike on both pairs.
     - cmfb bench, output common mode minus tap32 over r = -8..8: 3.97 mV at tt (budget 5 mV).
       Other corners: see `Corner status`_. The crossings at a 1.09 V and 1.11 V input common
       mode have not been run; open.
   * - R3
     - The residue arrives inverted; x = 7.8 LSB came out 32 instead of 39.
     - blocks every conversion
     - The residue amplifier is inverting: outp is the drain of the device on resp.
     - ladder bench, conversion at x = 7.8 LSB: code 39 (``code_at_7p8_lsb``), tt. Met.
   * - R4
     - The coarse skew budget left out the main path's lag and the StrongArm aperture.
     - costs 1 to 2 dB
     - The separate lag replica was removed. The coarse comparators' own gate RC (10 kOhm with
       about 30 fF, 0.3 ns) now stands for it, and cclk fires 58 ps after the sampling instant
       at tt (154 ps at slow_cold, 19 ps at fast_hot, ``benches/char/clock_gen_timing.sp``).
     - The fast-ramp run that measures the effective skew has not been written; open.
   * - R5
     - Ending conversion 0.5 ns after fclk overlaps fine decisions.
     - blocks convert at slow_cold
     - Conversion ends on completion of all fifteen fine latches, with a fallback of 2.47 ns
       at slow_cold (1.82 ns at tt, 1.59 ns at fast_hot), in the order DAC open, reset close,
       precharge close.
     - ladder bench, x = 4.01 LSB puts the residue 0.6 mV from f0's threshold at the amplifier
       output: code 35 at tt (36 is ideal, either is a correct reading there). Sine at
       slow_cold: see `Corner status`_.
   * - R6
     - The ramp landed exactly on thresholds, and the decoder could give zero selects.
     - blocks agreement
     - Ramp at x = -32 + (n + 0.5)/2 LSB. The decoder reads the latched outputs and is enabled
       on completion or a fallback (2.90 ns at slow_cold).
     - ladder bench, both inputs exactly on c4's threshold: code 32 at tt, one select asserted
       (the bench fails the run on any other count). Kept as a case. Met.
   * - R7
     - Constant-gm bias and a pinned output common mode fight.
     - costs margin
     - Tail current from nbias alone. The CMFB acts through PMOS sources on the load nodes;
       the loads run to a floating midpoint, so the PMOS devices carry all the common-mode
       current.
     - Gain at every corner from the model's block runs: the model is not built; open. The
       hold gain is printed by the noise bench (4.46 at tt).
   * - R8
     - The CPU budget per conversion was assumed.
     - can kill runs
     - Measured: about 10 s a conversion at tt with the output stage co-simulated (sine, tt:
       11 min 36 s for 68 conversions). Transient decks bound the step at 0.1 ns and save
       only the nodes a figure needs. ``minutes`` is 40 for sine and 60 for ramp.
     - slow_cold CPU: see `Corner status`_. CI wall time in ``doc/results/ci.txt``.
   * - R9
     - The 3 % residue-gain budget did not close.
     - costs margin
     - R_S, R_L and R_B are all res_high_po_1p41 units of L = 5.3 um. C_S is 15.8 um square.
       The load is 3.5 units a side, which sets the gain the fine flash sees under its own
       kickback to about 4 at tt; the static hold gain is therefore 4.46.
     - noise bench, alpha = 0.88 at tt, so C_P/C_S is 0.13, above the 0.08 target: open.
       Gain at every corner: open with the model.
   * - R10
     - The ladder's R_T range failed at both ends.
     - costs margin
     - 64 units of one 5.73 um strip, L = 1.24 um, 140 Ohm each, R_T = 9.0 kOhm.
     - ladder bench, DAC error 4 ns after the coarse decision: 0.079 LSB at tt (limit 0.25).
       slow_cold: see `Corner status`_.
   * - R11
     - Two planted faults might not fail their rows.
     - faults check can fail
     - The bias fault removes the start-up device; the bias bench also starts from the
       zero-current state held by .ic and from a 100 us ramp.
     - ``tests/faults/bias_no_startup.patch``: no start_us at tt and slow_cold, 15.3 us at
       fast_hot (run on a copy with ``signoff sim``). Listed as a [[fault]]. The degeneration
       fault needs the model and is not built; open.
   * - C1
     - Residue amplifier loses its output common mode when cold at high supply: at ss, -40 C
       and 1.98 V, loads to vdd must drop 0.88 V at the lowest bias current, and PMOS devices
       that can only add current switch off (about 280 mV of error).
     - blocks conversion at that crossing
     - Loads to a floating midpoint, PMOS sources carry all the common-mode current.
     - Rows ``cm_cold_high_supply`` (cmfb at slow_cold with vdd = 1.98 V) and
       ``convert_cold_high_supply`` (sine at the same point) in ``signoff/coulisse.toml``.
       At their own point the converter gives 38.38 dB (met) and the common mode is off by
       27.6 mV, far from the 280 mV of the plan but over the 5 mV budget, so the row stays
       open in ``signoff/pending``.

Corner status
-------------

The whole sign-off configuration was run once (``signoff run signoff/coulisse.toml``,
29 min 55 s wall and 149 CPU minutes on 8 cores, schematic throughout). The offset row was
run again afterwards with ``signoff sim ... offset --corner tt``, once the bench reported the
comparator's own offset.

.. list-table::
   :header-rows: 1

   * - row (bench)
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - convert (sine), dB
     - 35.41
     - 30.92
     - 31.61
     - at least 35
   * - convert_cold_high_supply (sine at ss, -40 C, 1.98 V), dB
     -
     - 38.38
     -
     - at least 35
   * - power (sine), mW
     - 1.41
     - 0.98
     - 2.31
     - at most 3 (tt)
   * - missing_codes (ramp)
     - 2
     - 5
     - 8
     - 0
   * - dac_settling (ladder), LSB
     - 0.079
     - 0.073
     - 0.133
     - at most 0.25
   * - ladder_midpoint (ladder), LSB
     - 2.55
     - 3.75
     - 1.89
     - at most 0.25
   * - code at x = 7.8 LSB (ladder, R3)
     - 39
     - 39
     - 40
     - 39
   * - code with both inputs on c4's threshold (ladder, R6)
     - 32
     - 31
     - 32
     - 31 or 32
   * - noise (noise, estimate), mV rms
     - 0.209
     - 0.178
     - 0.253
     - at most 2
   * - alpha and hold gain (noise)
     - 0.882, 4.46
     - 0.895, 4.42
     - 0.866, 4.23
     - C_P/C_S below 0.08
   * - cmfb_stability (cmfb), deg
     - 79.0
     - 82.5
     - 78.6
     - at least 60
   * - output common mode minus tap32 (cmfb), mV
     - 3.97
     - 19.4 (27.6 at 1.98 V)
     - 9.91
     - budget 5
   * - bias_startup (bias), us
     - 0.42
     - 0.57
     - 0.30 (3.44 at 1.62 V)
     - at most 2
   * - fine_offset (offset, 30 seeds, three sigma), LSB
     - 0.997
     -
     -
     - at most 0.25
   * - CPU of one conversion (sine, eight runs sharing the machine), s
     - 11.6
     - 12.2
     - 12.1
     -

The fine offset of 0.997 LSB is f12's own threshold spread between its input and reference
pins, divided by the nominal gain of 4. The whole front end, amplifier offset included,
spreads by 0.33 LSB sigma (``front_end_offset_lsb``). The first version of the bench took
the whole front end and gave 0.29 LSB sigma; it also lost one seed whose threshold fell
outside its narrower ramp.

What was not run
----------------

The real-number model, the layout of ladder_dac, the ORFS flow of the output stage and the
degeneration and ladder-contact faults are not built, and their rows stand in
``signoff/pending``. The crossings at a 1.09 V and 1.11 V input common mode (R2) and the
skew run (R4) have not been run.

The measurements written inside the decks' ``.control`` blocks (the worst DAC error and
midpoint of the ladder bench, the trip point of the offset bench) have no tests of their
own yet. The Tcl code reader, spectrum script and logic bench have tcltest cases in
``tests/``.
