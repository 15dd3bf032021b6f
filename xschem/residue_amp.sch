v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Residue amplifier: cascoded degenerated pair, strip pull-ups, CMFB through the cascode sources} -680 -560 0 0 0.4 0.4 {}
C {iopin.sym} -680 0 0 0 {name=p1 lab=inp}
C {iopin.sym} 680 0 0 1 {name=p2 lab=inn}
C {iopin.sym} -800 -180 0 0 {name=p3 lab=outp}
C {iopin.sym} 800 -180 0 1 {name=p4 lab=outn}
C {iopin.sym} 1150 -180 0 0 {name=p5 lab=cmref}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=casref}
C {iopin.sym} 0 160 0 0 {name=p7 lab=nbias}
C {iopin.sym} -680 -420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -680 200 0 0 {name=p9 lab=vss}
N -680 -420 0 -420 {lab=vdd}
C {lab_pin.sym} 0 -420 0 0 {name=l1 lab=vdd}
T {Pull-ups to a regulated top node: the differential gain is R_P over R_S + 1/gm, all cut from one strip} -680 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -390 0 0 {name=Mt L=0.5 W=50 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -40 -390 0 0 {name=l2 lab=topgate}
C {lab_pin.sym} 0 -390 0 0 {name=l120 lab=vdd}
T {top regulator, W/L 100: still carries 2 I_c in triode at 1.62 V} -300 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -450 0 0 {name=Rt1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 -450 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 100 -480 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -390 0 0 {name=Rt2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 -390 0 0 {name=l149 lab=vss}
T {two units beside Mt: a defined impedance on top, Mt only trims} 120 -430 0 0 0.15 0.15 {}
N -300 -360 0 -360 {lab=top}
N 0 -360 100 -360 {lab=top}
N 100 -360 150 -360 {lab=top}
N 150 -360 300 -360 {lab=top}
C {lab_pin.sym} 150 -360 0 0 {name=l60 lab=top}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 -330 0 0 {name=RPp1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -320 -330 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 -270 0 0 {name=RPp2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -320 -270 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 -210 0 0 {name=RPp3 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -320 -210 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -360 -210 0 0 {name=RPp4 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -380 -210 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -420 -210 0 0 {name=RPp5 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -440 -210 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -480 -210 0 0 {name=RPp6 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -500 -210 0 0 {name=l8 lab=vss}
T {R_P 2.17 units: two in series, six in parallel: amplifier gain 4.4 to 4.8 over corners} -680 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -540 -210 0 0 {name=RPp7 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -560 -210 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -600 -210 0 0 {name=RPp8 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -620 -210 0 0 {name=l81 lab=vss}
N -300 -240 -360 -240 {}
N -360 -240 -420 -240 {}
N -420 -240 -480 -240 {}
N -480 -240 -540 -240 {}
N -540 -240 -600 -240 {}
N -300 -180 -360 -180 {lab=outp}
N -360 -180 -420 -180 {lab=outp}
N -420 -180 -480 -180 {lab=outp}
N -480 -180 -540 -180 {lab=outp}
N -540 -180 -600 -180 {lab=outp}
N -600 -180 -800 -180 {lab=outp}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -330 0 1 {name=RPn1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -270 0 1 {name=RPn2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -270 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -210 0 1 {name=RPn3 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -210 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 -210 0 1 {name=RPn4 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 380 -210 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -210 0 1 {name=RPn5 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -210 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 -210 0 1 {name=RPn6 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -210 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 540 -210 0 1 {name=RPn7 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -210 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -210 0 1 {name=RPn8 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -210 0 1 {name=l91 lab=vss}
N 300 -240 360 -240 {}
N 360 -240 420 -240 {}
N 420 -240 480 -240 {}
N 480 -240 540 -240 {}
N 540 -240 600 -240 {}
N 300 -180 360 -180 {lab=outn}
N 360 -180 420 -180 {lab=outn}
N 420 -180 480 -180 {lab=outn}
N 480 -180 540 -180 {lab=outn}
N 540 -180 600 -180 {lab=outn}
N 600 -180 800 -180 {lab=outn}
T {Cascode gate from tap56 through an RC, so the bleed sits below the output swing} 40 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -270 0 0 {name=Rf1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -270 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -210 0 0 {name=Rf2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -210 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -150 0 0 {name=Rf3 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -150 0 0 {name=l17 lab=vss}
T {three units and Cf, a few ns: the tap sees no kick from the cascode sources} 40 -300 0 0 0.15 0.15 {}
N -260 -120 -130 -120 {lab=vcas}
N -130 -120 0 -120 {lab=vcas}
C {lab_pin.sym} -130 -120 0 0 {name=l65 lab=vcas}
N 0 -120 260 -120 {lab=vcas}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -90 0 0 {name=Cf model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -60 0 0 {name=l18 lab=vss}
T {200 fF on top of the cascode gates} 40 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -280 -120 0 1 {name=Mc1 L=0.15 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -300 -120 0 1 {name=l19 lab=vss}
T {cascode, W/L 850: low Vdsat leaves room for the pair at ff, 125 C} -560 -140 0 0 0.15 0.15 {}
N -300 -180 -300 -150 {lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -120 0 0 {name=Mc2 L=0.15 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -120 0 0 {name=l20 lab=vss}
T {matched to Mc1} 320 -140 0 0 0.15 0.15 {}
N 300 -180 300 -150 {lab=outn}
N -300 -90 -300 -60 {lab=xp}
N -300 -60 -300 -30 {lab=xp}
N -600 -60 -450 -60 {lab=xp}
N -450 -60 -300 -60 {lab=xp}
C {lab_pin.sym} -450 -60 0 0 {name=l61 lab=xp}
N 300 -90 300 -60 {lab=xn}
N 300 -60 300 -30 {lab=xn}
N 600 -60 450 -60 {lab=xn}
N 450 -60 300 -60 {lab=xn}
C {lab_pin.sym} 450 -60 0 1 {name=l62 lab=xn}
T {Bleed: carries the pair current the pull-ups do not, from the CMFB} -680 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -90 0 0 {name=Mb1 L=2 W=128 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -600 -120 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -600 -90 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -640 -90 0 0 {name=l23 lab=loadgate}
T {L 2: about 1 V across it, its r_o sits on a node held by the cascode} -680 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -90 0 1 {name=Mb2 L=2 W=128 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -120 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 600 -90 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 640 -90 0 1 {name=l26 lab=loadgate}
T {matched to Mb1} 520 -40 0 0 0.15 0.15 {}
T {Pair on split tails from nbias, mirrored about the centre} -680 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 0 0 0 {name=M1 L=0.25 W=64 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -300 0 0 0 {name=l27 lab=vss}
T {pair, W/L 256: low Vdsat below the cascode at ff, 125 C} -560 20 0 0 0.15 0.15 {}
N -340 0 -440 0 {lab=inp}
N -440 0 -680 0 {lab=inp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 1 {name=M2 L=0.25 W=64 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 0 0 1 {name=l28 lab=vss}
T {matched to M1} 320 20 0 0 0.15 0.15 {}
N 340 0 440 0 {lab=inn}
N 440 0 680 0 {lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 30 0 0 {name=Cn1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -440 60 0 0 {name=l29 lab=outn}
T {neutralises the pair's Cgd, inp to outn} -560 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 30 0 0 {name=Cn2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 60 0 1 {name=l30 lab=outp}
T {matched to Cn1} 460 80 0 0 0.15 0.15 {}
N -300 30 -210 30 {lab=sourcep}
N -210 30 -120 30 {lab=sourcep}
C {lab_pin.sym} -210 30 0 0 {name=l63 lab=sourcep}
N -120 30 -30 30 {lab=sourcep}
N 30 30 120 30 {lab=sourcen}
N 120 30 210 30 {lab=sourcen}
N 210 30 300 30 {lab=sourcen}
C {lab_pin.sym} 210 30 0 1 {name=l64 lab=sourcen}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 30 1 0 {name=RS1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 10 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 90 1 0 {name=RS2 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l32 lab=vss}
T {2 R_S half a unit: two units in parallel, no bias current} -110 -20 0 0 0.15 0.15 {}
N -120 30 -120 90 {lab=sourcep}
N -120 90 -30 90 {lab=sourcep}
N 120 30 120 90 {lab=sourcen}
N 120 90 30 90 {lab=sourcen}
N -300 30 -300 90 {lab=sourcep}
N 300 30 300 90 {lab=sourcen}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -280 120 0 1 {name=M3 L=1 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -300 120 0 1 {name=l33 lab=vss}
T {tail, 12.5 x the bias diode, 250 uA at tt} -560 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 120 0 0 {name=M4 L=1 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 120 0 0 {name=l34 lab=vss}
T {matched to M3} 320 130 0 0 0.15 0.15 {}
N -260 120 0 120 {lab=nbias}
N 0 120 260 120 {lab=nbias}
N 0 120 0 160 {lab=nbias}
N -300 150 -300 200 {lab=vss}
N 300 150 300 200 {lab=vss}
N -680 200 -300 200 {lab=vss}
N -300 200 300 200 {lab=vss}
T {Common-mode feedback: triode sense on outp and outn against cmref} 880 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -330 0 1 {name=M14 L=4 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -360 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1000 -330 0 1 {name=l36 lab=vdd}
T {L 4, mirror error small at every corner} 880 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -330 0 0 {name=M15 L=4 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -360 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1300 -330 0 0 {name=l38 lab=vdd}
T {matched to M14} 1320 -400 0 0 0.15 0.15 {}
N 1040 -330 1060 -330 {lab=sensetop}
N 1060 -330 1160 -330 {lab=sensetop}
N 1160 -330 1260 -330 {lab=sensetop}
C {lab_pin.sym} 1160 -330 0 0 {name=l69 lab=sensetop}
N 1000 -300 1060 -300 {lab=sensetop}
N 1060 -300 1060 -330 {lab=sensetop}
N 1000 -300 1000 -240 {lab=sensetop}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -210 0 1 {name=M11 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -210 0 1 {name=l39 lab=vss}
T {standard Vt: holds the sense drains low, so the sense stays in triode} 880 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -210 0 0 {name=M12 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -210 0 0 {name=l40 lab=vss}
T {matched to M11} 1320 -250 0 0 0.15 0.15 {}
N 1040 -210 1150 -210 {lab=cmref}
N 1150 -210 1260 -210 {lab=cmref}
N 1150 -210 1150 -180 {lab=cmref}
N 1300 -300 1300 -240 {lab=cmfb}
N 1000 -180 1000 -150 {lab=sense}
N 1000 -150 1100 -150 {lab=sense}
C {lab_pin.sym} 1100 -150 0 1 {name=l67 lab=sense}
N 1300 -180 1300 -150 {lab=reference}
N 1300 -150 1400 -150 {lab=reference}
C {lab_pin.sym} 1400 -150 0 1 {name=l68 lab=reference}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -120 0 0 {name=M7 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 -120 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 1000 -120 0 0 {name=l42 lab=vss}
T {triode sense, gate on outp} 880 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -120 0 0 {name=M8 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -120 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 1100 -120 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -120 0 0 {name=M9 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 -120 0 0 {name=l45 lab=cmref}
C {lab_pin.sym} 1300 -120 0 0 {name=l46 lab=vss}
T {triode reference, gates on cmref} 1260 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -120 0 0 {name=M10 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -120 0 0 {name=l47 lab=cmref}
C {lab_pin.sym} 1400 -120 0 0 {name=l48 lab=vss}
N 1000 -90 1100 -90 {lab=cmtail}
N 1100 -90 1200 -90 {lab=cmtail}
N 1200 -90 1300 -90 {lab=cmtail}
N 1300 -90 1400 -90 {lab=cmtail}
N 1200 -90 1200 -75 {lab=cmtail}
N 1200 -75 1200 -60 {lab=cmtail}
C {lab_pin.sym} 1200 -75 0 1 {name=l70 lab=cmtail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -30 0 0 {name=M13 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -30 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 1200 -30 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1200 0 0 0 {name=l51 lab=vss}
T {sense tail, 2 x the bias diode} 1220 10 0 0 0.15 0.15 {}
N 1300 -300 1400 -300 {lab=cmfb}
N 1400 -300 1440 -300 {lab=cmfb}
N 1440 -300 1480 -300 {lab=cmfb}
C {lab_pin.sym} 1440 -300 0 0 {name=l66 lab=cmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -330 0 0 {name=Ccm model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 -360 0 0 {name=l52 lab=vdd}
T {dominant pole of the CM loop; the pull-ups restore CM on their own} 1500 -350 0 0 0.15 0.15 {}
T {Metal net separator, opened by the cmfb testbench for its loop probe} 1340 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_m1.sym} 1400 -270 0 0 {name=R1 W=0.5 L=0.5 model=res_generic_m1 mult=1}
C {lab_pin.sym} 1400 -240 0 0 {name=l53 lab=loadgate}
T {Top regulator: top held 0.35 V above tap32 at every supply, so the cascode current is fixed} 880 -870 0 0 0.25 0.25 {}
C {lab_pin.sym} 860 -790 0 0 {name=l121 lab=top}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -760 0 0 {name=Rda L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -760 0 0 {name=l122 lab=vss}
T {divider 1 to 8, 0.35 um strips: 4 uA} 640 -800 0 0 0.15 0.15 {}
N 860 -730 940 -730 {lab=nd}
N 940 -730 940 -650 {lab=nd}
N 940 -650 960 -650 {lab=nd}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -700 0 0 {name=Rdb1 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -700 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -640 0 0 {name=Rdb2 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -640 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -580 0 0 {name=Rdb3 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -580 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -520 0 0 {name=Rdb4 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -520 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -460 0 0 {name=Rdb5 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -460 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -400 0 0 {name=Rdb6 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -400 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -340 0 0 {name=Rdb7 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -340 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -280 0 0 {name=Rdb8 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -280 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 860 -250 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -740 0 1 {name=Mep1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -770 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1000 -740 0 1 {name=l133 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -740 0 0 {name=Mep2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 -770 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1200 -740 0 0 {name=l135 lab=vdd}
T {mirror load} 1220 -790 0 0 0.15 0.15 {}
N 1040 -740 1100 -740 {lab=ead}
N 1100 -740 1160 -740 {lab=ead}
N 1000 -710 1100 -710 {lab=ead}
N 1100 -710 1100 -740 {lab=ead}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -650 0 0 {name=Me1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -650 0 0 {name=l136 lab=vss}
N 1000 -710 1000 -680 {lab=ead}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 -650 0 1 {name=Me2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 -650 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1240 -650 0 1 {name=l138 lab=vcas}
T {pair against the cascode reference, L 1 for offset} 1260 -660 0 0 0.15 0.15 {}
N 1200 -710 1200 -695 {lab=topgate}
N 1200 -695 1200 -680 {lab=topgate}
C {lab_pin.sym} 1200 -695 0 0 {name=l139 lab=topgate}
N 1200 -695 1300 -695 {lab=topgate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -725 0 0 {name=Cg model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -755 0 0 {name=l140 lab=vdd}
T {0.8 pF: the regulator's dominant pole, well below the top node's} 1320 -740 0 0 0.15 0.15 {}
N 1000 -620 1100 -620 {lab=eas}
N 1100 -620 1200 -620 {lab=eas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -590 0 0 {name=Met L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -590 0 0 {name=l141 lab=nbias}
C {lab_pin.sym} 1100 -590 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1100 -560 0 0 {name=l143 lab=vss}
T {tail, 1 x the bias diode} 1120 -570 0 0 0.15 0.15 {}
C {lab_pin.sym} 940 -730 0 0 {name=l144 lab=nd}
C {lab_pin.sym} 1100 -740 0 0 {name=l145 lab=ead}
C {lab_pin.sym} 1100 -620 0 0 {name=l146 lab=eas}
