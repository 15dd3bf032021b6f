v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 60 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=cmref}
C {iopin.sym} -400 100 0 0 {name=p6 lab=nbias}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p8 lab=vss}
T {Inverting pair on two tails from nbias, degenerated so R_S carries no bias current} -20 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sourcep}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pair, W/L 91, short L keeps C_P and the Miller Cgd small} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 L=0.35 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=sourcen}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {matched to M1} 300 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M3 L=1 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=sourcep}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {tail, 12.5 x the bias diode, 245 uA at tt} 560 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M4 L=1 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=sourcen}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {matched to M3} 820 40 0 0 0.15 0.15 {}
T {Degeneration 2 R_S between the sources carries no bias current} -20 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 160 0 0 {name=RS1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l17 lab=sourcep}
C {lab_pin.sym} 0 190 0 0 {name=l18 lab=sourcen}
C {lab_pin.sym} -20 160 0 0 {name=l19 lab=vss}
T {two units in parallel with two in series, same strip as R_L and R_B} 40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 160 0 0 {name=RS2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 130 0 0 {name=l20 lab=sourcep}
C {lab_pin.sym} 260 190 0 0 {name=l21 lab=sourcen}
C {lab_pin.sym} 240 160 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 160 0 0 {name=RS3 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 130 0 0 {name=l23 lab=sourcep}
C {lab_pin.sym} 520 190 0 0 {name=l24 lab=rs1}
C {lab_pin.sym} 500 160 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 160 0 0 {name=RS4 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 130 0 0 {name=l26 lab=rs1}
C {lab_pin.sym} 780 190 0 0 {name=l27 lab=sourcen}
C {lab_pin.sym} 760 160 0 0 {name=l28 lab=vss}
T {Loads R_L to a floating midpoint, gain R_L/(R_S + 1/gm)} -20 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 320 0 0 {name=RLp1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 0 350 0 0 {name=l30 lab=loadp1}
C {lab_pin.sym} -20 320 0 0 {name=l31 lab=vss}
T {R_L, 2.5 units a side} 40 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 320 0 0 {name=RLp2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 290 0 0 {name=l32 lab=loadp1}
C {lab_pin.sym} 260 350 0 0 {name=l33 lab=loadp2}
C {lab_pin.sym} 240 320 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 320 0 0 {name=RLn1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 290 0 0 {name=l44 lab=outn}
C {lab_pin.sym} 1300 350 0 0 {name=l45 lab=loadn1}
C {lab_pin.sym} 1280 320 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 480 0 0 {name=RLn2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 0 {name=l47 lab=loadn1}
C {lab_pin.sym} 0 510 0 0 {name=l48 lab=loadn2}
C {lab_pin.sym} -20 480 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 320 0 0 {name=RLph1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 290 0 0 {name=l210 lab=loadp2}
C {lab_pin.sym} 520 350 0 0 {name=l211 lab=mid}
C {lab_pin.sym} 500 320 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 320 0 0 {name=RLph2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 290 0 0 {name=l213 lab=loadp2}
C {lab_pin.sym} 780 350 0 0 {name=l214 lab=mid}
C {lab_pin.sym} 760 320 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 480 0 0 {name=RLnh1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 450 0 0 {name=l216 lab=loadn2}
C {lab_pin.sym} 260 510 0 0 {name=l217 lab=mid}
C {lab_pin.sym} 240 480 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 480 0 0 {name=RLnh2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 450 0 0 {name=l219 lab=loadn2}
C {lab_pin.sym} 520 510 0 0 {name=l220 lab=mid}
C {lab_pin.sym} 500 480 0 0 {name=l221 lab=vss}
T {half unit, two in parallel; the sense gates sit here, half a unit from mid} 560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=M5 L=1.5 W=192 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l60 lab=loadgate}
C {lab_pin.sym} 20 670 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 20 640 0 0 {name=l62 lab=vdd}
T {W/L 128: Vdsat under the 0.27 V headroom at slow_cold, ro 15 x R_L at fast_hot} 40 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 640 0 0 {name=M6 L=1.5 W=192 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 610 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 240 640 0 0 {name=l64 lab=loadgate}
C {lab_pin.sym} 280 670 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 280 640 0 0 {name=l66 lab=vdd}
T {matched to M5} 300 680 0 0 0.15 0.15 {}
T {Triode common-mode sense on the load taps against cmref, tail from nbias} -20 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M7 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 0 {name=l67 lab=sense}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=loadp2}
C {lab_pin.sym} 20 830 0 0 {name=l69 lab=cmtail}
C {lab_pin.sym} 20 800 0 0 {name=l70 lab=vss}
T {triode; the tap swings a fifth of the output, so the sum stays linear} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 800 0 0 {name=M8 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 770 0 0 {name=l71 lab=sense}
C {lab_pin.sym} 240 800 0 0 {name=l72 lab=loadn2}
C {lab_pin.sym} 280 830 0 0 {name=l73 lab=cmtail}
C {lab_pin.sym} 280 800 0 0 {name=l74 lab=vss}
T {matched to M7} 300 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 800 0 0 {name=M9 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 770 0 0 {name=l75 lab=reference}
C {lab_pin.sym} 500 800 0 0 {name=l76 lab=cmref}
C {lab_pin.sym} 540 830 0 0 {name=l77 lab=cmtail}
C {lab_pin.sym} 540 800 0 0 {name=l78 lab=vss}
T {triode reference} 560 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 800 0 0 {name=M10 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 770 0 0 {name=l79 lab=reference}
C {lab_pin.sym} 760 800 0 0 {name=l80 lab=cmref}
C {lab_pin.sym} 800 830 0 0 {name=l81 lab=cmtail}
C {lab_pin.sym} 800 800 0 0 {name=l82 lab=vss}
T {triode reference} 820 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M11 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 770 0 0 {name=l83 lab=sensetop}
C {lab_pin.sym} 1020 800 0 0 {name=l84 lab=cmref}
C {lab_pin.sym} 1060 830 0 0 {name=l85 lab=sense}
C {lab_pin.sym} 1060 800 0 0 {name=l86 lab=vss}
T {standard Vt, W/L 6: sense node tracks Vt so r = 8 stays in triode} 1080 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M12 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 770 0 0 {name=l87 lab=cmfb}
C {lab_pin.sym} 1280 800 0 0 {name=l88 lab=cmref}
C {lab_pin.sym} 1320 830 0 0 {name=l89 lab=reference}
C {lab_pin.sym} 1320 800 0 0 {name=l90 lab=vss}
T {matched to M11} 1340 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=M13 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 0 {name=l91 lab=cmtail}
C {lab_pin.sym} -20 960 0 0 {name=l92 lab=nbias}
C {lab_pin.sym} 20 990 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l94 lab=vss}
T {sense tail, 2 x the bias diode} 40 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 960 0 0 {name=M14 L=4 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 930 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 240 960 0 0 {name=l96 lab=sensetop}
C {lab_pin.sym} 280 990 0 0 {name=l97 lab=sensetop}
C {lab_pin.sym} 280 960 0 0 {name=l98 lab=vdd}
T {L 4, its output resistance keeps the mirror error small at every corner} 300 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 960 0 0 {name=M15 L=4 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 930 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 500 960 0 0 {name=l100 lab=sensetop}
C {lab_pin.sym} 540 990 0 0 {name=l101 lab=cmfb}
C {lab_pin.sym} 540 960 0 0 {name=l102 lab=vdd}
T {matched to M14} 560 1000 0 0 0.15 0.15 {}
T {Common-mode Miller capacitors from the load midpoint, which carries no differential signal} -20 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1120 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l103 lab=mid}
C {lab_pin.sym} 0 1150 0 0 {name=l104 lab=cmfb}
T {C_C 9 x 9 through R_L/2, off the differential output so it costs no settling} 40 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1120 0 0 {name=C2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1090 0 0 {name=l105 lab=mid}
C {lab_pin.sym} 260 1150 0 0 {name=l106 lab=cmfb}
T {matched to C1} 300 1160 0 0 0.15 0.15 {}
T {Metal net separator, opened by the cmfb testbench for its loop probe} -20 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m1.sym} 0 1280 0 0 {name=R1 W=0.5 L=0.5 model=res_generic_m1 mult=1}
C {lab_pin.sym} 0 1250 0 0 {name=l107 lab=cmfb}
C {lab_pin.sym} 0 1310 0 0 {name=l108 lab=loadgate}
