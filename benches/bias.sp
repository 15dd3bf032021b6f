Bias generator start-up
* Three copies of the bias cell: a 1 us and a 100 us supply ramp from 0 V,
* and the zero-current state held by .ic with the supply already up. Each
* copy carries the converter's load on nbias and vcma, and drives a mirror
* of its diode with the drain held at 0.6 V.

* converter load on one bias cell
.subckt bias_load nbias vcma vdd
* the 22 comparators, held in reset with their inputs at cmref
Xcomparator0 0 cmref cmref cmref cmref q0 qb0 up0 down0 nbias vdd 0 comparator
Xcomparator1 0 cmref cmref cmref cmref q1 qb1 up1 down1 nbias vdd 0 comparator
Xcomparator2 0 cmref cmref cmref cmref q2 qb2 up2 down2 nbias vdd 0 comparator
Xcomparator3 0 cmref cmref cmref cmref q3 qb3 up3 down3 nbias vdd 0 comparator
Xcomparator4 0 cmref cmref cmref cmref q4 qb4 up4 down4 nbias vdd 0 comparator
Xcomparator5 0 cmref cmref cmref cmref q5 qb5 up5 down5 nbias vdd 0 comparator
Xcomparator6 0 cmref cmref cmref cmref q6 qb6 up6 down6 nbias vdd 0 comparator
Xcomparator7 0 cmref cmref cmref cmref q7 qb7 up7 down7 nbias vdd 0 comparator
Xcomparator8 0 cmref cmref cmref cmref q8 qb8 up8 down8 nbias vdd 0 comparator
Xcomparator9 0 cmref cmref cmref cmref q9 qb9 up9 down9 nbias vdd 0 comparator
Xcomparator10 0 cmref cmref cmref cmref q10 qb10 up10 down10 nbias vdd 0 comparator
Xcomparator11 0 cmref cmref cmref cmref q11 qb11 up11 down11 nbias vdd 0 comparator
Xcomparator12 0 cmref cmref cmref cmref q12 qb12 up12 down12 nbias vdd 0 comparator
Xcomparator13 0 cmref cmref cmref cmref q13 qb13 up13 down13 nbias vdd 0 comparator
Xcomparator14 0 cmref cmref cmref cmref q14 qb14 up14 down14 nbias vdd 0 comparator
Xcomparator15 0 cmref cmref cmref cmref q15 qb15 up15 down15 nbias vdd 0 comparator
Xcomparator16 0 cmref cmref cmref cmref q16 qb16 up16 down16 nbias vdd 0 comparator
Xcomparator17 0 cmref cmref cmref cmref q17 qb17 up17 down17 nbias vdd 0 comparator
Xcomparator18 0 cmref cmref cmref cmref q18 qb18 up18 down18 nbias vdd 0 comparator
Xcomparator19 0 cmref cmref cmref cmref q19 qb19 up19 down19 nbias vdd 0 comparator
Xcomparator20 0 cmref cmref cmref cmref q20 qb20 up20 down20 nbias vdd 0 comparator
Xcomparator21 0 cmref cmref cmref cmref q21 qb21 up21 down21 nbias vdd 0 comparator
* residue amplifier with its inputs held at vcma by the reset switches
Xsampler vcma vcma resp resn vcma vdd 0 vdd 0 sampler
Xamp resp resn outp outn cmref casref nbias vdd 0 residue_amp
Rladq vdd casref 9.4k
Rladp casref cmref 2.6k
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
