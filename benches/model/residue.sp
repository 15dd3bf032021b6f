Coulisse residue: overall gain, DAC time constant and settling, whole analog core
.include netlist/coulisse_core.spice
* A warm-up conversion at x = 7 LSB, then x = 1 and x = 7 LSB. Both lie in coarse segment 4, whose
* DAC level is +4 LSB, so the residues are -3 and +3 LSB. Sampling instants fall at 10, 30 and 50 ns.

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* input through 200 Ohm, each value set 7 ns before its sampling instant
.param h = '1/128'
Vinp vinp_src 0 pwl(0 '{vcm}+7*h' 23n '{vcm}+7*h' 23.1n '{vcm}+1*h' 43n '{vcm}+1*h' 43.1n '{vcm}+7*h')
Vinn vinn_src 0 pwl(0 '{vcm}-7*h' 23n '{vcm}-7*h' 23.1n '{vcm}-1*h' 43n '{vcm}-1*h' 43.1n '{vcm}-7*h')
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* clock: 0.1 ns edges through an inverter-sized driver, own supply
Vdrv vdrv 0 {vdd}
Vclk clk_src 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
XD1n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1p clk_m clk_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2n clk clk_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2p clk clk_m vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xcore vinp vinn vinp vinn vrefp vrefn clk coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 lclk vdd 0 coulisse_core

* gate load of the logic inputs on lclk, as in the top level
Cl_lclk lclk 0 5f

.csparam vdd_v = 'vdd'
.option klu
.save v(xcore.outp) v(xcore.outn) v(xcore.dacp) v(xcore.dacn) v(xcore.fclk)
+ v(xcore.sel0) v(xcore.sel1) v(xcore.sel2) v(xcore.sel3) v(xcore.sel4) v(xcore.sel5) v(xcore.sel6) v(xcore.sel7)

.control
set num_threads=1
option noinit
tran 0.05n 63n 0 0.5n
let half = vdd_v/2
let lsb = 1/64
let usable = 1
let vo = vector(2)*0
let tau = vector(2)*0
let settle = vector(2)*0
let dac_diff = v(xcore.dacp) - v(xcore.dacn)

let m = 1
while m < 3
  let tclk = 10e-9 + 20e-9*m
  let n = m - 1

  * fine decision instant and DAC select of this conversion
  meas tran tfine when v(xcore.fclk)=$&half rise=1 td=$&tclk
  meas tran tsel when v(xcore.sel4)=$&half rise=1 td=$&tclk

  * coarse code 4 alone must have selected its tap
  let asserted = 0
  foreach c 0 1 2 3 4 5 6 7
    meas tran level find v(xcore.sel$c) at=$&tfine
    if level gt half
      let asserted = asserted + 1
      if $c ne 4
        let usable = 0
      end
    end
  end
  if asserted ne 1
    let usable = 0
  end

  * residue just before the fine latches fire
  let tread = tfine - 0.1e-9
  meas tran outp_read find v(xcore.outp) at=$&tread
  meas tran outn_read find v(xcore.outn) at=$&tread
  let vo[n] = outp_read - outn_read

  * DAC node step from the select edge to the fine decision, time constant from two levels
  meas tran dac_start find dac_diff at=$&tsel
  meas tran dac_final find dac_diff at=$&tfine
  let level_one = dac_start + (1 - exp(-1))*(dac_final - dac_start)
  let level_three = dac_start + (1 - exp(-3))*(dac_final - dac_start)
  meas tran t_one when dac_diff=$&level_one cross=1 td=$&tsel
  meas tran t_three when dac_diff=$&level_three cross=1 td=$&tsel
  let tau[n] = (t_three - t_one)/2
  let settle[n] = tfine - tsel

  let vo_mv = 1000*vo[n]
  let tau_ns = 1e9*tau[n]
  let settle_ns = 1e9*settle[n]
  echo "conversion $&m: $&asserted select(s) asserted, residue output $&vo_mv mV, DAC tau $&tau_ns ns, select to fine decision $&settle_ns ns"
  let m = m + 1
end

if usable eq 1
  let residue_gain = (vo[1] - vo[0])/(6*lsb)
  let dac_tau_ns = 1e9*mean(tau)
  let dac_settle_ns = 1e9*mean(settle)
  echo "residue_gain = $&residue_gain"
  echo "dac_tau_ns = $&dac_tau_ns"
  echo "dac_settle_ns = $&dac_settle_ns"
else
  echo "coarse code other than 4, no residue figures"
end
.endc
.end
