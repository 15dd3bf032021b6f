Coulisse gain: overall residue gain at the fine decision instant over r = -7.5..7.5
.include netlist/coulisse_core.spice
* The coarse flash is fed at x = 4 LSB, the centre of coarse segment 4, so the DAC
* always selects its +4 LSB level, and the sampled input x = 4 + r sets the residue.
* Conversions 0..2 warm up at r = 0, 4 and 7.5; conversions 3..7 take r = -7.5, 4, 0, -4
* and 7.5, so both signs follow both signs. Sampling instants fall at 10 + 20m ns.

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* sampled input through 200 Ohm, each value set 7 ns before its sampling instant
.param h = '1/128'
.param x0 = 4  x1 = 8  x2 = 11.5  x3 = -3.5  x4 = 8  x5 = 4  x6 = 0  x7 = 11.5
Vinp vinp_src 0 pwl(0 '{vcm}+h*x0' 23n '{vcm}+h*x0' 23.1n '{vcm}+h*x1' 43n '{vcm}+h*x1' 43.1n '{vcm}+h*x2'
+ 63n '{vcm}+h*x2' 63.1n '{vcm}+h*x3' 83n '{vcm}+h*x3' 83.1n '{vcm}+h*x4' 103n '{vcm}+h*x4' 103.1n '{vcm}+h*x5'
+ 123n '{vcm}+h*x5' 123.1n '{vcm}+h*x6' 143n '{vcm}+h*x6' 143.1n '{vcm}+h*x7')
Vinn vinn_src 0 pwl(0 '{vcm}-h*x0' 23n '{vcm}-h*x0' 23.1n '{vcm}-h*x1' 43n '{vcm}-h*x1' 43.1n '{vcm}-h*x2'
+ 63n '{vcm}-h*x2' 63.1n '{vcm}-h*x3' 83n '{vcm}-h*x3' 83.1n '{vcm}-h*x4' 103n '{vcm}-h*x4' 103.1n '{vcm}-h*x5'
+ 123n '{vcm}-h*x5' 123.1n '{vcm}-h*x6' 143n '{vcm}-h*x6' 143.1n '{vcm}-h*x7')
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* coarse flash input, the centre of segment 4, through 200 Ohm
Vcinp cinp_src 0 '{vcm}+h*4'
Vcinn cinn_src 0 '{vcm}-h*4'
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
.save v(xcore.outp) v(xcore.outn) v(xcore.resp) v(xcore.resn) v(xcore.fclk) v(xcore.tap32)
+ v(xcore.sel0) v(xcore.sel1) v(xcore.sel2) v(xcore.sel3) v(xcore.sel4) v(xcore.sel5) v(xcore.sel6) v(xcore.sel7)
* A 0.5 ns maximum step; the comparators' own edges still set the step where they switch.
.tran 0.05n 163n 0 0.5n

.control
set num_threads=1
run
let half = vdd_v/2
let lsb = 1/64
let residue = vector(8)
let residue[0] = 0
let residue[1] = 4
let residue[2] = 7.5
let residue[3] = -7.5
let residue[4] = 4
let residue[5] = 0
let residue[6] = -4
let residue[7] = 7.5
let vo = vector(8)*0
let vi = vector(8)*0
let settle = vector(8)*0
let odiff = v(xcore.outp) - v(xcore.outn)
let idiff = v(xcore.resp) - v(xcore.resn)

let m = 3
while m < 8
  let tclk = 10e-9 + 20e-9*m

  * fine decision instant; DAC level 4 alone must be selected there
  meas tran tfine when v(xcore.fclk)=$&half rise=1 td=$&tclk
  foreach c 0 1 2 3 4 5 6 7
    meas tran level find v(xcore.sel$c) at=$&tfine
    if level gt half
      if $c ne 4
        echo "conversion $&m: DAC level $c selected, the residue is not the one set"
        quit 1
      end
    else
      if $c eq 4
        echo "conversion $&m: DAC level 4 not selected at the fine decision"
        quit 1
      end
    end
  end

  * residue output just before the fine latches fire, and 1 and 2 ns earlier
  let tread = tfine - 0.1e-9
  let tone = tread - 1e-9
  let ttwo = tread - 2e-9
  meas tran v3 find odiff at=$&tread
  meas tran v2 find odiff at=$&tone
  meas tran v1 find odiff at=$&ttwo
  let vo[m] = v3
  meas tran vin find idiff at=$&tread
  let vi[m] = vin
  meas tran cmp find v(xcore.outp) at=$&tread
  meas tran cmn find v(xcore.outn) at=$&tread
  meas tran cmr find v(xcore.tap32) at=$&tread
  let cm_mv = 1000*((cmp + cmn)/2 - cmr)
  meas tran inp_read find v(xcore.resp) at=$&tread
  meas tran inn_read find v(xcore.resn) at=$&tread
  let incm = (inp_read + inn_read)/2

  * single-pole extrapolation of the final value from the three readings
  let step_late = v3 - v2
  let step_early = v2 - v1
  if abs(step_early - step_late) gt 1e-6
    let final = v3 + step_late*step_late/(step_early - step_late)
    if abs(final) gt 1e-3
      let settle[m] = 100*(final - v3)/final
    end
  end
  let vo_mv = 1000*v3
  let settle_pct = settle[m]
  let r = residue[m]
  echo "conversion $&m: r = $&r LSB, output $&vo_mv mV, left to settle $&settle_pct %, output common mode $&cm_mv mV from tap32, input common mode $&incm V"
  let m = m + 1
end

* overall gain alpha x A at each residue, about the output at r = 0
let gain_min = 100
let gain_max = 0
foreach m 3 4 6 7
  let gain = (vo[$m] - vo[5])/(residue[$m]*lsb)
  let r = residue[$m]
  let share = -(vi[$m] - vi[5])/(residue[$m]*lsb)
  let amp = -(vo[$m] - vo[5])/(vi[$m] - vi[5])
  echo "conversion $m: r = $&r LSB, overall gain $&gain, capacitive share $&share, amplifier gain $&amp"
  if gain lt gain_min
    let gain_min = gain
  end
  if gain gt gain_max
    let gain_max = gain
  end
end
let offset_lsb = vo[5]/(4*lsb)
echo "output_offset_lsb = $&offset_lsb"
let settle_low = settle[3]
let settle_high = settle[7]
echo "settle_error_pct_r_minus7p5 = $&settle_low"
echo "settle_error_pct_r_plus7p5 = $&settle_high"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
