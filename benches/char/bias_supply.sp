Bias generator supply sensitivity
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/bias.spice
.param vdd=1.8
.temp 27

* supply and bias cell
Vdd vdd 0 {vdd}
Xbias nbias vcma vdd 0 bias

* one copy of the diode, drain held at 0.6 V
Vdrain drain 0 0.6
Xcopy drain nbias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save i(vdrain) i(vdd) v(vdd) v(vcma) v(nbias)

* operating point at the corner supply
op
let copy_ua = -i(vdrain)*1e6
let power_uw = -i(vdd)*v(vdd)*1e6
let vcma_v = v(vcma)
let nbias_v = v(nbias)
let full = v(vdd)
let low = 0.9*full
set full = $&full
set low = $&low
echo "copy_ua = $&copy_ua"
echo "vcma_v = $&vcma_v"
echo "nbias_v = $&nbias_v"
echo "power_uw = $&power_uw"

* current and vcma from 90% to 100% of the corner supply
dc Vdd 1.4 2.0 0.01
let current = -i(vdrain)
meas dc current_low find current at=$low
meas dc current_full find current at=$full
meas dc vcma_low find v(vcma) at=$low
meas dc vcma_full find v(vcma) at=$full
let current_change_pct = (current_full/current_low - 1)*100
let vcma_change_mv = (vcma_full - vcma_low)*1000
echo "current_change_pct = $&current_change_pct"
echo "vcma_change_mv = $&vcma_change_mv"
.endc
.end
