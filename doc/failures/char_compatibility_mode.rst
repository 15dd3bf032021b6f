Characterisation runs without the kit's compatibility mode
==========================================================

The gain bench gave 2 to 5 % more amplifier gain when ``scripts/run_char.tcl`` ran it than
under ``signoff sim`` at the same corner, with the same models and schematic cells (4.130 to
4.198 against 3.931 to 4.007 at ss, -40 C, 1.98 V). The sign-off command starts ngspice with
``set ngbehavior=hsa``, the kit's own setting, under which W is the total width of a device
of several fingers. ``scripts/run_char.tcl`` and the comparator-char target started ngspice
with no init file, so every device with nf above 1 had another width there.

Fixed: both now write a ``.spiceinit`` with the kit's lines into each run folder. The gain
bench at tt then gives 4.023 to 4.075 by ``scripts/run_char.tcl`` (schematic ladder) against
4.020 to 4.070 in the sign-off run (extracted ladder).

Every make target that used those runs before the fix carries the old setting in its record:
``doc/results/clock_gen_timing.txt``, ``skew.txt`` and ``comparator_char.txt`` were not run
again, and their figures come from the other widths. ``crossings.txt`` and ``amp_settle.txt``
were run again after the fix. ``make switch-ron`` starts ngspice from the project's root with
no init file; its switches have one finger, so the mode does not change it.
