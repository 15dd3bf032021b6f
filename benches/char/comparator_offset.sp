Comparator offset, slow differential ramp with mismatch

* Mismatch corner at tt. The comparator-char target runs it with seeds 1 to 5.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.temp 27
.param vdd=1.8 vcm=1.1 rref=2.3k span=24m
.option klu
.include build/xschem/comparator.spice
.include build/xschem/bias.spice

* Clock driver, two inverters like the clock generator's last stages
.subckt driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1
.ends

* Supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias nbias vcma vdd vss bias

* Clock, 50 MHz, high half evaluates
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
xdrv clk_src clk vdd vss driver

* Ramp the input difference over span in 48 cycles, 0.5 mV a cycle
vinp inp_src 0 pwl(0 {vcm-span/4} 0.96u {vcm+span/4})
vinn inn_src 0 pwl(0 {vcm+span/4} 0.96u {vcm-span/4})
rinp inp_src inp 200
rinn inn_src inn 200

* References as ladder taps of the largest Thevenin resistance
vrefp refp_src 0 {vcm}
vrefn refn_src 0 {vcm}
rrefp refp_src refp {rref}
rrefn refn_src refn {rref}

xdut clk inp inn refp refn q qb up down nbias vdd vss comparator

* Estimated loads: decoder gate and logic bridge on q and qb, one completion gate on up and down
cq q 0 10f
cqb qb 0 10f
cup up 0 5f
cdown down 0 5f

.ic v(q)=0 v(qb)={vdd} v(xdut.xp)={vdd} v(xdut.xn)={vdd}

.control
set num_threads=1
save clk q vdd inp_src inn_src
tran 10p 0.96u

* Take the trip point from the clock edge that first set q, less half a step
let half = v(vdd)[0] / 2
meas tran flip when v(q)=$&half rise=1
let start = flip - 1.5e-9
meas tran before when v(clk)=$&half rise=1 td=$&start
let input = v(inp_src) - v(inn_src)
meas tran difference find input at=$&before
let offset_mv = difference * 1000 - 0.25
echo "offset_mv = $&offset_mv"
.endc
.end
