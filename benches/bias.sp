Bias generator start-up
* Three copies of the bias cell: a 1 us and a 100 us supply ramp from 0 V,
* and the zero-current state held by .ic with the supply already up. Each
* copy carries the converter's front end on nbias and vcma, and drives a mirror
* of its diode with the drain held at 0.6 V.

.include benches/hold.spice

* converter load on one bias cell: the front end as in the core, top plates in reset, with
* references and input that come up with the supply through the converter's source impedances
.subckt bias_load nbias vcma vdd params: rampref=1u
Vrp vrp_src 0 pwl(0 0 {rampref} {vrefp})
Vrn vrn_src 0 pwl(0 0 {rampref} {vrefn})
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20
Vin vin_src 0 pwl(0 0 {rampref} {vcm})
Rinp vin_src vinp 200
Rinn vin_src vinn 200
Xhold vinp vinn vrefp vrefn vdd 0 dacp dacn resp resn outp outn nbias vcma tap32 vdd 0
+ coulisse_hold
.ends

* supplies
Vramp1 vdd1 0 pwl(0 0 1u {vdd})
Vramp2 vdd2 0 pwl(0 0 100u {vdd})
Vup vdd3 0 {vdd}

* bias cells with their loads
Xbias1 nbias1 vcma1 vdd1 0 bias
Xbias2 nbias2 vcma2 vdd2 0 bias
Xbias3 nbias3 vcma3 vdd3 0 bias
Xload1 nbias1 vcma1 vdd1 bias_load rampref=1u
Xload2 nbias2 vcma2 vdd2 bias_load rampref=100u
Xload3 nbias3 vcma3 vdd3 bias_load rampref=1p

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

* the 1 us ramp and the held copy, in fine steps
tran 10n 8u 0 20n uic
meas tran final1 find i(vdrain1) at=7.9u
meas tran final3 find i(vdrain3) at=7.9u
meas tran supply3 find i(vup) at=7.9u
meas tran vcma_v find v(vcma3) at=7.9u
meas tran nbias_v find v(nbias3) at=7.9u
let final_ua = -final3*1e6
let load_ua = -supply3*1e6
echo "bias_current_ua = $&final_ua"
echo "vcma_v = $&vcma_v"
echo "nbias_v = $&nbias_v"
echo "supply_with_load_ua = $&load_ua"

* last time outside 1% of the final value; a dead cell keeps -1
* A ramp copy that settles before the supply reaches 90% counts as zero.
let start1 = -1
let start3 = -1
if abs(final1) >= 1u
  let error1 = abs(i(vdrain1)/final1 - 1)
  meas tran settle1 when error1=0.01 fall=last
  let start1 = max(0, (settle1 - 0.9u)*1e6)
  echo "start_ramp_1us_us = $&start1"
end
if abs(final3) >= 1u
  let error3 = abs(i(vdrain3)/final3 - 1)
  meas tran settle3 when error3=0.01 fall=last
  let start3 = settle3*1e6
  echo "start_held_us = $&start3"
end

* the 100 us ramp, in coarser steps
tran 100n 115u 0 200n uic
meas tran final2 find i(vdrain2) at=114u
let start2 = -1
if abs(final2) >= 1u
  let error2 = abs(i(vdrain2)/final2 - 1)
  meas tran settle2 when error2=0.01 fall=last
  let start2 = max(0, (settle2 - 90u)*1e6)
  echo "start_ramp_100us_us = $&start2"
end

if tran1.start1 < 0 | start2 < 0 | tran1.start3 < 0
  echo "bias did not start: no start_us"
else
  let worst = max(tran1.start1, max(start2, tran1.start3))
  echo "start_us = $&worst"
end
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
