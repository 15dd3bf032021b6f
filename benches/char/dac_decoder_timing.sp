DAC decoder timing, all eight codes and the fallback
* Run through scripts/run_char.tcl, which supplies the corner and the cells.

.option klu

* Driver for cnv, two inverters like the clock generator's last stages
.subckt driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1
.ends

* DAC switch gates on one select line: the NMOS of a TG on each side
.subckt nload gate tap vss
xa tap gate tap vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xb tap gate tap vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
.ends

* The PMOS of the same TGs, body on its source (the kit has no shorter pfet_01v8_lvt than 0.35 um)
.subckt pload gate tap
xa tap gate tap tap sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xb tap gate tap tap sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
.ends

* Supplies
vsup vdd 0 {vdd}
vcore vdd_dut 0 {vdd}
vgnd vss 0 0
vtap tap 0 {vcm}

* Conversion window, 10 ns high every 20 ns
vcnv cnv_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
xdrv cnv_src cnv vdd vss driver

* Comparator outputs: early completions at +1.0 ns, the comparator at the thermometer
* edge at +1.6 ns. Each q settles 0.1 ns before its up or down, since the comparator
* makes up and down from its latched q and qb. The codes are 0 7 3 4 1 6 2 5
* and then 3 again with c6 never completing, so the last cycle runs on the fallback.
vq1 q1 0 pwl(0 {0} 22.9n {0} 23n {vdd})
vq2 q2 0 pwl(0 {0} 22.9n {0} 23n {vdd} 83.5n {vdd} 83.6n {0} 102.9n {0} 103n {vdd})
vq3 q3 0 pwl(0 {0} 22.9n {0} 23n {vdd} 82.9n {vdd} 83n {0} 102.9n {0} 103n {vdd} 123.5n {vdd} 123.6n {0} 142.9n {0} 143n {vdd})
vq4 q4 0 pwl(0 {0} 22.9n {0} 23n {vdd} 43.5n {vdd} 43.6n {0} 62.9n {0} 63n {vdd} 82.9n {vdd} 83n {0} 102.9n {0} 103n {vdd} 122.9n {vdd} 123n {0} 142.9n {0} 143n {vdd} 163.5n {vdd} 163.6n {0})
vq5 q5 0 pwl(0 {0} 22.9n {0} 23n {vdd} 42.9n {vdd} 43n {0} 102.9n {0} 103n {vdd} 122.9n {vdd} 123n {0} 142.9n {0} 143n {vdd} 162.9n {vdd} 163n {0})
vq6 q6 0 pwl(0 {0} 22.9n {0} 23n {vdd} 42.9n {vdd} 43n {0} 102.9n {0} 103n {vdd} 122.9n {vdd} 123n {0})
vq7 q7 0 pwl(0 {0} 23.5n {0} 23.6n {vdd} 42.9n {vdd} 43n {0})
vup1 up1 0 pwl(0 {0} 23n {0} 23.1n {vdd} 33n {vdd} 33.1n {0} 43n {0} 43.1n {vdd} 53n {vdd} 53.1n {0} 63n {0} 63.1n {vdd} 73n {vdd} 73.1n {0} 83n {0} 83.1n {vdd} 93n {vdd} 93.1n {0} 103n {0} 103.1n {vdd} 113n {vdd} 113.1n {0} 123n {0} 123.1n {vdd} 133n {vdd} 133.1n {0} 143n {0} 143.1n {vdd} 153n {vdd} 153.1n {0} 163n {0} 163.1n {vdd} 173n {vdd} 173.1n {0})
vup2 up2 0 pwl(0 {0} 23n {0} 23.1n {vdd} 33n {vdd} 33.1n {0} 43n {0} 43.1n {vdd} 53n {vdd} 53.1n {0} 63n {0} 63.1n {vdd} 73n {vdd} 73.1n {0} 103n {0} 103.1n {vdd} 113n {vdd} 113.1n {0} 123n {0} 123.1n {vdd} 133n {vdd} 133.1n {0} 143n {0} 143.1n {vdd} 153n {vdd} 153.1n {0} 163n {0} 163.1n {vdd} 173n {vdd} 173.1n {0})
vup3 up3 0 pwl(0 {0} 23n {0} 23.1n {vdd} 33n {vdd} 33.1n {0} 43n {0} 43.1n {vdd} 53n {vdd} 53.1n {0} 63n {0} 63.1n {vdd} 73n {vdd} 73.1n {0} 103n {0} 103.1n {vdd} 113n {vdd} 113.1n {0} 143n {0} 143.1n {vdd} 153n {vdd} 153.1n {0} 163n {0} 163.1n {vdd} 173n {vdd} 173.1n {0})
vup4 up4 0 pwl(0 {0} 23n {0} 23.1n {vdd} 33n {vdd} 33.1n {0} 63n {0} 63.1n {vdd} 73n {vdd} 73.1n {0} 103n {0} 103.1n {vdd} 113n {vdd} 113.1n {0} 143n {0} 143.1n {vdd} 153n {vdd} 153.1n {0})
vup5 up5 0 pwl(0 {0} 23n {0} 23.1n {vdd} 33n {vdd} 33.1n {0} 103n {0} 103.1n {vdd} 113n {vdd} 113.1n {0} 143n {0} 143.1n {vdd} 153n {vdd} 153.1n {0})
vup6 up6 0 pwl(0 {0} 23n {0} 23.1n {vdd} 33n {vdd} 33.1n {0} 103n {0} 103.1n {vdd} 113n {vdd} 113.1n {0})
vup7 up7 0 pwl(0 {0} 23.6n {0} 23.7n {vdd} 33n {vdd} 33.1n {0})
vdown1 down1 0 pwl(0 {0} 3.6n {0} 3.7n {vdd} 13n {vdd} 13.1n {0})
vdown2 down2 0 pwl(0 {0} 3n {0} 3.1n {vdd} 13n {vdd} 13.1n {0} 83.6n {0} 83.7n {vdd} 93n {vdd} 93.1n {0})
vdown3 down3 0 pwl(0 {0} 3n {0} 3.1n {vdd} 13n {vdd} 13.1n {0} 83n {0} 83.1n {vdd} 93n {vdd} 93.1n {0} 123.6n {0} 123.7n {vdd} 133n {vdd} 133.1n {0})
vdown4 down4 0 pwl(0 {0} 3n {0} 3.1n {vdd} 13n {vdd} 13.1n {0} 43.6n {0} 43.7n {vdd} 53n {vdd} 53.1n {0} 83n {0} 83.1n {vdd} 93n {vdd} 93.1n {0} 123n {0} 123.1n {vdd} 133n {vdd} 133.1n {0} 163.6n {0} 163.7n {vdd} 173n {vdd} 173.1n {0})
vdown5 down5 0 pwl(0 {0} 3n {0} 3.1n {vdd} 13n {vdd} 13.1n {0} 43n {0} 43.1n {vdd} 53n {vdd} 53.1n {0} 63.6n {0} 63.7n {vdd} 73n {vdd} 73.1n {0} 83n {0} 83.1n {vdd} 93n {vdd} 93.1n {0} 123n {0} 123.1n {vdd} 133n {vdd} 133.1n {0} 163n {0} 163.1n {vdd} 173n {vdd} 173.1n {0})
vdown6 down6 0 pwl(0 {0} 3n {0} 3.1n {vdd} 13n {vdd} 13.1n {0} 43n {0} 43.1n {vdd} 53n {vdd} 53.1n {0} 63n {0} 63.1n {vdd} 73n {vdd} 73.1n {0} 83n {0} 83.1n {vdd} 93n {vdd} 93.1n {0} 123n {0} 123.1n {vdd} 133n {vdd} 133.1n {0} 143.6n {0} 143.7n {vdd} 153n {vdd} 153.1n {0})
vdown7 down7 0 pwl(0 {0} 3n {0} 3.1n {vdd} 13n {vdd} 13.1n {0} 43n {0} 43.1n {vdd} 53n {vdd} 53.1n {0} 63n {0} 63.1n {vdd} 73n {vdd} 73.1n {0} 83n {0} 83.1n {vdd} 93n {vdd} 93.1n {0} 103.6n {0} 103.7n {vdd} 113n {vdd} 113.1n {0} 123n {0} 123.1n {vdd} 133n {vdd} 133.1n {0} 143n {0} 143.1n {vdd} 153n {vdd} 153.1n {0} 163n {0} 163.1n {vdd} 173n {vdd} 173.1n {0})

