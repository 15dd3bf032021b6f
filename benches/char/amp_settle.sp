* Residue amplifier settled gain at the fine decision instant
* Run through scripts/run_char.tcl, which supplies the corner and the cells.
* The DAC node steps 3 ns after the sampling instant with the ladder's 0.8 ns
* time constant, and the output is read 11 ns after it.

.param residue=4 lsb=0.015625 level=4 tsample=20n
.option klu

* supply and bias
Xbias nbias vcma vdd 0 bias
Vdd vdd 0 {vdd}

* ladder from the references through 20 Ohm, a tap every 4 LSB, cmref on tap32
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Rrefp refp tap64 20
Rrefn refn tap0 20
Rlad4 tap4 tap0 562.5
Rlad8 tap8 tap4 562.5
Rlad12 tap12 tap8 562.5
Rlad16 tap16 tap12 562.5
Rlad20 tap20 tap16 562.5
Rlad24 tap24 tap20 562.5
Rlad28 tap28 tap24 562.5
Rlad32 tap32 tap28 562.5
Rlad36 tap36 tap32 562.5
Rlad40 tap40 tap36 562.5
Rlad44 tap44 tap40 562.5
Rlad48 tap48 tap44 562.5
Rlad52 tap52 tap48 562.5
Rlad56 tap56 tap52 562.5
Rlad60 tap60 tap56 562.5
Rlad64 tap64 tap60 562.5
Rcmref tap32 cmref 1

* DAC nodes: the input until the select, then the tap pair of coarse code 4
Bdacp dacsp 0 v = 1.1 + (residue+level)*lsb/2 - residue*lsb/2*(time > tsample+3n ? 1 - exp(-(time-tsample-3n)/0.8n) : 0)
Bdacn dacsn 0 v = 1.1 - (residue+level)*lsb/2 + residue*lsb/2*(time > tsample+3n ? 1 - exp(-(time-tsample-3n)/0.8n) : 0)
Rdacp dacsp dacp 200
Rdacn dacsn dacn 200

* reset opens at the sampling instant through an inverter driver
Vrsrc rsrc 0 pwl(0 0 {tsample} 0 {tsample+0.1n} {vdd})
xd1 rst rsrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xd2 rst rsrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd3 rst_b rst 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xd4 rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* sampler, amplifier, fifteen fine comparators and wire
Xsampler dacp dacn resp resn vcma rst rst_b vdd 0 sampler
Vamp vdd vdd_amp 0
Xamp resp resn outp outn cmref tap56 nbias vdd_amp 0 residue_amp
Cwp outp 0 30f
Cwn outn 0 30f

* fine clock held low, as before the decision, through an inverter driver
xf1 fclk vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xf2 fclk vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1
Cwf fclk 0 50f
Xfine0 fclk outp outn tap4 tap60 q0 qb0 up0 down0 nbias vdd 0 comparator
Xfine1 fclk outp outn tap8 tap56 q1 qb1 up1 down1 nbias vdd 0 comparator
Xfine2 fclk outp outn tap12 tap52 q2 qb2 up2 down2 nbias vdd 0 comparator
Xfine3 fclk outp outn tap16 tap48 q3 qb3 up3 down3 nbias vdd 0 comparator
Xfine4 fclk outp outn tap20 tap44 q4 qb4 up4 down4 nbias vdd 0 comparator
Xfine5 fclk outp outn tap24 tap40 q5 qb5 up5 down5 nbias vdd 0 comparator
Xfine6 fclk outp outn tap28 tap36 q6 qb6 up6 down6 nbias vdd 0 comparator
Xfine7 fclk outp outn tap32 tap32 q7 qb7 up7 down7 nbias vdd 0 comparator
Xfine8 fclk outp outn tap36 tap28 q8 qb8 up8 down8 nbias vdd 0 comparator
Xfine9 fclk outp outn tap40 tap24 q9 qb9 up9 down9 nbias vdd 0 comparator
Xfine10 fclk outp outn tap44 tap20 q10 qb10 up10 down10 nbias vdd 0 comparator
Xfine11 fclk outp outn tap48 tap16 q11 qb11 up11 down11 nbias vdd 0 comparator
Xfine12 fclk outp outn tap52 tap12 q12 qb12 up12 down12 nbias vdd 0 comparator
Xfine13 fclk outp outn tap56 tap8 q13 qb13 up13 down13 nbias vdd 0 comparator
Xfine14 fclk outp outn tap60 tap4 q14 qb14 up14 down14 nbias vdd 0 comparator

.control
set num_threads=1
save outp outn cmref resp resn i(vamp)
let worst = 0
foreach r -4 4
  alterparam residue = $r
  reset
  tran 20p 60n
  let vo = v(outp) - v(outn)
  let cm = 1000*((v(outp) + v(outn))/2 - v(cmref))
  meas tran at_fine find vo at=31n
  meas tran at_end find vo at=58n
  meas tran cm_fine find cm at=31n
  meas tran current avg i(vamp) from=40n to=58n
  let gain = at_fine/($r*0.015625)
  let settled_pct = 100*(at_fine/at_end - 1)
  echo "residue $r: gain_at_fine = $&gain settled_error_pct = $&settled_pct cm_at_fine_mv = $&cm_fine"
end
let power_mw = current*v(vdd)[0]*1e3
echo "settled_gain = $&gain"
echo "settled_error_pct = $&settled_pct"
echo "amp_power_mw = $&power_mw"
.endc
