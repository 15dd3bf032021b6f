v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 300 400 0 0 {name=p1 lab=clk}
C {ipin.sym} -1340 -100 0 0 {name=p2 lab=inp}
C {ipin.sym} -500 -100 0 1 {name=p3 lab=inn}
C {ipin.sym} -280 -100 0 1 {name=p4 lab=refp}
C {ipin.sym} -1100 -100 0 0 {name=p5 lab=refn}
C {opin.sym} 1720 -400 0 0 {name=p6 lab=q}
C {opin.sym} 2020 -400 0 0 {name=p7 lab=qb}
C {opin.sym} 2640 -100 0 0 {name=p8 lab=up}
C {opin.sym} 3040 -100 0 0 {name=p9 lab=down}
C {ipin.sym} -1340 200 0 0 {name=p10 lab=nbias}
C {iopin.sym} -1700 -640 0 1 {name=p11 lab=vdd}
C {iopin.sym} -1700 760 0 1 {name=p12 lab=vss}
T {Preamplifier: inp against refp, inn against refn, drains cross-summed} -1700 -780 0 0 0.4 0.4 {}
T {StrongArm} 200 -780 0 0 0.4 0.4 {}
T {SR latch and completion flags} 1050 -780 0 0 0.4 0.4 {}
N -1700 -640 3060 -640 {lab=vdd}
N -1700 760 3060 760 {lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -1080 -540 0 0 {name=RLX L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
T {37 kOhm for a gain near 4.8, res_high_po like R_B so gm R_L tracks} -1060 -530 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -520 -540 0 1 {name=RLY L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
T {matched to RLX} -500 -530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -300 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {L 0.5 for gain, narrow so little kick reaches its gate} -1160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -300 0 1 {name=MC2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MC1} -560 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1240 -100 0 0 {name=MA1 L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {WL 7.5 um2 a device, 3.5 mV sigma for both pairs at the input} -1380 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 -100 0 1 {name=MA2 L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MA1} -340 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -100 0 0 {name=MB1 L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MA1} -1060 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -100 0 1 {name=MB2 L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MA1} -600 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -920 140 0 0 {name=MTA L=1 W=2.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {0.6 x the bias diode, 11 uA at tt, L 1 like the diode} -1160 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -680 140 0 1 {name=MTB L=1 W=2.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MTA} -640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 400 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {clocked tail, W 2 slows the tail edge and so the kick} 420 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 140 0 1 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to M6} 580 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 140 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {latch NMOS, its offset divided by the preamplifier gain} 300 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 1 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to M8} 580 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {latch PMOS, minimum length for regeneration speed} 300 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 1 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to M10} 760 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 0 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {reset of all four nodes, back in 0.5 ns at slow_cold} -60 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 200 0 1 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to M10} 900 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 200 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to M10} -160 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {small and alike on xp and xn, a state-dependent load here gave several mV of hysteresis} 1050 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {half the PMOS width} 1050 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to M13} 1340 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to M14} 1340 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {NOR latch, drives 10 fF of decoder and bridge} 1500 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -180 0 1 {name=M18 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/nfet_01v8.sym} 1740 0 0 1 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -300 0 1 {name=M21 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {mirror of M17 to M20} 2000 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -180 0 0 {name=M22 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/nfet_01v8.sym} 2140 0 0 1 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {return-to-zero flags wait for the latch, so q is valid once completion is seen} 2300 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -180 0 1 {name=M26 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/nfet_01v8.sym} 2540 0 0 1 {name=M28 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {mirror of M25 to M28} 2750 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 -180 0 1 {name=M30 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 1 {name=M32 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/pfet_01v8.sym} -1240 -540 0 0 {name=MPX L=2 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {bleed, long and wide so its current mismatch stays below 1 mV at the input} -1380 -720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -540 0 1 {name=MPY L=2 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to MPX} -320 -530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1440 -540 0 0 {name=MPR L=2 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {diode, L 2 like the bleeds} -1600 -690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1440 -250 0 0 {name=MTP L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {1 uA into the diode, 3.4 uA a side, about 0.3 of the tail} -1400 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -860 -290 0 0 {name=MD1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {clamp diodes, minimum, body on source, hold the outputs within about 0.6 V} -920 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 -290 0 1 {name=MD2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/res_high_po_0p35.sym} -1640 -520 0 0 {name=RC L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
T {cascode gate, 25 kOhm at 1 uA, 30 mV below vdd at tt} -1800 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1660 -250 0 0 {name=MTC L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {0.05 x the bias diode} -1800 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1560 -250 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {about 800 fF, holds the cascode gates while the latch resets} -1600 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 280 0 1 {name=M1 L=0.6 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {matched to M3} 580 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=M3 L=0.6 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {input, WL 0.6 um2 for offset, narrow so its drain overlap kicks the preamplifier less} -20 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -500 0 1 {name=MK1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
T {headroom clamp, W/L 27, seven times the cascode, takes the surplus current before the cascode leaves saturation} -1000 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -500 0 0 {name=MK2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
N -1420 -570 -1420 -640 {lab=vdd}
N -1220 -570 -1220 -640 {lab=vdd}
N -1080 -570 -1080 -640 {lab=vdd}
N -520 -570 -520 -640 {lab=vdd}
N -380 -570 -380 -640 {lab=vdd}
N -1640 -550 -1640 -640 {lab=vdd}
N -920 -530 -920 -640 {lab=vdd}
N -680 -530 -680 -640 {lab=vdd}
N -1460 -540 -1460 -490 {lab=pbias}
N -1460 -490 -1420 -490 {lab=pbias}
N -1420 -510 -1420 -490 {lab=pbias}
N -1420 -490 -1420 -280 {lab=pbias}
N -1460 -540 -1460 -600 {lab=pbias}
N -1460 -600 -1260 -600 {lab=pbias}
N -1260 -600 -340 -600 {lab=pbias}
N -1260 -600 -1260 -540 {lab=pbias}
N -340 -600 -340 -540 {lab=pbias}
N -1420 -220 -1420 760 {lab=vss}
N -1220 -510 -1220 -470 {lab=preamp_x}
N -1080 -510 -1080 -470 {lab=preamp_x}
N -1220 -470 -1080 -470 {lab=preamp_x}
N -1080 -470 -980 -470 {lab=preamp_x}
N -980 -470 -920 -470 {lab=preamp_x}
N -980 -470 -980 -430 {lab=preamp_x}
N -980 -430 -980 -350 {lab=preamp_x}
N -980 -350 -980 -330 {lab=preamp_x}
N -840 -320 -840 -350 {lab=preamp_x}
N -840 -350 -980 -350 {lab=preamp_x}
N -380 -510 -380 -470 {lab=preamp_y}
N -520 -510 -520 -470 {lab=preamp_y}
N -520 -470 -380 -470 {lab=preamp_y}
N -620 -470 -520 -470 {lab=preamp_y}
N -680 -470 -620 -470 {lab=preamp_y}
N -620 -470 -620 -350 {lab=preamp_y}
N -620 -350 -620 -330 {lab=preamp_y}
N -760 -320 -760 -350 {lab=preamp_y}
N -760 -350 -620 -350 {lab=preamp_y}
N -880 -290 -880 -240 {lab=preamp_y}
N -880 -240 -840 -240 {lab=preamp_y}
N -840 -260 -840 -240 {lab=preamp_y}
N -720 -290 -720 -240 {lab=preamp_x}
N -720 -240 -760 -240 {lab=preamp_x}
N -760 -260 -760 -240 {lab=preamp_x}
N -1640 -490 -1640 -380 {lab=cascode}
N -1640 -380 -1560 -380 {lab=cascode}
N -1560 -380 -1020 -380 {lab=cascode}
N -1020 -380 -880 -380 {lab=cascode}
N -880 -380 -720 -380 {lab=cascode}
N -720 -380 -580 -380 {lab=cascode}
N -1020 -380 -1020 -300 {lab=cascode}
N -580 -380 -580 -300 {lab=cascode}
N -880 -500 -880 -380 {lab=cascode}
N -720 -500 -720 -380 {lab=cascode}
N -1640 -380 -1640 -280 {lab=cascode}
N -1560 -380 -1560 -280 {lab=cascode}
N -1640 -220 -1640 760 {lab=vss}
N -1560 -220 -1560 760 {lab=vss}
N -980 -270 -980 -200 {lab=sum_x}
N -980 -200 -980 -130 {lab=sum_x}
N -1220 -200 -980 -200 {lab=sum_x}
N -1220 -200 -1220 -130 {lab=sum_x}
N -620 -270 -620 -200 {lab=sum_y}
N -620 -200 -620 -130 {lab=sum_y}
N -620 -200 -380 -200 {lab=sum_y}
N -380 -200 -380 -130 {lab=sum_y}
N -1340 -100 -1260 -100 {lab=inp}
N -1100 -100 -1020 -100 {lab=refn}
N -580 -100 -500 -100 {lab=inn}
N -340 -100 -280 -100 {lab=refp}
N -1220 -70 -1220 0 {lab=tail_a}
N -380 -70 -380 0 {lab=tail_a}
N -1220 0 -900 0 {lab=tail_a}
N -900 0 -380 0 {lab=tail_a}
N -900 0 -900 110 {lab=tail_a}
N -980 -70 -980 30 {lab=tail_b}
N -620 -70 -620 30 {lab=tail_b}
N -980 30 -700 30 {lab=tail_b}
N -700 30 -620 30 {lab=tail_b}
N -700 30 -700 110 {lab=tail_b}
N -940 140 -940 200 {lab=nbias}
N -660 140 -660 200 {lab=nbias}
N -940 200 -660 200 {lab=nbias}
N -1340 200 -940 200 {lab=nbias}
N -900 170 -900 760 {lab=vss}
N -700 170 -700 760 {lab=vss}
N -980 -430 200 -430 {lab=preamp_x}
N 200 -430 200 280 {lab=preamp_x}
N 200 280 240 280 {lab=preamp_x}
N -380 -470 -200 -470 {lab=preamp_y}
N -200 -470 -200 560 {lab=preamp_y}
N -200 560 960 560 {lab=preamp_y}
N 960 560 960 280 {lab=preamp_y}
N 960 280 560 280 {lab=preamp_y}
N 100 -30 100 -640 {lab=vdd}
N 280 -30 280 -640 {lab=vdd}
N 520 -30 520 -640 {lab=vdd}
N 700 -30 700 -640 {lab=vdd}
N -40 170 -40 -640 {lab=vdd}
N 840 170 840 -640 {lab=vdd}
N 280 30 280 90 {lab=xn}
N 280 90 280 110 {lab=xn}
N 100 30 100 90 {lab=xn}
N 100 90 280 90 {lab=xn}
N 280 90 560 90 {lab=xn}
N 560 0 560 90 {lab=xn}
N 560 90 560 140 {lab=xn}
N 100 90 20 90 {lab=xn}
N 20 90 20 -220 {lab=xn}
N 20 -220 1240 -220 {lab=xn}
N 1240 -220 1240 0 {lab=xn}
N 1240 0 1280 0 {lab=xn}
N 520 30 520 70 {lab=xp}
N 520 70 520 110 {lab=xp}
N 240 0 240 70 {lab=xp}
N 240 70 240 140 {lab=xp}
N 240 70 520 70 {lab=xp}
N 700 30 700 70 {lab=xp}
N 520 70 700 70 {lab=xp}
N 700 70 1000 70 {lab=xp}
N 1000 70 1000 0 {lab=xp}
N 1000 0 1080 0 {lab=xp}
N 280 170 280 230 {lab=dn}
N 280 230 280 250 {lab=dn}
N -40 230 280 230 {lab=dn}
N 520 170 520 230 {lab=dp}
N 520 230 520 250 {lab=dp}
N 520 230 840 230 {lab=dp}
N 280 310 280 340 {lab=tail}
N 520 310 520 340 {lab=tail}
N 280 340 400 340 {lab=tail}
N 400 340 520 340 {lab=tail}
N 400 340 400 370 {lab=tail}
N 400 430 400 760 {lab=vss}
N 300 400 360 400 {lab=clk}
N 1120 -130 1120 -640 {lab=vdd}
N 1320 -130 1320 -640 {lab=vdd}
N 1120 130 1120 760 {lab=vss}
N 1320 130 1320 760 {lab=vss}
N 1120 -70 1120 0 {lab=set}
N 1120 0 1120 70 {lab=set}
N 1080 -100 1080 0 {lab=xp}
N 1080 0 1080 100 {lab=xp}
N 1320 -70 1320 0 {lab=clear}
N 1320 0 1320 70 {lab=clear}
N 1280 -100 1280 0 {lab=xn}
N 1280 0 1280 100 {lab=xn}
N 1620 -330 1620 -640 {lab=vdd}
N 1620 -270 1620 -210 {lab=sq}
N 1620 -150 1620 -100 {lab=q}
N 1620 -100 1620 -30 {lab=q}
N 1620 -100 1720 -100 {lab=q}
N 1720 -100 1720 -30 {lab=q}
N 1620 30 1620 760 {lab=vss}
N 1720 30 1720 760 {lab=vss}
N 1580 -300 1580 0 {lab=clear}
N 1320 0 1580 0 {lab=clear}
N 2120 -330 2120 -640 {lab=vdd}
N 2120 -270 2120 -210 {lab=sqb}
N 2120 -150 2120 -100 {lab=qb}
N 2120 -100 2120 -30 {lab=qb}
N 2020 -100 2120 -100 {lab=qb}
N 2020 -100 2020 -60 {lab=qb}
N 2020 -60 2020 -30 {lab=qb}
N 2120 30 2120 760 {lab=vss}
N 2020 30 2020 760 {lab=vss}
N 2160 -300 2160 -150 {lab=set}
N 2160 -150 2160 0 {lab=set}
N 1120 0 1180 0 {lab=set}
N 1180 0 1180 200 {lab=set}
N 1180 200 2200 200 {lab=set}
N 2200 200 2200 -150 {lab=set}
N 2200 -150 2160 -150 {lab=set}
N 1720 -100 1940 -100 {lab=q}
N 1940 -100 1940 -180 {lab=q}
N 1940 -180 2080 -180 {lab=q}
N 1940 -100 1940 0 {lab=q}
N 1940 0 1980 0 {lab=q}
N 2020 -60 1800 -60 {lab=qb}
N 1800 -60 1800 -180 {lab=qb}
N 1800 -180 1660 -180 {lab=qb}
N 1800 -60 1800 0 {lab=qb}
N 1800 0 1760 0 {lab=qb}
N 1720 -400 1720 -100 {lab=q}
N 2020 -400 2020 -100 {lab=qb}
N 2420 -330 2420 -640 {lab=vdd}
N 2420 -270 2420 -210 {lab=su}
N 2420 -150 2420 -100 {lab=up}
N 2420 -100 2420 -30 {lab=up}
N 2420 -100 2520 -100 {lab=up}
N 2520 -100 2520 -30 {lab=up}
N 2420 30 2420 760 {lab=vss}
N 2520 30 2520 760 {lab=vss}
N 2380 -300 2380 0 {lab=xp}
N 2460 -180 2560 -180 {lab=qb}
N 2560 -180 2560 0 {lab=qb}
N 2520 -100 2640 -100 {lab=up}
N 2820 -330 2820 -640 {lab=vdd}
N 2820 -270 2820 -210 {lab=sd}
N 2820 -150 2820 -100 {lab=down}
N 2820 -100 2820 -30 {lab=down}
N 2820 -100 2920 -100 {lab=down}
N 2920 -100 2920 -30 {lab=down}
N 2820 30 2820 760 {lab=vss}
N 2920 30 2920 760 {lab=vss}
N 2780 -300 2780 0 {lab=xn}
N 2860 -180 2960 -180 {lab=q}
N 2960 -180 2960 0 {lab=q}
N 2920 -100 3040 -100 {lab=down}
C {lab_pin.sym} -1420 -540 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1220 -540 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -380 -540 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -1100 -540 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -500 -540 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -1420 -250 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -1460 -250 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} -1660 -520 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -1640 -250 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -1680 -250 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} -920 -500 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -680 -500 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -980 -300 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -620 -300 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -840 -290 0 1 {name=l15 lab=preamp_x}
C {lab_pin.sym} -760 -290 0 0 {name=l16 lab=preamp_y}
C {lab_pin.sym} -840 -240 0 1 {name=l17 lab=preamp_y}
C {lab_pin.sym} -760 -240 0 0 {name=l18 lab=preamp_x}
C {lab_pin.sym} -980 -470 0 0 {name=l19 lab=preamp_x}
C {lab_pin.sym} -620 -470 0 1 {name=l20 lab=preamp_y}
C {lab_pin.sym} -1460 -600 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} -1640 -380 0 0 {name=l22 lab=cascode}
C {lab_pin.sym} -1220 -200 0 0 {name=l23 lab=sum_x}
C {lab_pin.sym} -380 -200 0 1 {name=l24 lab=sum_y}
C {lab_pin.sym} -1220 -100 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -980 -100 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -620 -100 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -380 -100 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -900 0 0 1 {name=l29 lab=tail_a}
C {lab_pin.sym} -700 30 0 1 {name=l30 lab=tail_b}
C {lab_pin.sym} -900 140 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -700 140 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 100 0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -40 200 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 840 200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 280 140 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 140 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 280 280 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 520 280 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 400 400 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 60 0 0 0 {name=l44 lab=clk}
C {lab_pin.sym} 740 0 0 1 {name=l45 lab=clk}
C {lab_pin.sym} -80 200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 880 200 0 1 {name=l47 lab=clk}
C {lab_pin.sym} 20 90 0 0 {name=l48 lab=xn}
C {lab_pin.sym} 1000 70 0 1 {name=l49 lab=xp}
C {lab_pin.sym} -40 230 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 840 230 0 1 {name=l51 lab=dp}
C {lab_pin.sym} 400 340 0 1 {name=l52 lab=tail}
C {lab_pin.sym} 1120 -100 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1120 100 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1320 100 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l57 lab=set}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=clear}
C {lab_pin.sym} 1620 -300 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 -180 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1720 0 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1620 -270 0 1 {name=l63 lab=sq}
C {lab_pin.sym} 2120 -300 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 2120 -180 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2120 -270 0 0 {name=l68 lab=sqb}
C {lab_pin.sym} 2420 -300 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2420 -180 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2420 -270 0 1 {name=l73 lab=su}
C {lab_pin.sym} 2380 0 0 0 {name=l74 lab=xp}
C {lab_pin.sym} 2560 -180 0 1 {name=l75 lab=qb}
C {lab_pin.sym} 2820 -300 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2820 -180 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2820 -270 0 1 {name=l80 lab=sd}
C {lab_pin.sym} 2780 0 0 0 {name=l81 lab=xn}
C {lab_pin.sym} 2960 -180 0 1 {name=l82 lab=q}
