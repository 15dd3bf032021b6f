Output stage setup miss from the adder chain
============================================

Seen in the first run of ``tclsh flow/run_flow.tcl``: setup slack -0.33 ns at the slow corner.
The failing path runs from the fine thermometer registers, clocked on the falling edge, to the
code registers on the rising edge, so it has half a period. Synthesis had built the 15-bit
ones count as a chain of the kit's full-adder cells, about 1.1 ns each at the slow corner, and
timing repair got it no better than -0.37 ns.

Fixed in ``flow/config.mk`` without touching the SDC. Adder mapping is left to ABC
(``ADDER_MAP_FILE`` empty), and ABC is given the 10 ns half period as its clock
(``ABC_CLOCK_PERIOD_IN_PS``). The flow bench then gave 3.062 ns setup slack, 0.288 ns hold
slack and 0 routing violations (clean-clone runs 4 and 5, ``doc/results/ci.txt``).
