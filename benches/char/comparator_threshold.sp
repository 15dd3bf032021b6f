Comparator threshold at k = -7, 0 and 7

* Corner: tt. The comparator-char target rewrites the .lib, .temp and vdd lines for the other corners.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 rin=200 rref=2.3k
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

* Clock, 50 MHz, rising at 10 ns + 20 ns n
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
xdrv clk_src clk vdd vss driver

* Three cases of refp - refn = k x 62.5 mV at a 1.1 V common mode, k = -7, 0, 7. Each clears q
* with one cycle 50 mV below, then ramps the input difference from 8 mV below to 8 mV above
* the reference difference, 0.5 mV a cycle: case starts at 20, 680 and 1340 ns.
vinp inp_src 0 pwl(0 0.85625 20n 0.85625 20.1n 0.87725 660n 0.88525 660.1n 1.075 680n 1.075 680.1n 1.096 1320n 1.104 1320.1n 1.29375 1340n 1.29375 1340.1n 1.31475 1980n 1.32275)
vinn inn_src 0 pwl(0 1.34375 20n 1.34375 20.1n 1.32275 660n 1.31475 660.1n 1.125 680n 1.125 680.1n 1.104 1320n 1.096 1320.1n 0.90625 1340n 0.90625 1340.1n 0.88525 1980n 0.87725)
rinp inp_src inp {rin}
rinn inn_src inn {rin}

* References as ladder taps of the largest Thevenin resistance
vrefp refp_src 0 pwl(0 0.88125 660n 0.88125 660.1n 1.1 1320n 1.1 1320.1n 1.31875 1980n 1.31875)
vrefn refn_src 0 pwl(0 1.31875 660n 1.31875 660.1n 1.1 1320n 1.1 1320.1n 0.88125 1980n 0.88125)
rrefp refp_src refp {rref}
rrefn refn_src refn {rref}

xdut clk inp inn refp refn q qb up down nbias vdd vss comparator
.csparam vdd_v = 'vdd'

* Estimated loads: decoder gate and logic bridge on q and qb, one completion gate on up and down
cq q 0 10f
cqb qb 0 10f
cup up 0 5f
cdown down 0 5f

.ic v(q)=0 v(qb)={vdd} v(xdut.xp)={vdd} v(xdut.xn)={vdd}

* Input and reference differences at the sources
bdifference difference 0 v=v(inp_src)-v(inn_src)
breference reference 0 v=v(refp_src)-v(refn_src)

.control
set num_threads=1
save clk q difference reference
tran 10p 1980n
let half = vdd_v/2

* Trip point of each case in mV from its reference difference, less half a step
compose starts values 20e-9 680e-9 1340e-9
let n = 0
foreach name kminus7 kzero kplus7
  let start = starts[n]
  let trip = 1e3
  meas tran trip find v(difference) when v(q)=$&half rise=1 td=$&start
  meas tran reference_now find v(reference) at=$&start
  if trip gt 10
    echo "threshold_$name: q never set, no trip inside the ramp"
  else
    let error_mv = (trip - reference_now)*1000 - 0.25
    echo "threshold_error_${name}_mv = $&error_mv"
  end
  let n = n + 1
end
.endc
.end
