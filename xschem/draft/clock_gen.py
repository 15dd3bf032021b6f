# clock_gen draft: conversion latch, phases by gate delay, fine completion and fallback
import sys
sys.path.insert(0, sys.path[0] + "/..")
from schematic_writer import Sch

ports = (["clk", "rst", "rst_b", "trk", "trk_b", "cnv", "cclk", "fclk", "lclk"]
         + [f"fup{j}" for j in range(15)] + [f"fdown{j}" for j in range(15)] + ["vdd", "vss"])
s = Sch(ports, __file__)

s.text("Input buffer and logic clock")
s.inv("ib", "clk", "clkb", note="minimum logic gate")
s.inv("lc1", "clkb", "lclk", 0.84, 1.68, "drives the logic bridge and wire")

s.text("Conversion latch: set while clk is low, cleared at end of conversion")
s.nor("lq", ["eoc", "cnvq_b"], "cnvq", note="NOR SR latch, minimum size")
s.nor("lqb", ["clkb", "cnvq"], "cnvq_b")

s.text("Conversion phase and its delayed copies")
s.inv("cv1", "cnvq", "cnv_b", note="minimum logic gate")
s.inv("cv2", "cnv_b", "cnv", 0.84, 1.68, "drives the decoder enable")
for i, (a, y) in enumerate([("cnv", "d1"), ("d1", "d2"), ("d2", "d3"), ("d3", "ph_a")]):
    s.inv(f"da{i}", a, y, note="holds reset until the DAC gates have opened" if i == 0 else "")

s.text("Top-plate reset: sampling instant on rst falling")
s.inv("rs1", "ph_a", "rst", 1.0, 2.0, "drives two reset gates")
s.inv("rs2", "rst", "rst_b", 1.0, 2.0)

s.text("Coarse clock, one gate after the sampling instant")
s.inv("cc1", "ph_a", "cc_b", 1.0, 2.0, "")
s.inv("cc2", "cc_b", "cclk", 3.0, 6.0, "drives seven comparator tails")

s.text("Precharge opens 0.2 ns after the sampling instant and closes after reset")
for i, (a, y) in enumerate([("ph_a", "e1"), ("e1", "e2"), ("e2", "e3"), ("e3", "e4")]):
    s.inv(f"db{i}", a, y, note="0.2 ns between reset and precharge" if i == 0 else "")
s.inv("tk1", "e4", "e5", 1.0, 2.0, "")
s.inv("tk2", "e5", "trk_b", 4.0, 8.0, "drives two 45 um PMOS gates")
s.inv("tk3", "trk_b", "trk", 4.0, 8.0, "drives two 45 um NMOS gates")

s.text("Fine clock: clk and cnv, so it falls at end of conversion")
s.nand("fc0", ["clk", "cnvq"], "fc_b", note="minimum logic gate")
s.inv("fc1", "fc_b", "fc_c", 1.0, 2.0, "")
s.inv("fc2", "fc_c", "fc_d", 2.0, 4.0, "")
s.inv("fc3", "fc_d", "fclk", 6.0, 12.0, "drives fifteen comparator tails")

s.text("Fine completion: every comparator has up or down asserted")
for j in range(15):
    s.nor(f"cp{j}", [f"fup{j}", f"fdown{j}"], f"pend{j}", note="minimum logic gate" if j == 0 else "")
for g in range(5):
    s.nor(f"cg{g}", [f"pend{3*g}", f"pend{3*g+1}", f"pend{3*g+2}"], f"grp{g}")
s.nand("ca0", ["grp0", "grp1", "grp2"], "done_a")
s.nand("ca1", ["grp3", "grp4"], "done_b")
s.nor("ca2", ["done_a", "done_b"], "done")
s.inv("ca3", "done", "done_n")

s.text("Fallback: end of conversion 2.5 ns after fclk at slow_cold even if a comparator hangs")
prev = "fc_c"
for i in range(4):
    y = f"fb{i}"
    s.inv(f"fd{i}", prev, y, 0.42, 0.84, "long-channel delay stage" if i == 0 else "", L=1.0)
    prev = y
s.nand("fbn", ["fc_c", prev], "fb_b", note="rising edge delayed, falling edge fast")

s.text("End of conversion: completion or fallback")
s.nand("eo", ["done_n", "fb_b"], "eoc", note="minimum logic gate")

s.write(sys.argv[1])
