# bias draft
import sys
sys.path.insert(0, sys.path[0] + "/..")
from schematic_writer import Sch

UNIT = "res_high_po_1p41"
P = dict(
    unit_L=5.3,
    rb_ser=3,
    rx_ser=10,
    ref_W=4,
    ref_L=1,
    mirror_W=8,
    mirror_L=4,
    level_W=2,
    level_L=0.5,
    pullup_L=4,
    detect_W=2,
    start_W=1,
    decap=30,
)

s = Sch(["nbias", "vcma", "vdd", "vss"], __file__)

# beta multiplier
s.text("Beta multiplier, K = 4, gm of M1 equal to 1/R_B")
s.mos("nl", "M1", "nbias", "nbias", "vss", "vss", P["ref_W"], P["ref_L"], "diode, reference for every tail")
s.mos("nl", "M2", "cascode", "nbias", "degen", "vss", 4 * P["ref_W"], P["ref_L"], "K = 4", 4)
s.mos("nl", "M3", "pgate", "vcma", "cascode", "vss", 4, 0.5, "cascode from vcma, holds M2 drain against supply")
s.mos("pl", "M4", "nbias", "pgate", "vdd", "vdd", P["mirror_W"], P["mirror_L"], "PMOS mirror, long L for supply rejection")
s.mos("pl", "M5", "pgate", "pgate", "vdd", "vdd", P["mirror_W"], P["mirror_L"], "matched to M4")
for i in range(P["rb_ser"]):
    top = "degen" if i == 0 else f"rb{i}"
    bottom = "vss" if i == P["rb_ser"] - 1 else f"rb{i+1}"
    s.res(f"RB{i+1}", top, bottom, "vss", P["unit_L"], "R_B, same unit strip as the amplifier" if i == 0 else "", UNIT)

# start-up
s.text("Start-up: injects only while nbias is low")
s.mos("p", "M6", "detect", "vss", "vdd", "vdd", 0.42, P["pullup_L"], "weak pull-up, long L")
s.mos("nl", "M7", "detect", "nbias", "vss", "vss", P["detect_W"], 0.5, "pulls detect low once the core runs")
s.mos("nl", "M8", "pgate", "detect", "nbias", "vss", P["start_W"], 0.5, "start-up device")

# input common mode
s.text("Input common mode vcma = Vgs of a pair replica + I R_X, decoupled")
s.mos("pl", "M9", "vcma", "pgate", "vdd", "vdd", P["mirror_W"], P["mirror_L"], "copy of the core current")
for i in range(P["rx_ser"]):
    top = "vcma" if i == 0 else f"rx{i}"
    bottom = "level" if i == P["rx_ser"] - 1 else f"rx{i+1}"
    s.res(f"RX{i+1}", top, bottom, "vss", P["unit_L"], "R_X, tail headroom" if i == 0 else "", UNIT)
s.mos("nl", "M10", "level", "level", "vss", "vss", P["level_W"], P["level_L"], "pair device at the pair current density")
s.cap("C1", "vcma", "vss", P["decap"], P["decap"], "decoupling for the top-plate reset")

s.write(sys.argv[1])
