Coulisse sine: 64 conversions of a coherent near-Nyquist sine
.include netlist/coulisse_core.spice
.include netlist/coulisse.spice

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* input: 31/64 of 50 MS/s at -0.5 dBFS, 200 Ohm each side
.param fin = '31/64*50e6'
.param amp = '0.25*pow(10, -0.5/20)'
Vinp vinp_src 0 sin({vcm} {amp} {fin} 0 0 0)
Vinn vinn_src 0 sin({vcm} {-amp} {fin} 0 0 0)
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* clock: 0.1 ns edges through an inverter-sized driver, own supply
Vdrv vdrv 0 {vdd}
Vclk clk_src 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
XD1n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1p clk_m clk_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2n clk clk_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2p clk clk_m vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* logic reset, released after the first conversion
.csparam vdd_v = 'vdd'
.csparam vrefp_v = 'vrefp'
.csparam vrefn_v = 'vrefn'
.csparam amp_v = 'amp'
.csparam fin_v = 'fin'

Vrstn rst_n 0 pwl(0 0 25n 0 25.1n {vdd})

Xadc vinp vinn vrefp vrefn clk rst_n code0 code1 code2 code3 code4 code5 vdd 0 coulisse

.option klu
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(Vdd) i(Vrp) i(Vrn)
* A 0.5 ns maximum step; the comparators' own edges still set the step where they switch.
.tran 0.1n 1390n 0 0.5n

.control
* ngspice cuts trtol to 1 once a deck holds XSPICE devices, which triples the time points;
* xtrtol puts back its usual 7.
set num_threads=1
set xtrtol=7
run

* average supply and reference power over the 64 counted conversions
meas tran idd avg i(Vdd) from=90n to=1370n
meas tran irp avg i(Vrp) from=90n to=1370n
meas tran irn avg i(Vrn) from=90n to=1370n
let power_mw = -1e3*(idd*vdd_v + irp*vrefp_v + irn*vrefn_v)
echo "power_mw = $&power_mw"

* write one code a conversion; conversion m is sampled on the clk fall at 10 + 20m ns
* and its code is registered 30 ns later
let lsb = 1/64
let a_lsb = 2*amp_v/lsb
echo "# coulisse code log" > codes.log
echo "# columns: step input_lsb code5 code4 code3 code2 code1 code0" >> codes.log
let m = 4
while m < 68
  let tread = 10e-9 + m*20e-9 + 38e-9
  let tsamp = 10e-9 + m*20e-9 + 0.6e-9
  let x = a_lsb*sin(2*pi*fin_v*tsamp)
  let step = m - 4
  set line = "$&step $&x"
  foreach b 5 4 3 2 1 0
    meas tran bit find v(code$b) at=$&tread
    let bv = bit gt vdd_v/2
    set line = "$line $&bv"
  end
  echo "$line" >> codes.log
  let m = m + 1
end
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
