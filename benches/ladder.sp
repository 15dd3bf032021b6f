Coulisse ladder: DAC settling and midpoint at worst-case inputs
.include netlist/coulisse_core.spice
.include netlist/coulisse.spice

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* inputs, in LSB, for conversions 2..9 (0 and 1 warm up); conversion m samples at 50 + 20m ns
* and its input is set 7 ns before. The clock is held for the first 50 ns, so the idle values
* of the ladder are read with the clock stopped.
*   -31.9 and 31.9   end segments, largest tap distance from mid-scale
*   -24.1, 23.9      just past a coarse threshold, one coarse step of DAC travel
*   0.0              both inputs exactly on c4's threshold
*   4.01             residue 0.6 mV from f0's threshold at the amplifier output
*   7.8, 7.9         mid-segment code 39 and the top of segment 4
.param h = '1/128'
.param x0 = -31.9  x1 = -24.1  x2 = 0.0  x3 = 4.01  x4 = 7.8  x5 = 7.9  x6 = 23.9  x7 = 31.9
Vinp vinp_src 0 pwl(0 '{vcm}+h*x0' 103n '{vcm}+h*x0' 103.1n '{vcm}+h*x1' 123n '{vcm}+h*x1' 123.1n '{vcm}+h*x2'
+ 143n '{vcm}+h*x2' 143.1n '{vcm}+h*x3' 163n '{vcm}+h*x3' 163.1n '{vcm}+h*x4' 183n '{vcm}+h*x4'
+ 183.1n '{vcm}+h*x5' 203n '{vcm}+h*x5' 203.1n '{vcm}+h*x6' 223n '{vcm}+h*x6' 223.1n '{vcm}+h*x7')
Vinn vinn_src 0 pwl(0 '{vcm}-h*x0' 103n '{vcm}-h*x0' 103.1n '{vcm}-h*x1' 123n '{vcm}-h*x1' 123.1n '{vcm}-h*x2'
+ 143n '{vcm}-h*x2' 143.1n '{vcm}-h*x3' 163n '{vcm}-h*x3' 163.1n '{vcm}-h*x4' 183n '{vcm}-h*x4'
+ 183.1n '{vcm}-h*x5' 203n '{vcm}-h*x5' 203.1n '{vcm}-h*x6' 223n '{vcm}-h*x6' 223.1n '{vcm}-h*x7')
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* clock: 0.1 ns edges through an inverter-sized driver, own supply
Vdrv vdrv 0 {vdd}
Vclk clk_src 0 pulse({vdd} 0 50n 0.1n 0.1n 9.9n 20n)
XD1n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1p clk_m clk_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2n clk clk_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2p clk clk_m vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.csparam vdd_v = 'vdd'
Vrstn rst_n 0 pwl(0 0 65n 0 65.1n {vdd})

Xadc vinp vinn vrefp vrefn clk rst_n code0 code1 code2 code3 code4 code5 vdd 0 coulisse

