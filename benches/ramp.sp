Coulisse ramp: 128 steps at x = -32 + (n + 0.5)/2 LSB
.include netlist/coulisse_core.spice
.include netlist/coulisse.spice

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* staircase generator, one step a conversion, moved 7 ns before each sampling edge
* Conversion m samples on the clk fall at 10 + 20m ns and carries step n = first_step + m - warmup.
* A part of the ramp starts with warm-up conversions of the steps before its first one.
.param lsb = '1/64'
.param first_step = 0 steps = 128 warmup = 1
.func step(t) 'min(max(floor((t - 3e-9)/20e-9) - warmup + first_step, 0), 127)'
Bp vinp_src 0 v = '{vcm} + 0.5*lsb*(-32 + (step(time) + 0.5)/2)'
Bn vinn_src 0 v = '{vcm} - 0.5*lsb*(-32 + (step(time) + 0.5)/2)'
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* clock: 0.1 ns edges through an inverter-sized driver, own supply
Vdrv vdrv 0 {vdd}
Vclk clk_src 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
XD1n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1p clk_m clk_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2n clk clk_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2p clk clk_m vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.csparam vdd_v = 'vdd'
.csparam first = 'first_step'
.csparam count = 'steps'
.csparam warm = 'warmup'
Vrstn rst_n 0 pwl(0 0 25n 0 25.1n {vdd})

Xadc vinp vinn vrefp vrefn clk rst_n code0 code1 code2 code3 code4 code5 vdd 0 coulisse

.option klu
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
* ngspice cuts trtol to 1 once a deck holds XSPICE devices, which triples the time points;
* xtrtol puts back its usual 7.
set num_threads=1
set xtrtol=7
let tstop = 10e-9 + (count + warm)*20e-9 + 40e-9
tran 0.1n $&tstop 0 0.5n

* write one code a conversion, the warm-up ones to their own log
echo "# coulisse code log" > codes.log
echo "# columns: step input_lsb code5 code4 code3 code2 code1 code0" >> codes.log
echo "# coulisse warm-up codes" > warmup.log
echo "# columns: step input_lsb code5 code4 code3 code2 code1 code0" >> warmup.log
let m = 0
while m < count + warm
  let tread = 10e-9 + m*20e-9 + 38e-9
  let step = first + m - warm
  if step lt 0
    let step = 0
  end
  let x = -32 + (step + 0.5)/2
  set line = "$&step $&x"
  foreach b 5 4 3 2 1 0
    let bit = -1
    meas tran bit find v(code$b) at=$&tread
    if bit lt -0.5
      echo "reading bit $b of conversion $&m failed"
    end
    let bv = bit gt vdd_v/2
    set line = "$line $&bv"
  end
  if m lt warm
    echo "$line" >> warmup.log
  else
    echo "$line" >> codes.log
  end
  let m = m + 1
end

* report the run's CPU
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
