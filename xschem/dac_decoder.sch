v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=cnv}
C {iopin.sym} -400 20 0 0 {name=p2 lab=q1}
C {iopin.sym} -400 40 0 0 {name=p3 lab=q2}
C {iopin.sym} -400 60 0 0 {name=p4 lab=q3}
C {iopin.sym} -400 80 0 0 {name=p5 lab=q4}
C {iopin.sym} -400 100 0 0 {name=p6 lab=q5}
C {iopin.sym} -400 120 0 0 {name=p7 lab=q6}
C {iopin.sym} -400 140 0 0 {name=p8 lab=q7}
C {iopin.sym} -400 160 0 0 {name=p9 lab=up1}
C {iopin.sym} -400 180 0 0 {name=p10 lab=up2}
C {iopin.sym} -400 200 0 0 {name=p11 lab=up3}
C {iopin.sym} -400 220 0 0 {name=p12 lab=up4}
C {iopin.sym} -400 240 0 0 {name=p13 lab=up5}
C {iopin.sym} -400 260 0 0 {name=p14 lab=up6}
C {iopin.sym} -400 280 0 0 {name=p15 lab=up7}
C {iopin.sym} -400 300 0 0 {name=p16 lab=down1}
C {iopin.sym} -400 320 0 0 {name=p17 lab=down2}
C {iopin.sym} -400 340 0 0 {name=p18 lab=down3}
C {iopin.sym} -400 360 0 0 {name=p19 lab=down4}
C {iopin.sym} -400 380 0 0 {name=p20 lab=down5}
C {iopin.sym} -400 400 0 0 {name=p21 lab=down6}
C {iopin.sym} -400 420 0 0 {name=p22 lab=down7}
C {iopin.sym} -400 440 0 0 {name=p23 lab=sel0}
C {iopin.sym} -400 460 0 0 {name=p24 lab=sel1}
C {iopin.sym} -400 480 0 0 {name=p25 lab=sel2}
C {iopin.sym} -400 500 0 0 {name=p26 lab=sel3}
C {iopin.sym} -400 520 0 0 {name=p27 lab=sel4}
C {iopin.sym} -400 540 0 0 {name=p28 lab=sel5}
C {iopin.sym} -400 560 0 0 {name=p29 lab=sel6}
C {iopin.sym} -400 580 0 0 {name=p30 lab=sel7}
C {iopin.sym} -400 600 0 0 {name=p31 lab=sel_b0}
C {iopin.sym} -400 620 0 0 {name=p32 lab=sel_b1}
C {iopin.sym} -400 640 0 0 {name=p33 lab=sel_b2}
C {iopin.sym} -400 660 0 0 {name=p34 lab=sel_b3}
C {iopin.sym} -400 680 0 0 {name=p35 lab=sel_b4}
C {iopin.sym} -400 700 0 0 {name=p36 lab=sel_b5}
C {iopin.sym} -400 720 0 0 {name=p37 lab=sel_b6}
C {iopin.sym} -400 740 0 0 {name=p38 lab=sel_b7}
C {iopin.sym} -400 760 0 0 {name=p39 lab=vdd}
C {iopin.sym} -400 780 0 0 {name=p40 lab=vss}
T {Coarse completion, fallback and enable} 40 -280 0 0 0.4 0.4 {}
N 0 -200 1600 -200 {lab=vdd}
C {lab_pin.sym} 0 -200 0 0 {name=l1 lab=vdd}
N 0 360 1600 360 {lab=vss}
C {lab_pin.sym} 0 360 0 0 {name=l2 lab=vss}
T {NMOS 0.84 for the four-high stack, PMOS minimum: only the reset edge uses them} 20 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -140 0 0 {name=Mwapa0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=Mwapb0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=Mwana0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=Mwanb0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 -170 120 -200 {lab=vdd}
N 120 -110 120 -90 {lab=wa_p0}
N 120 -30 120 0 {lab=wait_a}
N 120 30 200 30 {lab=wait_a}
N 120 90 200 90 {lab=wa_n0}
N 120 90 120 110 {lab=wa_n0}
C {lab_pin.sym} 80 -140 0 0 {name=l3 lab=up1}
C {lab_pin.sym} 80 -60 0 0 {name=l4 lab=down1}
C {lab_pin.sym} 80 60 0 0 {name=l5 lab=up1}
C {lab_pin.sym} 160 60 0 0 {name=l6 lab=down1}
C {lab_pin.sym} 120 -140 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 120 -60 2 0 {name=l8 lab=vdd}
C {lab_pin.sym} 120 60 2 0 {name=l9 lab=vss}
C {lab_pin.sym} 200 60 2 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 -140 0 0 {name=Mwapa1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -60 0 0 {name=Mwapb1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=Mwana1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 140 0 0 {name=Mwanb1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 200 -170 200 -200 {lab=vdd}
N 200 -110 200 -90 {lab=wa_p1}
N 200 -30 200 0 {lab=wait_a}
N 120 110 200 110 {lab=wa_n0}
N 120 170 200 170 {lab=wa_n1}
N 120 170 120 190 {lab=wa_n1}
C {lab_pin.sym} 160 -140 0 0 {name=l11 lab=up2}
C {lab_pin.sym} 160 -60 0 0 {name=l12 lab=down2}
C {lab_pin.sym} 80 140 0 0 {name=l13 lab=up2}
C {lab_pin.sym} 160 140 0 0 {name=l14 lab=down2}
C {lab_pin.sym} 200 -140 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 200 -60 2 0 {name=l16 lab=vdd}
C {lab_pin.sym} 120 140 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 200 140 2 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -140 0 0 {name=Mwapa2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 -60 0 0 {name=Mwapb2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=Mwana2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 220 0 0 {name=Mwanb2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 -170 280 -200 {lab=vdd}
N 280 -110 280 -90 {lab=wa_p2}
N 280 -30 280 0 {lab=wait_a}
N 120 190 200 190 {lab=wa_n1}
N 120 250 200 250 {lab=wa_n2}
N 120 250 120 270 {lab=wa_n2}
C {lab_pin.sym} 240 -140 0 0 {name=l19 lab=up3}
C {lab_pin.sym} 240 -60 0 0 {name=l20 lab=down3}
C {lab_pin.sym} 80 220 0 0 {name=l21 lab=up3}
C {lab_pin.sym} 160 220 0 0 {name=l22 lab=down3}
C {lab_pin.sym} 280 -140 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 -60 2 0 {name=l24 lab=vdd}
C {lab_pin.sym} 120 220 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 200 220 2 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -140 0 0 {name=Mwapa3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -60 0 0 {name=Mwapb3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=Mwana3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 300 0 0 {name=Mwanb3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 -170 360 -200 {lab=vdd}
N 360 -110 360 -90 {lab=wa_p3}
N 360 -30 360 0 {lab=wait_a}
N 120 270 200 270 {lab=wa_n2}
N 120 330 200 330 {lab=vss}
N 120 330 120 360 {lab=vss}
C {lab_pin.sym} 320 -140 0 0 {name=l27 lab=up4}
C {lab_pin.sym} 320 -60 0 0 {name=l28 lab=down4}
C {lab_pin.sym} 80 300 0 0 {name=l29 lab=up4}
C {lab_pin.sym} 160 300 0 0 {name=l30 lab=down4}
C {lab_pin.sym} 360 -140 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 360 -60 2 0 {name=l32 lab=vdd}
C {lab_pin.sym} 120 300 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 200 300 2 0 {name=l34 lab=vss}
N 120 30 120 0 {lab=wait_a}
N 120 0 200 0 {lab=wait_a}
N 200 0 280 0 {lab=wait_a}
N 280 0 360 0 {lab=wait_a}
C {lab_pin.sym} 360 0 2 0 {name=l35 lab=wait_a}
C {sky130_fd_pr/pfet_01v8.sym} 560 -140 0 0 {name=Mwbpa0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=Mwbpb0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=Mwbna0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=Mwbnb0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 580 -170 580 -200 {lab=vdd}
N 580 -110 580 -90 {lab=wb_p0}
N 580 -30 580 0 {lab=wait_b}
N 580 30 660 30 {lab=wait_b}
N 580 90 660 90 {lab=wb_n0}
N 580 90 580 110 {lab=wb_n0}
C {lab_pin.sym} 540 -140 0 0 {name=l36 lab=up5}
C {lab_pin.sym} 540 -60 0 0 {name=l37 lab=down5}
C {lab_pin.sym} 540 60 0 0 {name=l38 lab=up5}
C {lab_pin.sym} 620 60 0 0 {name=l39 lab=down5}
C {lab_pin.sym} 580 -140 2 0 {name=l40 lab=vdd}
C {lab_pin.sym} 580 -60 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 60 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 660 60 2 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -140 0 0 {name=Mwbpa1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -60 0 0 {name=Mwbpb1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 140 0 0 {name=Mwbna1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=Mwbnb1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 660 -170 660 -200 {lab=vdd}
N 660 -110 660 -90 {lab=wb_p1}
N 660 -30 660 0 {lab=wait_b}
N 580 110 660 110 {lab=wb_n0}
N 580 170 660 170 {lab=wb_n1}
N 580 170 580 190 {lab=wb_n1}
C {lab_pin.sym} 620 -140 0 0 {name=l44 lab=up6}
C {lab_pin.sym} 620 -60 0 0 {name=l45 lab=down6}
C {lab_pin.sym} 540 140 0 0 {name=l46 lab=up6}
C {lab_pin.sym} 620 140 0 0 {name=l47 lab=down6}
C {lab_pin.sym} 660 -140 2 0 {name=l48 lab=vdd}
C {lab_pin.sym} 660 -60 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 140 2 0 {name=l50 lab=vss}
C {lab_pin.sym} 660 140 2 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 -140 0 0 {name=Mwbpa2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -60 0 0 {name=Mwbpb2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=Mwbna2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=Mwbnb2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 740 -170 740 -200 {lab=vdd}
N 740 -110 740 -90 {lab=wb_p2}
N 740 -30 740 0 {lab=wait_b}
N 580 190 660 190 {lab=wb_n1}
N 580 250 660 250 {lab=vss}
N 580 250 580 360 {lab=vss}
C {lab_pin.sym} 700 -140 0 0 {name=l52 lab=up7}
C {lab_pin.sym} 700 -60 0 0 {name=l53 lab=down7}
C {lab_pin.sym} 540 220 0 0 {name=l54 lab=up7}
C {lab_pin.sym} 620 220 0 0 {name=l55 lab=down7}
C {lab_pin.sym} 740 -140 2 0 {name=l56 lab=vdd}
C {lab_pin.sym} 740 -60 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} 580 220 2 0 {name=l58 lab=vss}
C {lab_pin.sym} 660 220 2 0 {name=l59 lab=vss}
N 580 30 580 0 {lab=wait_b}
N 580 0 660 0 {lab=wait_b}
N 660 0 740 0 {lab=wait_b}
N 740 0 940 0 {lab=wait_b}
C {sky130_fd_pr/pfet_01v8.sym} 960 -140 0 0 {name=Mdnp0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -60 0 0 {name=Mdnp1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 60 0 0 {name=Mdnn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=Mdnn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 -170 980 -200 {lab=vdd}
N 980 -110 980 -90 {lab=dn_s0}
N 980 -30 980 30 {lab=done}
N 980 90 980 360 {lab=vss}
N 1060 30 1060 0 {lab=done}
N 1060 0 980 0 {lab=done}
N 1060 90 1060 360 {lab=vss}
N 940 -60 940 60 {lab=wait_b}
C {lab_pin.sym} 940 -140 0 0 {name=l60 lab=wait_a}
C {lab_pin.sym} 1020 60 0 0 {name=l61 lab=wait_a}
C {lab_pin.sym} 980 -140 2 0 {name=l62 lab=vdd}
C {lab_pin.sym} 980 -60 2 0 {name=l63 lab=vdd}
C {lab_pin.sym} 980 60 2 0 {name=l64 lab=vss}
C {lab_pin.sym} 1060 60 2 0 {name=l65 lab=vss}
T {PMOS 1.68: done rises fast} 920 110 0 0 0.15 0.15 {}
N 1060 0 1340 0 {lab=done}
N 1340 0 1340 60 {lab=done}
C {lab_pin.sym} 1340 30 0 0 {name=l225 lab=done}
N 1340 60 1380 60 {lab=done}
C {lab_pin.sym} 1200 -160 0 0 {name=l66 lab=cnv}
N 1200 -160 1200 -140 {lab=cnv}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -110 0 0 {name=RFB L=42 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -110 0 0 {name=l67 lab=vss}
N 1200 -80 1200 -50 {lab=late}
C {lab_pin.sym} 1200 -65 2 0 {name=l68 lab=late}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -20 0 0 {name=CFB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 1200 10 1200 360 {lab=vss}
T {43 kOhm and 53 fF at tt: the fallback enables} 1100 180 0 0 0.15 0.15 {}
T {near 3 ns after clk falls, and a narrow strip} 1100 200 0 0 0.15 0.15 {}
T {keeps the load on cnv under 45 uA} 1100 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=Mep_c L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -140 0 0 {name=Mep_l L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -60 0 0 {name=Mep_d L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=Men_d L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 60 0 0 {name=Men_l L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=Men_c L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1420 -90 1420 -200 {lab=vdd}
N 1500 -170 1500 -200 {lab=vdd}
N 1500 -110 1500 -90 {lab=ep_s}
N 1420 -30 1420 30 {lab=en_b}
N 1500 -30 1500 0 {lab=en_b}
N 1500 30 1500 0 {lab=en_b}
N 1500 0 1420 0 {lab=en_b}
N 1500 90 1420 90 {lab=en_s}
N 1420 90 1420 110 {lab=en_s}
N 1420 170 1420 360 {lab=vss}
C {lab_pin.sym} 1380 -60 0 0 {name=l69 lab=cnv}
C {lab_pin.sym} 1380 140 0 0 {name=l70 lab=cnv}
C {lab_pin.sym} 1460 -60 0 0 {name=l71 lab=done}
C {lab_pin.sym} 1460 -140 0 0 {name=l72 lab=late}
C {lab_pin.sym} 1460 60 0 0 {name=l73 lab=late}
C {lab_pin.sym} 1420 -60 2 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1500 -140 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1500 -60 2 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1420 60 2 0 {name=l77 lab=vss}
C {lab_pin.sym} 1500 60 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 1420 140 2 0 {name=l79 lab=vss}
T {en_b = not (cnv and (done or late)), W 4: drives eight select gates} 1360 250 0 0 0.15 0.15 {}
N 1500 0 1580 0 {lab=en_b}
C {lab_pin.sym} 1580 0 2 0 {name=l80 lab=en_b}
T {Select lines: sel_k = q_k and not q_k+1, while en_b is low} 40 460 0 0 0.4 0.4 {}
N 0 540 3000 540 {lab=vdd}
C {lab_pin.sym} 0 540 0 0 {name=l81 lab=vdd}
N 0 920 3000 920 {lab=vss}
C {lab_pin.sym} 0 920 0 0 {name=l82 lab=vss}
T {PMOS 6 in the stack: the select rises within 0.8 ns of completion at slow_cold} 20 960 0 0 0.15 0.15 {}
T {NMOS 2 on en_b releases the line, the others minimum} 20 980 0 0 0.15 0.15 {}
T {inverter 3 and 6 drives the PMOS gates of both DAC switches} 20 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 660 0 0 {name=Mh0p0 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 740 0 0 {name=Mh0p1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 860 0 0 {name=Mh0n1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 860 0 0 {name=Mh0n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 630 120 540 {lab=vdd}
N 120 690 120 710 {lab=h0_s0}
N 120 770 120 830 {lab=sel0}
N 120 890 120 920 {lab=vss}
N 200 830 200 800 {lab=sel0}
N 200 800 120 800 {lab=sel0}
N 200 890 200 920 {lab=vss}
N 80 740 80 860 {lab=en_b}
C {lab_pin.sym} 80 800 0 0 {name=l83 lab=en_b}
C {lab_pin.sym} 80 660 0 0 {name=l84 lab=q1}
C {lab_pin.sym} 160 860 0 0 {name=l85 lab=q1}
C {lab_pin.sym} 120 660 2 0 {name=l86 lab=vdd}
C {lab_pin.sym} 120 740 2 0 {name=l87 lab=vdd}
C {lab_pin.sym} 120 860 2 0 {name=l88 lab=vss}
C {lab_pin.sym} 200 860 2 0 {name=l89 lab=vss}
N 200 800 320 800 {lab=sel0}
C {lab_pin.sym} 260 800 3 0 {name=l90 lab=sel0}
C {sky130_fd_pr/pfet_01v8.sym} 340 740 0 0 {name=Ms0p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 860 0 0 {name=Ms0n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 710 360 540 {lab=vdd}
N 360 890 360 920 {lab=vss}
N 360 770 360 830 {lab=sel_b0}
N 320 740 320 860 {lab=sel0}
C {lab_pin.sym} 360 740 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 360 860 2 0 {name=l92 lab=vss}
N 360 800 400 800 {lab=sel_b0}
C {lab_pin.sym} 400 800 2 0 {name=l93 lab=sel_b0}
C {sky130_fd_pr/pfet_01v8.sym} 460 580 0 0 {name=Mh1p0 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 660 0 0 {name=Mh1p1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 740 0 0 {name=Mh1p2 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 860 0 0 {name=Mh1n2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 860 0 0 {name=Mh1n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 860 0 0 {name=Mh1n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 480 550 480 540 {lab=vdd}
N 480 610 480 630 {lab=h1_s0}
N 480 690 480 710 {lab=h1_s1}
N 480 770 480 830 {lab=sel1}
N 480 890 480 920 {lab=vss}
N 560 830 560 800 {lab=sel1}
N 640 830 640 800 {lab=sel1}
N 640 800 560 800 {lab=sel1}
N 560 800 480 800 {lab=sel1}
N 560 890 560 920 {lab=vss}
N 640 890 640 920 {lab=vss}
N 440 740 440 860 {lab=en_b}
C {lab_pin.sym} 440 800 0 0 {name=l94 lab=en_b}
C {lab_pin.sym} 440 580 0 0 {name=l95 lab=q2}
C {lab_pin.sym} 600 860 0 0 {name=l96 lab=q2}
C {lab_pin.sym} 440 660 0 0 {name=l97 lab=qn1}
C {lab_pin.sym} 520 860 0 0 {name=l98 lab=qn1}
C {lab_pin.sym} 480 580 2 0 {name=l99 lab=vdd}
C {lab_pin.sym} 480 660 2 0 {name=l100 lab=vdd}
C {lab_pin.sym} 480 740 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} 480 860 2 0 {name=l102 lab=vss}
C {lab_pin.sym} 560 860 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 640 860 2 0 {name=l104 lab=vss}
N 640 800 680 800 {lab=sel1}
C {lab_pin.sym} 660 800 3 0 {name=l105 lab=sel1}
C {sky130_fd_pr/pfet_01v8.sym} 700 740 0 0 {name=Ms1p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 860 0 0 {name=Ms1n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 710 720 540 {lab=vdd}
N 720 890 720 920 {lab=vss}
N 720 770 720 830 {lab=sel_b1}
N 680 740 680 860 {lab=sel1}
C {lab_pin.sym} 720 740 2 0 {name=l106 lab=vdd}
C {lab_pin.sym} 720 860 2 0 {name=l107 lab=vss}
N 720 800 760 800 {lab=sel_b1}
C {lab_pin.sym} 760 800 2 0 {name=l108 lab=sel_b1}
C {sky130_fd_pr/pfet_01v8.sym} 820 580 0 0 {name=Mh2p0 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 660 0 0 {name=Mh2p1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 740 0 0 {name=Mh2p2 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 860 0 0 {name=Mh2n2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 860 0 0 {name=Mh2n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 860 0 0 {name=Mh2n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 840 550 840 540 {lab=vdd}
N 840 610 840 630 {lab=h2_s0}
N 840 690 840 710 {lab=h2_s1}
N 840 770 840 830 {lab=sel2}
N 840 890 840 920 {lab=vss}
N 920 830 920 800 {lab=sel2}
N 1000 830 1000 800 {lab=sel2}
N 1000 800 920 800 {lab=sel2}
N 920 800 840 800 {lab=sel2}
N 920 890 920 920 {lab=vss}
N 1000 890 1000 920 {lab=vss}
N 800 740 800 860 {lab=en_b}
C {lab_pin.sym} 800 800 0 0 {name=l109 lab=en_b}
C {lab_pin.sym} 800 580 0 0 {name=l110 lab=q3}
C {lab_pin.sym} 960 860 0 0 {name=l111 lab=q3}
C {lab_pin.sym} 800 660 0 0 {name=l112 lab=qn2}
C {lab_pin.sym} 880 860 0 0 {name=l113 lab=qn2}
C {lab_pin.sym} 840 580 2 0 {name=l114 lab=vdd}
C {lab_pin.sym} 840 660 2 0 {name=l115 lab=vdd}
C {lab_pin.sym} 840 740 2 0 {name=l116 lab=vdd}
C {lab_pin.sym} 840 860 2 0 {name=l117 lab=vss}
C {lab_pin.sym} 920 860 2 0 {name=l118 lab=vss}
C {lab_pin.sym} 1000 860 2 0 {name=l119 lab=vss}
N 1000 800 1040 800 {lab=sel2}
C {lab_pin.sym} 1020 800 3 0 {name=l120 lab=sel2}
C {sky130_fd_pr/pfet_01v8.sym} 1060 740 0 0 {name=Ms2p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 860 0 0 {name=Ms2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1080 710 1080 540 {lab=vdd}
N 1080 890 1080 920 {lab=vss}
N 1080 770 1080 830 {lab=sel_b2}
N 1040 740 1040 860 {lab=sel2}
C {lab_pin.sym} 1080 740 2 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1080 860 2 0 {name=l122 lab=vss}
N 1080 800 1120 800 {lab=sel_b2}
C {lab_pin.sym} 1120 800 2 0 {name=l123 lab=sel_b2}
C {sky130_fd_pr/pfet_01v8.sym} 1180 580 0 0 {name=Mh3p0 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 660 0 0 {name=Mh3p1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 740 0 0 {name=Mh3p2 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 860 0 0 {name=Mh3n2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 860 0 0 {name=Mh3n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 860 0 0 {name=Mh3n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1200 550 1200 540 {lab=vdd}
N 1200 610 1200 630 {lab=h3_s0}
N 1200 690 1200 710 {lab=h3_s1}
N 1200 770 1200 830 {lab=sel3}
N 1200 890 1200 920 {lab=vss}
N 1280 830 1280 800 {lab=sel3}
N 1360 830 1360 800 {lab=sel3}
N 1360 800 1280 800 {lab=sel3}
N 1280 800 1200 800 {lab=sel3}
N 1280 890 1280 920 {lab=vss}
N 1360 890 1360 920 {lab=vss}
N 1160 740 1160 860 {lab=en_b}
C {lab_pin.sym} 1160 800 0 0 {name=l124 lab=en_b}
C {lab_pin.sym} 1160 580 0 0 {name=l125 lab=q4}
C {lab_pin.sym} 1320 860 0 0 {name=l126 lab=q4}
C {lab_pin.sym} 1160 660 0 0 {name=l127 lab=qn3}
C {lab_pin.sym} 1240 860 0 0 {name=l128 lab=qn3}
C {lab_pin.sym} 1200 580 2 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1200 660 2 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1200 740 2 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1200 860 2 0 {name=l132 lab=vss}
C {lab_pin.sym} 1280 860 2 0 {name=l133 lab=vss}
C {lab_pin.sym} 1360 860 2 0 {name=l134 lab=vss}
N 1360 800 1400 800 {lab=sel3}
C {lab_pin.sym} 1380 800 3 0 {name=l135 lab=sel3}
C {sky130_fd_pr/pfet_01v8.sym} 1420 740 0 0 {name=Ms3p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 860 0 0 {name=Ms3n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1440 710 1440 540 {lab=vdd}
N 1440 890 1440 920 {lab=vss}
N 1440 770 1440 830 {lab=sel_b3}
N 1400 740 1400 860 {lab=sel3}
C {lab_pin.sym} 1440 740 2 0 {name=l136 lab=vdd}
C {lab_pin.sym} 1440 860 2 0 {name=l137 lab=vss}
N 1440 800 1480 800 {lab=sel_b3}
C {lab_pin.sym} 1480 800 2 0 {name=l138 lab=sel_b3}
C {sky130_fd_pr/pfet_01v8.sym} 1540 580 0 0 {name=Mh4p0 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 660 0 0 {name=Mh4p1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 740 0 0 {name=Mh4p2 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 860 0 0 {name=Mh4n2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 860 0 0 {name=Mh4n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 860 0 0 {name=Mh4n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1560 550 1560 540 {lab=vdd}
N 1560 610 1560 630 {lab=h4_s0}
N 1560 690 1560 710 {lab=h4_s1}
N 1560 770 1560 830 {lab=sel4}
N 1560 890 1560 920 {lab=vss}
N 1640 830 1640 800 {lab=sel4}
N 1720 830 1720 800 {lab=sel4}
N 1720 800 1640 800 {lab=sel4}
N 1640 800 1560 800 {lab=sel4}
N 1640 890 1640 920 {lab=vss}
N 1720 890 1720 920 {lab=vss}
N 1520 740 1520 860 {lab=en_b}
C {lab_pin.sym} 1520 800 0 0 {name=l139 lab=en_b}
C {lab_pin.sym} 1520 580 0 0 {name=l140 lab=q5}
C {lab_pin.sym} 1680 860 0 0 {name=l141 lab=q5}
C {lab_pin.sym} 1520 660 0 0 {name=l142 lab=qn4}
C {lab_pin.sym} 1600 860 0 0 {name=l143 lab=qn4}
C {lab_pin.sym} 1560 580 2 0 {name=l144 lab=vdd}
C {lab_pin.sym} 1560 660 2 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1560 740 2 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1560 860 2 0 {name=l147 lab=vss}
C {lab_pin.sym} 1640 860 2 0 {name=l148 lab=vss}
C {lab_pin.sym} 1720 860 2 0 {name=l149 lab=vss}
N 1720 800 1760 800 {lab=sel4}
C {lab_pin.sym} 1740 800 3 0 {name=l150 lab=sel4}
C {sky130_fd_pr/pfet_01v8.sym} 1780 740 0 0 {name=Ms4p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 860 0 0 {name=Ms4n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1800 710 1800 540 {lab=vdd}
N 1800 890 1800 920 {lab=vss}
N 1800 770 1800 830 {lab=sel_b4}
N 1760 740 1760 860 {lab=sel4}
C {lab_pin.sym} 1800 740 2 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1800 860 2 0 {name=l152 lab=vss}
N 1800 800 1840 800 {lab=sel_b4}
C {lab_pin.sym} 1840 800 2 0 {name=l153 lab=sel_b4}
C {sky130_fd_pr/pfet_01v8.sym} 1900 580 0 0 {name=Mh5p0 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 660 0 0 {name=Mh5p1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 740 0 0 {name=Mh5p2 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 860 0 0 {name=Mh5n2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 860 0 0 {name=Mh5n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 860 0 0 {name=Mh5n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1920 550 1920 540 {lab=vdd}
N 1920 610 1920 630 {lab=h5_s0}
N 1920 690 1920 710 {lab=h5_s1}
N 1920 770 1920 830 {lab=sel5}
N 1920 890 1920 920 {lab=vss}
N 2000 830 2000 800 {lab=sel5}
N 2080 830 2080 800 {lab=sel5}
N 2080 800 2000 800 {lab=sel5}
N 2000 800 1920 800 {lab=sel5}
N 2000 890 2000 920 {lab=vss}
N 2080 890 2080 920 {lab=vss}
N 1880 740 1880 860 {lab=en_b}
C {lab_pin.sym} 1880 800 0 0 {name=l154 lab=en_b}
C {lab_pin.sym} 1880 580 0 0 {name=l155 lab=q6}
C {lab_pin.sym} 2040 860 0 0 {name=l156 lab=q6}
C {lab_pin.sym} 1880 660 0 0 {name=l157 lab=qn5}
C {lab_pin.sym} 1960 860 0 0 {name=l158 lab=qn5}
C {lab_pin.sym} 1920 580 2 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1920 660 2 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1920 740 2 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1920 860 2 0 {name=l162 lab=vss}
C {lab_pin.sym} 2000 860 2 0 {name=l163 lab=vss}
C {lab_pin.sym} 2080 860 2 0 {name=l164 lab=vss}
N 2080 800 2120 800 {lab=sel5}
C {lab_pin.sym} 2100 800 3 0 {name=l165 lab=sel5}
C {sky130_fd_pr/pfet_01v8.sym} 2140 740 0 0 {name=Ms5p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 860 0 0 {name=Ms5n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2160 710 2160 540 {lab=vdd}
N 2160 890 2160 920 {lab=vss}
N 2160 770 2160 830 {lab=sel_b5}
N 2120 740 2120 860 {lab=sel5}
C {lab_pin.sym} 2160 740 2 0 {name=l166 lab=vdd}
C {lab_pin.sym} 2160 860 2 0 {name=l167 lab=vss}
N 2160 800 2200 800 {lab=sel_b5}
C {lab_pin.sym} 2200 800 2 0 {name=l168 lab=sel_b5}
C {sky130_fd_pr/pfet_01v8.sym} 2260 580 0 0 {name=Mh6p0 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 660 0 0 {name=Mh6p1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 740 0 0 {name=Mh6p2 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 860 0 0 {name=Mh6n2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 860 0 0 {name=Mh6n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 860 0 0 {name=Mh6n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2280 550 2280 540 {lab=vdd}
N 2280 610 2280 630 {lab=h6_s0}
N 2280 690 2280 710 {lab=h6_s1}
N 2280 770 2280 830 {lab=sel6}
N 2280 890 2280 920 {lab=vss}
N 2360 830 2360 800 {lab=sel6}
N 2440 830 2440 800 {lab=sel6}
N 2440 800 2360 800 {lab=sel6}
N 2360 800 2280 800 {lab=sel6}
N 2360 890 2360 920 {lab=vss}
N 2440 890 2440 920 {lab=vss}
N 2240 740 2240 860 {lab=en_b}
C {lab_pin.sym} 2240 800 0 0 {name=l169 lab=en_b}
C {lab_pin.sym} 2240 580 0 0 {name=l170 lab=q7}
C {lab_pin.sym} 2400 860 0 0 {name=l171 lab=q7}
C {lab_pin.sym} 2240 660 0 0 {name=l172 lab=qn6}
C {lab_pin.sym} 2320 860 0 0 {name=l173 lab=qn6}
C {lab_pin.sym} 2280 580 2 0 {name=l174 lab=vdd}
C {lab_pin.sym} 2280 660 2 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2280 740 2 0 {name=l176 lab=vdd}
C {lab_pin.sym} 2280 860 2 0 {name=l177 lab=vss}
C {lab_pin.sym} 2360 860 2 0 {name=l178 lab=vss}
C {lab_pin.sym} 2440 860 2 0 {name=l179 lab=vss}
N 2440 800 2480 800 {lab=sel6}
C {lab_pin.sym} 2460 800 3 0 {name=l180 lab=sel6}
C {sky130_fd_pr/pfet_01v8.sym} 2500 740 0 0 {name=Ms6p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 860 0 0 {name=Ms6n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2520 710 2520 540 {lab=vdd}
N 2520 890 2520 920 {lab=vss}
N 2520 770 2520 830 {lab=sel_b6}
N 2480 740 2480 860 {lab=sel6}
C {lab_pin.sym} 2520 740 2 0 {name=l181 lab=vdd}
C {lab_pin.sym} 2520 860 2 0 {name=l182 lab=vss}
N 2520 800 2560 800 {lab=sel_b6}
C {lab_pin.sym} 2560 800 2 0 {name=l183 lab=sel_b6}
C {sky130_fd_pr/pfet_01v8.sym} 2620 660 0 0 {name=Mh7p0 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 740 0 0 {name=Mh7p1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 860 0 0 {name=Mh7n1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 860 0 0 {name=Mh7n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2640 630 2640 540 {lab=vdd}
N 2640 690 2640 710 {lab=h7_s0}
N 2640 770 2640 830 {lab=sel7}
N 2640 890 2640 920 {lab=vss}
N 2720 830 2720 800 {lab=sel7}
N 2720 800 2640 800 {lab=sel7}
N 2720 890 2720 920 {lab=vss}
N 2600 740 2600 860 {lab=en_b}
C {lab_pin.sym} 2600 800 0 0 {name=l184 lab=en_b}
C {lab_pin.sym} 2600 660 0 0 {name=l185 lab=qn7}
C {lab_pin.sym} 2680 860 0 0 {name=l186 lab=qn7}
C {lab_pin.sym} 2640 660 2 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2640 740 2 0 {name=l188 lab=vdd}
C {lab_pin.sym} 2640 860 2 0 {name=l189 lab=vss}
C {lab_pin.sym} 2720 860 2 0 {name=l190 lab=vss}
N 2720 800 2840 800 {lab=sel7}
C {lab_pin.sym} 2780 800 3 0 {name=l191 lab=sel7}
C {sky130_fd_pr/pfet_01v8.sym} 2860 740 0 0 {name=Ms7p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 860 0 0 {name=Ms7n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2880 710 2880 540 {lab=vdd}
N 2880 890 2880 920 {lab=vss}
N 2880 770 2880 830 {lab=sel_b7}
N 2840 740 2840 860 {lab=sel7}
C {lab_pin.sym} 2880 740 2 0 {name=l192 lab=vdd}
C {lab_pin.sym} 2880 860 2 0 {name=l193 lab=vss}
N 2880 800 2920 800 {lab=sel_b7}
C {lab_pin.sym} 2920 800 2 0 {name=l194 lab=sel_b7}
T {Thermometer inverters, minimum: each drives one select gate} 40 1000 0 0 0.4 0.4 {}
N 0 1080 1200 1080 {lab=vdd}
C {lab_pin.sym} 0 1080 0 0 {name=l195 lab=vdd}
N 0 1320 1200 1320 {lab=vss}
C {lab_pin.sym} 0 1320 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1140 0 0 {name=Mqn1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1260 0 0 {name=Mqn1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 1110 120 1080 {lab=vdd}
N 120 1290 120 1320 {lab=vss}
N 120 1170 120 1230 {lab=qn1}
N 80 1140 80 1260 {lab=q1}
C {lab_pin.sym} 80 1200 0 0 {name=l197 lab=q1}
C {lab_pin.sym} 120 1140 2 0 {name=l198 lab=vdd}
C {lab_pin.sym} 120 1260 2 0 {name=l199 lab=vss}
N 120 1200 160 1200 {lab=qn1}
C {lab_pin.sym} 160 1200 2 0 {name=l200 lab=qn1}
C {sky130_fd_pr/pfet_01v8.sym} 260 1140 0 0 {name=Mqn2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 1260 0 0 {name=Mqn2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 1110 280 1080 {lab=vdd}
N 280 1290 280 1320 {lab=vss}
N 280 1170 280 1230 {lab=qn2}
N 240 1140 240 1260 {lab=q2}
C {lab_pin.sym} 240 1200 0 0 {name=l201 lab=q2}
C {lab_pin.sym} 280 1140 2 0 {name=l202 lab=vdd}
C {lab_pin.sym} 280 1260 2 0 {name=l203 lab=vss}
N 280 1200 320 1200 {lab=qn2}
C {lab_pin.sym} 320 1200 2 0 {name=l204 lab=qn2}
C {sky130_fd_pr/pfet_01v8.sym} 420 1140 0 0 {name=Mqn3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 1260 0 0 {name=Mqn3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 440 1110 440 1080 {lab=vdd}
N 440 1290 440 1320 {lab=vss}
N 440 1170 440 1230 {lab=qn3}
N 400 1140 400 1260 {lab=q3}
C {lab_pin.sym} 400 1200 0 0 {name=l205 lab=q3}
C {lab_pin.sym} 440 1140 2 0 {name=l206 lab=vdd}
C {lab_pin.sym} 440 1260 2 0 {name=l207 lab=vss}
N 440 1200 480 1200 {lab=qn3}
C {lab_pin.sym} 480 1200 2 0 {name=l208 lab=qn3}
C {sky130_fd_pr/pfet_01v8.sym} 580 1140 0 0 {name=Mqn4p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 1260 0 0 {name=Mqn4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 600 1110 600 1080 {lab=vdd}
N 600 1290 600 1320 {lab=vss}
N 600 1170 600 1230 {lab=qn4}
N 560 1140 560 1260 {lab=q4}
C {lab_pin.sym} 560 1200 0 0 {name=l209 lab=q4}
C {lab_pin.sym} 600 1140 2 0 {name=l210 lab=vdd}
C {lab_pin.sym} 600 1260 2 0 {name=l211 lab=vss}
N 600 1200 640 1200 {lab=qn4}
C {lab_pin.sym} 640 1200 2 0 {name=l212 lab=qn4}
C {sky130_fd_pr/pfet_01v8.sym} 740 1140 0 0 {name=Mqn5p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 1260 0 0 {name=Mqn5n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 1110 760 1080 {lab=vdd}
N 760 1290 760 1320 {lab=vss}
N 760 1170 760 1230 {lab=qn5}
N 720 1140 720 1260 {lab=q5}
C {lab_pin.sym} 720 1200 0 0 {name=l213 lab=q5}
C {lab_pin.sym} 760 1140 2 0 {name=l214 lab=vdd}
C {lab_pin.sym} 760 1260 2 0 {name=l215 lab=vss}
N 760 1200 800 1200 {lab=qn5}
C {lab_pin.sym} 800 1200 2 0 {name=l216 lab=qn5}
C {sky130_fd_pr/pfet_01v8.sym} 900 1140 0 0 {name=Mqn6p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1260 0 0 {name=Mqn6n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 1110 920 1080 {lab=vdd}
N 920 1290 920 1320 {lab=vss}
N 920 1170 920 1230 {lab=qn6}
N 880 1140 880 1260 {lab=q6}
C {lab_pin.sym} 880 1200 0 0 {name=l217 lab=q6}
C {lab_pin.sym} 920 1140 2 0 {name=l218 lab=vdd}
C {lab_pin.sym} 920 1260 2 0 {name=l219 lab=vss}
N 920 1200 960 1200 {lab=qn6}
C {lab_pin.sym} 960 1200 2 0 {name=l220 lab=qn6}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1140 0 0 {name=Mqn7p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1260 0 0 {name=Mqn7n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1080 1110 1080 1080 {lab=vdd}
N 1080 1290 1080 1320 {lab=vss}
N 1080 1170 1080 1230 {lab=qn7}
N 1040 1140 1040 1260 {lab=q7}
C {lab_pin.sym} 1040 1200 0 0 {name=l221 lab=q7}
C {lab_pin.sym} 1080 1140 2 0 {name=l222 lab=vdd}
C {lab_pin.sym} 1080 1260 2 0 {name=l223 lab=vss}
N 1080 1200 1120 1200 {lab=qn7}
C {lab_pin.sym} 1120 1200 2 0 {name=l224 lab=qn7}
