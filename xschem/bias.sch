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
T {Beta multiplier, K = 4, gm of M1 equal to 1/R_B} -20 -80 0 0 0.3 0.3 {}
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
T {K = 4} 300 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=pcas}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=rx3}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=cascode}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {cascode gated from an R_X tap, which stays below pcas plus Vt at ff, 125 C, 1.46 V} 560 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 0 0 0 {name=RB1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=degen}
C {lab_pin.sym} 780 30 0 0 {name=l14 lab=rb1}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=vss}
T {R_B, same unit strip as the amplifier} 820 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 0 0 0 {name=RB2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l16 lab=rb1}
C {lab_pin.sym} 1040 30 0 0 {name=l17 lab=rb2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 0 0 0 {name=RB3 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=rb2}
C {lab_pin.sym} 1300 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=vss}
T {Cascoded PMOS mirror, cascode gates I R_C below pgate} -20 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M5 L=2 W=96 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l23 lab=pgate}
C {lab_pin.sym} 20 190 0 0 {name=l24 lab=mid5}
C {lab_pin.sym} 20 160 0 0 {name=l25 lab=vdd}
T {W/L 48, Vdsat below 0.2 V at ff, 125 C} 40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 160 0 0 {name=M11 L=1 W=128 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 130 0 0 {name=l26 lab=mid5}
C {lab_pin.sym} 240 160 0 0 {name=l27 lab=pcas}
C {lab_pin.sym} 280 190 0 0 {name=l28 lab=pgate}
C {lab_pin.sym} 280 160 0 0 {name=l29 lab=vdd}
T {cascode, W/L 128 so its Vdsat stays under the mirror Vt} 300 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 160 0 0 {name=M4 L=2 W=96 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 130 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=l31 lab=pgate}
C {lab_pin.sym} 540 190 0 0 {name=l32 lab=mid4}
C {lab_pin.sym} 540 160 0 0 {name=l33 lab=vdd}
T {matched to M5} 560 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 160 0 0 {name=M12 L=1 W=128 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 130 0 0 {name=l34 lab=mid4}
C {lab_pin.sym} 760 160 0 0 {name=l35 lab=pcas}
C {lab_pin.sym} 800 190 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 800 160 0 0 {name=l37 lab=vdd}
T {holds M4 drain against supply} 820 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 160 0 0 {name=RC1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 130 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 1040 190 0 0 {name=l39 lab=rc1}
C {lab_pin.sym} 1020 160 0 0 {name=l40 lab=vss}
T {R_C, 7 units, I R_C between the cascode Vdsat and Vt} 1080 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 160 0 0 {name=RC2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 130 0 0 {name=l41 lab=rc1}
C {lab_pin.sym} 1300 190 0 0 {name=l42 lab=rc2}
C {lab_pin.sym} 1280 160 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 320 0 0 {name=RC3 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l44 lab=rc2}
C {lab_pin.sym} 0 350 0 0 {name=l45 lab=rc3}
C {lab_pin.sym} -20 320 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 320 0 0 {name=RC4 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 290 0 0 {name=l47 lab=rc3}
C {lab_pin.sym} 260 350 0 0 {name=l48 lab=rc4}
C {lab_pin.sym} 240 320 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 320 0 0 {name=RC5 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 290 0 0 {name=l50 lab=rc4}
C {lab_pin.sym} 520 350 0 0 {name=l51 lab=rc5}
C {lab_pin.sym} 500 320 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 320 0 0 {name=RC6 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 290 0 0 {name=l53 lab=rc5}
C {lab_pin.sym} 780 350 0 0 {name=l54 lab=rc6}
C {lab_pin.sym} 760 320 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 320 0 0 {name=RC7 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 290 0 0 {name=l56 lab=rc6}
C {lab_pin.sym} 1040 350 0 0 {name=l57 lab=pcas}
C {lab_pin.sym} 1020 320 0 0 {name=l58 lab=vss}
T {Start-up: pulls pgate down only while nbias is low} -20 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 510 0 0 {name=l64 lab=detect}
C {lab_pin.sym} 20 480 0 0 {name=l65 lab=vdd}
T {weak pull-up, long L} 40 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 480 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 450 0 0 {name=l66 lab=detect}
C {lab_pin.sym} 240 480 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 280 510 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l69 lab=vss}
T {pulls detect low once the core runs} 300 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 450 0 0 {name=l70 lab=pgate}
C {lab_pin.sym} 500 480 0 0 {name=l71 lab=detect}
C {lab_pin.sym} 540 510 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 540 480 0 0 {name=l73 lab=vss}
T {start-up device, standard Vt for low leakage when off} 560 520 0 0 0.15 0.15 {}
T {Input common mode vcma = Vgs of M10 + I R_X, decoupled} -20 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=M9 L=2 W=96 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l75 lab=pgate}
C {lab_pin.sym} 20 670 0 0 {name=l76 lab=vcma}
C {lab_pin.sym} 20 640 0 0 {name=l77 lab=vdd}
T {copy of the core current, no cascode so vcma keeps headroom} 40 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 640 0 0 {name=RX1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 610 0 0 {name=l82 lab=vcma}
C {lab_pin.sym} 520 670 0 0 {name=l83 lab=rx1}
C {lab_pin.sym} 500 640 0 0 {name=l84 lab=vss}
T {R_X, eight units: tail headroom at ss, -40 C, pair headroom below the cascode at ff, 125 C} 560 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 640 0 0 {name=RX2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 610 0 0 {name=l85 lab=rx1}
C {lab_pin.sym} 780 670 0 0 {name=l86 lab=rx2}
C {lab_pin.sym} 760 640 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 640 0 0 {name=RX3 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 610 0 0 {name=l88 lab=rx2}
C {lab_pin.sym} 1040 670 0 0 {name=l89 lab=rx3}
C {lab_pin.sym} 1020 640 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 640 0 0 {name=RX4 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 610 0 0 {name=l91 lab=rx3}
C {lab_pin.sym} 1300 670 0 0 {name=l92 lab=rx4}
C {lab_pin.sym} 1280 640 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 800 0 0 {name=RX5 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l94 lab=rx4}
C {lab_pin.sym} 0 830 0 0 {name=l95 lab=rx5}
C {lab_pin.sym} -20 800 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 800 0 0 {name=RX6 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 770 0 0 {name=l97 lab=rx5}
C {lab_pin.sym} 260 830 0 0 {name=l98 lab=rx6}
C {lab_pin.sym} 240 800 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 800 0 0 {name=RX7 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 770 0 0 {name=l100 lab=rx6}
C {lab_pin.sym} 520 830 0 0 {name=l101 lab=rx7}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 800 0 0 {name=RX8 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 770 0 0 {name=l103 lab=rx7}
C {lab_pin.sym} 780 830 0 0 {name=l104 lab=level}
C {lab_pin.sym} 760 800 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=M10 L=0.5 W=2.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 0 {name=l112 lab=level}
C {lab_pin.sym} -20 960 0 0 {name=l113 lab=level}
C {lab_pin.sym} 20 990 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l115 lab=vss}
T {diode, W sets vcma with R_X} 40 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 960 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 930 0 0 {name=l116 lab=vcma}
C {lab_pin.sym} 260 990 0 0 {name=l117 lab=vss}
T {decoupling for the top-plate reset} 300 1000 0 0 0.15 0.15 {}
T {Tail bias decoupling} -20 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1160 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1130 0 0 {name=l118 lab=nbias}
C {lab_pin.sym} 0 1190 0 0 {name=l119 lab=vss}
T {four units, 7.2 pF: the sampler's reset step lifted nbias 1.2 mV through the amplifier's tails and moved every preamplifier tail} 40 1200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1160 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1130 0 0 {name=l120 lab=nbias}
C {lab_pin.sym} 260 1190 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1160 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1130 0 0 {name=l122 lab=nbias}
C {lab_pin.sym} 520 1190 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1160 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1130 0 0 {name=l124 lab=nbias}
C {lab_pin.sym} 780 1190 0 0 {name=l125 lab=vss}
T {kept at 1.8 pF: more here raised the held common mode and took the gain at ff, 125 C, 1.62 V below 3.88} 300 1030 0 0 0.15 0.15 {}
