Bias generator start-up
* Three copies of the bias cell: a 1 us and a 100 us supply ramp from 0 V,
* and the zero-current state held by .ic with the supply already up. Each
* copy carries the converter's load on nbias and vcma, and drives a mirror
* of its diode with the drain held at 0.6 V.

* converter load on one bias cell
.subckt bias_load nbias vcma vdd
* Preamplifier tails of the 22 comparators, two each, as one device of 44
* fingers at 15 uA a finger. Swap in the comparator cells once they carry nbias.
Xtails vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=132 nf=44 ad=19.14 as=20.01 pd=144.76 ps=151.34 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0 mult=1 m=1
* residue amplifier with its inputs held at vcma by the reset switches
Xsampler vcma vcma resp resn vcma vdd 0 vdd 0 sampler
Xamp resp resn outp outn cmref nbias vdd 0 residue_amp
Rladp vdd cmref 12k
Rladn cmref 0 15k
.ends

* supplies
Vramp1 vdd1 0 pwl(0 0 1u {vdd})
Vramp2 vdd2 0 pwl(0 0 100u {vdd})
Vup vdd3 0 {vdd}

* bias cells with their loads
Xbias1 nbias1 vcma1 vdd1 0 bias
Xbias2 nbias2 vcma2 vdd2 0 bias
Xbias3 nbias3 vcma3 vdd3 0 bias
Xload1 nbias1 vcma1 vdd1 bias_load
Xload2 nbias2 vcma2 vdd2 bias_load
Xload3 nbias3 vcma3 vdd3 bias_load

* mirror probes, one copy of the diode each
Vdrain1 drain1 0 0.6
Vdrain2 drain2 0 0.6
Vdrain3 drain3 0 0.6
Xcopy1 drain1 nbias1 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xcopy2 drain2 nbias2 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xcopy3 drain3 nbias3 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* zero-current state of the third copy
* Every PMOS gate and source starts at the supply and every NMOS node at 0 V.
* The start-up detector is left at 0 V, so its pull-up delay is counted too.
.ic v(xbias3.pgate)={vdd} v(xbias3.pcas)={vdd}
+ v(xbias3.rc1)={vdd} v(xbias3.rc2)={vdd} v(xbias3.rc3)={vdd} v(xbias3.rc4)={vdd}
+ v(xbias3.rc5)={vdd} v(xbias3.rc6)={vdd}
+ v(xbias3.mid4)={vdd} v(xbias3.mid5)={vdd}
+ v(nbias3)=0 v(xbias3.cascode)=0 v(xbias3.degen)=0 v(xbias3.rb1)=0 v(xbias3.rb2)=0
+ v(vcma3)=0 v(xbias3.level)=0

.control
set num_threads=1
option klu
save i(vdrain1) i(vdrain2) i(vdrain3) i(vup) v(vdd3) v(vcma3) v(nbias3) v(vcma2) v(nbias2)
tran 10n 115u 0 20n uic

* final values, a dead cell stops here
meas tran final1 find i(vdrain1) at=114u
meas tran final2 find i(vdrain2) at=114u
meas tran final3 find i(vdrain3) at=114u
meas tran supply3 find i(vup) at=114u
meas tran vcma_v find v(vcma3) at=114u
meas tran nbias_v find v(nbias3) at=114u
let final_ua = -final3*1e6
let load_ua = -supply3*1e6
echo "bias_current_ua = $&final_ua"
echo "vcma_v = $&vcma_v"
echo "nbias_v = $&nbias_v"
echo "supply_with_load_ua = $&load_ua"
let started = 1
if abs(final1) < 1u | abs(final2) < 1u | abs(final3) < 1u
  let started = 0
end

* last time outside 1% of the final value
if started
  let error1 = abs(i(vdrain1)/final1 - 1)
  let error2 = abs(i(vdrain2)/final2 - 1)
  let error3 = abs(i(vdrain3)/final3 - 1)
  meas tran settle1 when error1=0.01 fall=last
  meas tran settle2 when error2=0.01 fall=last
  meas tran settle3 when error3=0.01 fall=last
  * a ramp copy that settles before the supply reaches 90% counts as zero
  let start1 = max(0, (settle1 - 0.9u)*1e6)
  let start2 = max(0, (settle2 - 90u)*1e6)
  let start3 = settle3*1e6
  echo "start_ramp_1us_us = $&start1"
  echo "start_ramp_100us_us = $&start2"
  echo "start_held_us = $&start3"
  let worst = max(start1, max(start2, start3))
  echo "start_us = $&worst"
else
  echo "bias did not start: no start_us"
end
.endc
.end