.option klu
.save v(xadc.xcore.tap4) v(xadc.xcore.tap8) v(xadc.xcore.tap12) v(xadc.xcore.tap16)
+ v(xadc.xcore.tap20) v(xadc.xcore.tap24) v(xadc.xcore.tap28) v(xadc.xcore.tap32) v(xadc.xcore.tap36)
+ v(xadc.xcore.tap40) v(xadc.xcore.tap44) v(xadc.xcore.tap48) v(xadc.xcore.tap52) v(xadc.xcore.tap56)
+ v(xadc.xcore.tap60) v(xadc.xcore.sel0) v(xadc.xcore.sel1) v(xadc.xcore.sel2) v(xadc.xcore.sel3)
+ v(xadc.xcore.sel4) v(xadc.xcore.sel5) v(xadc.xcore.sel6) v(xadc.xcore.sel7) v(xadc.xcore.up1)
+ v(xadc.xcore.up2) v(xadc.xcore.up3) v(xadc.xcore.up4) v(xadc.xcore.up5) v(xadc.xcore.up6)
+ v(xadc.xcore.up7) v(xadc.xcore.down1) v(xadc.xcore.down2) v(xadc.xcore.down3) v(xadc.xcore.down4)
+ v(xadc.xcore.down5) v(xadc.xcore.down6) v(xadc.xcore.down7) v(xadc.xcore.dacp) v(xadc.xcore.dacn)
+ v(xadc.xcore.fclk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
* A 0.5 ns maximum step; the comparators' own edges still set the step where they switch.
.tran 0.05n 270n 0 0.5n

.control
* ngspice cuts trtol to 1 once a deck holds XSPICE devices, which triples the time points;
* xtrtol puts back its usual 7.
set num_threads=1
set xtrtol=7
run
let lsb = 1/64
let half = vdd_v/2
let dac_worst = 0
let mid_worst = 0

* idle values with the clock stopped
let trest = 45e-9
meas tran mid_rest find v(xadc.xcore.tap32) at=$&trest
let mid_rest_v = mid_rest
echo "tap32_idle_v = $&mid_rest_v"

let m = 2
while m < 10
  let tclk = 50e-9 + m*20e-9
  let tend = tclk + 9e-9

  * selected DAC level, from the select lines mid-conversion
  let tsel = tclk + 6e-9
  let csel = -1
  let nsel = 0
  foreach c 0 1 2 3 4 5 6 7
    meas tran selv find v(xadc.xcore.sel$c) at=$&tsel
    if selv gt half
      let csel = $c
      let nsel = nsel + 1
    end
  end
  if nsel ne 1
    echo "conversion $&m: $&nsel DAC selects asserted"
    quit 1
  end
  let tapa = 8*csel + 4
  let tapb = 60 - 8*csel
  meas tran va_rest find v(xadc.xcore.tap$&tapa) at=$&trest
  meas tran vb_rest find v(xadc.xcore.tap$&tapb) at=$&trest
  let dac_rest = va_rest - vb_rest

  * coarse decision: the last of the seven comparators to assert up or down
  let tdec = 0
  foreach k 1 2 3 4 5 6 7
    let tk = tend
    let tup = 1
    let tdn = 1
    meas tran tup when v(xadc.xcore.up$k)=$&half rise=1 td=$&tclk
    meas tran tdn when v(xadc.xcore.down$k)=$&half rise=1 td=$&tclk
    if tup lt tk
      let tk = tup
    end
    if tdn lt tk
      let tk = tdn
    end
    if tk gt tdec
      let tdec = tk
    end
  end
  * a comparator balanced on its threshold may not decide; the decoder's fallback then applies the tap
  if tdec ge tend
    let tselr = 1
    meas tran tselr when v(xadc.xcore.sel$&csel)=$&half rise=1 td=$&tclk
    let tdec = tselr
    echo "conversion $&m: a coarse comparator did not decide, select by fallback"
  end

  * DAC error 4 ns after the decision
  let tchk = tdec + 4e-9
  meas tran dp find v(xadc.xcore.dacp) at=$&tchk
  meas tran dn find v(xadc.xcore.dacn) at=$&tchk
  let dac_err = abs(dp - dn - dac_rest)/lsb
  if dac_err gt dac_worst
    let dac_worst = dac_err
  end

  * midpoint at the fine decision instant
  meas tran tfine when v(xadc.xcore.fclk)=$&half rise=1 td=$&tclk
  meas tran mid_f find v(xadc.xcore.tap32) at=$&tfine
  let mid_err = abs(mid_f - mid_rest_v)/lsb
  if mid_err gt mid_worst
    let mid_worst = mid_err
  end

  * code, registered 30 ns after the sampling edge
  let tread = tclk + 38e-9
  let code = 0
  foreach b 5 4 3 2 1 0
    meas tran bit find v(code$b) at=$&tread
    let code = 2*code + (bit gt half)
  end
  let tdec_ns = (tdec - tclk)*1e9
  if m eq 4
    echo "code_on_c4_threshold = $&code"
  end
  if m eq 5
    echo "code_near_f0_threshold = $&code"
  end
  if m eq 6
    echo "code_at_7p8_lsb = $&code"
  end
  echo "conversion $&m: C = $&csel, decision at $&tdec_ns ns, DAC error $&dac_err LSB, midpoint $&mid_err LSB, code $&code"
  let m = m + 1
end
echo "dac_error_lsb = $&dac_worst"
echo "mid_error_lsb = $&mid_worst"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
