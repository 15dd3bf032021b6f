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
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
T {clocked tail, sets integration current} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 400 0 0 {name=M1 L=1 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -380 370 0 0 {name=l5 lab=dp}
C {lab_pin.sym} -420 400 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -380 430 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -380 400 0 0 {name=l8 lab=vss}
T {input pair, WL 12 um2 for 3.5 mV sigma with both pairs} -340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 400 0 0 {name=M2 L=1 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -180 370 0 0 {name=l9 lab=dp}
C {lab_pin.sym} -220 400 0 0 {name=l10 lab=refn}
C {lab_pin.sym} -180 430 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -180 400 0 0 {name=l12 lab=vss}
T {reference pair, WL 12 um2 for 3.5 mV sigma with both pairs} -140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M3 L=1 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 220 370 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 180 400 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 220 430 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 220 400 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M4 L=1 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 420 370 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 380 400 0 0 {name=l18 lab=refp}
C {lab_pin.sym} 420 430 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 420 400 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} -280 170 0 0 {name=l21 lab=xp}
C {lab_pin.sym} -320 200 0 0 {name=l22 lab=xn}
C {lab_pin.sym} -280 230 0 0 {name=l23 lab=dp}
C {lab_pin.sym} -280 200 0 0 {name=l24 lab=vss}
T {latch NMOS, offset divided by the pair gain} -240 190 0 0 0.2 0.2 {}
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
T {latch PMOS} -240 -10 0 0 0.2 0.2 {}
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
T {precharge, resets within 1 ns} -540 -10 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1020 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 1020 30 0 0 {name=l55 lab=up}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=vdd}
T {drives one completion gate} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1020 170 0 0 {name=l57 lab=up}
C {lab_pin.sym} 980 200 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 1020 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1320 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 1320 30 0 0 {name=l63 lab=down}
C {lab_pin.sym} 1320 0 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1320 170 0 0 {name=l65 lab=down}
C {lab_pin.sym} 1280 200 0 0 {name=l66 lab=xn}
C {lab_pin.sym} 1320 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1020 470 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l70 lab=down}
C {lab_pin.sym} 1020 530 0 0 {name=l71 lab=sq}
C {lab_pin.sym} 1020 500 0 0 {name=l72 lab=vdd}
T {SR latch on up and down, keeps xp and xn loads equal} 1060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=M18 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1020 670 0 0 {name=l73 lab=sq}
C {lab_pin.sym} 980 700 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1020 730 0 0 {name=l75 lab=q}
C {lab_pin.sym} 1020 700 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1020 870 0 0 {name=l77 lab=q}
C {lab_pin.sym} 980 900 0 0 {name=l78 lab=down}
C {lab_pin.sym} 1020 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1220 870 0 0 {name=l81 lab=q}
C {lab_pin.sym} 1180 900 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1220 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M21 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1520 470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l86 lab=up}
C {lab_pin.sym} 1520 530 0 0 {name=l87 lab=sqb}
C {lab_pin.sym} 1520 500 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=M22 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1520 670 0 0 {name=l89 lab=sqb}
C {lab_pin.sym} 1480 700 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1520 730 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 1520 700 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1520 870 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1480 900 0 0 {name=l94 lab=up}
C {lab_pin.sym} 1520 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {lab_pin.sym} 1720 870 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 1680 900 0 0 {name=l98 lab=q}
C {lab_pin.sym} 1720 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1720 900 0 0 {name=l100 lab=vss}
