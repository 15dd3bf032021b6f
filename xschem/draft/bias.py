# bias draft
import sys
sys.path.insert(0, sys.path[0] + "/..")
from schematic_writer import Sch

UNIT = "res_high_po_1p41"
P = dict(
    unit_L=5.3,
    rb_ser=3,
    rc_ser=8,
    rx_ser=10,
    ref_W=4,
    ref_L=1,
    mirror_W=24,
    mirror_L=2,
    cascode_W=64,
    cascode_L=2,
    ncascode_W=8,
    ncascode_L=0.5,
    level_W=2.3,
    level_L=0.5,
    pullup_L=4,
    detect_W=2,
    start_W=1,
    start_L=0.5,
    decap=30,
)

s = Sch(["nbias", "vcma", "vdd", "vss"], __file__)

# beta multiplier
s.text("Beta multiplier, K = 4, gm of M1 equal to 1/R_B")
s.mos("nl", "M1", "nbias", "nbias", "vss", "vss", P["ref_W"], P["ref_L"], "diode, reference for every tail")
s.mos("nl", "M2", "cascode", "nbias", "degen", "vss", 4 * P["ref_W"], P["ref_L"], "K = 4", 4)
s.mos("nl", "M3", "pcas", "vcma", "cascode", "vss", P["ncascode_W"], P["ncascode_L"], "cascode from vcma, holds M2 drain against supply")
s.string("RB", "degen", "vss", P["rb_ser"], P["unit_L"], "R_B, same unit strip as the amplifier", UNIT)

# cascoded PMOS mirror
s.text("Cascoded PMOS mirror, cascode gates I R_C below pgate")
s.mos("pl", "M5", "mid5", "pgate", "vdd", "vdd", P["mirror_W"], P["mirror_L"], "W/L 12 keeps Vsg low for the cascode at ff, 125 C")
s.mos("pl", "M11", "pgate", "pcas", "mid5", "vdd", P["cascode_W"], P["cascode_L"], "cascode, wide for a small overdrive")
s.mos("pl", "M4", "mid4", "pgate", "vdd", "vdd", P["mirror_W"], P["mirror_L"], "matched to M5")
s.mos("pl", "M12", "nbias", "pcas", "mid4", "vdd", P["cascode_W"], P["cascode_L"], "holds M4 drain against supply, L 2 for gain")
s.string("RC", "pgate", "pcas", P["rc_ser"], P["unit_L"], "R_C, I R_C tracks the mirror overdrive", UNIT)

# start-up
s.text("Start-up: pulls pgate down only while nbias is low")
s.mos("p", "M6", "detect", "vss", "vdd", "vdd", 0.42, P["pullup_L"], "weak pull-up, long L")
s.mos("nl", "M7", "detect", "nbias", "vss", "vss", P["detect_W"], 0.5, "pulls detect low once the core runs")
s.mos("n", "M8", "pgate", "detect", "vss", "vss", P["start_W"], P["start_L"], "start-up device, standard Vt for low leakage when off")

# input common mode
s.text("Input common mode vcma = Vgs of M10 + I R_X, decoupled")
s.mos("pl", "M9", "mid9", "pgate", "vdd", "vdd", P["mirror_W"], P["mirror_L"], "copy of the core current")
s.mos("pl", "M13", "vcma", "pcas", "mid9", "vdd", P["cascode_W"], P["cascode_L"], "matched to M12")
s.string("RX", "vcma", "level", P["rx_ser"], P["unit_L"], "R_X, tail headroom", UNIT)
s.mos("nl", "M10", "level", "level", "vss", "vss", P["level_W"], P["level_L"], "diode, W sets vcma with R_X")
s.cap("C1", "vcma", "vss", P["decap"], P["decap"], "decoupling for the top-plate reset")

s.write(sys.argv[1])
