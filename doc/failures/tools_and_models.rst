Model limits and deck traps
===========================

The kit has no pfet_01v8_lvt shorter than 0.35 um, so every lvt PMOS in the gates is
0.35 um long. A pfet_01v8 of W = 0.42 um and L = 20 um fails BSIM parameter checks at
ss, so the bias pull-up is L = 4 um.

The schematic writer first put the drain label on the top pin of every MOS. The kit's
PMOS symbols have S on top, so PMOS drains and sources came out swapped in the
netlists. The writer now places PMOS drains on the D pin.

In an ngspice ``.control`` block, ``>`` redirects output to a file, so
``let b = v > 0.9`` wrote a file and left ``b`` undefined. The decks use ``gt`` and ``lt``.

With ``.tran 10p``, ngspice kept every step at 10 ps and one conversion took about 30 s
of CPU. The decks now use a 0.1 ns step bound (0.05 ns in the ladder deck) and save only
the nodes a figure needs, which gives about 5 s a conversion.

``xschem make_symbol`` orders a symbol's pins by direction, and once a .sym lies beside
the .sch the netlister takes the .subckt port order from it. For the comparator this moved
clk to the end of the port list. The project therefore keeps no generated .sym files, and
the port order comes from the order of the pin instances in each schematic.

A plain ngspice run gave bias currents 3 to 8 % off the signoff runs unless it used the
same compatibility setting (``set ngbehavior=hsa``), so characterisation decks that are
compared with signoff figures must set it.

ngspice substitutes ``$name`` and ``$number`` in every ``.control`` line, ``shell`` lines
included, so a shell command with ``$PPID`` or an awk field reference was mangled and voided the
run. The decks call ``scripts/cpu_seconds.tcl`` instead, whose path holds only ``$ROOT``, which
the sign-off command and ``scripts/deck.tcl`` resolve first. The script's output shares the
run log with ngspice's buffered output, and once landed in the middle of a line (``bitcpu_s =
104.2``), so it starts with a newline.
