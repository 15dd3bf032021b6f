# residue_amp draft
import sys
sys.path.insert(0, sys.path[0] + "/..")
from schematic_writer import Sch

UNIT = "res_high_po_1p41"
P = dict(
    unit_L=5.3,
    rs_par=4,
    rl_ser=3,
    rl_half=1,
    ref_W=4,
    ref_L=1,
    pair_W=16,
    pair_L=0.5,
    pair_nf=4,
    tail_nf=8,
    load_W=60,
    load_L=1,
    load_nf=12,
    sense_W=1,
    sense_L=1,
    casc_W=4,
    casc_L=0.5,
    sense_nf=2,
    mirror_W=8,
    mirror_L=1,
    mirror_nf=2,
    cc=8,
)

s = Sch(["inp", "inn", "outp", "outn", "cmref", "nbias", "vdd", "vss"], __file__)

# pair and split tails
s.text("Inverting pair at the bias diode's current density, so gm tracks 1/R_B")
s.mos("nl", "M1", "outp", "inp", "sourcep", "vss", P["pair_W"], P["pair_L"],
      f"pair, W/L {P['tail_nf']} x the bias diode", P["pair_nf"])
s.mos("nl", "M2", "outn", "inn", "sourcen", "vss", P["pair_W"], P["pair_L"], "matched to M1", P["pair_nf"])
s.mos("nl", "M3", "sourcep", "nbias", "vss", "vss", P["ref_W"] * P["tail_nf"], P["ref_L"],
      f"tail, {P['tail_nf']} x the bias diode", P["tail_nf"])
s.mos("nl", "M4", "sourcen", "nbias", "vss", "vss", P["ref_W"] * P["tail_nf"], P["ref_L"], "matched to M3", P["tail_nf"])

# degeneration between the sources
s.text("Degeneration 2 R_S between the sources carries no bias current")
for i in range(P["rs_par"]):
    s.res(f"RS{i+1}", "sourcep", "sourcen", "vss", P["unit_L"],
          f"{P['rs_par']} units in parallel, same strip as R_L and R_B" if i == 0 else "", UNIT)

# loads to a floating midpoint
s.text("Loads R_L to a floating midpoint, gain R_L/(R_S + 1/gm)")
for side in "pn":
    prev = "out" + side
    for i in range(P["rl_ser"]):
        last = i == P["rl_ser"] - 1 and not P["rl_half"]
        nxt = "mid" if last else f"load{side}{i+1}"
        s.res(f"RL{side}{i+1}", prev, nxt, "vss", P["unit_L"],
              f"R_L, {P['rl_ser']} units in series" if i == 0 and side == "p" else "", UNIT)
        prev = nxt
    for i in range(2 * P["rl_half"]):
        s.res(f"RL{side}h{i+1}", prev, "mid", "vss", P["unit_L"],
              "half unit: two in parallel, sets the gain the fine flash sees to 4" if i == 0 and side == "p" else "", UNIT)

# PMOS sources
s.text("PMOS sources carry all the common-mode current")
s.mos("pl", "M5", "outp", "loadgate", "vdd", "vdd", P["load_W"], P["load_L"],
      "long L for output resistance, low Vdsat for 0.27 V headroom", P["load_nf"])
s.mos("pl", "M6", "outn", "loadgate", "vdd", "vdd", P["load_W"], P["load_L"], "matched to M5", P["load_nf"])

# triode sense
s.text("Triode common-mode sense against cmref, tail from nbias")
s.mos("nl", "M7", "sense", "outp", "cmtail", "vss", P["sense_W"], P["sense_L"], "triode, linear in the output sum")
s.mos("nl", "M8", "sense", "outn", "cmtail", "vss", P["sense_W"], P["sense_L"], "matched to M7")
s.mos("nl", "M9", "reference", "cmref", "cmtail", "vss", P["sense_W"], P["sense_L"], "triode reference")
s.mos("nl", "M10", "reference", "cmref", "cmtail", "vss", P["sense_W"], P["sense_L"], "triode reference")
s.mos("n", "M11", "sensetop", "cmref", "sense", "vss", P["casc_W"], P["casc_L"], "keeps the triode Vds below its overdrive")
s.mos("n", "M12", "cmfb", "cmref", "reference", "vss", P["casc_W"], P["casc_L"], "matched to M11")
s.mos("nl", "M13", "cmtail", "nbias", "vss", "vss", P["ref_W"] * P["sense_nf"], P["ref_L"],
      f"sense tail, {P['sense_nf']} x the bias diode", P["sense_nf"])
s.mos("pl", "M14", "sensetop", "sensetop", "vdd", "vdd", P["mirror_W"], P["mirror_L"],
      "load current density, so cmfb rests at the diode voltage", P["mirror_nf"])
s.mos("pl", "M15", "cmfb", "sensetop", "vdd", "vdd", P["mirror_W"], P["mirror_L"], "matched to M14", P["mirror_nf"])

# compensation
s.text("Common-mode Miller capacitors, differential currents cancel on cmfb")
s.cap("C1", "outp", "cmfb", P["cc"], P["cc"], "C_C, splits the output and cmfb poles")
s.cap("C2", "outn", "cmfb", P["cc"], P["cc"], "matched to C1")

# loop-break point
s.text("Metal net separator, opened by the cmfb testbench for its loop probe")
x, y = s.place()
s.lines.append(f"C {{sky130_fd_pr/res_generic_m1.sym}} {x} {y} 0 0 {{name=R1 W=0.5 L=0.5 model=res_generic_m1 mult=1}}")
s.lab(x, y - 30, "cmfb")
s.lab(x, y + 30, "loadgate")

s.write(sys.argv[1])
