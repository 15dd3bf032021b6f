* Effective coarse-to-main skew on a fast ramp
* Conversion i sees a differential ramp of 4 LSB/ns that crosses zero delta_i after its
* sampling edge. scripts/skew.tcl turns the rows into the coarse and main-path instants.

.param h = '1/128'
.param slope = 4
.param period = 20n
.param first = 50n

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* clock: 0.1 ns edges through an inverter-sized driver, first sampling edge at 50 ns
Vdrv vdrv 0 {vdd}
Vclk clk_src 0 pulse({vdd} 0 50n 0.1n 0.1n 9.9n 20n)
XD1n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1p clk_m clk_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2n clk clk_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2p clk clk_m vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp segments from 4 ns before to 4 ns after each sampling edge, in LSB at slope LSB/ns,
* delta = 0 for the 2 warm-up conversions, then -1.0 to +1.0 ns
Vinp vinp_src 0 pwl(0 {vcm}
+ 46n '{vcm}+h*slope*(-4-(0.0))' 54n '{vcm}+h*slope*(4-(0.0))' 66n '{vcm}+h*slope*(-4-(0.0))'
+ 74n '{vcm}+h*slope*(4-(0.0))' 86n '{vcm}+h*slope*(-4-(-1.0))' 94n '{vcm}+h*slope*(4-(-1.0))'
+ 106n '{vcm}+h*slope*(-4-(-0.9))' 114n '{vcm}+h*slope*(4-(-0.9))' 126n '{vcm}+h*slope*(-4-(-0.8))'
+ 134n '{vcm}+h*slope*(4-(-0.8))' 146n '{vcm}+h*slope*(-4-(-0.7))' 154n '{vcm}+h*slope*(4-(-0.7))'
+ 166n '{vcm}+h*slope*(-4-(-0.6))' 174n '{vcm}+h*slope*(4-(-0.6))' 186n '{vcm}+h*slope*(-4-(-0.5))'
+ 194n '{vcm}+h*slope*(4-(-0.5))' 206n '{vcm}+h*slope*(-4-(-0.4))' 214n '{vcm}+h*slope*(4-(-0.4))'
+ 226n '{vcm}+h*slope*(-4-(-0.3))' 234n '{vcm}+h*slope*(4-(-0.3))' 246n '{vcm}+h*slope*(-4-(-0.2))'
+ 254n '{vcm}+h*slope*(4-(-0.2))' 266n '{vcm}+h*slope*(-4-(-0.1))' 274n '{vcm}+h*slope*(4-(-0.1))'
+ 286n '{vcm}+h*slope*(-4-(0.0))' 294n '{vcm}+h*slope*(4-(0.0))' 306n '{vcm}+h*slope*(-4-(0.1))'
+ 314n '{vcm}+h*slope*(4-(0.1))' 326n '{vcm}+h*slope*(-4-(0.2))' 334n '{vcm}+h*slope*(4-(0.2))'
+ 346n '{vcm}+h*slope*(-4-(0.3))' 354n '{vcm}+h*slope*(4-(0.3))' 366n '{vcm}+h*slope*(-4-(0.4))'
+ 374n '{vcm}+h*slope*(4-(0.4))' 386n '{vcm}+h*slope*(-4-(0.5))' 394n '{vcm}+h*slope*(4-(0.5))'
+ 406n '{vcm}+h*slope*(-4-(0.6))' 414n '{vcm}+h*slope*(4-(0.6))' 426n '{vcm}+h*slope*(-4-(0.7))'
+ 434n '{vcm}+h*slope*(4-(0.7))' 446n '{vcm}+h*slope*(-4-(0.8))' 454n '{vcm}+h*slope*(4-(0.8))'
+ 466n '{vcm}+h*slope*(-4-(0.9))' 474n '{vcm}+h*slope*(4-(0.9))' 486n '{vcm}+h*slope*(-4-(1.0))'
+ 494n '{vcm}+h*slope*(4-(1.0))')
Vinn vinn_src 0 pwl(0 {vcm}
+ 46n '{vcm}-h*slope*(-4-(0.0))' 54n '{vcm}-h*slope*(4-(0.0))' 66n '{vcm}-h*slope*(-4-(0.0))'
+ 74n '{vcm}-h*slope*(4-(0.0))' 86n '{vcm}-h*slope*(-4-(-1.0))' 94n '{vcm}-h*slope*(4-(-1.0))'
+ 106n '{vcm}-h*slope*(-4-(-0.9))' 114n '{vcm}-h*slope*(4-(-0.9))' 126n '{vcm}-h*slope*(-4-(-0.8))'
+ 134n '{vcm}-h*slope*(4-(-0.8))' 146n '{vcm}-h*slope*(-4-(-0.7))' 154n '{vcm}-h*slope*(4-(-0.7))'
+ 166n '{vcm}-h*slope*(-4-(-0.6))' 174n '{vcm}-h*slope*(4-(-0.6))' 186n '{vcm}-h*slope*(-4-(-0.5))'
+ 194n '{vcm}-h*slope*(4-(-0.5))' 206n '{vcm}-h*slope*(-4-(-0.4))' 214n '{vcm}-h*slope*(4-(-0.4))'
+ 226n '{vcm}-h*slope*(-4-(-0.3))' 234n '{vcm}-h*slope*(4-(-0.3))' 246n '{vcm}-h*slope*(-4-(-0.2))'
+ 254n '{vcm}-h*slope*(4-(-0.2))' 266n '{vcm}-h*slope*(-4-(-0.1))' 274n '{vcm}-h*slope*(4-(-0.1))'
+ 286n '{vcm}-h*slope*(-4-(0.0))' 294n '{vcm}-h*slope*(4-(0.0))' 306n '{vcm}-h*slope*(-4-(0.1))'
+ 314n '{vcm}-h*slope*(4-(0.1))' 326n '{vcm}-h*slope*(-4-(0.2))' 334n '{vcm}-h*slope*(4-(0.2))'
+ 346n '{vcm}-h*slope*(-4-(0.3))' 354n '{vcm}-h*slope*(4-(0.3))' 366n '{vcm}-h*slope*(-4-(0.4))'
+ 374n '{vcm}-h*slope*(4-(0.4))' 386n '{vcm}-h*slope*(-4-(0.5))' 394n '{vcm}-h*slope*(4-(0.5))'
+ 406n '{vcm}-h*slope*(-4-(0.6))' 414n '{vcm}-h*slope*(4-(0.6))' 426n '{vcm}-h*slope*(-4-(0.7))'
+ 434n '{vcm}-h*slope*(4-(0.7))' 446n '{vcm}-h*slope*(-4-(0.8))' 454n '{vcm}-h*slope*(4-(0.8))'
+ 466n '{vcm}-h*slope*(-4-(0.9))' 474n '{vcm}-h*slope*(4-(0.9))' 486n '{vcm}-h*slope*(-4-(1.0))'
+ 494n '{vcm}-h*slope*(4-(1.0))')
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

