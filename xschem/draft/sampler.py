# sampler draft
import sys
sys.path.insert(0, sys.path[0] + "/..")
from schematic_writer import Sch

P = dict(
    cs=15.8,
    switch_n=4,
    switch_p=8,
)

s = Sch(["dacp", "dacn", "resp", "resn", "vcma", "rst", "rst_b", "vdd", "vss"], __file__)

# sampling capacitors
s.text("Sampling capacitors, top plate on the amplifier input")
s.cap("C1", "resp", "dacp", P["cs"], P["cs"], "C_S about 500 fF")
s.cap("C2", "resn", "dacn", P["cs"], P["cs"], "matched to C1")

# reset gates
s.text("Top-plate reset gates to vcma, lvt, PMOS body on the vcma side")
s.mos("nl", "M1", "resp", "rst", "vcma", "vss", P["switch_n"], 0.15, "small W keeps C_P low")
s.mos("pl", "M2", "resp", "rst_b", "vcma", "vcma", P["switch_p"], 0.35, "conducts at slow_cold")
s.mos("nl", "M3", "resn", "rst", "vcma", "vss", P["switch_n"], 0.15, "matched, injection stays common mode")
s.mos("pl", "M4", "resn", "rst_b", "vcma", "vcma", P["switch_p"], 0.35, "matched to M2")

s.write(sys.argv[1])
