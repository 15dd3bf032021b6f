Comparator decision time at 1 mV overdrive and supply current

* Corner: tt. The comparator-char target rewrites the .lib, .temp and vdd lines for the other corners.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vcm=1.1 rref=2.3k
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

* Supplies, the comparator on its own so its current can be read
vsup vdd 0 {vdd}
vcore vdd_dut 0 {vdd}
vgnd vss 0 0
xbias nbias vcma vdd vss bias

* Clock held low for 50 ns to read the static current, then 50 MHz rising at 50 ns + 20 ns n
vclk clk_src 0 pulse(0 {vdd} 50n 0.1n 0.1n 9.9n 20n)
xdrv clk_src clk vdd vss driver

* Overdrive of 1 mV, alternating sign each cycle, set 8 ns before the edge
vinp inp_src 0 pwl(0 {vcm+0.5m} 62n {vcm+0.5m} 62.1n {vcm-0.5m} 82n {vcm-0.5m} 82.1n {vcm+0.5m} 102n {vcm+0.5m} 102.1n {vcm-0.5m} 122n {vcm-0.5m} 122.1n {vcm+0.5m} 142n {vcm+0.5m} 142.1n {vcm-0.5m})
vinn inn_src 0 pwl(0 {vcm-0.5m} 62n {vcm-0.5m} 62.1n {vcm+0.5m} 82n {vcm+0.5m} 82.1n {vcm-0.5m} 102n {vcm-0.5m} 102.1n {vcm+0.5m} 122n {vcm+0.5m} 122.1n {vcm-0.5m} 142n {vcm-0.5m} 142.1n {vcm+0.5m})
rinp inp_src inp 200
rinn inn_src inn 200

* References as ladder taps of the largest Thevenin resistance
vrefp refp_src 0 {vcm}
vrefn refn_src 0 {vcm}
rrefp refp_src refp {rref}
rrefn refn_src refn {rref}

xdut clk inp inn refp refn q qb up down nbias vdd_dut vss comparator
.csparam vdd_v = 'vdd'

* Estimated loads: decoder gate and logic bridge on q and qb, one completion gate on up and down
cq q 0 10f
cqb qb 0 10f
cup up 0 5f
cdown down 0 5f

* Start the latch opposite to the first decision
.ic v(q)=0 v(qb)={vdd} v(xdut.xp)={vdd} v(xdut.xn)={vdd}

.control
set num_threads=1
save clk q qb up down vcore#branch
tran 5p 170n
let half = vdd_v/2

* Static current with the clock stopped, and the average over six clocked cycles
meas tran idle avg i(vcore) from=30e-9 to=48e-9
meas tran clocked avg i(vcore) from=50e-9 to=170e-9
let static_current_ua = -idle*1e6
let clocked_current_ua = -clocked*1e6
echo "static_current_ua = $&static_current_ua"
echo "clocked_current_ua = $&clocked_current_ua"

* Delay from each rising clock edge to the flag that completes it, q or qb by the sign
let worst_flag = 0
let worst_latch = 0
let misses = 0
let n = 1
while n < 7
  let edge = 50e-9 + (n - 1)*20e-9 - 1e-9
  let stop = edge + 9e-9
  meas tran tedge when v(clk)=$&half rise=1 td=$&edge
  let odd = n - 2*floor(n/2)
  let tflag = 1
  let tlatch = 1
  if odd eq 1
    meas tran tflag when v(up)=$&half rise=1 td=$&edge
    meas tran tlatch when v(q)=$&half rise=1 td=$&edge
  else
    meas tran tflag when v(down)=$&half rise=1 td=$&edge
    meas tran tlatch when v(qb)=$&half rise=1 td=$&edge
  end
  if tflag gt stop
    let misses = misses + 1
  else
    if tflag - tedge gt worst_flag
      let worst_flag = tflag - tedge
    end
    if tlatch - tedge gt worst_latch
      let worst_latch = tlatch - tedge
    end
  end
  let n = n + 1
end
let decision_ns = worst_flag*1e9
let latch_ns = worst_latch*1e9
echo "decision_1mv_ns = $&decision_ns"
echo "latch_1mv_ns = $&latch_ns"
echo "missed_decisions = $&misses"
.endc
.end
