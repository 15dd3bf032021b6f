Coulisse ladder_dac: DAC step from the precharged input onto one tap pair

* supplies, and references through 20 Ohm
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* Eight cases of 40 ns. Within each, the input changes at 0.5 ns, the top plates are reset
* from 0.5 to 19.6 ns, the precharge gates conduct from 1 to 20.1 ns and one select is
* asserted from 22 to 38 ns. The level of C is 8C - 28 LSB, and each input x lies 9 LSB
* above or below it.
*   case    0    1    2    3    4    5    6    7
*   C       0    7    2    2    5    5    3    4
*   x      -19  19   -3  -21   3   21    5   -5
.param h = '1/128'
.param x0 = -19 x1 = 19 x2 = -3 x3 = -21 x4 = 3 x5 = 21 x6 = 5 x7 = -5
Vinp vinp_src 0 pwl(0 '{vcm}+h*x0' 40.5n '{vcm}+h*x0' 40.6n '{vcm}+h*x1' 80.5n '{vcm}+h*x1' 80.6n '{vcm}+h*x2'
+ 120.5n '{vcm}+h*x2' 120.6n '{vcm}+h*x3' 160.5n '{vcm}+h*x3' 160.6n '{vcm}+h*x4' 200.5n '{vcm}+h*x4'
+ 200.6n '{vcm}+h*x5' 240.5n '{vcm}+h*x5' 240.6n '{vcm}+h*x6' 280.5n '{vcm}+h*x6' 280.6n '{vcm}+h*x7')
Vinn vinn_src 0 pwl(0 '{vcm}-h*x0' 40.5n '{vcm}-h*x0' 40.6n '{vcm}-h*x1' 80.5n '{vcm}-h*x1' 80.6n '{vcm}-h*x2'
+ 120.5n '{vcm}-h*x2' 120.6n '{vcm}-h*x3' 160.5n '{vcm}-h*x3' 160.6n '{vcm}-h*x4' 200.5n '{vcm}-h*x4'
+ 200.6n '{vcm}-h*x5' 240.5n '{vcm}-h*x5' 240.6n '{vcm}-h*x6' 280.5n '{vcm}-h*x6' 280.6n '{vcm}-h*x7')
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* two-inverter driver, the last stage sized as the DAC decoder's select outputs
.subckt driver in out vdrv
XN1 mid in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 mid in vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 out mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2 out mid vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends

* precharge phase, 0.1 ns edges into the drivers
Vtrk trk_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 19n 40n)
Vtrkb trk_b_src 0 pulse({vdd} 0 1n 0.1n 0.1n 19n 40n)
Xtrk trk_src trk vdrv driver
Xtrkb trk_b_src trk_b vdrv driver

* selects: C = 0 in case 0, 7 in 1, 2 in 2 and 3, 5 in 4 and 5, 3 in 6, 4 in 7
.param hi = {vdd}
Vs0 s0 0 pwl(0 0 22n 0 22.1n hi 38n hi 38.1n 0)
Vs7 s7 0 pwl(0 0 62n 0 62.1n hi 78n hi 78.1n 0)
Vs2 s2 0 pwl(0 0 102n 0 102.1n hi 118n hi 118.1n 0 142n 0 142.1n hi 158n hi 158.1n 0)
Vs5 s5 0 pwl(0 0 182n 0 182.1n hi 198n hi 198.1n 0 222n 0 222.1n hi 238n hi 238.1n 0)
Vs3 s3 0 pwl(0 0 262n 0 262.1n hi 278n hi 278.1n 0)
Vs4 s4 0 pwl(0 0 302n 0 302.1n hi 318n hi 318.1n 0)
Vs1 s1 0 0
Vs6 s6 0 0
Vsb0 sb0 0 pwl(0 hi 22n hi 22.1n 0 38n 0 38.1n hi)
Vsb7 sb7 0 pwl(0 hi 62n hi 62.1n 0 78n 0 78.1n hi)
Vsb2 sb2 0 pwl(0 hi 102n hi 102.1n 0 118n 0 118.1n hi 142n hi 142.1n 0 158n 0 158.1n hi)
Vsb5 sb5 0 pwl(0 hi 182n hi 182.1n 0 198n 0 198.1n hi 222n hi 222.1n 0 238n 0 238.1n hi)
Vsb3 sb3 0 pwl(0 hi 262n hi 262.1n 0 278n 0 278.1n hi)
Vsb4 sb4 0 pwl(0 hi 302n hi 302.1n 0 318n 0 318.1n hi)
Vsb1 sb1 0 {vdd}
Vsb6 sb6 0 {vdd}
Xd0 s0 sel0 vdrv driver
Xd1 s1 sel1 vdrv driver
Xd2 s2 sel2 vdrv driver
Xd3 s3 sel3 vdrv driver
Xd4 s4 sel4 vdrv driver
Xd5 s5 sel5 vdrv driver
Xd6 s6 sel6 vdrv driver
Xd7 s7 sel7 vdrv driver
Xdb0 sb0 sel_b0 vdrv driver
Xdb1 sb1 sel_b1 vdrv driver
Xdb2 sb2 sel_b2 vdrv driver
Xdb3 sb3 sel_b3 vdrv driver
Xdb4 sb4 sel_b4 vdrv driver
Xdb5 sb5 sel_b5 vdrv driver
Xdb6 sb6 sel_b6 vdrv driver
Xdb7 sb7 sel_b7 vdrv driver

