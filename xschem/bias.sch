v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=nbias}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vcma}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vss}
T {Beta multiplier, K = 4, gm of M1 set by R_B} -20 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode, reference for every tail} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 L=1 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=cascode}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=degen}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {4 x M1} 300 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vcma}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=cascode}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {cascode from vcma, holds M2 drain against supply} 560 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=M3 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {PMOS mirror, long L for supply rejection} 820 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=M4 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=pgate}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {matched to M3} 1080 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 0 0 0 {name=RB1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=degen}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=rb1}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=vss}
T {R_B, same unit strip as the amplifier} 1340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 160 0 0 {name=RB2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l24 lab=rb1}
C {lab_pin.sym} 0 190 0 0 {name=l25 lab=rb2}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 160 0 0 {name=RB3 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 130 0 0 {name=l27 lab=rb2}
C {lab_pin.sym} 260 190 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 240 160 0 0 {name=l29 lab=vss}
T {Start-up: injects only while nbias is low} -20 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=l32 lab=detect}
C {lab_pin.sym} 20 320 0 0 {name=l33 lab=vdd}
T {weak pull-up, long L} 40 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 320 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 290 0 0 {name=l34 lab=detect}
C {lab_pin.sym} 240 320 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 280 350 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=l37 lab=vss}
T {pulls detect low once the core runs} 300 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 320 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 290 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 500 320 0 0 {name=l39 lab=detect}
C {lab_pin.sym} 540 350 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 540 320 0 0 {name=l41 lab=vss}
T {start-up device} 560 360 0 0 0.15 0.15 {}
T {Input common mode vcma = Vgs + I x R_X, decoupled} -20 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=M9 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l43 lab=pgate}
C {lab_pin.sym} 20 510 0 0 {name=l44 lab=vcma}
C {lab_pin.sym} 20 480 0 0 {name=l45 lab=vdd}
T {copy of the core current} 40 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 480 0 0 {name=RX1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 450 0 0 {name=l46 lab=vcma}
C {lab_pin.sym} 260 510 0 0 {name=l47 lab=rx1}
C {lab_pin.sym} 240 480 0 0 {name=l48 lab=vss}
T {R_X, headroom for the tail} 300 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 480 0 0 {name=RX2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 450 0 0 {name=l49 lab=rx1}
C {lab_pin.sym} 520 510 0 0 {name=l50 lab=rx2}
C {lab_pin.sym} 500 480 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 480 0 0 {name=RX3 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 450 0 0 {name=l52 lab=rx2}
C {lab_pin.sym} 780 510 0 0 {name=l53 lab=rx3}
C {lab_pin.sym} 760 480 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 480 0 0 {name=RX4 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 450 0 0 {name=l55 lab=rx3}
C {lab_pin.sym} 1040 510 0 0 {name=l56 lab=rx4}
C {lab_pin.sym} 1020 480 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 480 0 0 {name=RX5 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 450 0 0 {name=l58 lab=rx4}
C {lab_pin.sym} 1300 510 0 0 {name=l59 lab=rx5}
C {lab_pin.sym} 1280 480 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 640 0 0 {name=RX6 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l61 lab=rx5}
C {lab_pin.sym} 0 670 0 0 {name=l62 lab=rx6}
C {lab_pin.sym} -20 640 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 640 0 0 {name=RX7 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 610 0 0 {name=l64 lab=rx6}
C {lab_pin.sym} 260 670 0 0 {name=l65 lab=rx7}
C {lab_pin.sym} 240 640 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 640 0 0 {name=RX8 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 610 0 0 {name=l67 lab=rx7}
C {lab_pin.sym} 520 670 0 0 {name=l68 lab=rx8}
C {lab_pin.sym} 500 640 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 640 0 0 {name=RX9 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 610 0 0 {name=l70 lab=rx8}
C {lab_pin.sym} 780 670 0 0 {name=l71 lab=rx9}
C {lab_pin.sym} 760 640 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 640 0 0 {name=RX10 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 610 0 0 {name=l73 lab=rx9}
C {lab_pin.sym} 1040 670 0 0 {name=l74 lab=rx10}
C {lab_pin.sym} 1020 640 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 640 0 0 {name=RX11 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 610 0 0 {name=l76 lab=rx10}
C {lab_pin.sym} 1300 670 0 0 {name=l77 lab=rx11}
C {lab_pin.sym} 1280 640 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 800 0 0 {name=RX12 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l79 lab=rx11}
C {lab_pin.sym} 0 830 0 0 {name=l80 lab=level}
C {lab_pin.sym} -20 800 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 800 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 770 0 0 {name=l82 lab=level}
C {lab_pin.sym} 240 800 0 0 {name=l83 lab=level}
C {lab_pin.sym} 280 830 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l85 lab=vss}
T {pair current density, tracks the pair Vgs} 300 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l86 lab=vcma}
C {lab_pin.sym} 520 830 0 0 {name=l87 lab=vss}
T {decoupling for the top-plate reset} 560 840 0 0 0.15 0.15 {}
