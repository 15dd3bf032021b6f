Comparator decision time against overdrive

* Corner: slow_cold. For another corner change the .lib section, .temp and vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.62 vcm=1.1 vref=0 rref=2.3k
.option klu
.include build/xschem/comparator.spice

* Clock driver, two inverters like the clock generator's last stages
.subckt driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1
.ends

* Supplies
vsup vdd 0 {vdd}
vcore vdd_dut 0 {vdd}
vgnd vss 0 0

* Clock, 50 MHz, high half evaluates
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
xdrv clk_src clk vdd vss driver

* Inputs, one overdrive a cycle, alternating sign
vinp inp_src 0 pwl(0 {vcm+0.5m} 22n {vcm+0.5m} 22.1n {vcm-0.5m} 42n {vcm-0.5m} 42.1n {vcm+0.5m} 62n {vcm+0.5m} 62.1n {vcm-0.5m} 82n {vcm-0.5m} 82.1n {vcm+1.5m} 102n {vcm+1.5m} 102.1n {vcm-1.5m} 122n {vcm-1.5m} 122.1n {vcm+5m} 142n {vcm+5m} 142.1n {vcm-5m} 162n {vcm-5m} 162.1n {vcm+50m} 182n {vcm+50m} 182.1n {vcm-50m})
vinn inn_src 0 pwl(0 {vcm-0.5m} 22n {vcm-0.5m} 22.1n {vcm+0.5m} 42n {vcm+0.5m} 42.1n {vcm-0.5m} 62n {vcm-0.5m} 62.1n {vcm+0.5m} 82n {vcm+0.5m} 82.1n {vcm-1.5m} 102n {vcm-1.5m} 102.1n {vcm+1.5m} 122n {vcm+1.5m} 122.1n {vcm-5m} 142n {vcm-5m} 142.1n {vcm+5m} 162n {vcm+5m} 162.1n {vcm-50m} 182n {vcm-50m} 182.1n {vcm+50m})
rinp inp_src inp 200
rinn inn_src inn 200

* References as ladder taps of the largest Thevenin resistance
vrefp refp_src 0 {vcm+vref/2}
vrefn refn_src 0 {vcm-vref/2}
rrefp refp_src refp {rref}
rrefn refn_src refn {rref}

xdut clk inp inn refp refn q qb up down vdd_dut vss comparator

* Estimated loads: decoder gate and logic bridge on q and qb, one completion gate on up and down
cq q 0 10f
cqb qb 0 10f
cup up 0 5f
cdown down 0 5f

* Start the latch in the state opposite to the first decision
.ic v(q)=0 v(qb)={vdd} v(xdut.xp)={vdd} v(xdut.xn)={vdd}

* Delays from the clock edges, q or qb by the sign of the overdrive
.meas tran latch0 trig v(clk) val='vdd/2' rise=1 targ v(q) val='vdd/2' rise=1
.meas tran flag0 trig v(clk) val='vdd/2' rise=1 targ v(up) val='vdd/2' rise=1
.meas tran clear0 trig v(clk) val='vdd/2' fall=1 targ v(up) val='vdd/2' fall=1
.meas tran latch1 trig v(clk) val='vdd/2' rise=2 targ v(qb) val='vdd/2' rise=1
.meas tran flag1 trig v(clk) val='vdd/2' rise=2 targ v(down) val='vdd/2' rise=1
.meas tran clear1 trig v(clk) val='vdd/2' fall=2 targ v(down) val='vdd/2' fall=1
.meas tran latch2 trig v(clk) val='vdd/2' rise=3 targ v(q) val='vdd/2' rise=2
.meas tran flag2 trig v(clk) val='vdd/2' rise=3 targ v(up) val='vdd/2' rise=2
.meas tran clear2 trig v(clk) val='vdd/2' fall=3 targ v(up) val='vdd/2' fall=2
.meas tran latch3 trig v(clk) val='vdd/2' rise=4 targ v(qb) val='vdd/2' rise=2
.meas tran flag3 trig v(clk) val='vdd/2' rise=4 targ v(down) val='vdd/2' rise=2
.meas tran clear3 trig v(clk) val='vdd/2' fall=4 targ v(down) val='vdd/2' fall=2
.meas tran latch4 trig v(clk) val='vdd/2' rise=5 targ v(q) val='vdd/2' rise=3
.meas tran flag4 trig v(clk) val='vdd/2' rise=5 targ v(up) val='vdd/2' rise=3
.meas tran clear4 trig v(clk) val='vdd/2' fall=5 targ v(up) val='vdd/2' fall=3
.meas tran latch5 trig v(clk) val='vdd/2' rise=6 targ v(qb) val='vdd/2' rise=3
.meas tran flag5 trig v(clk) val='vdd/2' rise=6 targ v(down) val='vdd/2' rise=3
.meas tran clear5 trig v(clk) val='vdd/2' fall=6 targ v(down) val='vdd/2' fall=3
.meas tran latch6 trig v(clk) val='vdd/2' rise=7 targ v(q) val='vdd/2' rise=4
.meas tran flag6 trig v(clk) val='vdd/2' rise=7 targ v(up) val='vdd/2' rise=4
.meas tran clear6 trig v(clk) val='vdd/2' fall=7 targ v(up) val='vdd/2' fall=4
.meas tran latch7 trig v(clk) val='vdd/2' rise=8 targ v(qb) val='vdd/2' rise=4
.meas tran flag7 trig v(clk) val='vdd/2' rise=8 targ v(down) val='vdd/2' rise=4
.meas tran clear7 trig v(clk) val='vdd/2' fall=8 targ v(down) val='vdd/2' fall=4
.meas tran latch8 trig v(clk) val='vdd/2' rise=9 targ v(q) val='vdd/2' rise=5
.meas tran flag8 trig v(clk) val='vdd/2' rise=9 targ v(up) val='vdd/2' rise=5
.meas tran clear8 trig v(clk) val='vdd/2' fall=9 targ v(up) val='vdd/2' fall=5
.meas tran latch9 trig v(clk) val='vdd/2' rise=10 targ v(qb) val='vdd/2' rise=5
.meas tran flag9 trig v(clk) val='vdd/2' rise=10 targ v(down) val='vdd/2' rise=5
.meas tran clear9 trig v(clk) val='vdd/2' fall=10 targ v(down) val='vdd/2' fall=5

* Supply current of the comparator alone over nine cycles
.meas tran supply avg i(vcore) from=20n to=200n
.meas tran power_uw param='-supply*vdd*1e6'

.control
set num_threads=1
save clk q qb up down vcore#branch
tran 5p 200n
.endc
.end
