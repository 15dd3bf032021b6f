Bias generator start-up
* Three copies of the bias cell: a 1 us and a 100 us supply ramp from 0 V,
* and the zero-current state held by .ic with the supply already up. Each
* copy drives a mirror of its diode with the drain held at 0.6 V.

* supplies
Vramp1 vdd1 0 pwl(0 0 1u {vdd})
Vramp2 vdd2 0 pwl(0 0 100u {vdd})
Vup vdd3 0 {vdd}

* bias cells, decoupled vcma as in the converter
Xbias1 nbias1 vcma1 vdd1 0 bias
Xbias2 nbias2 vcma2 vdd2 0 bias
Xbias3 nbias3 vcma3 vdd3 0 bias

* mirror loads, one copy of the diode each
Vdrain1 drain1 0 0.6
Vdrain2 drain2 0 0.6
Vdrain3 drain3 0 0.6
Xcopy1 drain1 nbias1 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xcopy2 drain2 nbias2 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xcopy3 drain3 nbias3 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* zero-current state of the third copy
.ic v(nbias3)=0 v(xbias3.pgate)={vdd} v(xbias3.degen)=0 v(xbias3.rb1)=0 v(xbias3.rb2)=0

.control
set num_threads=1
option klu
save i(vdrain1) i(vdrain2) i(vdrain3)
tran 10n 115u 0 20n uic

* final currents, a dead cell fails here
meas tran final1 find i(vdrain1) at=114u
meas tran final2 find i(vdrain2) at=114u
meas tran final3 find i(vdrain3) at=114u
let started = 1
if abs(final1) < 1u | abs(final2) < 1u | abs(final3) < 1u
  let started = 0
end

* last time outside 1% of the final value
let error1 = abs(i(vdrain1)/final1 - 1)
let error2 = abs(i(vdrain2)/final2 - 1)
let error3 = abs(i(vdrain3)/final3 - 1)
meas tran settle1 when error1=0.01 fall=last
meas tran settle2 when error2=0.01 fall=last
meas tran settle3 when error3=0.01 fall=last
let start1 = (settle1 - 0.9u)*1e6
let start2 = (settle2 - 90u)*1e6
let start3 = settle3*1e6
let final_ua = -final3*1e6
echo "bias_current_ua = $&final_ua"
echo "start_ramp_1us_us = $&start1"
echo "start_ramp_100us_us = $&start2"
echo "start_held_us = $&start3"
let worst = max(start1, max(start2, start3))
if started
  echo "start_us = $&worst"
else
  echo "bias did not start: no start_us"
end
.endc
.end
