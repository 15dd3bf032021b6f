Coulisse offset: fine comparator f12 (k = 4) through the real front end, slow ramp
* The ladder, sampler, residue amplifier and bias are the converter's own. The input is sampled once
* at 15 ns with x = 0 and then ramped through the precharge gates, so the top plates follow it as they
* do in conversion. f12 fires every 20 ns; the first cycle it reads 1 gives the threshold.
* fine_offset_lsb is f12's own offset, taken between its input and reference pins at the trip and
* divided by the nominal gain of 4, so the amplifier's offset is left out of it. front_end_offset_lsb
* is the whole threshold error at the converter input, amplifier offset and gain included.
* The other fourteen fine comparators sit in reset as a load, so their kickback is not included.

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* ramp of the differential input from -3.25 to -4.75 LSB between 20 ns and 620 ns, 0.05 LSB a cycle
.param h = '1/128'
Vinp vinp_src 0 pwl(0 {vcm} 20n {vcm} 20.1n '{vcm}-3.25*h' 620n '{vcm}-4.75*h')
Vinn vinn_src 0 pwl(0 {vcm} 20n {vcm} 20.1n '{vcm}+3.25*h' 620n '{vcm}+4.75*h')
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* control lines: precharge on, DAC off, reset released at 15 ns
Vtrk trk 0 {vdd}
Vtrkb trk_b 0 0
Vsel sel_off 0 0
Vselb sel_b_off 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
Vrstb rst_b 0 pwl(0 0 15n 0 15.1n {vdd})

* fine clock: 0.1 ns edges through an inverter-sized driver, rising at 30 + 20n ns
Vdrv vdrv 0 {vdd}
Vclk clk_src 0 pulse({vdd} 0 30n 0.1n 0.1n 9.9n 20n)
XD1n fclk clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1p fclk clk_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* front end
Xbias nbias vcma vdd 0 bias
Xladder vrefp vrefn vinp vinn trk trk_b sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off dacp dacn tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 tap36 tap40 tap44 tap48 tap52 tap56 tap60 vdd 0 ladder_dac
Xsampler dacp dacn resp resn vcma rst rst_b vdd 0 sampler
Xamp resp resn outp outn tap32 tap56 nbias vdd 0 residue_amp

* f12 and the rest of the fine bank as its load
Xf1 0 outp outn tap4 tap60 q1 qb1 up1 dn1 nbias vdd 0 comparator
Xf2 0 outp outn tap8 tap56 q2 qb2 up2 dn2 nbias vdd 0 comparator
Xf3 0 outp outn tap12 tap52 q3 qb3 up3 dn3 nbias vdd 0 comparator
Xf4 0 outp outn tap16 tap48 q4 qb4 up4 dn4 nbias vdd 0 comparator
Xf5 0 outp outn tap20 tap44 q5 qb5 up5 dn5 nbias vdd 0 comparator
Xf6 0 outp outn tap24 tap40 q6 qb6 up6 dn6 nbias vdd 0 comparator
Xf7 0 outp outn tap28 tap36 q7 qb7 up7 dn7 nbias vdd 0 comparator
Xf8 0 outp outn tap32 tap32 q8 qb8 up8 dn8 nbias vdd 0 comparator
Xf9 0 outp outn tap36 tap28 q9 qb9 up9 dn9 nbias vdd 0 comparator
Xf10 0 outp outn tap40 tap24 q10 qb10 up10 dn10 nbias vdd 0 comparator
Xf11 0 outp outn tap44 tap20 q11 qb11 up11 dn11 nbias vdd 0 comparator
Xf12 fclk outp outn tap48 tap16 q12 qb12 up12 dn12 nbias vdd 0 comparator
Xf13 0 outp outn tap52 tap12 q13 qb13 up13 dn13 nbias vdd 0 comparator
Xf14 0 outp outn tap56 tap8 q14 qb14 up14 dn14 nbias vdd 0 comparator
Xf15 0 outp outn tap60 tap4 q15 qb15 up15 dn15 nbias vdd 0 comparator

* estimated wire loads
Cwop outp 0 30f
Cwon outn 0 30f
Cwt16 tap16 0 15f
Cwt48 tap48 0 15f

.csparam vdd_v = 'vdd'
.option klu
.save v(q12) v(fclk) v(outp) v(outn) v(tap48) v(tap16)
.tran 0.1n 630n

.control
set num_threads=1
run
let half = vdd_v/2

* first decision that reads 1, taken 5 ns after each fine clock edge
let n = 0
let found = 0
let dprev = 0
let dnow = 0
while n < 30
  let tedge = 30e-9 + n*20e-9 - 0.2e-9
  let tread = 30e-9 + n*20e-9 + 5e-9
  meas tran op find v(outp) at=$&tedge
  meas tran on find v(outn) at=$&tedge
  meas tran rp find v(tap48) at=$&tedge
  meas tran rn find v(tap16) at=$&tedge
  meas tran qv find v(q12) at=$&tread
  let dnow = (op - on) - (rp - rn)
  if n eq 0
    if qv gt half
      let found = -1
    end
  end
  if found eq 0
    if qv gt half
      let found = 1
      let ttrip = 30e-9 + n*20e-9
      let dtrip = (dprev + dnow)/2
    end
  end
  let dprev = dnow
  let n = n + 1
end
if found eq 1
  let fine_offset_lsb = dtrip/(4/64)
  let x_trip = -3.25 - 1.5*(ttrip - 20e-9)/600e-9
  let front_end_offset_lsb = -x_trip - 4
  echo "fine_offset_lsb = $&fine_offset_lsb"
  echo "front_end_offset_lsb = $&front_end_offset_lsb"
else
  echo "f12 threshold outside the ramp, no figure"
end
.endc
.end
