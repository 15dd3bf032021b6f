Switch on-resistance over the signal range at slow_cold
* Run from the project root: ngspice -b benches/char/switch_ron.sp
* Sizes follow ladder_dac (DAC gate W 15, precharge gate W 50) and a W 10 reference gate.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vsup = 1.62
Vdd vdd 0 {vsup}
Vs a 0 1.1
Vt b 0 1.1

* DAC gate, PMOS body on the tap side
XDn a vdd b 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XDp a 0 b a sky130_fd_pr__pfet_01v8_lvt L=0.35 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
Vp a2 0 1.1
Vq b2 0 1.1
XPn a2 vdd b2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=50 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPp a2 0 b2 a2 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=50 ad=14.5 as=14.5 pd=100.58 ps=100.58
Vr a3 0 1.1
Vu b3 0 1.1
XRn a3 vdd b3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRp a3 0 b3 a3 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
echo "node_v  dac_ohm  precharge_ohm  w10_ohm"
let worst_dac = 0
let worst_pre = 0
foreach v 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35
  alter Vs dc = $v
  alter Vt dc = $v + 0.001
  alter Vp dc = $v
  alter Vq dc = $v + 0.001
  alter Vr dc = $v
  alter Vu dc = $v + 0.001
  op
  let rd = 0.001/abs(i(Vt))
  let rp = 0.001/abs(i(Vq))
  let rr = 0.001/abs(i(Vu))
  echo "$v  $&rd  $&rp  $&rr"
  if rd > worst_dac
    let worst_dac = rd
  end
  if rp > worst_pre
    let worst_pre = rp
  end
end
echo "dac_ron_max_ohm = $&worst_dac"
echo "precharge_ron_max_ohm = $&worst_pre"
.endc
.end
