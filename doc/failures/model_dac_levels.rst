Model DAC levels at the ends of the ladder
==========================================

Seen in ``signoff sim signoff/coulisse.toml ramp --corner tt`` on the first model, which
took the DAC level of coarse code C as the ideal 8C - 28 LSB. The transistors and the model
differed by 1 LSB at seven steps of each end segment (x = -30.75 to -24.75 and 24.75 to
30.75), and nowhere else.

The references are driven through 20 Ohm each, and the ladder's 111 uA drops 2.2 mV across
each of them. The ladder is therefore compressed by about 0.9 %, and the end levels sit at
-27.75 and +27.75 LSB rather than -28 and +28. The end-segment steps at x.75 then land on a
fine threshold in the transistors, while the model still had them 0.25 LSB inside it. The
compressed thresholds were already in the model, because the threshold run bisects each
comparator on the real ladder.

Fixed by measuring the eight DAC levels as well. The threshold deck reads the taps of each
coarse code at rest (tap 8C + 4 against tap 60 - 8C) and prints them as dac_level_lsb_C, and
the model selects that level in place of the ideal one. A model test (steps-4) checks that a
level moved by half an LSB moves the codes of its own segment only.
