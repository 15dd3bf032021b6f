v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=clk}
C {iopin.sym} -400 20 0 0 {name=p2 lab=rst}
C {iopin.sym} -400 40 0 0 {name=p3 lab=rst_b}
C {iopin.sym} -400 60 0 0 {name=p4 lab=trk}
C {iopin.sym} -400 80 0 0 {name=p5 lab=trk_b}
C {iopin.sym} -400 100 0 0 {name=p6 lab=cnv}
C {iopin.sym} -400 120 0 0 {name=p7 lab=cclk}
C {iopin.sym} -400 140 0 0 {name=p8 lab=fclk}
C {iopin.sym} -400 160 0 0 {name=p9 lab=lclk}
C {iopin.sym} -400 180 0 0 {name=p10 lab=fup0}
C {iopin.sym} -400 200 0 0 {name=p11 lab=fup1}
C {iopin.sym} -400 220 0 0 {name=p12 lab=fup2}
C {iopin.sym} -400 240 0 0 {name=p13 lab=fup3}
C {iopin.sym} -400 260 0 0 {name=p14 lab=fup4}
C {iopin.sym} -400 280 0 0 {name=p15 lab=fup5}
C {iopin.sym} -400 300 0 0 {name=p16 lab=fup6}
C {iopin.sym} -400 320 0 0 {name=p17 lab=fup7}
C {iopin.sym} -400 340 0 0 {name=p18 lab=fup8}
C {iopin.sym} -400 360 0 0 {name=p19 lab=fup9}
C {iopin.sym} -400 380 0 0 {name=p20 lab=fup10}
C {iopin.sym} -400 400 0 0 {name=p21 lab=fup11}
C {iopin.sym} -400 420 0 0 {name=p22 lab=fup12}
C {iopin.sym} -400 440 0 0 {name=p23 lab=fup13}
C {iopin.sym} -400 460 0 0 {name=p24 lab=fup14}
C {iopin.sym} -400 480 0 0 {name=p25 lab=fdown0}
C {iopin.sym} -400 500 0 0 {name=p26 lab=fdown1}
C {iopin.sym} -400 520 0 0 {name=p27 lab=fdown2}
C {iopin.sym} -400 540 0 0 {name=p28 lab=fdown3}
C {iopin.sym} -400 560 0 0 {name=p29 lab=fdown4}
C {iopin.sym} -400 580 0 0 {name=p30 lab=fdown5}
C {iopin.sym} -400 600 0 0 {name=p31 lab=fdown6}
C {iopin.sym} -400 620 0 0 {name=p32 lab=fdown7}
C {iopin.sym} -400 640 0 0 {name=p33 lab=fdown8}
C {iopin.sym} -400 660 0 0 {name=p34 lab=fdown9}
C {iopin.sym} -400 680 0 0 {name=p35 lab=fdown10}
C {iopin.sym} -400 700 0 0 {name=p36 lab=fdown11}
C {iopin.sym} -400 720 0 0 {name=p37 lab=fdown12}
C {iopin.sym} -400 740 0 0 {name=p38 lab=fdown13}
C {iopin.sym} -400 760 0 0 {name=p39 lab=fdown14}
C {iopin.sym} -400 780 0 0 {name=p40 lab=vdd}
C {iopin.sym} -400 800 0 0 {name=p41 lab=vss}
T {Input buffers, fine clock delay and fallback} 40 -280 0 0 0.4 0.4 {}
N 0 -200 2000 -200 {lab=vdd}
C {lab_pin.sym} 0 -200 0 0 {name=l1 lab=vdd}
N 0 280 2000 280 {lab=vss}
C {lab_pin.sym} 0 280 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=clk}
N 40 0 80 0 {lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=Mibp L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=Mibn L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 -90 120 -200 {lab=vdd}
N 120 90 120 280 {lab=vss}
N 120 -30 120 30 {lab=clkb}
N 80 -60 80 60 {lab=clk}
C {lab_pin.sym} 120 -60 2 0 {name=l4 lab=vdd}
C {lab_pin.sym} 120 60 2 0 {name=l5 lab=vss}
T {drives rst, the latch and lclk} 60 110 0 0 0.15 0.15 {}
N 120 0 220 0 {lab=clkb}
C {lab_pin.sym} 170 0 3 0 {name=l6 lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=Mlcp L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=Mlcn L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 -90 260 -200 {lab=vdd}
N 260 90 260 280 {lab=vss}
N 260 -30 260 30 {lab=lclk}
N 220 -60 220 60 {lab=clkb}
C {lab_pin.sym} 260 -60 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 260 60 2 0 {name=l8 lab=vss}
T {logic bridge and wire} 200 110 0 0 0.15 0.15 {}
N 260 0 320 0 {lab=lclk}
C {lab_pin.sym} 320 0 2 0 {name=l9 lab=lclk}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=clk}
N 360 0 380 0 {lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=Mfdp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=Mfdn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 420 -90 420 -200 {lab=vdd}
N 420 90 420 280 {lab=vss}
N 420 -30 420 30 {lab=fdrv}
N 380 -60 380 60 {lab=clk}
C {lab_pin.sym} 420 -60 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 60 2 0 {name=l12 lab=vss}
T {own driver, so the RC does not slow clkb} 340 110 0 0 0.15 0.15 {}
N 420 0 500 0 {lab=fdrv}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 30 0 0 {name=RFD1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 30 0 0 {name=RFD2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 30 2 0 {name=RFD3 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
N 500 60 560 60 {lab=fd1}
N 560 0 620 0 {lab=fd2}
C {lab_pin.sym} 480 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 540 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 640 30 2 0 {name=l15 lab=vss}
N 620 60 680 60 {lab=fnode}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 90 0 0 {name=CFD model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 680 120 680 280 {lab=vss}
T {RC of about 1 ns from clk rising to fclk} 470 140 0 0 0.15 0.15 {}
N 680 60 740 60 {lab=fnode}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=Mfsp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=Mfsn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 780 -30 780 -200 {lab=vdd}
N 780 150 780 280 {lab=vss}
N 780 30 780 90 {lab=fcd}
N 740 0 740 120 {lab=fnode}
C {lab_pin.sym} 780 0 2 0 {name=l16 lab=vdd}
C {lab_pin.sym} 780 120 2 0 {name=l17 lab=vss}
T {minimum, restores the RC edge} 740 170 0 0 0.15 0.15 {}
N 780 60 800 60 {lab=fcd}
N 800 60 800 140 {lab=fcd}
C {lab_pin.sym} 800 100 0 0 {name=l260 lab=fcd}
N 800 140 860 140 {lab=fcd}
C {sky130_fd_pr/pfet_01v8.sym} 880 -60 0 0 {name=Mfc0p0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -60 0 0 {name=Mfc0p1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -60 0 0 {name=Mfc0p2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 60 0 0 {name=Mfc0n2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 140 0 0 {name=Mfc0n1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 220 0 0 {name=Mfc0n0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 900 -90 900 -200 {lab=vdd}
N 980 -90 980 -200 {lab=vdd}
N 1060 -90 1060 -200 {lab=vdd}
N 900 -30 900 30 {lab=fc_b}
N 980 -30 980 0 {lab=fc_b}
N 1060 -30 1060 0 {lab=fc_b}
N 1060 0 980 0 {lab=fc_b}
N 980 0 900 0 {lab=fc_b}
N 900 90 900 110 {lab=fc0_s1}
N 900 170 900 190 {lab=fc0_s0}
N 900 250 900 280 {lab=vss}
N 860 -60 860 60 {lab=clk}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 940 -60 0 0 {name=l19 lab=fcd}
C {lab_pin.sym} 1020 -60 0 0 {name=l20 lab=cnvq}
C {lab_pin.sym} 860 220 0 0 {name=l21 lab=cnvq}
C {lab_pin.sym} 900 -60 2 0 {name=l22 lab=vdd}
C {lab_pin.sym} 980 -60 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1060 -60 2 0 {name=l24 lab=vdd}
C {lab_pin.sym} 900 60 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 900 140 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 900 220 2 0 {name=l27 lab=vss}
T {fclk: clk high, converting and past the RC, minimum sizes} 920 200 0 0 0.15 0.15 {}
N 1060 0 1160 0 {lab=fc_b}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -60 0 0 {name=Mfc1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 60 0 0 {name=Mfc1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1200 -90 1200 -200 {lab=vdd}
N 1200 90 1200 280 {lab=vss}
N 1200 -30 1200 30 {lab=fc_c}
N 1160 -60 1160 60 {lab=fc_b}
C {lab_pin.sym} 1200 -60 2 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1200 60 2 0 {name=l29 lab=vss}
N 1200 0 1280 0 {lab=fc_c}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -60 0 0 {name=Mfc2p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=Mfc2n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1320 -90 1320 -200 {lab=vdd}
N 1320 90 1320 280 {lab=vss}
N 1320 -30 1320 30 {lab=fc_d}
N 1280 -60 1280 60 {lab=fc_c}
C {lab_pin.sym} 1320 -60 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1320 60 2 0 {name=l31 lab=vss}
N 1320 0 1400 0 {lab=fc_d}
C {lab_pin.sym} 1360 0 3 0 {name=l32 lab=fc_d}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -60 0 0 {name=Mfc3p L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 60 0 0 {name=Mfc3n L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1440 -90 1440 -200 {lab=vdd}
N 1440 90 1440 280 {lab=vss}
N 1440 -30 1440 30 {lab=fclk}
N 1400 -60 1400 60 {lab=fc_d}
C {lab_pin.sym} 1440 -60 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1440 60 2 0 {name=l34 lab=vss}
T {taper of 3 per stage to fifteen comparator clocks and 50 fF} 1140 110 0 0 0.15 0.15 {}
N 1440 0 1500 0 {lab=fclk}
C {lab_pin.sym} 1500 0 2 0 {name=l35 lab=fclk}
C {lab_pin.sym} 1560 0 0 0 {name=l36 lab=fc_d}
N 1560 0 1580 0 {lab=fc_d}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=Mfb1p L=1.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=Mfb1n L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 -90 1620 -200 {lab=vdd}
N 1620 90 1620 280 {lab=vss}
N 1620 -30 1620 30 {lab=fb1}
N 1580 -60 1580 60 {lab=fc_d}
C {lab_pin.sym} 1620 -60 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1620 60 2 0 {name=l38 lab=vss}
N 1620 0 1700 0 {lab=fb1}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -60 0 0 {name=Mfb2p L=1.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 60 0 0 {name=Mfb2n L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1740 -90 1740 -200 {lab=vdd}
N 1740 90 1740 280 {lab=vss}
N 1740 -30 1740 30 {lab=fb2}
N 1700 -60 1700 60 {lab=fb1}
C {lab_pin.sym} 1740 -60 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1740 60 2 0 {name=l40 lab=vss}
T {L 1.2: a hung conversion ends 1.9 ns after fclk at slow_cold} 1540 170 0 0 0.15 0.15 {}
N 1740 0 1820 0 {lab=fb2}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -140 0 0 {name=Mfbp0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -60 0 0 {name=Mfbp1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 60 0 0 {name=Mfbn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 60 0 0 {name=Mfbn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1860 -170 1860 -200 {lab=vdd}
N 1860 -110 1860 -90 {lab=fb_s0}
N 1860 -30 1860 30 {lab=fbk}
N 1860 90 1860 280 {lab=vss}
N 1940 30 1940 0 {lab=fbk}
N 1940 0 1860 0 {lab=fbk}
N 1940 90 1940 280 {lab=vss}
N 1820 -60 1820 60 {lab=fb2}
C {lab_pin.sym} 1820 -140 0 0 {name=l41 lab=fc_d}
C {lab_pin.sym} 1900 60 0 0 {name=l42 lab=fc_d}
C {lab_pin.sym} 1860 -140 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1860 -60 2 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1860 60 2 0 {name=l45 lab=vss}
C {lab_pin.sym} 1940 60 2 0 {name=l46 lab=vss}
T {minimum NOR} 1880 110 0 0 0.15 0.15 {}
N 1940 0 2000 0 {lab=fbk}
C {lab_pin.sym} 2000 0 2 0 {name=l47 lab=fbk}
T {Sampling edge, coarse clock and precharge} 40 420 0 0 0.4 0.4 {}
N 0 500 1800 500 {lab=vdd}
C {lab_pin.sym} 0 500 0 0 {name=l48 lab=vdd}
N 0 980 1800 980 {lab=vss}
C {lab_pin.sym} 0 980 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 40 700 0 0 {name=l50 lab=clk}
N 40 700 80 700 {lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 100 640 0 0 {name=Mrbp0 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 640 0 0 {name=Mrbp1 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=Mrbn1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=Mrbn0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 610 120 500 {lab=vdd}
N 200 610 200 500 {lab=vdd}
N 120 670 120 730 {lab=rst_b}
N 200 670 200 700 {lab=rst_b}
N 200 700 120 700 {lab=rst_b}
N 120 790 120 810 {lab=rb_s0}
N 120 870 120 980 {lab=vss}
N 80 640 80 760 {lab=clk}
C {lab_pin.sym} 160 640 0 0 {name=l51 lab=d3}
C {lab_pin.sym} 80 840 0 0 {name=l52 lab=d3}
C {lab_pin.sym} 120 640 2 0 {name=l53 lab=vdd}
C {lab_pin.sym} 200 640 2 0 {name=l54 lab=vdd}
C {lab_pin.sym} 120 760 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 120 840 2 0 {name=l56 lab=vss}
T {PMOS 5: rst_b within 0.3 ns of clk falling at slow_cold} 20 890 0 0 0.15 0.15 {}
T {into 2 x 32 um of reset gate} 20 910 0 0 0.15 0.15 {}
N 200 700 280 700 {lab=rst_b}
C {lab_pin.sym} 240 700 3 0 {name=l57 lab=rst_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 640 0 0 {name=Mcdp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 760 0 0 {name=Mcdn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 610 320 500 {lab=vdd}
N 320 790 320 980 {lab=vss}
N 320 670 320 730 {lab=cnode}
N 280 640 280 760 {lab=rst_b}
C {lab_pin.sym} 320 640 2 0 {name=l58 lab=vdd}
C {lab_pin.sym} 320 760 2 0 {name=l59 lab=vss}
N 320 700 400 700 {lab=cnode}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=Mcsp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 760 0 0 {name=Mcsn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 440 610 440 500 {lab=vdd}
N 440 790 440 980 {lab=vss}
N 440 670 440 730 {lab=csense}
N 400 640 400 760 {lab=cnode}
C {lab_pin.sym} 440 640 2 0 {name=l60 lab=vdd}
C {lab_pin.sym} 440 760 2 0 {name=l61 lab=vss}
T {two gate delays set cclk's lag behind the sample} 280 890 0 0 0.15 0.15 {}
T {NAND 1 um: cclk falls with rst_b} 520 930 0 0 0.15 0.15 {}
N 440 700 480 700 {lab=csense}
N 480 700 480 840 {lab=csense}
C {lab_pin.sym} 480 770 0 0 {name=l261 lab=csense}
N 480 840 540 840 {lab=csense}
C {sky130_fd_pr/pfet_01v8.sym} 560 640 0 0 {name=Mcgp0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 640 0 0 {name=Mcgp1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 760 0 0 {name=Mcgn1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 840 0 0 {name=Mcgn0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 580 610 580 500 {lab=vdd}
N 660 610 660 500 {lab=vdd}
N 580 670 580 730 {lab=cc_b}
N 660 670 660 700 {lab=cc_b}
N 660 700 580 700 {lab=cc_b}
N 580 790 580 810 {lab=cg_s0}
N 580 870 580 980 {lab=vss}
N 540 640 540 760 {lab=rst_b}
C {lab_pin.sym} 540 700 0 0 {name=l62 lab=rst_b}
C {lab_pin.sym} 620 640 0 0 {name=l63 lab=csense}
C {lab_pin.sym} 580 640 2 0 {name=l64 lab=vdd}
C {lab_pin.sym} 660 640 2 0 {name=l65 lab=vdd}
C {lab_pin.sym} 580 760 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 580 840 2 0 {name=l67 lab=vss}
N 660 700 760 700 {lab=cc_b}
C {sky130_fd_pr/pfet_01v8.sym} 780 640 0 0 {name=Mcc2p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 760 0 0 {name=Mcc2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 800 610 800 500 {lab=vdd}
N 800 790 800 980 {lab=vss}
N 800 670 800 730 {lab=cclk}
N 760 640 760 760 {lab=cc_b}
C {lab_pin.sym} 800 640 2 0 {name=l68 lab=vdd}
C {lab_pin.sym} 800 760 2 0 {name=l69 lab=vss}
T {seven comparator clocks and 30 fF} 700 890 0 0 0.15 0.15 {}
N 800 700 860 700 {lab=cclk}
C {lab_pin.sym} 860 700 2 0 {name=l70 lab=cclk}
C {lab_pin.sym} 900 700 0 0 {name=l71 lab=rst_b}
N 900 700 940 700 {lab=rst_b}
C {sky130_fd_pr/pfet_01v8.sym} 960 640 0 0 {name=Mtdp L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 760 0 0 {name=Mtdn L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 610 980 500 {lab=vdd}
N 980 790 980 980 {lab=vss}
N 980 670 980 730 {lab=tdl}
N 940 640 940 760 {lab=rst_b}
C {lab_pin.sym} 980 640 2 0 {name=l72 lab=vdd}
C {lab_pin.sym} 980 760 2 0 {name=l73 lab=vss}
T {L 1: precharge opens well after the sample} 900 890 0 0 0.15 0.15 {}
N 980 700 1060 700 {lab=tdl}
C {sky130_fd_pr/pfet_01v8.sym} 1080 560 0 0 {name=Mtnp0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 640 0 0 {name=Mtnp1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 760 0 0 {name=Mtnn1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 760 0 0 {name=Mtnn0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1100 530 1100 500 {lab=vdd}
N 1100 590 1100 610 {lab=tn_s0}
N 1100 670 1100 730 {lab=tk1}
N 1100 790 1100 980 {lab=vss}
N 1180 730 1180 700 {lab=tk1}
N 1180 700 1100 700 {lab=tk1}
N 1180 790 1180 980 {lab=vss}
N 1060 640 1060 760 {lab=tdl}
C {lab_pin.sym} 1060 560 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 1140 760 0 0 {name=l75 lab=rst}
C {lab_pin.sym} 1100 560 2 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1100 640 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1100 760 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 1180 760 2 0 {name=l79 lab=vss}
N 1180 700 1260 700 {lab=tk1}
C {sky130_fd_pr/pfet_01v8.sym} 1280 640 0 0 {name=Mtk2p L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 760 0 0 {name=Mtk2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1300 610 1300 500 {lab=vdd}
N 1300 790 1300 980 {lab=vss}
N 1300 670 1300 730 {lab=trk}
N 1260 640 1260 760 {lab=tk1}
C {lab_pin.sym} 1300 640 2 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1300 760 2 0 {name=l81 lab=vss}
T {PMOS 8 closes the precharge fast, NMOS 1 opens it late} 1160 890 0 0 0.15 0.15 {}
N 1300 700 1380 700 {lab=trk}
C {lab_pin.sym} 1340 700 3 0 {name=l82 lab=trk}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=Mtk3p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 0 {name=Mtk3n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1420 610 1420 500 {lab=vdd}
N 1420 790 1420 980 {lab=vss}
N 1420 670 1420 730 {lab=trk_b}
N 1380 640 1380 760 {lab=trk}
C {lab_pin.sym} 1420 640 2 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1420 760 2 0 {name=l84 lab=vss}
T {NMOS 4 turns the PMOS gates on with trk} 1360 910 0 0 0.15 0.15 {}
N 1420 700 1480 700 {lab=trk_b}
C {lab_pin.sym} 1480 700 2 0 {name=l85 lab=trk_b}
C {lab_pin.sym} 1540 700 0 0 {name=l86 lab=clkb}
N 1540 700 1580 700 {lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 1600 560 0 0 {name=Mrsp0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 640 0 0 {name=Mrsp1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 760 0 0 {name=Mrsn1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 760 0 0 {name=Mrsn0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 530 1620 500 {lab=vdd}
N 1620 590 1620 610 {lab=rs_s0}
N 1620 670 1620 730 {lab=rst}
N 1620 790 1620 980 {lab=vss}
N 1700 730 1700 700 {lab=rst}
N 1700 700 1620 700 {lab=rst}
N 1700 790 1700 980 {lab=vss}
N 1580 640 1580 760 {lab=clkb}
C {lab_pin.sym} 1580 560 0 0 {name=l87 lab=ph_a}
C {lab_pin.sym} 1660 760 0 0 {name=l88 lab=ph_a}
C {lab_pin.sym} 1620 560 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1620 640 2 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1620 760 2 0 {name=l91 lab=vss}
C {lab_pin.sym} 1700 760 2 0 {name=l92 lab=vss}
T {NMOS 2: rst falls within 0.3 ns of clk into 2 x 16 um} 1520 890 0 0 0.15 0.15 {}
N 1700 700 1760 700 {lab=rst}
C {lab_pin.sym} 1760 700 2 0 {name=l93 lab=rst}
T {Conversion latch and end-of-conversion sequence} 40 1040 0 0 0.4 0.4 {}
N 0 1120 1200 1120 {lab=vdd}
C {lab_pin.sym} 0 1120 0 0 {name=l94 lab=vdd}
N 0 1680 1200 1680 {lab=vss}
C {lab_pin.sym} 0 1680 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1180 0 0 {name=Mlqp0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 1260 0 0 {name=Mlqp1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 1340 0 0 {name=Mlqp2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1460 0 0 {name=Mlqn2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 1460 0 0 {name=Mlqn1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 1460 0 0 {name=Mlqn0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 1150 120 1120 {lab=vdd}
N 120 1210 120 1230 {lab=lq_s0}
N 120 1290 120 1310 {lab=lq_s1}
N 120 1370 120 1430 {lab=cnvq}
N 120 1490 120 1680 {lab=vss}
N 200 1430 200 1400 {lab=cnvq}
N 280 1430 280 1400 {lab=cnvq}
N 280 1400 200 1400 {lab=cnvq}
N 200 1400 120 1400 {lab=cnvq}
N 200 1490 200 1680 {lab=vss}
N 280 1490 280 1680 {lab=vss}
N 80 1340 80 1460 {lab=cnvq_b}
C {lab_pin.sym} 80 1180 0 0 {name=l96 lab=done}
C {lab_pin.sym} 240 1460 0 0 {name=l97 lab=done}
C {lab_pin.sym} 80 1260 0 0 {name=l98 lab=fbk}
C {lab_pin.sym} 160 1460 0 0 {name=l99 lab=fbk}
C {lab_pin.sym} 120 1180 2 0 {name=l100 lab=vdd}
C {lab_pin.sym} 120 1260 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} 120 1340 2 0 {name=l102 lab=vdd}
C {lab_pin.sym} 120 1460 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 200 1460 2 0 {name=l104 lab=vss}
C {lab_pin.sym} 280 1460 2 0 {name=l105 lab=vss}
T {NMOS 0.84: done or the fallback clears the latch at once} 20 1540 0 0 0.15 0.15 {}
N 280 1400 380 1400 {lab=cnvq}
C {lab_pin.sym} 330 1400 3 0 {name=l106 lab=cnvq}
C {sky130_fd_pr/pfet_01v8.sym} 400 1260 0 0 {name=Mlqbp0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1340 0 0 {name=Mlqbp1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1460 0 0 {name=Mlqbn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 1460 0 0 {name=Mlqbn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 420 1230 420 1120 {lab=vdd}
N 420 1290 420 1310 {lab=lqb_s0}
N 420 1370 420 1430 {lab=cnvq_b}
N 420 1490 420 1680 {lab=vss}
N 500 1430 500 1400 {lab=cnvq_b}
N 500 1400 420 1400 {lab=cnvq_b}
N 500 1490 500 1680 {lab=vss}
N 380 1340 380 1460 {lab=cnvq}
C {lab_pin.sym} 380 1260 0 0 {name=l107 lab=clkb}
C {lab_pin.sym} 460 1460 0 0 {name=l108 lab=clkb}
C {lab_pin.sym} 420 1260 2 0 {name=l109 lab=vdd}
C {lab_pin.sym} 420 1340 2 0 {name=l110 lab=vdd}
C {lab_pin.sym} 420 1460 2 0 {name=l111 lab=vss}
C {lab_pin.sym} 500 1460 2 0 {name=l112 lab=vss}
T {set while clk is low, minimum NMOS} 360 1540 0 0 0.15 0.15 {}
N 500 1400 520 1400 {lab=cnvq_b}
N 520 1400 520 1620 {lab=cnvq_b}
N 520 1620 40 1620 {lab=cnvq_b}
N 40 1620 40 1400 {lab=cnvq_b}
N 40 1400 80 1400 {lab=cnvq_b}
C {lab_pin.sym} 640 1400 0 0 {name=l113 lab=cnvq}
N 640 1400 680 1400 {lab=cnvq}
C {sky130_fd_pr/pfet_01v8.sym} 700 1340 0 0 {name=Mcv1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1460 0 0 {name=Mcv1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 1310 720 1120 {lab=vdd}
N 720 1490 720 1680 {lab=vss}
N 720 1370 720 1430 {lab=cnv_b}
N 680 1340 680 1460 {lab=cnvq}
C {lab_pin.sym} 720 1340 2 0 {name=l114 lab=vdd}
C {lab_pin.sym} 720 1460 2 0 {name=l115 lab=vss}
N 720 1400 800 1400 {lab=cnv_b}
C {sky130_fd_pr/pfet_01v8.sym} 820 1340 0 0 {name=Mcv2p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 1460 0 0 {name=Mcv2n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 840 1310 840 1120 {lab=vdd}
N 840 1490 840 1680 {lab=vss}
N 840 1370 840 1430 {lab=cnv}
N 800 1340 800 1460 {lab=cnv_b}
C {lab_pin.sym} 840 1340 2 0 {name=l116 lab=vdd}
C {lab_pin.sym} 840 1460 2 0 {name=l117 lab=vss}
T {cnv to the decoder and d3} 660 1540 0 0 0.15 0.15 {}
T {cnv_b and ph_a minimum} 660 1580 0 0 0.15 0.15 {}
N 840 1400 920 1400 {lab=cnv}
C {lab_pin.sym} 880 1400 3 0 {name=l118 lab=cnv}
C {sky130_fd_pr/pfet_01v8.sym} 940 1340 0 0 {name=Md3p L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 1460 0 0 {name=Md3n L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 1310 960 1120 {lab=vdd}
N 960 1490 960 1680 {lab=vss}
N 960 1370 960 1430 {lab=d3}
N 920 1340 920 1460 {lab=cnv}
C {lab_pin.sym} 960 1340 2 0 {name=l119 lab=vdd}
C {lab_pin.sym} 960 1460 2 0 {name=l120 lab=vss}
T {L 0.25: the DAC opens before the reset closes} 880 1540 0 0 0.15 0.15 {}
N 960 1400 1040 1400 {lab=d3}
C {lab_pin.sym} 1000 1400 3 0 {name=l121 lab=d3}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1340 0 0 {name=Mpap L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1460 0 0 {name=Mpan L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1080 1310 1080 1120 {lab=vdd}
N 1080 1490 1080 1680 {lab=vss}
N 1080 1370 1080 1430 {lab=ph_a}
N 1040 1340 1040 1460 {lab=d3}
C {lab_pin.sym} 1080 1340 2 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1080 1460 2 0 {name=l123 lab=vss}
N 1080 1400 1140 1400 {lab=ph_a}
C {lab_pin.sym} 1140 1400 2 0 {name=l124 lab=ph_a}
T {Fine completion: each group waits while any comparator shows neither up nor down} 40 1760 0 0 0.4 0.4 {}
N 0 1840 2200 1840 {lab=vdd}
C {lab_pin.sym} 0 1840 0 0 {name=l125 lab=vdd}
N 0 2540 2200 2540 {lab=vss}
C {lab_pin.sym} 0 2540 0 0 {name=l126 lab=vss}
T {NMOS 0.84 for the five-high stack, PMOS minimum: only the reset edge uses them} 20 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1960 0 0 {name=Mcp0pa0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 2040 0 0 {name=Mcp0pb0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 2160 0 0 {name=Mcp0na0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 2160 0 0 {name=Mcp0nb0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 1930 120 1840 {lab=vdd}
N 120 1990 120 2010 {lab=cp0_p0}
N 120 2070 120 2100 {lab=wait0}
N 120 2130 200 2130 {lab=wait0}
N 120 2190 200 2190 {lab=cp0_n0}
N 120 2190 120 2210 {lab=cp0_n0}
C {lab_pin.sym} 80 1960 0 0 {name=l127 lab=fup0}
C {lab_pin.sym} 80 2040 0 0 {name=l128 lab=fdown0}
C {lab_pin.sym} 80 2160 0 0 {name=l129 lab=fup0}
C {lab_pin.sym} 160 2160 0 0 {name=l130 lab=fdown0}
C {lab_pin.sym} 120 1960 2 0 {name=l131 lab=vdd}
C {lab_pin.sym} 120 2040 2 0 {name=l132 lab=vdd}
C {lab_pin.sym} 120 2160 2 0 {name=l133 lab=vss}
C {lab_pin.sym} 200 2160 2 0 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 1960 0 0 {name=Mcp0pa1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 2040 0 0 {name=Mcp0pb1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 2240 0 0 {name=Mcp0na1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 2240 0 0 {name=Mcp0nb1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 200 1930 200 1840 {lab=vdd}
N 200 1990 200 2010 {lab=cp0_p1}
N 200 2070 200 2100 {lab=wait0}
N 120 2210 200 2210 {lab=cp0_n0}
N 120 2270 200 2270 {lab=cp0_n1}
N 120 2270 120 2290 {lab=cp0_n1}
C {lab_pin.sym} 160 1960 0 0 {name=l135 lab=fup1}
C {lab_pin.sym} 160 2040 0 0 {name=l136 lab=fdown1}
C {lab_pin.sym} 80 2240 0 0 {name=l137 lab=fup1}
C {lab_pin.sym} 160 2240 0 0 {name=l138 lab=fdown1}
C {lab_pin.sym} 200 1960 2 0 {name=l139 lab=vdd}
C {lab_pin.sym} 200 2040 2 0 {name=l140 lab=vdd}
C {lab_pin.sym} 120 2240 2 0 {name=l141 lab=vss}
C {lab_pin.sym} 200 2240 2 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1960 0 0 {name=Mcp0pa2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 2040 0 0 {name=Mcp0pb2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 2320 0 0 {name=Mcp0na2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 2320 0 0 {name=Mcp0nb2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 1930 280 1840 {lab=vdd}
N 280 1990 280 2010 {lab=cp0_p2}
N 280 2070 280 2100 {lab=wait0}
N 120 2290 200 2290 {lab=cp0_n1}
N 120 2350 200 2350 {lab=cp0_n2}
N 120 2350 120 2370 {lab=cp0_n2}
C {lab_pin.sym} 240 1960 0 0 {name=l143 lab=fup2}
C {lab_pin.sym} 240 2040 0 0 {name=l144 lab=fdown2}
C {lab_pin.sym} 80 2320 0 0 {name=l145 lab=fup2}
C {lab_pin.sym} 160 2320 0 0 {name=l146 lab=fdown2}
C {lab_pin.sym} 280 1960 2 0 {name=l147 lab=vdd}
C {lab_pin.sym} 280 2040 2 0 {name=l148 lab=vdd}
C {lab_pin.sym} 120 2320 2 0 {name=l149 lab=vss}
C {lab_pin.sym} 200 2320 2 0 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 1960 0 0 {name=Mcp0pa3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 2040 0 0 {name=Mcp0pb3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 2400 0 0 {name=Mcp0na3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 2400 0 0 {name=Mcp0nb3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 1930 360 1840 {lab=vdd}
N 360 1990 360 2010 {lab=cp0_p3}
N 360 2070 360 2100 {lab=wait0}
N 120 2370 200 2370 {lab=cp0_n2}
N 120 2430 200 2430 {lab=cp0_n3}
N 120 2430 120 2450 {lab=cp0_n3}
C {lab_pin.sym} 320 1960 0 0 {name=l151 lab=fup3}
C {lab_pin.sym} 320 2040 0 0 {name=l152 lab=fdown3}
C {lab_pin.sym} 80 2400 0 0 {name=l153 lab=fup3}
C {lab_pin.sym} 160 2400 0 0 {name=l154 lab=fdown3}
C {lab_pin.sym} 360 1960 2 0 {name=l155 lab=vdd}
C {lab_pin.sym} 360 2040 2 0 {name=l156 lab=vdd}
C {lab_pin.sym} 120 2400 2 0 {name=l157 lab=vss}
C {lab_pin.sym} 200 2400 2 0 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1960 0 0 {name=Mcp0pa4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 2040 0 0 {name=Mcp0pb4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 2480 0 0 {name=Mcp0na4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 2480 0 0 {name=Mcp0nb4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 440 1930 440 1840 {lab=vdd}
N 440 1990 440 2010 {lab=cp0_p4}
N 440 2070 440 2100 {lab=wait0}
N 120 2450 200 2450 {lab=cp0_n3}
N 120 2510 200 2510 {lab=vss}
N 120 2510 120 2540 {lab=vss}
C {lab_pin.sym} 400 1960 0 0 {name=l159 lab=fup4}
C {lab_pin.sym} 400 2040 0 0 {name=l160 lab=fdown4}
C {lab_pin.sym} 80 2480 0 0 {name=l161 lab=fup4}
C {lab_pin.sym} 160 2480 0 0 {name=l162 lab=fdown4}
C {lab_pin.sym} 440 1960 2 0 {name=l163 lab=vdd}
C {lab_pin.sym} 440 2040 2 0 {name=l164 lab=vdd}
C {lab_pin.sym} 120 2480 2 0 {name=l165 lab=vss}
C {lab_pin.sym} 200 2480 2 0 {name=l166 lab=vss}
N 120 2130 120 2100 {lab=wait0}
N 120 2100 200 2100 {lab=wait0}
N 200 2100 280 2100 {lab=wait0}
N 280 2100 360 2100 {lab=wait0}
N 360 2100 440 2100 {lab=wait0}
C {lab_pin.sym} 440 2100 2 0 {name=l167 lab=wait0}
C {sky130_fd_pr/pfet_01v8.sym} 660 1960 0 0 {name=Mcp1pa0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 2040 0 0 {name=Mcp1pb0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 2160 0 0 {name=Mcp1na0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 2160 0 0 {name=Mcp1nb0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 680 1930 680 1840 {lab=vdd}
N 680 1990 680 2010 {lab=cp1_p0}
N 680 2070 680 2100 {lab=wait1}
N 680 2130 760 2130 {lab=wait1}
N 680 2190 760 2190 {lab=cp1_n0}
N 680 2190 680 2210 {lab=cp1_n0}
C {lab_pin.sym} 640 1960 0 0 {name=l168 lab=fup5}
C {lab_pin.sym} 640 2040 0 0 {name=l169 lab=fdown5}
C {lab_pin.sym} 640 2160 0 0 {name=l170 lab=fup5}
C {lab_pin.sym} 720 2160 0 0 {name=l171 lab=fdown5}
C {lab_pin.sym} 680 1960 2 0 {name=l172 lab=vdd}
C {lab_pin.sym} 680 2040 2 0 {name=l173 lab=vdd}
C {lab_pin.sym} 680 2160 2 0 {name=l174 lab=vss}
C {lab_pin.sym} 760 2160 2 0 {name=l175 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 1960 0 0 {name=Mcp1pa1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 2040 0 0 {name=Mcp1pb1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 2240 0 0 {name=Mcp1na1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 2240 0 0 {name=Mcp1nb1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 1930 760 1840 {lab=vdd}
N 760 1990 760 2010 {lab=cp1_p1}
N 760 2070 760 2100 {lab=wait1}
N 680 2210 760 2210 {lab=cp1_n0}
N 680 2270 760 2270 {lab=cp1_n1}
N 680 2270 680 2290 {lab=cp1_n1}
C {lab_pin.sym} 720 1960 0 0 {name=l176 lab=fup6}
C {lab_pin.sym} 720 2040 0 0 {name=l177 lab=fdown6}
C {lab_pin.sym} 640 2240 0 0 {name=l178 lab=fup6}
C {lab_pin.sym} 720 2240 0 0 {name=l179 lab=fdown6}
C {lab_pin.sym} 760 1960 2 0 {name=l180 lab=vdd}
C {lab_pin.sym} 760 2040 2 0 {name=l181 lab=vdd}
C {lab_pin.sym} 680 2240 2 0 {name=l182 lab=vss}
C {lab_pin.sym} 760 2240 2 0 {name=l183 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 1960 0 0 {name=Mcp1pa2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 2040 0 0 {name=Mcp1pb2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 2320 0 0 {name=Mcp1na2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 2320 0 0 {name=Mcp1nb2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 840 1930 840 1840 {lab=vdd}
N 840 1990 840 2010 {lab=cp1_p2}
N 840 2070 840 2100 {lab=wait1}
N 680 2290 760 2290 {lab=cp1_n1}
N 680 2350 760 2350 {lab=cp1_n2}
N 680 2350 680 2370 {lab=cp1_n2}
C {lab_pin.sym} 800 1960 0 0 {name=l184 lab=fup7}
C {lab_pin.sym} 800 2040 0 0 {name=l185 lab=fdown7}
C {lab_pin.sym} 640 2320 0 0 {name=l186 lab=fup7}
C {lab_pin.sym} 720 2320 0 0 {name=l187 lab=fdown7}
C {lab_pin.sym} 840 1960 2 0 {name=l188 lab=vdd}
C {lab_pin.sym} 840 2040 2 0 {name=l189 lab=vdd}
C {lab_pin.sym} 680 2320 2 0 {name=l190 lab=vss}
C {lab_pin.sym} 760 2320 2 0 {name=l191 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1960 0 0 {name=Mcp1pa3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 2040 0 0 {name=Mcp1pb3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 2400 0 0 {name=Mcp1na3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 2400 0 0 {name=Mcp1nb3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 1930 920 1840 {lab=vdd}
N 920 1990 920 2010 {lab=cp1_p3}
N 920 2070 920 2100 {lab=wait1}
N 680 2370 760 2370 {lab=cp1_n2}
N 680 2430 760 2430 {lab=cp1_n3}
N 680 2430 680 2450 {lab=cp1_n3}
C {lab_pin.sym} 880 1960 0 0 {name=l192 lab=fup8}
C {lab_pin.sym} 880 2040 0 0 {name=l193 lab=fdown8}
C {lab_pin.sym} 640 2400 0 0 {name=l194 lab=fup8}
C {lab_pin.sym} 720 2400 0 0 {name=l195 lab=fdown8}
C {lab_pin.sym} 920 1960 2 0 {name=l196 lab=vdd}
C {lab_pin.sym} 920 2040 2 0 {name=l197 lab=vdd}
C {lab_pin.sym} 680 2400 2 0 {name=l198 lab=vss}
C {lab_pin.sym} 760 2400 2 0 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1960 0 0 {name=Mcp1pa4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 2040 0 0 {name=Mcp1pb4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 2480 0 0 {name=Mcp1na4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 2480 0 0 {name=Mcp1nb4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 1930 1000 1840 {lab=vdd}
N 1000 1990 1000 2010 {lab=cp1_p4}
N 1000 2070 1000 2100 {lab=wait1}
N 680 2450 760 2450 {lab=cp1_n3}
N 680 2510 760 2510 {lab=vss}
N 680 2510 680 2540 {lab=vss}
C {lab_pin.sym} 960 1960 0 0 {name=l200 lab=fup9}
C {lab_pin.sym} 960 2040 0 0 {name=l201 lab=fdown9}
C {lab_pin.sym} 640 2480 0 0 {name=l202 lab=fup9}
C {lab_pin.sym} 720 2480 0 0 {name=l203 lab=fdown9}
C {lab_pin.sym} 1000 1960 2 0 {name=l204 lab=vdd}
C {lab_pin.sym} 1000 2040 2 0 {name=l205 lab=vdd}
C {lab_pin.sym} 680 2480 2 0 {name=l206 lab=vss}
C {lab_pin.sym} 760 2480 2 0 {name=l207 lab=vss}
N 680 2130 680 2100 {lab=wait1}
N 680 2100 760 2100 {lab=wait1}
N 760 2100 840 2100 {lab=wait1}
N 840 2100 920 2100 {lab=wait1}
N 920 2100 1000 2100 {lab=wait1}
C {lab_pin.sym} 1000 2100 2 0 {name=l208 lab=wait1}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1960 0 0 {name=Mcp2pa0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2040 0 0 {name=Mcp2pb0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2160 0 0 {name=Mcp2na0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2160 0 0 {name=Mcp2nb0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1240 1930 1240 1840 {lab=vdd}
N 1240 1990 1240 2010 {lab=cp2_p0}
N 1240 2070 1240 2100 {lab=wait2}
N 1240 2130 1320 2130 {lab=wait2}
N 1240 2190 1320 2190 {lab=cp2_n0}
N 1240 2190 1240 2210 {lab=cp2_n0}
C {lab_pin.sym} 1200 1960 0 0 {name=l209 lab=fup10}
C {lab_pin.sym} 1200 2040 0 0 {name=l210 lab=fdown10}
C {lab_pin.sym} 1200 2160 0 0 {name=l211 lab=fup10}
C {lab_pin.sym} 1280 2160 0 0 {name=l212 lab=fdown10}
C {lab_pin.sym} 1240 1960 2 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1240 2040 2 0 {name=l214 lab=vdd}
C {lab_pin.sym} 1240 2160 2 0 {name=l215 lab=vss}
C {lab_pin.sym} 1320 2160 2 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1960 0 0 {name=Mcp2pa1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2040 0 0 {name=Mcp2pb1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2240 0 0 {name=Mcp2na1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2240 0 0 {name=Mcp2nb1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1320 1930 1320 1840 {lab=vdd}
N 1320 1990 1320 2010 {lab=cp2_p1}
N 1320 2070 1320 2100 {lab=wait2}
N 1240 2210 1320 2210 {lab=cp2_n0}
N 1240 2270 1320 2270 {lab=cp2_n1}
N 1240 2270 1240 2290 {lab=cp2_n1}
C {lab_pin.sym} 1280 1960 0 0 {name=l217 lab=fup11}
C {lab_pin.sym} 1280 2040 0 0 {name=l218 lab=fdown11}
C {lab_pin.sym} 1200 2240 0 0 {name=l219 lab=fup11}
C {lab_pin.sym} 1280 2240 0 0 {name=l220 lab=fdown11}
C {lab_pin.sym} 1320 1960 2 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1320 2040 2 0 {name=l222 lab=vdd}
C {lab_pin.sym} 1240 2240 2 0 {name=l223 lab=vss}
C {lab_pin.sym} 1320 2240 2 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1960 0 0 {name=Mcp2pa2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2040 0 0 {name=Mcp2pb2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2320 0 0 {name=Mcp2na2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2320 0 0 {name=Mcp2nb2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 1930 1400 1840 {lab=vdd}
N 1400 1990 1400 2010 {lab=cp2_p2}
N 1400 2070 1400 2100 {lab=wait2}
N 1240 2290 1320 2290 {lab=cp2_n1}
N 1240 2350 1320 2350 {lab=cp2_n2}
N 1240 2350 1240 2370 {lab=cp2_n2}
C {lab_pin.sym} 1360 1960 0 0 {name=l225 lab=fup12}
C {lab_pin.sym} 1360 2040 0 0 {name=l226 lab=fdown12}
C {lab_pin.sym} 1200 2320 0 0 {name=l227 lab=fup12}
C {lab_pin.sym} 1280 2320 0 0 {name=l228 lab=fdown12}
C {lab_pin.sym} 1400 1960 2 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1400 2040 2 0 {name=l230 lab=vdd}
C {lab_pin.sym} 1240 2320 2 0 {name=l231 lab=vss}
C {lab_pin.sym} 1320 2320 2 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1960 0 0 {name=Mcp2pa3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2040 0 0 {name=Mcp2pb3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2400 0 0 {name=Mcp2na3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2400 0 0 {name=Mcp2nb3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1480 1930 1480 1840 {lab=vdd}
N 1480 1990 1480 2010 {lab=cp2_p3}
N 1480 2070 1480 2100 {lab=wait2}
N 1240 2370 1320 2370 {lab=cp2_n2}
N 1240 2430 1320 2430 {lab=cp2_n3}
N 1240 2430 1240 2450 {lab=cp2_n3}
C {lab_pin.sym} 1440 1960 0 0 {name=l233 lab=fup13}
C {lab_pin.sym} 1440 2040 0 0 {name=l234 lab=fdown13}
C {lab_pin.sym} 1200 2400 0 0 {name=l235 lab=fup13}
C {lab_pin.sym} 1280 2400 0 0 {name=l236 lab=fdown13}
C {lab_pin.sym} 1480 1960 2 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1480 2040 2 0 {name=l238 lab=vdd}
C {lab_pin.sym} 1240 2400 2 0 {name=l239 lab=vss}
C {lab_pin.sym} 1320 2400 2 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1960 0 0 {name=Mcp2pa4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 2040 0 0 {name=Mcp2pb4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2480 0 0 {name=Mcp2na4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2480 0 0 {name=Mcp2nb4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1560 1930 1560 1840 {lab=vdd}
N 1560 1990 1560 2010 {lab=cp2_p4}
N 1560 2070 1560 2100 {lab=wait2}
N 1240 2450 1320 2450 {lab=cp2_n3}
N 1240 2510 1320 2510 {lab=vss}
N 1240 2510 1240 2540 {lab=vss}
C {lab_pin.sym} 1520 1960 0 0 {name=l241 lab=fup14}
C {lab_pin.sym} 1520 2040 0 0 {name=l242 lab=fdown14}
C {lab_pin.sym} 1200 2480 0 0 {name=l243 lab=fup14}
C {lab_pin.sym} 1280 2480 0 0 {name=l244 lab=fdown14}
C {lab_pin.sym} 1560 1960 2 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1560 2040 2 0 {name=l246 lab=vdd}
C {lab_pin.sym} 1240 2480 2 0 {name=l247 lab=vss}
C {lab_pin.sym} 1320 2480 2 0 {name=l248 lab=vss}
N 1240 2130 1240 2100 {lab=wait2}
N 1240 2100 1320 2100 {lab=wait2}
N 1320 2100 1400 2100 {lab=wait2}
N 1400 2100 1480 2100 {lab=wait2}
N 1480 2100 1560 2100 {lab=wait2}
N 1560 2100 1880 2100 {lab=wait2}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1880 0 0 {name=Mdnp0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1960 0 0 {name=Mdnp1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2040 0 0 {name=Mdnp2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2160 0 0 {name=Mdnn2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2160 0 0 {name=Mdnn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 2160 0 0 {name=Mdnn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1920 1850 1920 1840 {lab=vdd}
N 1920 1910 1920 1930 {lab=dn_s0}
N 1920 1990 1920 2010 {lab=dn_s1}
N 1920 2070 1920 2130 {lab=done}
N 1920 2190 1920 2540 {lab=vss}
N 2000 2130 2000 2100 {lab=done}
N 2080 2130 2080 2100 {lab=done}
N 2080 2100 2000 2100 {lab=done}
N 2000 2100 1920 2100 {lab=done}
N 2000 2190 2000 2540 {lab=vss}
N 2080 2190 2080 2540 {lab=vss}
N 1880 2040 1880 2160 {lab=wait2}
C {lab_pin.sym} 1880 1880 0 0 {name=l249 lab=wait0}
C {lab_pin.sym} 2040 2160 0 0 {name=l250 lab=wait0}
C {lab_pin.sym} 1880 1960 0 0 {name=l251 lab=wait1}
C {lab_pin.sym} 1960 2160 0 0 {name=l252 lab=wait1}
C {lab_pin.sym} 1920 1880 2 0 {name=l253 lab=vdd}
C {lab_pin.sym} 1920 1960 2 0 {name=l254 lab=vdd}
C {lab_pin.sym} 1920 2040 2 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1920 2160 2 0 {name=l256 lab=vss}
C {lab_pin.sym} 2000 2160 2 0 {name=l257 lab=vss}
C {lab_pin.sym} 2080 2160 2 0 {name=l258 lab=vss}
T {PMOS 1.68 in the three-high stack: done rises fast} 1860 2580 0 0 0.15 0.15 {}
N 2080 2100 2140 2100 {lab=done}
C {lab_pin.sym} 2140 2100 2 0 {name=l259 lab=done}
