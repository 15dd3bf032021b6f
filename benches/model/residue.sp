Coulisse residue: gain and offset of each coarse segment at the fine decision, whole analog core
.include netlist/coulisse_core.spice
* The coarse inputs are held at the centre of segment C, so the DAC selects level C while the
* main input sets r = -3 and then +3 LSB. Conversion 0 warms up; conversions 1 to 16 take
* segments 0 to 7 in turn. Conversion m samples at 10 + 20m ns.
* The secant through r = +-3 is the nearest two-point line to a cubic residue curve over the
* segment's -4..4, and both points sit on fine thresholds. The DAC levels are read at rest, so
* whatever the DAC has not settled at the fine decision lands in each segment's offset.

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* main input through 200 Ohm, each value set 7 ns before its sampling instant
.param h = '1/128'
Vinp vinp_src 0 pwl( 0 '{vcm}+h*(-31)' 43n '{vcm}+h*(-31)' 43.1n '{vcm}+h*(-25)' 63n '{vcm}+h*(-25)'
+ 63.1n '{vcm}+h*(-23)' 83n '{vcm}+h*(-23)' 83.1n '{vcm}+h*(-17)' 103n '{vcm}+h*(-17)'
+ 103.1n '{vcm}+h*(-15)' 123n '{vcm}+h*(-15)' 123.1n '{vcm}+h*(-9)' 143n '{vcm}+h*(-9)'
+ 143.1n '{vcm}+h*(-7)' 163n '{vcm}+h*(-7)' 163.1n '{vcm}+h*(-1)' 183n '{vcm}+h*(-1)'
+ 183.1n '{vcm}+h*1' 203n '{vcm}+h*1' 203.1n '{vcm}+h*7' 223n '{vcm}+h*7' 223.1n '{vcm}+h*9'
+ 243n '{vcm}+h*9' 243.1n '{vcm}+h*15' 263n '{vcm}+h*15' 263.1n '{vcm}+h*17' 283n '{vcm}+h*17'
+ 283.1n '{vcm}+h*23' 303n '{vcm}+h*23' 303.1n '{vcm}+h*25' 323n '{vcm}+h*25' 323.1n '{vcm}+h*31')
Vinn vinn_src 0 pwl( 0 '{vcm}-h*(-31)' 43n '{vcm}-h*(-31)' 43.1n '{vcm}-h*(-25)' 63n '{vcm}-h*(-25)'
+ 63.1n '{vcm}-h*(-23)' 83n '{vcm}-h*(-23)' 83.1n '{vcm}-h*(-17)' 103n '{vcm}-h*(-17)'
+ 103.1n '{vcm}-h*(-15)' 123n '{vcm}-h*(-15)' 123.1n '{vcm}-h*(-9)' 143n '{vcm}-h*(-9)'
+ 143.1n '{vcm}-h*(-7)' 163n '{vcm}-h*(-7)' 163.1n '{vcm}-h*(-1)' 183n '{vcm}-h*(-1)'
+ 183.1n '{vcm}-h*1' 203n '{vcm}-h*1' 203.1n '{vcm}-h*7' 223n '{vcm}-h*7' 223.1n '{vcm}-h*9'
+ 243n '{vcm}-h*9' 243.1n '{vcm}-h*15' 263n '{vcm}-h*15' 263.1n '{vcm}-h*17' 283n '{vcm}-h*17'
+ 283.1n '{vcm}-h*23' 303n '{vcm}-h*23' 303.1n '{vcm}-h*25' 323n '{vcm}-h*25' 323.1n '{vcm}-h*31')
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* coarse flash input at the centre of each segment, through 200 Ohm
Vcinp cinp_src 0 pwl( 0 '{vcm}+h*(-28)' 63n '{vcm}+h*(-28)' 63.1n '{vcm}+h*(-20)'
+ 103n '{vcm}+h*(-20)' 103.1n '{vcm}+h*(-12)' 143n '{vcm}+h*(-12)' 143.1n '{vcm}+h*(-4)'
+ 183n '{vcm}+h*(-4)' 183.1n '{vcm}+h*4' 223n '{vcm}+h*4' 223.1n '{vcm}+h*12' 263n '{vcm}+h*12'
+ 263.1n '{vcm}+h*20' 303n '{vcm}+h*20' 303.1n '{vcm}+h*28')
Vcinn cinn_src 0 pwl( 0 '{vcm}-h*(-28)' 63n '{vcm}-h*(-28)' 63.1n '{vcm}-h*(-20)'
+ 103n '{vcm}-h*(-20)' 103.1n '{vcm}-h*(-12)' 143n '{vcm}-h*(-12)' 143.1n '{vcm}-h*(-4)'
+ 183n '{vcm}-h*(-4)' 183.1n '{vcm}-h*4' 223n '{vcm}-h*4' 223.1n '{vcm}-h*12' 263n '{vcm}-h*12'
+ 263.1n '{vcm}-h*20' 303n '{vcm}-h*20' 303.1n '{vcm}-h*28')
Rcinp cinp_src coarse_inp 200
Rcinn cinn_src coarse_inn 200

