Comparator threshold against reference difference and input common mode

* Corner: tt. For another corner change the .lib section, .temp and vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 rref=2.3k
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
vgnd vss 0 0

* Clock, 50 MHz, high half evaluates
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
xdrv clk_src clk vdd vss driver

* Nine cases of vref and input common mode, 1.8 us each: hold 25 mV below the
* threshold to clear q, then ramp 40 mV in 80 cycles, 0.5 mV a cycle
* cases (vref mV, input cm V): (0, 1.1), (250, 1.1), (-250, 1.1), (437.5, 1.1), (-437.5, 1.1), (437.5, 1.09), (-437.5, 1.09), (437.5, 1.11), (-437.5, 1.11)
vinp inp_src 0 pwl(0 1.0875 100n 1.09 1700n 1.11 1800n 1.11 1802n 1.2125 1900n 1.215 3500n 1.235 3600n 1.235 3602n 0.9625 3700n 0.965 5300n 0.985 5400n 0.985 5402n 1.30625 5500n 1.30875 7100n 1.32875 7200n 1.32875 7202n 0.86875 7300n 0.87125 8900n 0.89125 9000n 0.89125 9002n 1.29625 9100n 1.29875 10700n 1.31875 10800n 1.31875 10802n 0.85875 10900n 0.86125 12500n 0.88125 12600n 0.88125 12602n 1.31625 12700n 1.31875 14300n 1.33875 14400n 1.33875 14402n 0.87875 14500n 0.88125 16100n 0.90125 16200n 0.90125)
vinn inn_src 0 pwl(0 1.1125 100n 1.11 1700n 1.09 1800n 1.09 1802n 0.9875 1900n 0.985 3500n 0.965 3600n 0.965 3602n 1.2375 3700n 1.235 5300n 1.215 5400n 1.215 5402n 0.89375 5500n 0.89125 7100n 0.87125 7200n 0.87125 7202n 1.33125 7300n 1.32875 8900n 1.30875 9000n 1.30875 9002n 0.88375 9100n 0.88125 10700n 0.86125 10800n 0.86125 10802n 1.32125 10900n 1.31875 12500n 1.29875 12600n 1.29875 12602n 0.90375 12700n 0.90125 14300n 0.88125 14400n 0.88125 14402n 1.34125 14500n 1.33875 16100n 1.31875 16200n 1.31875)
rinp inp_src inp 200
rinn inn_src inn 200

* References as ladder taps of the largest Thevenin resistance, common mode 1.1 V
vrefp refp_src 0 pwl(0 1.1 1802n 1.1 1802.1n 1.225 3602n 1.225 3602.1n 0.975 5402n 0.975 5402.1n 1.31875 7202n 1.31875 7202.1n 0.88125 9002n 0.88125 9002.1n 1.31875 10802n 1.31875 10802.1n 0.88125 12602n 0.88125 12602.1n 1.31875 14402n 1.31875 14402.1n 0.88125)
vrefn refn_src 0 pwl(0 1.1 1802n 1.1 1802.1n 0.975 3602n 0.975 3602.1n 1.225 5402n 1.225 5402.1n 0.88125 7202n 0.88125 7202.1n 1.31875 9002n 1.31875 9002.1n 0.88125 10802n 0.88125 10802.1n 1.31875 12602n 1.31875 12602.1n 0.88125 14402n 0.88125 14402.1n 1.31875)
rrefp refp_src refp {rref}
rrefn refn_src refn {rref}

xdut clk inp inn refp refn q qb up down vdd vss comparator

* Estimated loads: decoder gate and logic bridge on q and qb, one completion gate on up and down
cq q 0 10f
cqb qb 0 10f
cup up 0 5f
cdown down 0 5f

.ic v(q)=0 v(qb)={vdd} v(xdut.xp)={vdd} v(xdut.xn)={vdd}

* Trip point per case, from the input at the flip less half a step, in mV from vref
.meas tran trip0 find par('v(inp_src)-v(inn_src)') when v(q)='vdd/2' rise=1 td=100n
.meas tran error0 param='(trip0-0)*1000-0.25'
.meas tran trip1 find par('v(inp_src)-v(inn_src)') when v(q)='vdd/2' rise=1 td=1900n
.meas tran error1 param='(trip1-0.25)*1000-0.25'
.meas tran trip2 find par('v(inp_src)-v(inn_src)') when v(q)='vdd/2' rise=1 td=3700n
.meas tran error2 param='(trip2--0.25)*1000-0.25'
.meas tran trip3 find par('v(inp_src)-v(inn_src)') when v(q)='vdd/2' rise=1 td=5500n
.meas tran error3 param='(trip3-0.4375)*1000-0.25'
.meas tran trip4 find par('v(inp_src)-v(inn_src)') when v(q)='vdd/2' rise=1 td=7300n
.meas tran error4 param='(trip4--0.4375)*1000-0.25'
.meas tran trip5 find par('v(inp_src)-v(inn_src)') when v(q)='vdd/2' rise=1 td=9100n
.meas tran error5 param='(trip5-0.4375)*1000-0.25'
.meas tran trip6 find par('v(inp_src)-v(inn_src)') when v(q)='vdd/2' rise=1 td=10900n
.meas tran error6 param='(trip6--0.4375)*1000-0.25'
.meas tran trip7 find par('v(inp_src)-v(inn_src)') when v(q)='vdd/2' rise=1 td=12700n
.meas tran error7 param='(trip7-0.4375)*1000-0.25'
.meas tran trip8 find par('v(inp_src)-v(inn_src)') when v(q)='vdd/2' rise=1 td=14500n
.meas tran error8 param='(trip8--0.4375)*1000-0.25'

.control
set num_threads=1
save clk q inp_src inn_src
tran 10p 16.2u
.endc
.end
