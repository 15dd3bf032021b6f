v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vinp}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vinn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=trk}
C {iopin.sym} -400 100 0 0 {name=p6 lab=trk_b}
C {iopin.sym} -400 120 0 0 {name=p7 lab=sel0}
C {iopin.sym} -400 140 0 0 {name=p8 lab=sel1}
C {iopin.sym} -400 160 0 0 {name=p9 lab=sel2}
C {iopin.sym} -400 180 0 0 {name=p10 lab=sel3}
C {iopin.sym} -400 200 0 0 {name=p11 lab=sel4}
C {iopin.sym} -400 220 0 0 {name=p12 lab=sel5}
C {iopin.sym} -400 240 0 0 {name=p13 lab=sel6}
C {iopin.sym} -400 260 0 0 {name=p14 lab=sel7}
C {iopin.sym} -400 280 0 0 {name=p15 lab=sel_b0}
C {iopin.sym} -400 300 0 0 {name=p16 lab=sel_b1}
C {iopin.sym} -400 320 0 0 {name=p17 lab=sel_b2}
C {iopin.sym} -400 340 0 0 {name=p18 lab=sel_b3}
C {iopin.sym} -400 360 0 0 {name=p19 lab=sel_b4}
C {iopin.sym} -400 380 0 0 {name=p20 lab=sel_b5}
C {iopin.sym} -400 400 0 0 {name=p21 lab=sel_b6}
C {iopin.sym} -400 420 0 0 {name=p22 lab=sel_b7}
C {iopin.sym} -400 440 0 0 {name=p23 lab=dacp}
C {iopin.sym} -400 460 0 0 {name=p24 lab=dacn}
C {iopin.sym} -400 480 0 0 {name=p25 lab=tap4}
C {iopin.sym} -400 500 0 0 {name=p26 lab=tap8}
C {iopin.sym} -400 520 0 0 {name=p27 lab=tap12}
C {iopin.sym} -400 540 0 0 {name=p28 lab=tap16}
C {iopin.sym} -400 560 0 0 {name=p29 lab=tap20}
C {iopin.sym} -400 580 0 0 {name=p30 lab=tap24}
C {iopin.sym} -400 600 0 0 {name=p31 lab=tap28}
C {iopin.sym} -400 620 0 0 {name=p32 lab=tap32}
C {iopin.sym} -400 640 0 0 {name=p33 lab=tap36}
C {iopin.sym} -400 660 0 0 {name=p34 lab=tap40}
C {iopin.sym} -400 680 0 0 {name=p35 lab=tap44}
C {iopin.sym} -400 700 0 0 {name=p36 lab=tap48}
C {iopin.sym} -400 720 0 0 {name=p37 lab=tap52}
C {iopin.sym} -400 740 0 0 {name=p38 lab=tap56}
C {iopin.sym} -400 760 0 0 {name=p39 lab=tap60}
C {iopin.sym} -400 780 0 0 {name=p40 lab=vdd}
C {iopin.sym} -400 800 0 0 {name=p41 lab=vss}
T {Ladder: 64 units of one 5.73 um res_high_po strip, R_T about 9 kOhm} -20 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=t1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vrefn}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {unit 140 Ohm, L for R_T 9 kOhm} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 0 0 0 {name=R2 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 0 {name=l4 lab=t2}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=t1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 0 0 0 {name=R3 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=t3}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=t2}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 0 0 0 {name=R4 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=l10 lab=tap4}
C {lab_pin.sym} 780 30 0 0 {name=l11 lab=t3}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 0 0 0 {name=R5 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=t5}
C {lab_pin.sym} 1040 30 0 0 {name=l14 lab=tap4}
C {lab_pin.sym} 1020 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 0 0 0 {name=R6 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l16 lab=t6}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=t5}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 160 0 0 {name=R7 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l19 lab=t7}
C {lab_pin.sym} 0 190 0 0 {name=l20 lab=t6}
C {lab_pin.sym} -20 160 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 160 0 0 {name=R8 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 130 0 0 {name=l22 lab=tap8}
C {lab_pin.sym} 260 190 0 0 {name=l23 lab=t7}
C {lab_pin.sym} 240 160 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 160 0 0 {name=R9 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 130 0 0 {name=l25 lab=t9}
C {lab_pin.sym} 520 190 0 0 {name=l26 lab=tap8}
C {lab_pin.sym} 500 160 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 160 0 0 {name=R10 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 130 0 0 {name=l28 lab=t10}
C {lab_pin.sym} 780 190 0 0 {name=l29 lab=t9}
C {lab_pin.sym} 760 160 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 160 0 0 {name=R11 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 130 0 0 {name=l31 lab=t11}
C {lab_pin.sym} 1040 190 0 0 {name=l32 lab=t10}
C {lab_pin.sym} 1020 160 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 160 0 0 {name=R12 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 130 0 0 {name=l34 lab=tap12}
C {lab_pin.sym} 1300 190 0 0 {name=l35 lab=t11}
C {lab_pin.sym} 1280 160 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 320 0 0 {name=R13 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l37 lab=t13}
C {lab_pin.sym} 0 350 0 0 {name=l38 lab=tap12}
C {lab_pin.sym} -20 320 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 320 0 0 {name=R14 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 290 0 0 {name=l40 lab=t14}
C {lab_pin.sym} 260 350 0 0 {name=l41 lab=t13}
C {lab_pin.sym} 240 320 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 320 0 0 {name=R15 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 290 0 0 {name=l43 lab=t15}
C {lab_pin.sym} 520 350 0 0 {name=l44 lab=t14}
C {lab_pin.sym} 500 320 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 320 0 0 {name=R16 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 290 0 0 {name=l46 lab=tap16}
C {lab_pin.sym} 780 350 0 0 {name=l47 lab=t15}
C {lab_pin.sym} 760 320 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 320 0 0 {name=R17 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 290 0 0 {name=l49 lab=t17}
C {lab_pin.sym} 1040 350 0 0 {name=l50 lab=tap16}
C {lab_pin.sym} 1020 320 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 320 0 0 {name=R18 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 290 0 0 {name=l52 lab=t18}
C {lab_pin.sym} 1300 350 0 0 {name=l53 lab=t17}
C {lab_pin.sym} 1280 320 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 480 0 0 {name=R19 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 0 {name=l55 lab=t19}
C {lab_pin.sym} 0 510 0 0 {name=l56 lab=t18}
C {lab_pin.sym} -20 480 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 480 0 0 {name=R20 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 450 0 0 {name=l58 lab=tap20}
C {lab_pin.sym} 260 510 0 0 {name=l59 lab=t19}
C {lab_pin.sym} 240 480 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 480 0 0 {name=R21 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 450 0 0 {name=l61 lab=t21}
C {lab_pin.sym} 520 510 0 0 {name=l62 lab=tap20}
C {lab_pin.sym} 500 480 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 480 0 0 {name=R22 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 450 0 0 {name=l64 lab=t22}
C {lab_pin.sym} 780 510 0 0 {name=l65 lab=t21}
C {lab_pin.sym} 760 480 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 480 0 0 {name=R23 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 450 0 0 {name=l67 lab=t23}
C {lab_pin.sym} 1040 510 0 0 {name=l68 lab=t22}
C {lab_pin.sym} 1020 480 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 480 0 0 {name=R24 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 450 0 0 {name=l70 lab=tap24}
C {lab_pin.sym} 1300 510 0 0 {name=l71 lab=t23}
C {lab_pin.sym} 1280 480 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 640 0 0 {name=R25 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l73 lab=t25}
C {lab_pin.sym} 0 670 0 0 {name=l74 lab=tap24}
C {lab_pin.sym} -20 640 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 640 0 0 {name=R26 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 610 0 0 {name=l76 lab=t26}
C {lab_pin.sym} 260 670 0 0 {name=l77 lab=t25}
C {lab_pin.sym} 240 640 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 640 0 0 {name=R27 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 610 0 0 {name=l79 lab=t27}
C {lab_pin.sym} 520 670 0 0 {name=l80 lab=t26}
C {lab_pin.sym} 500 640 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 640 0 0 {name=R28 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 610 0 0 {name=l82 lab=tap28}
C {lab_pin.sym} 780 670 0 0 {name=l83 lab=t27}
C {lab_pin.sym} 760 640 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 640 0 0 {name=R29 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 610 0 0 {name=l85 lab=t29}
C {lab_pin.sym} 1040 670 0 0 {name=l86 lab=tap28}
C {lab_pin.sym} 1020 640 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 640 0 0 {name=R30 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 610 0 0 {name=l88 lab=t30}
C {lab_pin.sym} 1300 670 0 0 {name=l89 lab=t29}
C {lab_pin.sym} 1280 640 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 800 0 0 {name=R31 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l91 lab=t31}
C {lab_pin.sym} 0 830 0 0 {name=l92 lab=t30}
C {lab_pin.sym} -20 800 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 800 0 0 {name=R32 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 770 0 0 {name=l94 lab=tap32}
C {lab_pin.sym} 260 830 0 0 {name=l95 lab=t31}
C {lab_pin.sym} 240 800 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 800 0 0 {name=R33 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 770 0 0 {name=l97 lab=t33}
C {lab_pin.sym} 520 830 0 0 {name=l98 lab=tap32}
C {lab_pin.sym} 500 800 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 800 0 0 {name=R34 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 770 0 0 {name=l100 lab=t34}
C {lab_pin.sym} 780 830 0 0 {name=l101 lab=t33}
C {lab_pin.sym} 760 800 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 800 0 0 {name=R35 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 770 0 0 {name=l103 lab=t35}
C {lab_pin.sym} 1040 830 0 0 {name=l104 lab=t34}
C {lab_pin.sym} 1020 800 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 800 0 0 {name=R36 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 770 0 0 {name=l106 lab=tap36}
C {lab_pin.sym} 1300 830 0 0 {name=l107 lab=t35}
C {lab_pin.sym} 1280 800 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 960 0 0 {name=R37 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 0 {name=l109 lab=t37}
C {lab_pin.sym} 0 990 0 0 {name=l110 lab=tap36}
C {lab_pin.sym} -20 960 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 960 0 0 {name=R38 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 930 0 0 {name=l112 lab=t38}
C {lab_pin.sym} 260 990 0 0 {name=l113 lab=t37}
C {lab_pin.sym} 240 960 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 960 0 0 {name=R39 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 930 0 0 {name=l115 lab=t39}
C {lab_pin.sym} 520 990 0 0 {name=l116 lab=t38}
C {lab_pin.sym} 500 960 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 960 0 0 {name=R40 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 930 0 0 {name=l118 lab=tap40}
C {lab_pin.sym} 780 990 0 0 {name=l119 lab=t39}
C {lab_pin.sym} 760 960 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 960 0 0 {name=R41 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 930 0 0 {name=l121 lab=t41}
C {lab_pin.sym} 1040 990 0 0 {name=l122 lab=tap40}
C {lab_pin.sym} 1020 960 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 960 0 0 {name=R42 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 930 0 0 {name=l124 lab=t42}
C {lab_pin.sym} 1300 990 0 0 {name=l125 lab=t41}
C {lab_pin.sym} 1280 960 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1120 0 0 {name=R43 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1090 0 0 {name=l127 lab=t43}
C {lab_pin.sym} 0 1150 0 0 {name=l128 lab=t42}
C {lab_pin.sym} -20 1120 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 1120 0 0 {name=R44 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1090 0 0 {name=l130 lab=tap44}
C {lab_pin.sym} 260 1150 0 0 {name=l131 lab=t43}
C {lab_pin.sym} 240 1120 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 1120 0 0 {name=R45 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1090 0 0 {name=l133 lab=t45}
C {lab_pin.sym} 520 1150 0 0 {name=l134 lab=tap44}
C {lab_pin.sym} 500 1120 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 1120 0 0 {name=R46 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1090 0 0 {name=l136 lab=t46}
C {lab_pin.sym} 780 1150 0 0 {name=l137 lab=t45}
C {lab_pin.sym} 760 1120 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 1120 0 0 {name=R47 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1090 0 0 {name=l139 lab=t47}
C {lab_pin.sym} 1040 1150 0 0 {name=l140 lab=t46}
C {lab_pin.sym} 1020 1120 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 1120 0 0 {name=R48 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1090 0 0 {name=l142 lab=tap48}
C {lab_pin.sym} 1300 1150 0 0 {name=l143 lab=t47}
C {lab_pin.sym} 1280 1120 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1280 0 0 {name=R49 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1250 0 0 {name=l145 lab=t49}
C {lab_pin.sym} 0 1310 0 0 {name=l146 lab=tap48}
C {lab_pin.sym} -20 1280 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 1280 0 0 {name=R50 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1250 0 0 {name=l148 lab=t50}
C {lab_pin.sym} 260 1310 0 0 {name=l149 lab=t49}
C {lab_pin.sym} 240 1280 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 1280 0 0 {name=R51 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1250 0 0 {name=l151 lab=t51}
C {lab_pin.sym} 520 1310 0 0 {name=l152 lab=t50}
C {lab_pin.sym} 500 1280 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 1280 0 0 {name=R52 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1250 0 0 {name=l154 lab=tap52}
C {lab_pin.sym} 780 1310 0 0 {name=l155 lab=t51}
C {lab_pin.sym} 760 1280 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 1280 0 0 {name=R53 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1250 0 0 {name=l157 lab=t53}
C {lab_pin.sym} 1040 1310 0 0 {name=l158 lab=tap52}
C {lab_pin.sym} 1020 1280 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 1280 0 0 {name=R54 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1250 0 0 {name=l160 lab=t54}
C {lab_pin.sym} 1300 1310 0 0 {name=l161 lab=t53}
C {lab_pin.sym} 1280 1280 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1440 0 0 {name=R55 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1410 0 0 {name=l163 lab=t55}
C {lab_pin.sym} 0 1470 0 0 {name=l164 lab=t54}
C {lab_pin.sym} -20 1440 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 1440 0 0 {name=R56 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1410 0 0 {name=l166 lab=tap56}
C {lab_pin.sym} 260 1470 0 0 {name=l167 lab=t55}
C {lab_pin.sym} 240 1440 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 1440 0 0 {name=R57 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1410 0 0 {name=l169 lab=t57}
C {lab_pin.sym} 520 1470 0 0 {name=l170 lab=tap56}
C {lab_pin.sym} 500 1440 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 1440 0 0 {name=R58 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1410 0 0 {name=l172 lab=t58}
C {lab_pin.sym} 780 1470 0 0 {name=l173 lab=t57}
C {lab_pin.sym} 760 1440 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 1440 0 0 {name=R59 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1410 0 0 {name=l175 lab=t59}
C {lab_pin.sym} 1040 1470 0 0 {name=l176 lab=t58}
C {lab_pin.sym} 1020 1440 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 1440 0 0 {name=R60 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1410 0 0 {name=l178 lab=tap60}
C {lab_pin.sym} 1300 1470 0 0 {name=l179 lab=t59}
C {lab_pin.sym} 1280 1440 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1600 0 0 {name=R61 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l181 lab=t61}
C {lab_pin.sym} 0 1630 0 0 {name=l182 lab=tap60}
C {lab_pin.sym} -20 1600 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 1600 0 0 {name=R62 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1570 0 0 {name=l184 lab=t62}
C {lab_pin.sym} 260 1630 0 0 {name=l185 lab=t61}
C {lab_pin.sym} 240 1600 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 1600 0 0 {name=R63 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1570 0 0 {name=l187 lab=t63}
C {lab_pin.sym} 520 1630 0 0 {name=l188 lab=t62}
C {lab_pin.sym} 500 1600 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 1600 0 0 {name=R64 L=1.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1570 0 0 {name=l190 lab=vrefp}
C {lab_pin.sym} 780 1630 0 0 {name=l191 lab=t63}
C {lab_pin.sym} 760 1600 0 0 {name=l192 lab=vss}
T {DAC transmission gates: lvt, PMOS body on the tap side, R_on under 1 kOhm at slow_cold} -20 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=MDp0n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1730 0 0 {name=l193 lab=dacp}
C {lab_pin.sym} -20 1760 0 0 {name=l194 lab=sel0}
C {lab_pin.sym} 20 1790 0 0 {name=l195 lab=tap4}
C {lab_pin.sym} 20 1760 0 0 {name=l196 lab=vss}
T {W 15: R_on 0.93 kOhm worst at slow_cold, small drain load} 40 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1760 0 0 {name=MDp0p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1730 0 0 {name=l197 lab=tap4}
C {lab_pin.sym} 240 1760 0 0 {name=l198 lab=sel_b0}
C {lab_pin.sym} 280 1790 0 0 {name=l199 lab=dacp}
C {lab_pin.sym} 280 1760 0 0 {name=l200 lab=tap4}
T {pfet lvt minimum L} 300 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1760 0 0 {name=MDn0n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1730 0 0 {name=l201 lab=dacn}
C {lab_pin.sym} 500 1760 0 0 {name=l202 lab=sel0}
C {lab_pin.sym} 540 1790 0 0 {name=l203 lab=tap60}
C {lab_pin.sym} 540 1760 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1760 0 0 {name=MDn0p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1730 0 0 {name=l205 lab=tap60}
C {lab_pin.sym} 760 1760 0 0 {name=l206 lab=sel_b0}
C {lab_pin.sym} 800 1790 0 0 {name=l207 lab=dacn}
C {lab_pin.sym} 800 1760 0 0 {name=l208 lab=tap60}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1760 0 0 {name=MDp1n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1730 0 0 {name=l209 lab=dacp}
C {lab_pin.sym} 1020 1760 0 0 {name=l210 lab=sel1}
C {lab_pin.sym} 1060 1790 0 0 {name=l211 lab=tap12}
C {lab_pin.sym} 1060 1760 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1760 0 0 {name=MDp1p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1730 0 0 {name=l213 lab=tap12}
C {lab_pin.sym} 1280 1760 0 0 {name=l214 lab=sel_b1}
C {lab_pin.sym} 1320 1790 0 0 {name=l215 lab=dacp}
C {lab_pin.sym} 1320 1760 0 0 {name=l216 lab=tap12}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1920 0 0 {name=MDn1n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1890 0 0 {name=l217 lab=dacn}
C {lab_pin.sym} -20 1920 0 0 {name=l218 lab=sel1}
C {lab_pin.sym} 20 1950 0 0 {name=l219 lab=tap52}
C {lab_pin.sym} 20 1920 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1920 0 0 {name=MDn1p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1890 0 0 {name=l221 lab=tap52}
C {lab_pin.sym} 240 1920 0 0 {name=l222 lab=sel_b1}
C {lab_pin.sym} 280 1950 0 0 {name=l223 lab=dacn}
C {lab_pin.sym} 280 1920 0 0 {name=l224 lab=tap52}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1920 0 0 {name=MDp2n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1890 0 0 {name=l225 lab=dacp}
C {lab_pin.sym} 500 1920 0 0 {name=l226 lab=sel2}
C {lab_pin.sym} 540 1950 0 0 {name=l227 lab=tap20}
C {lab_pin.sym} 540 1920 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1920 0 0 {name=MDp2p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1890 0 0 {name=l229 lab=tap20}
C {lab_pin.sym} 760 1920 0 0 {name=l230 lab=sel_b2}
C {lab_pin.sym} 800 1950 0 0 {name=l231 lab=dacp}
C {lab_pin.sym} 800 1920 0 0 {name=l232 lab=tap20}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1920 0 0 {name=MDn2n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1890 0 0 {name=l233 lab=dacn}
C {lab_pin.sym} 1020 1920 0 0 {name=l234 lab=sel2}
C {lab_pin.sym} 1060 1950 0 0 {name=l235 lab=tap44}
C {lab_pin.sym} 1060 1920 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1920 0 0 {name=MDn2p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1890 0 0 {name=l237 lab=tap44}
C {lab_pin.sym} 1280 1920 0 0 {name=l238 lab=sel_b2}
C {lab_pin.sym} 1320 1950 0 0 {name=l239 lab=dacn}
C {lab_pin.sym} 1320 1920 0 0 {name=l240 lab=tap44}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2080 0 0 {name=MDp3n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2050 0 0 {name=l241 lab=dacp}
C {lab_pin.sym} -20 2080 0 0 {name=l242 lab=sel3}
C {lab_pin.sym} 20 2110 0 0 {name=l243 lab=tap28}
C {lab_pin.sym} 20 2080 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2080 0 0 {name=MDp3p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2050 0 0 {name=l245 lab=tap28}
C {lab_pin.sym} 240 2080 0 0 {name=l246 lab=sel_b3}
C {lab_pin.sym} 280 2110 0 0 {name=l247 lab=dacp}
C {lab_pin.sym} 280 2080 0 0 {name=l248 lab=tap28}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2080 0 0 {name=MDn3n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2050 0 0 {name=l249 lab=dacn}
C {lab_pin.sym} 500 2080 0 0 {name=l250 lab=sel3}
C {lab_pin.sym} 540 2110 0 0 {name=l251 lab=tap36}
C {lab_pin.sym} 540 2080 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2080 0 0 {name=MDn3p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2050 0 0 {name=l253 lab=tap36}
C {lab_pin.sym} 760 2080 0 0 {name=l254 lab=sel_b3}
C {lab_pin.sym} 800 2110 0 0 {name=l255 lab=dacn}
C {lab_pin.sym} 800 2080 0 0 {name=l256 lab=tap36}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2080 0 0 {name=MDp4n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 2050 0 0 {name=l257 lab=dacp}
C {lab_pin.sym} 1020 2080 0 0 {name=l258 lab=sel4}
C {lab_pin.sym} 1060 2110 0 0 {name=l259 lab=tap36}
C {lab_pin.sym} 1060 2080 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2080 0 0 {name=MDp4p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 2050 0 0 {name=l261 lab=tap36}
C {lab_pin.sym} 1280 2080 0 0 {name=l262 lab=sel_b4}
C {lab_pin.sym} 1320 2110 0 0 {name=l263 lab=dacp}
C {lab_pin.sym} 1320 2080 0 0 {name=l264 lab=tap36}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2240 0 0 {name=MDn4n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2210 0 0 {name=l265 lab=dacn}
C {lab_pin.sym} -20 2240 0 0 {name=l266 lab=sel4}
C {lab_pin.sym} 20 2270 0 0 {name=l267 lab=tap28}
C {lab_pin.sym} 20 2240 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2240 0 0 {name=MDn4p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2210 0 0 {name=l269 lab=tap28}
C {lab_pin.sym} 240 2240 0 0 {name=l270 lab=sel_b4}
C {lab_pin.sym} 280 2270 0 0 {name=l271 lab=dacn}
C {lab_pin.sym} 280 2240 0 0 {name=l272 lab=tap28}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2240 0 0 {name=MDp5n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2210 0 0 {name=l273 lab=dacp}
C {lab_pin.sym} 500 2240 0 0 {name=l274 lab=sel5}
C {lab_pin.sym} 540 2270 0 0 {name=l275 lab=tap44}
C {lab_pin.sym} 540 2240 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2240 0 0 {name=MDp5p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2210 0 0 {name=l277 lab=tap44}
C {lab_pin.sym} 760 2240 0 0 {name=l278 lab=sel_b5}
C {lab_pin.sym} 800 2270 0 0 {name=l279 lab=dacp}
C {lab_pin.sym} 800 2240 0 0 {name=l280 lab=tap44}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2240 0 0 {name=MDn5n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 2210 0 0 {name=l281 lab=dacn}
C {lab_pin.sym} 1020 2240 0 0 {name=l282 lab=sel5}
C {lab_pin.sym} 1060 2270 0 0 {name=l283 lab=tap20}
C {lab_pin.sym} 1060 2240 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2240 0 0 {name=MDn5p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 2210 0 0 {name=l285 lab=tap20}
C {lab_pin.sym} 1280 2240 0 0 {name=l286 lab=sel_b5}
C {lab_pin.sym} 1320 2270 0 0 {name=l287 lab=dacn}
C {lab_pin.sym} 1320 2240 0 0 {name=l288 lab=tap20}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MDp6n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2370 0 0 {name=l289 lab=dacp}
C {lab_pin.sym} -20 2400 0 0 {name=l290 lab=sel6}
C {lab_pin.sym} 20 2430 0 0 {name=l291 lab=tap52}
C {lab_pin.sym} 20 2400 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2400 0 0 {name=MDp6p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2370 0 0 {name=l293 lab=tap52}
C {lab_pin.sym} 240 2400 0 0 {name=l294 lab=sel_b6}
C {lab_pin.sym} 280 2430 0 0 {name=l295 lab=dacp}
C {lab_pin.sym} 280 2400 0 0 {name=l296 lab=tap52}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2400 0 0 {name=MDn6n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2370 0 0 {name=l297 lab=dacn}
C {lab_pin.sym} 500 2400 0 0 {name=l298 lab=sel6}
C {lab_pin.sym} 540 2430 0 0 {name=l299 lab=tap12}
C {lab_pin.sym} 540 2400 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2400 0 0 {name=MDn6p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2370 0 0 {name=l301 lab=tap12}
C {lab_pin.sym} 760 2400 0 0 {name=l302 lab=sel_b6}
C {lab_pin.sym} 800 2430 0 0 {name=l303 lab=dacn}
C {lab_pin.sym} 800 2400 0 0 {name=l304 lab=tap12}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2400 0 0 {name=MDp7n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 2370 0 0 {name=l305 lab=dacp}
C {lab_pin.sym} 1020 2400 0 0 {name=l306 lab=sel7}
C {lab_pin.sym} 1060 2430 0 0 {name=l307 lab=tap60}
C {lab_pin.sym} 1060 2400 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2400 0 0 {name=MDp7p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 2370 0 0 {name=l309 lab=tap60}
C {lab_pin.sym} 1280 2400 0 0 {name=l310 lab=sel_b7}
C {lab_pin.sym} 1320 2430 0 0 {name=l311 lab=dacp}
C {lab_pin.sym} 1320 2400 0 0 {name=l312 lab=tap60}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2560 0 0 {name=MDn7n L=0.15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2530 0 0 {name=l313 lab=dacn}
C {lab_pin.sym} -20 2560 0 0 {name=l314 lab=sel7}
C {lab_pin.sym} 20 2590 0 0 {name=l315 lab=tap4}
C {lab_pin.sym} 20 2560 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2560 0 0 {name=MDn7p L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2530 0 0 {name=l317 lab=tap4}
C {lab_pin.sym} 240 2560 0 0 {name=l318 lab=sel_b7}
C {lab_pin.sym} 280 2590 0 0 {name=l319 lab=dacn}
C {lab_pin.sym} 280 2560 0 0 {name=l320 lab=tap4}
T {Precharge transmission gates: R_on under 300 Ohm at slow_cold} -20 2640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2720 0 0 {name=MPpn L=0.15 W=50 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2690 0 0 {name=l321 lab=dacp}
C {lab_pin.sym} -20 2720 0 0 {name=l322 lab=trk}
C {lab_pin.sym} 20 2750 0 0 {name=l323 lab=vinp}
C {lab_pin.sym} 20 2720 0 0 {name=l324 lab=vss}
T {W 50: 0.28 kOhm worst case at slow_cold (0.90 V)} 40 2760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2720 0 0 {name=MPpp L=0.35 W=50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2690 0 0 {name=l325 lab=vinp}
C {lab_pin.sym} 240 2720 0 0 {name=l326 lab=trk_b}
C {lab_pin.sym} 280 2750 0 0 {name=l327 lab=dacp}
C {lab_pin.sym} 280 2720 0 0 {name=l328 lab=vinp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2720 0 0 {name=MPnn L=0.15 W=50 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2690 0 0 {name=l329 lab=dacn}
C {lab_pin.sym} 500 2720 0 0 {name=l330 lab=trk}
C {lab_pin.sym} 540 2750 0 0 {name=l331 lab=vinn}
C {lab_pin.sym} 540 2720 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2720 0 0 {name=MPnp L=0.35 W=50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2690 0 0 {name=l333 lab=vinn}
C {lab_pin.sym} 760 2720 0 0 {name=l334 lab=trk_b}
C {lab_pin.sym} 800 2750 0 0 {name=l335 lab=dacn}
C {lab_pin.sym} 800 2720 0 0 {name=l336 lab=vinn}