* clock: 0.1 ns edges through an inverter-sized driver, own supply
Vdrv vdrv 0 {vdd}
Vclk clk_src 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
XD1n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1p clk_m clk_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2n clk clk_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2p clk clk_m vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xcore vinp vinn coarse_inp coarse_inn vrefp vrefn clk coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 lclk vdd 0 coulisse_core

* gate load of the logic inputs on lclk, as in the top level
Cl_lclk lclk 0 5f

.csparam vdd_v = 'vdd'
.option klu
.save v(xcore.outp) v(xcore.outn) v(xcore.fclk)
+ v(xcore.sel0) v(xcore.sel1) v(xcore.sel2) v(xcore.sel3) v(xcore.sel4) v(xcore.sel5) v(xcore.sel6) v(xcore.sel7)
+ v(xcore.tap4) v(xcore.tap12) v(xcore.tap20) v(xcore.tap28) v(xcore.tap36) v(xcore.tap44) v(xcore.tap52) v(xcore.tap60)
* A 0.5 ns maximum step; the comparators' own edges still set the step where they switch.
.tran 0.05n 343n 0 0.5n

.control
set num_threads=1
option noinit
run
let half = vdd_v/2
let lsb = 1/64
let warm = 1
let usable = 1
let level = vector(8)*0
let vo = vector(16)*0

* DAC level of each coarse code at rest, tap 8C + 4 against tap 60 - 8C
let code = 0
while code < 8
  let tap_p = 8*code + 4
  let tap_n = 60 - 8*code
  let level[code] = (v(xcore.tap$&tap_p)[0] - v(xcore.tap$&tap_n)[0])/lsb
  let code = code + 1
end

let k = 0
while k < 16
  let m = warm + k
  let code = floor(k/2)
  let tclk = 10e-9 + 20e-9*m
  let tlate = tclk + 15e-9

  * fine decision instant of this conversion
  * Each reading starts from an impossible value, because a failed meas keeps the old one.
  let tfine = -1
  meas tran tfine when v(xcore.fclk)=$&half rise=1 td=$&tclk
  if tfine lt tclk
    let usable = 0
    let tfine = tclk
  end
  if tfine gt tlate
    let usable = 0
  end

  * level C alone must be selected there
  let asserted = 0
  let selected = -1
  foreach c 0 1 2 3 4 5 6 7
    let sel_read = -10
    meas tran sel_read find v(xcore.sel$c) at=$&tfine
    if sel_read lt -1
      let usable = 0
    end
    if sel_read gt half
      let asserted = asserted + 1
      let selected = $c
    end
  end
  if asserted ne 1
    let usable = 0
  end
  if selected ne code
    let usable = 0
  end

  * residue output just before the fine latches fire
  let tread = tfine - 0.1e-9
  let outp_read = -10
  let outn_read = -10
  meas tran outp_read find v(xcore.outp) at=$&tread
  meas tran outn_read find v(xcore.outn) at=$&tread
  if outp_read lt -1
    let usable = 0
  end
  if outn_read lt -1
    let usable = 0
  end
  let vo[k] = outp_read - outn_read

  let r = 6*(k - 2*code) - 3
  let vo_mv = 1000*vo[k]
  echo "conversion $&m: segment $&code, r = $&r LSB, $&asserted select(s) asserted, level $&selected, residue output $&vo_mv mV"
  let k = k + 1
end

* gain and offset of each segment, the offset taken at the segment's DAC level
if usable eq 1
  let code = 0
  while code < 8
    let low = vo[2*code]
    let high = vo[2*code + 1]
    let gain = (high - low)/(6*lsb)
    let centre = 8*code - 28
    let offset_mv = 1000*((low + high)/2 - gain*(centre - level[code])*lsb)
    let offset_lsb = offset_mv/(1000*gain*lsb)
    let dac_level = level[code]
    echo "segment $&code: residue offset $&offset_lsb LSB at the input"
    echo "dac_level_lsb_$&code = $&dac_level"
    echo "residue_gain_$&code = $&gain"
    echo "residue_offset_mv_$&code = $&offset_mv"
    let code = code + 1
  end
else
  echo "a conversion missed its fine decision, its select or its reading, no residue figures"
end
* report the run's CPU
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
