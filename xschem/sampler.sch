v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=dacp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=dacn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=resp}
C {iopin.sym} -400 60 0 0 {name=p4 lab=resn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vcma}
C {iopin.sym} -400 100 0 0 {name=p6 lab=rst}
C {iopin.sym} -400 120 0 0 {name=p7 lab=rst_b}
C {iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vss}
T {Sampling capacitors, top plate on the amplifier input} -20 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=resp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=dacp}
T {C_S about 500 fF} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=resn}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=dacn}
T {matched to C1} 300 40 0 0 0.15 0.15 {}
T {Top-plate reset gates to vcma, lvt, PMOS body on the vcma side} -20 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M1 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=resp}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=vcma}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {R_on C_S sets how far the held input lags, W 16 for slow_cold} 40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 160 0 0 {name=M2 L=0.35 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 130 0 0 {name=l9 lab=vcma}
C {lab_pin.sym} 240 160 0 0 {name=l10 lab=rst_b}
C {lab_pin.sym} 280 190 0 0 {name=l11 lab=resp}
C {lab_pin.sym} 280 160 0 0 {name=l12 lab=vcma}
T {carries the reset where the NMOS is weak, slow_cold} 300 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 160 0 0 {name=M3 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 130 0 0 {name=l13 lab=resn}
C {lab_pin.sym} 500 160 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 540 190 0 0 {name=l15 lab=vcma}
C {lab_pin.sym} 540 160 0 0 {name=l16 lab=vss}
T {matched, injection stays common mode} 560 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 160 0 0 {name=M4 L=0.35 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 130 0 0 {name=l17 lab=vcma}
C {lab_pin.sym} 760 160 0 0 {name=l18 lab=rst_b}
C {lab_pin.sym} 800 190 0 0 {name=l19 lab=resn}
C {lab_pin.sym} 800 160 0 0 {name=l20 lab=vcma}
T {matched to M2} 820 200 0 0 0.15 0.15 {}
