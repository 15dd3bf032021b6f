# ladder_dac: 64-unit res_high_po ladder, DAC and precharge gates
import sys
sys.path.insert(0, sys.path[0] + "/..")
from schematic_writer import Sch

taps = [f"tap{a}" for a in range(4, 64, 4)]
ports = (["vrefp", "vrefn", "vinp", "vinn", "trk", "trk_b"] + [f"sel{c}" for c in range(8)]
         + [f"sel_b{c}" for c in range(8)] + ["dacp", "dacn"] + taps + ["vdd", "vss"])
s = Sch(ports, __file__)

# ladder, tap a at vrefn + a x 7.8125 mV
s.text("Ladder: 64 units of one 5.73 um res_high_po strip, R_T about 9 kOhm")
def node(a):
    if a == 0:
        return "vrefn"
    if a == 64:
        return "vrefp"
    return f"tap{a}" if a % 4 == 0 else f"t{a}"
for a in range(1, 65):
    s.res(f"R{a}", node(a), node(a - 1), "vss", 1.24,
          "unit 140 Ohm, L for R_T 9 kOhm" if a == 1 else "")

# DAC gates, tap 8C+4 to dacp and tap 60-8C to dacn
s.text("DAC transmission gates: lvt, PMOS body on the tap side, R_on under 1 kOhm at slow_cold")
for c in range(8):
    for side, tap in (("p", 8 * c + 4), ("n", 60 - 8 * c)):
        out = "dac" + side
        note = "W 15: R_on 0.93 kOhm worst at slow_cold, small drain load" if c == 0 and side == "p" else ""
        s.mos("nl", f"MD{side}{c}n", out, f"sel{c}", f"tap{tap}", "vss", 15, 0.15, note)
        s.mos("pl", f"MD{side}{c}p", out, f"sel_b{c}", f"tap{tap}", f"tap{tap}", 15, 0.35,
              "pfet lvt minimum L" if c == 0 and side == "p" else "")

# precharge gates, input onto the DAC nodes while tracking
s.text("Precharge transmission gates: R_on under 300 Ohm at slow_cold")
for side in "pn":
    note = "W 50: 0.28 kOhm worst case at slow_cold (0.90 V)" if side == "p" else ""
    s.mos("nl", f"MP{side}n", f"dac{side}", "trk", f"vin{side}", "vss", 50, 0.15, note)
    s.mos("pl", f"MP{side}p", f"dac{side}", "trk_b", f"vin{side}", f"vin{side}", 50, 0.35)

s.write(sys.argv[1])