Xdac vrefp vrefn vinp vinn trk trk_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 dacp dacn
+ tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 tap36 tap40 tap44 tap48 tap52 tap56 tap60 vdd 0 ladder_dac

* Sampling capacitors as the load, in hold. Their top plates are reset to vcma while the
* input is tracked, and the reset gates open 0.5 ns before the precharge gates, as in the converter.
* The sampler is a load here, not a cell under test, so its schematic netlist is included.
.include $ROOT/build/xschem/sampler.spice
* vcma at the bias cell's value at tt
Vcma vcma_src 0 1.0
Rcma vcma_src vcma 20
Vrst rst_src 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 19n 40n)
Vrstb rst_b_src 0 pulse({vdd} 0 0.5n 0.1n 0.1n 19n 40n)
Xrst rst_src rst vdrv driver
Xrstb rst_b_src rst_b vdrv driver
Xsampler dacp dacn resp resn vcma rst rst_b vdd 0 sampler

.save v(dacp) v(dacn) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(sel_b0) v(sel_b1) v(sel_b2) v(sel_b3) v(sel_b4) v(sel_b5) v(sel_b6) v(sel_b7) v(trk) v(trk_b)
+ v(resp) v(resn) v(rst) v(tap4) v(tap12) v(tap20) v(tap28) v(tap36) v(tap44) v(tap52) v(tap60) v(vinp) v(vinn)
.tran 0.02n 320n
.csparam vdd_v = 'vdd'

.control
set num_threads=1
run
let lsb = 1/64
let half = vdd_v/2
compose codes values 0 7 2 2 5 5 3 4
let worst = 0
let m = 0
while m lt 8
  let t0 = m*40e-9
  let c = codes[m]
  let tapa = 8*c + 4
  let tapb = 60 - 8*c

  * Read the precharged start just before the select edge
  let tpre = t0 + 21.9e-9
  meas tran pre_p find v(dacp) at=$&tpre
  meas tran pre_n find v(dacn) at=$&tpre
  let start = pre_p - pre_n

  * Find the select edge, the earlier of sel rising and sel_b falling through mid-supply
  let tfrom = t0 + 21e-9
  let trise = -1
  let tfall = -1
  meas tran trise when v(sel$&c)=$&half rise=1 td=$&tfrom
  meas tran tfall when v(sel_b$&c)=$&half fall=1 td=$&tfrom
  if trise lt t0
    echo "case $&m: sel$&c never rose"
    quit 1
  end
  if tfall lt t0
    echo "case $&m: sel_b$&c never fell"
    quit 1
  end
  let tedge = trise
  if tfall lt tedge
    let tedge = tfall
  end

  * Read the DAC output 4 ns after the edge
  let tchk = tedge + 4e-9
  meas tran chk_p find v(dacp) at=$&tchk
  meas tran chk_n find v(dacn) at=$&tchk

  * Read the settled tap pair and DAC output 15 ns after the edge
  let tend = t0 + 37.5e-9
  meas tran tap_p find v(tap$&tapa) at=$&tend
  meas tran tap_n find v(tap$&tapb) at=$&tend
  meas tran end_p find v(dacp) at=$&tend
  meas tran end_n find v(dacn) at=$&tend
  let final = tap_p - tap_n
  let err = abs(chk_p - chk_n - final)/lsb
  let residual = (end_p - end_n - final)/lsb
  if err gt worst
    let worst = err
  end
  let tedge_ns = (tedge - t0)*1e9
  let start_lsb = start/lsb
  let final_lsb = final/lsb
  echo "case $&m: C = $&c, from $&start_lsb to $&final_lsb LSB, edge at $&tedge_ns ns, error at 4 ns $&err LSB, left at 15 ns $&residual LSB"
  let m = m + 1
end
echo "dac_error_lsb = $&worst"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
