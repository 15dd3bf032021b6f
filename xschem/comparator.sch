v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} 100 -400 0 0 {name=p2 lab=inp}
C {ipin.sym} 200 -400 0 0 {name=p3 lab=inn}
C {ipin.sym} 300 -400 0 0 {name=p4 lab=refp}
C {ipin.sym} 400 -400 0 0 {name=p5 lab=refn}
C {opin.sym} 500 -400 0 0 {name=p6 lab=q}
C {opin.sym} 600 -400 0 0 {name=p7 lab=qb}
C {opin.sym} 700 -400 0 0 {name=p8 lab=up}
C {opin.sym} 800 -400 0 0 {name=p9 lab=down}
C {ipin.sym} 900 -400 0 0 {name=p10 lab=nbias}
C {iopin.sym} 1000 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} 1100 -400 0 0 {name=p12 lab=vss}
T {Preamplifier: inp against refp, inn against refn, drains cross-summed} -1700 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1500 400 0 0 {name=RLX L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1500 370 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} -1500 430 0 0 {name=l202 lab=preamp_x}
C {lab_pin.sym} -1520 400 0 0 {name=l203 lab=vss}
T {load, 37 kOhm for a gain near 4.8, res_high_po like R_B so gm R_L tracks over corners} -1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1100 400 0 0 {name=RLY L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
T {matched to RLX} -1060 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -1100 370 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} -1100 430 0 0 {name=l205 lab=preamp_y}
C {lab_pin.sym} -1120 400 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1500 600 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -1480 570 0 0 {name=l207 lab=preamp_x}
C {lab_pin.sym} -1520 600 0 0 {name=l208 lab=cascode}
C {lab_pin.sym} -1480 630 0 0 {name=l209 lab=sum_x}
C {lab_pin.sym} -1480 600 0 0 {name=l210 lab=vss}
T {cascode, L 0.5 for its gain, narrow so little kick reaches its gate node} -1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 600 0 0 {name=MC2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MC1} -1060 590 0 0 0.2 0.2 {}
C {lab_pin.sym} -1080 570 0 0 {name=l211 lab=preamp_y}
C {lab_pin.sym} -1120 600 0 0 {name=l212 lab=cascode}
C {lab_pin.sym} -1080 630 0 0 {name=l213 lab=sum_y}
C {lab_pin.sym} -1080 600 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1700 800 0 0 {name=MA1 L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -1680 770 0 0 {name=l215 lab=sum_x}
C {lab_pin.sym} -1720 800 0 0 {name=l216 lab=inp}
C {lab_pin.sym} -1680 830 0 0 {name=l217 lab=tail_a}
C {lab_pin.sym} -1680 800 0 0 {name=l218 lab=vss}
T {pair, WL 7.5 um2, half the gate load on the residue amplifier for 1.9 mV sigma} -1660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1500 800 0 0 {name=MA2 L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MA1} -1460 790 0 0 0.2 0.2 {}
C {lab_pin.sym} -1480 770 0 0 {name=l219 lab=sum_y}
C {lab_pin.sym} -1520 800 0 0 {name=l220 lab=refp}
C {lab_pin.sym} -1480 830 0 0 {name=l221 lab=tail_a}
C {lab_pin.sym} -1480 800 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 800 0 0 {name=MB1 L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MA1} -1060 790 0 0 0.2 0.2 {}
C {lab_pin.sym} -1080 770 0 0 {name=l223 lab=sum_x}
C {lab_pin.sym} -1120 800 0 0 {name=l224 lab=refn}
C {lab_pin.sym} -1080 830 0 0 {name=l225 lab=tail_b}
C {lab_pin.sym} -1080 800 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 800 0 0 {name=MB2 L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MA1} -860 790 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 770 0 0 {name=l227 lab=sum_y}
C {lab_pin.sym} -920 800 0 0 {name=l228 lab=inn}
C {lab_pin.sym} -880 830 0 0 {name=l229 lab=tail_b}
C {lab_pin.sym} -880 800 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1600 1000 0 0 {name=MTA L=1 W=2.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -1580 970 0 0 {name=l231 lab=tail_a}
C {lab_pin.sym} -1620 1000 0 0 {name=l232 lab=nbias}
C {lab_pin.sym} -1580 1030 0 0 {name=l233 lab=vss}
C {lab_pin.sym} -1580 1000 0 0 {name=l234 lab=vss}
T {tail, 0.6 x the bias diode, 11 uA at tt, L 1 like the diode} -1560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 1000 0 0 {name=MTB L=1 W=2.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MTA} -960 990 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 970 0 0 {name=l235 lab=tail_b}
C {lab_pin.sym} -1020 1000 0 0 {name=l236 lab=nbias}
C {lab_pin.sym} -980 1030 0 0 {name=l237 lab=vss}
C {lab_pin.sym} -980 1000 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
T {clocked tail, W 2 slows the tail edge and so the kick} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -280 170 0 0 {name=l21 lab=xp}
C {lab_pin.sym} -320 200 0 0 {name=l22 lab=xn}
C {lab_pin.sym} -280 230 0 0 {name=l23 lab=dp}
C {lab_pin.sym} -280 200 0 0 {name=l24 lab=vss}
T {latch NMOS, its offset divided by the pair gain} -240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=xn}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=xp}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=dn}
C {lab_pin.sym} 320 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -280 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l30 lab=xn}
C {lab_pin.sym} -280 30 0 0 {name=l31 lab=xp}
C {lab_pin.sym} -280 0 0 0 {name=l32 lab=vdd}
T {latch PMOS, minimum length for regeneration speed} -240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 320 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=xp}
C {lab_pin.sym} 320 30 0 0 {name=l35 lab=xn}
C {lab_pin.sym} 320 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -580 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -620 0 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -580 30 0 0 {name=l39 lab=xp}
C {lab_pin.sym} -580 0 0 0 {name=l40 lab=vdd}
T {reset of all four nodes, returns in 0.5 ns at slow_cold} -540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 30 0 0 {name=l43 lab=xn}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 200 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -580 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -620 200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} -580 230 0 0 {name=l47 lab=dp}
C {lab_pin.sym} -580 200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 620 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 620 230 0 0 {name=l51 lab=dn}
C {lab_pin.sym} 620 200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1020 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 1020 30 0 0 {name=l55 lab=set}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=vdd}
T {small and alike on xp and xn, a state-dependent load here gave several mV of hysteresis} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1020 170 0 0 {name=l57 lab=set}
C {lab_pin.sym} 980 200 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 1020 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1320 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 1320 30 0 0 {name=l63 lab=clear}
C {lab_pin.sym} 1320 0 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1320 170 0 0 {name=l65 lab=clear}
C {lab_pin.sym} 1280 200 0 0 {name=l66 lab=xn}
C {lab_pin.sym} 1320 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1020 470 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l70 lab=clear}
C {lab_pin.sym} 1020 530 0 0 {name=l71 lab=sq}
C {lab_pin.sym} 1020 500 0 0 {name=l72 lab=vdd}
T {SR latch, drives 10 fF of decoder and bridge} 1060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=M18 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1020 670 0 0 {name=l73 lab=sq}
C {lab_pin.sym} 980 700 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1020 730 0 0 {name=l75 lab=q}
C {lab_pin.sym} 1020 700 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1020 870 0 0 {name=l77 lab=q}
C {lab_pin.sym} 980 900 0 0 {name=l78 lab=clear}
C {lab_pin.sym} 1020 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1220 870 0 0 {name=l81 lab=q}
C {lab_pin.sym} 1180 900 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1220 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M21 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1520 470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l86 lab=set}
C {lab_pin.sym} 1520 530 0 0 {name=l87 lab=sqb}
C {lab_pin.sym} 1520 500 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=M22 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1520 670 0 0 {name=l89 lab=sqb}
C {lab_pin.sym} 1480 700 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1520 730 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 1520 700 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1520 870 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1480 900 0 0 {name=l94 lab=set}
C {lab_pin.sym} 1520 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1720 870 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 1680 900 0 0 {name=l98 lab=q}
C {lab_pin.sym} 1720 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1720 900 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 2020 470 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1980 500 0 0 {name=l102 lab=xp}
C {lab_pin.sym} 2020 530 0 0 {name=l103 lab=su}
C {lab_pin.sym} 2020 500 0 0 {name=l104 lab=vdd}
T {return-to-zero flags wait for the latch, so q is valid once completion is seen} 2060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 2020 670 0 0 {name=l105 lab=su}
C {lab_pin.sym} 1980 700 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 2020 730 0 0 {name=l107 lab=up}
C {lab_pin.sym} 2020 700 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 2020 870 0 0 {name=l109 lab=up}
C {lab_pin.sym} 1980 900 0 0 {name=l110 lab=xp}
C {lab_pin.sym} 2020 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 2220 870 0 0 {name=l113 lab=up}
C {lab_pin.sym} 2180 900 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 2220 930 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2220 900 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 500 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 2520 470 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2480 500 0 0 {name=l118 lab=xn}
C {lab_pin.sym} 2520 530 0 0 {name=l119 lab=sd}
C {lab_pin.sym} 2520 500 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 700 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 2520 670 0 0 {name=l121 lab=sd}
C {lab_pin.sym} 2480 700 0 0 {name=l122 lab=q}
C {lab_pin.sym} 2520 730 0 0 {name=l123 lab=down}
C {lab_pin.sym} 2520 700 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 2520 870 0 0 {name=l125 lab=down}
C {lab_pin.sym} 2480 900 0 0 {name=l126 lab=xn}
C {lab_pin.sym} 2520 930 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2520 900 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 2720 870 0 0 {name=l129 lab=down}
C {lab_pin.sym} 2680 900 0 0 {name=l130 lab=q}
C {lab_pin.sym} 2720 930 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2720 900 0 0 {name=l132 lab=vss}
T {Bleed: PMOS sources carry part of the tail current, so the loads drop less at ff, 125 C} -2900 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -2700 400 0 0 {name=MPX L=2 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -2680 370 0 0 {name=l320 lab=vdd}
C {lab_pin.sym} -2720 400 0 0 {name=l321 lab=pbias}
C {lab_pin.sym} -2680 430 0 0 {name=l322 lab=preamp_x}
C {lab_pin.sym} -2680 400 0 0 {name=l323 lab=vdd}
T {long and wide, so its current mismatch stays below 1 mV at the input} -2660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -2300 400 0 0 {name=MPY L=2 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MPX} -2260 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -2280 370 0 0 {name=l324 lab=vdd}
C {lab_pin.sym} -2320 400 0 0 {name=l325 lab=pbias}
C {lab_pin.sym} -2280 430 0 0 {name=l326 lab=preamp_y}
C {lab_pin.sym} -2280 400 0 0 {name=l327 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -2700 700 0 0 {name=MPR L=2 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -2680 670 0 0 {name=l328 lab=vdd}
C {lab_pin.sym} -2720 700 0 0 {name=l329 lab=pbias}
C {lab_pin.sym} -2680 730 0 0 {name=l330 lab=pbias}
C {lab_pin.sym} -2680 700 0 0 {name=l331 lab=vdd}
T {diode, matched to the bleed devices} -2660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2700 1000 0 0 {name=MTP L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -2680 970 0 0 {name=l332 lab=pbias}
C {lab_pin.sym} -2720 1000 0 0 {name=l333 lab=nbias}
C {lab_pin.sym} -2680 1030 0 0 {name=l334 lab=vss}
C {lab_pin.sym} -2680 1000 0 0 {name=l335 lab=vss}
T {1 uA into the diode, 3.4 uA a side, about 0.3 of the tail} -2660 990 0 0 0.2 0.2 {}
T {Clamp: far from its threshold the loaded side would leave its cascode in triode and pass the latch kick} -2900 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2700 1400 0 0 {name=MD1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -2680 1370 0 0 {name=l340 lab=preamp_x}
C {lab_pin.sym} -2720 1400 0 0 {name=l341 lab=preamp_y}
C {lab_pin.sym} -2680 1430 0 0 {name=l342 lab=preamp_y}
C {lab_pin.sym} -2680 1400 0 0 {name=l343 lab=preamp_x}
T {minimum size, body on its source, holds the outputs within about 0.6 V} -2660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2300 1400 0 0 {name=MD2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MD1} -2260 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} -2280 1370 0 0 {name=l344 lab=preamp_y}
C {lab_pin.sym} -2320 1400 0 0 {name=l345 lab=preamp_x}
C {lab_pin.sym} -2280 1430 0 0 {name=l346 lab=preamp_x}
C {lab_pin.sym} -2280 1400 0 0 {name=l347 lab=preamp_y}
T {Cascode bias: a drop below vdd that follows I R, so the pairs keep headroom at 1.35 V inputs} -1700 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1500 1200 0 0 {name=RC L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1500 1170 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} -1500 1230 0 0 {name=l301 lab=cascode}
C {lab_pin.sym} -1520 1200 0 0 {name=l302 lab=vss}
T {25 kOhm at 1 uA, 30 mV below vdd at tt} -1460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 1200 0 0 {name=MTC L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -1080 1170 0 0 {name=l303 lab=cascode}
C {lab_pin.sym} -1120 1200 0 0 {name=l304 lab=nbias}
C {lab_pin.sym} -1080 1230 0 0 {name=l305 lab=vss}
C {lab_pin.sym} -1080 1200 0 0 {name=l306 lab=vss}
T {0.05 x the bias diode} -1040 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 1200 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 1170 0 0 {name=l307 lab=cascode}
C {lab_pin.sym} -800 1230 0 0 {name=l308 lab=vss}
T {about 800 fF, holds the cascode gates while the latch resets} -760 1190 0 0 0.2 0.2 {}
T {StrongArm input, WL 0.6 um2 for offset, narrow so its drain overlap kicks the preamplifier less} -340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=M1 L=0.6 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -380 370 0 0 {name=l239 lab=dp}
C {lab_pin.sym} -420 400 0 0 {name=l240 lab=preamp_y}
C {lab_pin.sym} -380 430 0 0 {name=l241 lab=tail}
C {lab_pin.sym} -380 400 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M3 L=0.6 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to M1} 240 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 0 {name=l243 lab=dn}
C {lab_pin.sym} 180 400 0 0 {name=l244 lab=preamp_x}
C {lab_pin.sym} 220 430 0 0 {name=l245 lab=tail}
C {lab_pin.sym} 220 400 0 0 {name=l246 lab=vss}
T {Headroom clamp: the loaded output cannot fall below the cascode gate less a threshold} -1700 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1500 1400 0 0 {name=MK1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -1480 1370 0 0 {name=l350 lab=vdd}
C {lab_pin.sym} -1520 1400 0 0 {name=l351 lab=cascode}
C {lab_pin.sym} -1480 1430 0 0 {name=l352 lab=preamp_x}
C {lab_pin.sym} -1480 1400 0 0 {name=l353 lab=vss}
T {W/L 27, seven times the cascode, so it takes the surplus current before the cascode leaves saturation} -1460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 1400 0 0 {name=MK2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -1080 1370 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} -1120 1400 0 0 {name=l355 lab=cascode}
C {lab_pin.sym} -1080 1430 0 0 {name=l356 lab=preamp_y}
C {lab_pin.sym} -1080 1400 0 0 {name=l357 lab=vss}
T {matched to MK1} -1060 1390 0 0 0.2 0.2 {}
