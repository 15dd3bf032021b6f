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
C {iopin.sym} 900 -400 0 0 {name=p10 lab=vdd}
C {iopin.sym} 1000 -400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
T {clocked tail, W 2 slows the tail edge and so the kick} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 400 0 0 {name=M1 L=1 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -380 370 0 0 {name=l5 lab=dp}
C {lab_pin.sym} -420 400 0 0 {name=l6 lab=inp_g}
C {lab_pin.sym} -380 430 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -380 400 0 0 {name=l8 lab=vss}
T {input pair, WL 6 um2: 5 mV sigma, 0.24 LSB at three sigma after the gain of 4} -340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 400 0 0 {name=M2 L=1 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -180 370 0 0 {name=l9 lab=dp}
C {lab_pin.sym} -220 400 0 0 {name=l10 lab=refn_g}
C {lab_pin.sym} -180 430 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -180 400 0 0 {name=l12 lab=vss}
T {reference pair, matched to the input pair} -140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M3 L=1 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 220 370 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 180 400 0 0 {name=l14 lab=inn_g}
C {lab_pin.sym} 220 430 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 220 400 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M4 L=1 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 420 370 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 380 400 0 0 {name=l18 lab=refp_g}
C {lab_pin.sym} 420 430 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 420 400 0 0 {name=l20 lab=vss}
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
T {Gate isolation: the same RC on all four gates, so the kick from the tail edge lands alike on both pairs and the ladder and amplifier see it filtered} -400 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 800 0 0 {name=RG1 L=9.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -400 770 0 0 {name=l900 lab=inp}
C {lab_pin.sym} -400 830 0 0 {name=l901 lab=inp_g}
C {lab_pin.sym} -420 800 0 0 {name=l902 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 900 0 0 {name=CG1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 870 0 0 {name=l903 lab=inp_g}
C {lab_pin.sym} -300 930 0 0 {name=l904 lab=vss}
T {10 kOhm: 0.3 ns with the gate, about the main path's lag} -370 840 0 0 0.15 0.15 {}
T {20 fF holds the gate against its own kick} -260 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 800 0 0 {name=RG2 L=9.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -100 770 0 0 {name=l905 lab=inn}
C {lab_pin.sym} -100 830 0 0 {name=l906 lab=inn_g}
C {lab_pin.sym} -120 800 0 0 {name=l907 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CG2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l908 lab=inn_g}
C {lab_pin.sym} 0 930 0 0 {name=l909 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 800 0 0 {name=RG3 L=9.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l910 lab=refp}
C {lab_pin.sym} 200 830 0 0 {name=l911 lab=refp_g}
C {lab_pin.sym} 180 800 0 0 {name=l912 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=CG3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l913 lab=refp_g}
C {lab_pin.sym} 300 930 0 0 {name=l914 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 800 0 0 {name=RG4 L=9.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 770 0 0 {name=l915 lab=refn}
C {lab_pin.sym} 500 830 0 0 {name=l916 lab=refn_g}
C {lab_pin.sym} 480 800 0 0 {name=l917 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=CG4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l918 lab=refn_g}
C {lab_pin.sym} 600 930 0 0 {name=l919 lab=vss}
