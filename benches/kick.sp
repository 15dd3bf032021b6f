Coulisse kick: ladder taps and residue amplifier outputs while the comparators fire and reset
.include netlist/coulisse_core.spice

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* main and coarse inputs at x = 4 LSB through 200 Ohm
.param h = '1/128'
Vinp vinp_src 0 '{vcm}+h*4'
Vinn vinn_src 0 '{vcm}-h*4'
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200
Vcinp cinp_src 0 '{vcm}+h*4'
Vcinn cinn_src 0 '{vcm}-h*4'
Rcinp cinp_src coarse_inp 200
Rcinn cinn_src coarse_inn 200

* clock: held high to 50 ns, then 0.1 ns edges through an inverter-sized driver, own supply
Vdrv vdrv 0 {vdd}
Vclk clk_src 0 pulse({vdd} 0 50n 0.1n 0.1n 9.9n 20n)
XD1n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1p clk_m clk_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2n clk clk_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2p clk clk_m vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xcore vinp vinn coarse_inp coarse_inn vrefp vrefn clk coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 lclk vdd 0 coulisse_core

* gate load of the logic inputs on lclk, as in the top level
Cl_lclk lclk 0 5f

* start every SR latch with q low, so no latch sits metastable in the operating point
.ic v(coarse0)=0 v(coarse1)=0 v(coarse2)=0 v(coarse3)=0 v(coarse4)=0 v(coarse5)=0 v(coarse6)=0
+ v(fine0)=0 v(fine1)=0 v(fine2)=0 v(fine3)=0 v(fine4)=0 v(fine5)=0 v(fine6)=0 v(fine7)=0
+ v(fine8)=0 v(fine9)=0 v(fine10)=0 v(fine11)=0 v(fine12)=0 v(fine13)=0 v(fine14)=0

.csparam vdd_v = 'vdd'
.option klu
.save v(xcore.tap4) v(xcore.tap8) v(xcore.tap12) v(xcore.tap16) v(xcore.tap20) v(xcore.tap24)
+ v(xcore.tap28) v(xcore.tap32) v(xcore.tap36) v(xcore.tap40) v(xcore.tap44) v(xcore.tap48)
+ v(xcore.tap52) v(xcore.tap56) v(xcore.tap60) v(xcore.outp) v(xcore.outn)
+ v(xcore.cclk) v(xcore.fclk) v(xcore.cnv) v(xcore.sel3) v(xcore.sel4) v(xcore.sel5) v(coarse3) v(coarse4)
.tran 0.05n 130n 0 0.5n

.control
set num_threads=1
run
let half = vdd_v/2
let tidle = 45e-9
let tstart = 50e-9

* decision instants of the four conversions
let ccoarse = vector(4)
let cfine = vector(4)
let cdone = vector(4)
let m = 0
while m < 4
  let tclk = tstart + 20e-9*m
  meas tran tc when v(xcore.cclk)=$&half rise=1 td=$&tclk
  meas tran tf when v(xcore.fclk)=$&half rise=1 td=$&tclk
  meas tran td when v(xcore.cnv)=$&half fall=1 td=$&tf
  let ccoarse[m] = tc
  let cfine[m] = tf
  let cdone[m] = td

  * coarse code 4 and DAC level 4 alone
  let tsel = tf - 0.2e-9
  meas tran c5 find v(coarse4) at=$&tsel
  meas tran c4 find v(coarse3) at=$&tsel
  meas tran s3 find v(xcore.sel3) at=$&tsel
  meas tran s4 find v(xcore.sel4) at=$&tsel
  meas tran s5 find v(xcore.sel5) at=$&tsel
  if c4 lt half
    echo "conversion $&m: c4 did not decide 1 at x = 4 LSB"
    quit 1
  end
  if c5 gt half
    echo "conversion $&m: c5 decided 1 at x = 4 LSB"
    quit 1
  end
  if s4 lt half
    echo "conversion $&m: DAC level 4 not selected"
    quit 1
  end
  if s3 gt half
    echo "conversion $&m: DAC level 3 selected"
    quit 1
  end
  if s5 gt half
    echo "conversion $&m: DAC level 5 selected"
    quit 1
  end
  let tc_ns = (tc - tclk)*1e9
  let tf_ns = (tf - tclk)*1e9
  let td_ns = (td - tclk)*1e9
  echo "conversion $&m: cclk at +$&tc_ns ns, fclk at +$&tf_ns ns, cnv falls at +$&td_ns ns"
  let m = m + 1
end

* Idle is read at 45 ns, where clk has been high since the start: every comparator sits in reset and nothing switches.
* The amplifier outputs are left out here, since sampling moves their common mode away from the tracking value.
let kick_tap = 0
foreach node tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 tap36 tap40 tap44 tap48 tap52 tap56 tap60
  meas tran idle find v(xcore.$node) at=$&tidle
  let worst = 0
  let m = 0
  while m < 4
    let instant = ccoarse[m]
    meas tran level find v(xcore.$node) at=$&instant
    if abs(level - idle) gt worst
      let worst = abs(level - idle)
    end
    let instant = cfine[m]
    meas tran level find v(xcore.$node) at=$&instant
    if abs(level - idle) gt worst
      let worst = abs(level - idle)
    end
    let m = m + 1
  end
  if worst gt kick_tap
    let kick_tap = worst
  end
  let worst_mv = 1000*worst
  echo "$node: idle $&idle V, largest departure at a decision $&worst_mv mV"
end

* Only the fine latches switch between fclk rising and cnv falling, so each node is read against its value
* just before. The amplifier outputs still settle at about 0.6 mV/ns then, so the slope of the nanosecond
* before is taken out.
let kick_fire = 0
foreach node tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 tap36 tap40 tap44 tap48 tap52 tap56 tap60 outp outn
  let worst = 0
  let m = 0
  while m < 4
    let tbefore = cfine[m] - 0.2e-9
    let tafter = cdone[m]
    let tearlier = tbefore - 1e-9
    meas tran before find v(xcore.$node) at=$&tbefore
    meas tran earlier find v(xcore.$node) at=$&tearlier
    let rate = (before - earlier)/1e-9
    let move = abs(v(xcore.$node) - before - rate*(time - tbefore))
    meas tran moved max move from=$&tbefore to=$&tafter
    if moved gt worst
      let worst = moved
    end
    let m = m + 1
  end
  if worst gt kick_fire
    let kick_fire = worst
  end
  let worst_mv = 1000*worst
  echo "$node: largest move while the fine latches fire $&worst_mv mV"
end

let kick_tap_decision_mv = 1000*kick_tap
let kick_fine_fire_mv = 1000*kick_fire
let kick_mv = kick_tap_decision_mv
if kick_fine_fire_mv gt kick_mv
  let kick_mv = kick_fine_fire_mv
end
echo "kick_tap_decision_mv = $&kick_tap_decision_mv"
echo "kick_fine_fire_mv = $&kick_fine_fire_mv"
echo "kick_mv = $&kick_mv"
* The usual awk line loses its fields to ngspice's own $ substitution, so a script prints the CPU.
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