xdut cnv q1 q2 q3 q4 q5 q6 q7 up1 up2 up3 up4 up5 up6 up7 down1 down2 down3 down4 down5 down6 down7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 vdd_dut vss dac_decoder

* Loads: two TG gates and an estimated 10 fF of wire on every line
xn0 sel0 tap vss nload
xp0 sel_b0 tap pload
cw0 sel0 0 10f
cwb0 sel_b0 0 10f
xn1 sel1 tap vss nload
xp1 sel_b1 tap pload
cw1 sel1 0 10f
cwb1 sel_b1 0 10f
xn2 sel2 tap vss nload
xp2 sel_b2 tap pload
cw2 sel2 0 10f
cwb2 sel_b2 0 10f
xn3 sel3 tap vss nload
xp3 sel_b3 tap pload
cw3 sel3 0 10f
cwb3 sel_b3 0 10f
xn4 sel4 tap vss nload
xp4 sel_b4 tap pload
cw4 sel4 0 10f
cwb4 sel_b4 0 10f
xn5 sel5 tap vss nload
xp5 sel_b5 tap pload
cw5 sel5 0 10f
cwb5 sel_b5 0 10f
xn6 sel6 tap vss nload
xp6 sel_b6 tap pload
cw6 sel6 0 10f
cwb6 sel_b6 0 10f
xn7 sel7 tap vss nload
xp7 sel_b7 tap pload
cw7 sel7 0 10f
cwb7 sel_b7 0 10f


