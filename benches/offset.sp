Coulisse offset: trip point of fine comparator f12 in the converter, by bisection
.include netlist/coulisse_core.spice

* f12 (k = 4) is the core's Xf4, on outp and outn against tap48 and tap16. The coarse input sits at
* x = 4 LSB, so the DAC holds level 4 and f12 trips near x = 8 LSB on the main input. The main input
* moves only while the converter tracks, 15 ns after each sampling instant. Conversions 0 to 7
* halve the window 8 +- 1.28 LSB down to 0.01 LSB.

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* main input through 200 Ohm, set from the control block
.param h = '1/128'
Vinp vinp_src 0 '{vcm}+h*8'
Vinn vinn_src 0 '{vcm}-h*8'
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* coarse input, the centre of segment 4, through 200 Ohm
Vcinp cinp_src 0 '{vcm}+h*4'
Vcinn cinn_src 0 '{vcm}-h*4'
Rcinp cinp_src coarse_inp 200
Rcinn cinn_src coarse_inn 200

* clock: sampling at 5 + 20k ns, 0.1 ns edges through an inverter-sized driver, own supply
Vdrv vdrv 0 {vdd}
Vclk clk_src 0 pulse({vdd} 0 5n 0.1n 0.1n 9.9n 20n)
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
.csparam vcm_v = 'vcm'
.option klu
.save v(fine11) v(xcore.fclk) v(xcore.outp) v(xcore.outn) v(xcore.tap48) v(xcore.tap16)
+ v(xcore.sel3) v(xcore.sel4) v(xcore.sel5)
.tran 0.05n 159n 0 0.5n

.control
set num_threads=1
let half = vdd_v/2
let h = 1/128
let x = vector(8)*0 + 8
let decided = vector(8)*0
let lo = 8 - 1.28
let hi = 8 + 1.28
let lo_conv = -1
let hi_conv = -1

* pause while the converter tracks, 15 ns after each sampling instant
stop when time = 20n
stop when time = 40n
stop when time = 60n
stop when time = 80n
stop when time = 100n
stop when time = 120n
stop when time = 140n
run

* bisect: read f12's decision of conversion k, then set the input of conversion k + 1
let k = 0
while k < 8
  let tread = 5e-9 + 20e-9*k + 13.5e-9
  meas tran qk find v(fine11) at=$&tread
  let decided[k] = qk gt half
  if qk gt half
    let hi = x[k]
    let hi_conv = k
  else
    let lo = x[k]
    let lo_conv = k
  end
  if k lt 7
    let next = k + 1
    let x[next] = (lo + hi)/2
    let vp = vcm_v + h*(lo + hi)/2
    let vn = vcm_v - h*(lo + hi)/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    resume
  end
  let k = k + 1
end

* check DAC level 4 alone, and read f12's differential input at each decision instant
let dinput = vector(8)*0
let k = 0
while k < 8
  let tclk = 5e-9 + 20e-9*k
  meas tran tfine when v(xcore.fclk)=$&half rise=1 td=$&tclk
  foreach c 3 4 5
    meas tran level find v(xcore.sel$c) at=$&tfine
    if level gt half
      if $c ne 4
        echo "conversion $&k: DAC level $c selected, the residue is not the one set"
        quit 1
      end
    else
      if $c eq 4
        echo "conversion $&k: DAC level 4 not selected at the fine decision"
        quit 1
      end
    end
  end
  meas tran op find v(xcore.outp) at=$&tfine
  meas tran on find v(xcore.outn) at=$&tfine
  meas tran rp find v(xcore.tap48) at=$&tfine
  meas tran rn find v(xcore.tap16) at=$&tfine
  let dinput[k] = (op - on) - (rp - rn)
  let xk = x[k]
  let dk_mv = 1000*dinput[k]
  let qk = decided[k]
  echo "conversion $&k: x = $&xk LSB, f12 input $&dk_mv mV, decision $&qk"
  let k = k + 1
end

* A trip outside the window leaves one side of the bracket untested, so no figure is printed.
if lo_conv lt 0
  echo "f12 decided 1 at every step down to x = $&lo LSB, trip outside the window, no figure"
  quit 1
end
if hi_conv lt 0
  echo "f12 decided 0 at every step up to x = $&hi LSB, trip outside the window, no figure"
  quit 1
end

let dlo = dinput[lo_conv]
let dhi = dinput[hi_conv]
let dtrip = (dlo + dhi)/2
let fine_offset_lsb = dtrip/(4*15.625e-3)
let front_end_offset_lsb = (lo + hi)/2 - 8
echo "trip between x = $&lo and $&hi LSB"
echo "fine_offset_lsb = $&fine_offset_lsb"
echo "front_end_offset_lsb = $&front_end_offset_lsb"
* The usual awk line loses its fields to ngspice's own $ substitution, so a script prints the CPU.
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