Xcore vinp vinn vinp vinn vrefp vrefn clk coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 lclk vdd 0 coulisse_core
Clclk lclk 0 10f

.option klu
.save v(coarse0) v(coarse1) v(coarse2) v(coarse3) v(coarse4) v(coarse5) v(coarse6)
+ v(xcore.outp) v(xcore.outn) v(xcore.fclk)
.tran 0.05n 515n

.control
set num_threads=1
run
let lsb = 15.625e-3
let half = @vdd[dc]/2
echo "slope_lsb_per_ns = 4"

* coarse decision and held input of every conversion
* columns: conversion, delta in ns, c4, DAC level in LSB, residue in LSB at the fine decision
let i = 2
while i < 23
  let delta_ns = (i - 12)*0.1
  let tedge = 50e-9 + i*20e-9
  let tread = tedge + 9e-9
  let level = -28
  foreach k 0 1 2 3 4 5 6
    meas tran qk find v(coarse$k) at=$&tread
    if qk gt half
      let level = level + 8
    end
  end
  meas tran q4 find v(coarse3) at=$&tread
  let tfine = 0
  meas tran tfine when v(xcore.fclk)=$&half rise=1 td=$&tedge
  if tfine lt tedge
    echo "conversion $&i: no fine clock"
    quit 1
  end
  meas tran op find v(xcore.outp) at=$&tfine
  meas tran on find v(xcore.outn) at=$&tfine
  let residue = (op - on)/(4*lsb)
  let c4 = q4 gt half
  echo "row $&i $&delta_ns $&c4 $&level $&residue"
  let i = i + 1
end
.endc