.control
set num_threads=1
save vdd cnv sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ up1 up2 up3 up4 up5 up6 up7 down1 down2 down3 down4 down5 down6 down7
tran 5p 180n
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*0.9

* sum of the selects, one line high gives vdd
let selected = v(sel0)+v(sel1)+v(sel2)+v(sel3)+v(sel4)+v(sel5)+v(sel6)+v(sel7)

* Per cycle: completion to select, cnv falling to release, edges and double selects
meas tran select0 trig v(down1) val=$&half rise=1 td=0n targ v(sel0) val=$&half rise=1 td=0n
meas tran release0 trig v(cnv) val=$&half fall=1 td=0n targ v(sel0) val=$&half fall=1 td=0n
meas tran release_b0 trig v(cnv) val=$&half fall=1 td=0n targ v(sel_b0) val=$&half rise=1 td=0n
meas tran rise0 trig v(sel0) val=$&low rise=1 td=0n targ v(sel0) val=$&high rise=1 td=0n
meas tran fall_b0 trig v(sel_b0) val=$&high fall=1 td=0n targ v(sel_b0) val=$&low fall=1 td=0n
meas tran selected0 max selected from=0n to=20n
meas tran level0 find v(sel0) at=10n
meas tran select1 trig v(up7) val=$&half rise=1 td=20n targ v(sel7) val=$&half rise=1 td=20n
meas tran release1 trig v(cnv) val=$&half fall=1 td=20n targ v(sel7) val=$&half fall=1 td=20n
meas tran release_b1 trig v(cnv) val=$&half fall=1 td=20n targ v(sel_b7) val=$&half rise=1 td=20n
meas tran rise1 trig v(sel7) val=$&low rise=1 td=20n targ v(sel7) val=$&high rise=1 td=20n
meas tran fall_b1 trig v(sel_b7) val=$&high fall=1 td=20n targ v(sel_b7) val=$&low fall=1 td=20n
meas tran selected1 max selected from=20n to=40n
meas tran level1 find v(sel7) at=30n
meas tran select2 trig v(down4) val=$&half rise=1 td=40n targ v(sel3) val=$&half rise=1 td=40n
meas tran release2 trig v(cnv) val=$&half fall=1 td=40n targ v(sel3) val=$&half fall=1 td=40n
meas tran release_b2 trig v(cnv) val=$&half fall=1 td=40n targ v(sel_b3) val=$&half rise=1 td=40n
meas tran rise2 trig v(sel3) val=$&low rise=1 td=40n targ v(sel3) val=$&high rise=1 td=40n
meas tran fall_b2 trig v(sel_b3) val=$&high fall=1 td=40n targ v(sel_b3) val=$&low fall=1 td=40n
meas tran selected2 max selected from=40n to=60n
meas tran level2 find v(sel3) at=50n
meas tran select3 trig v(down5) val=$&half rise=1 td=60n targ v(sel4) val=$&half rise=1 td=60n
meas tran release3 trig v(cnv) val=$&half fall=1 td=60n targ v(sel4) val=$&half fall=1 td=60n
meas tran release_b3 trig v(cnv) val=$&half fall=1 td=60n targ v(sel_b4) val=$&half rise=1 td=60n
meas tran rise3 trig v(sel4) val=$&low rise=1 td=60n targ v(sel4) val=$&high rise=1 td=60n
meas tran fall_b3 trig v(sel_b4) val=$&high fall=1 td=60n targ v(sel_b4) val=$&low fall=1 td=60n
meas tran selected3 max selected from=60n to=80n
meas tran level3 find v(sel4) at=70n
meas tran select4 trig v(down2) val=$&half rise=1 td=80n targ v(sel1) val=$&half rise=1 td=80n
meas tran release4 trig v(cnv) val=$&half fall=1 td=80n targ v(sel1) val=$&half fall=1 td=80n
meas tran release_b4 trig v(cnv) val=$&half fall=1 td=80n targ v(sel_b1) val=$&half rise=1 td=80n
meas tran rise4 trig v(sel1) val=$&low rise=1 td=80n targ v(sel1) val=$&high rise=1 td=80n
meas tran fall_b4 trig v(sel_b1) val=$&high fall=1 td=80n targ v(sel_b1) val=$&low fall=1 td=80n
meas tran selected4 max selected from=80n to=100n
meas tran level4 find v(sel1) at=90n
meas tran select5 trig v(down7) val=$&half rise=1 td=100n targ v(sel6) val=$&half rise=1 td=100n
meas tran release5 trig v(cnv) val=$&half fall=1 td=100n targ v(sel6) val=$&half fall=1 td=100n
meas tran release_b5 trig v(cnv) val=$&half fall=1 td=100n targ v(sel_b6) val=$&half rise=1 td=100n
meas tran rise5 trig v(sel6) val=$&low rise=1 td=100n targ v(sel6) val=$&high rise=1 td=100n
meas tran fall_b5 trig v(sel_b6) val=$&high fall=1 td=100n targ v(sel_b6) val=$&low fall=1 td=100n
meas tran selected5 max selected from=100n to=120n
meas tran level5 find v(sel6) at=110n
meas tran select6 trig v(down3) val=$&half rise=1 td=120n targ v(sel2) val=$&half rise=1 td=120n
meas tran release6 trig v(cnv) val=$&half fall=1 td=120n targ v(sel2) val=$&half fall=1 td=120n
meas tran release_b6 trig v(cnv) val=$&half fall=1 td=120n targ v(sel_b2) val=$&half rise=1 td=120n
meas tran rise6 trig v(sel2) val=$&low rise=1 td=120n targ v(sel2) val=$&high rise=1 td=120n
meas tran fall_b6 trig v(sel_b2) val=$&high fall=1 td=120n targ v(sel_b2) val=$&low fall=1 td=120n
meas tran selected6 max selected from=120n to=140n
meas tran level6 find v(sel2) at=130n
meas tran select7 trig v(down6) val=$&half rise=1 td=140n targ v(sel5) val=$&half rise=1 td=140n
meas tran release7 trig v(cnv) val=$&half fall=1 td=140n targ v(sel5) val=$&half fall=1 td=140n
meas tran release_b7 trig v(cnv) val=$&half fall=1 td=140n targ v(sel_b5) val=$&half rise=1 td=140n
meas tran rise7 trig v(sel5) val=$&low rise=1 td=140n targ v(sel5) val=$&high rise=1 td=140n
meas tran fall_b7 trig v(sel_b5) val=$&high fall=1 td=140n targ v(sel_b5) val=$&low fall=1 td=140n
meas tran selected7 max selected from=140n to=160n
meas tran level7 find v(sel5) at=150n
meas tran fallback8 trig v(cnv) val=$&half rise=1 td=160n targ v(sel3) val=$&half rise=1 td=160n
meas tran release8 trig v(cnv) val=$&half fall=1 td=160n targ v(sel3) val=$&half fall=1 td=160n
meas tran release_b8 trig v(cnv) val=$&half fall=1 td=160n targ v(sel_b3) val=$&half rise=1 td=160n
meas tran rise8 trig v(sel3) val=$&low rise=1 td=160n targ v(sel3) val=$&high rise=1 td=160n
meas tran fall_b8 trig v(sel_b3) val=$&high fall=1 td=160n targ v(sel_b3) val=$&low fall=1 td=160n
meas tran selected8 max selected from=160n to=180n
meas tran level8 find v(sel3) at=170n

* figures as name = value lines
foreach cycle 0 1 2 3 4 5 6 7
  foreach figure select release release_b rise fall_b selected level
    print $figure$cycle
  end
end
foreach figure fallback8 release8 release_b8 rise8 fall_b8 selected8 level8
  print $figure
end
.endc
.end
