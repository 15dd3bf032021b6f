* Residue amplifier settled gain at the fine decision instant
* Run through scripts/run_char.tcl, which supplies the corner and the cells.
* The DAC node steps 3 ns after the sampling instant with the ladder's 0.8 ns
* time constant, and the output is read 11 ns after it.

.param residue=4 lsb=0.015625 level=4 tsample=20n
.option klu

* Front end of one fine comparator: a pair per input on its own tail from nbias.
* Stands in for the comparator cell until its nbias port lands.
.subckt fine_input inp inn refp refn nbias vdd vss
xa inp_d inp tp vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xb ref_d refp tp vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xt1 tp nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1
xc inn_d inn tn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd refn_d refn tn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xt2 tn nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1
xr1 inp_d vdd vss sky130_fd_pr__res_high_po_1p41 L=5.3 mult=1
xr2 ref_d vdd vss sky130_fd_pr__res_high_po_1p41 L=5.3 mult=1
xr3 inn_d vdd vss sky130_fd_pr__res_high_po_1p41 L=5.3 mult=1
xr4 refn_d vdd vss sky130_fd_pr__res_high_po_1p41 L=5.3 mult=1
.ends

* supply and bias
Xbias nbias vcma vdd 0 bias
Vdd vdd 0 {vdd}

* cmref from the ladder midpoint, references through 20 Ohm
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Rrefp refp lp 20
Rrefn refn ln 20
Rladp lp cmref 4.5k
Rladn cmref ln 4.5k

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
Xamp resp resn outp outn cmref nbias vdd_amp 0 residue_amp
Cwp outp 0 30f
Cwn outn 0 30f
Xf1 outp outn cmref cmref nbias vdd 0 fine_input
Xf2 outp outn cmref cmref nbias vdd 0 fine_input
Xf3 outp outn cmref cmref nbias vdd 0 fine_input
Xf4 outp outn cmref cmref nbias vdd 0 fine_input
Xf5 outp outn cmref cmref nbias vdd 0 fine_input
Xf6 outp outn cmref cmref nbias vdd 0 fine_input
Xf7 outp outn cmref cmref nbias vdd 0 fine_input
Xf8 outp outn cmref cmref nbias vdd 0 fine_input
Xf9 outp outn cmref cmref nbias vdd 0 fine_input
Xf10 outp outn cmref cmref nbias vdd 0 fine_input
Xf11 outp outn cmref cmref nbias vdd 0 fine_input
Xf12 outp outn cmref cmref nbias vdd 0 fine_input
Xf13 outp outn cmref cmref nbias vdd 0 fine_input
Xf14 outp outn cmref cmref nbias vdd 0 fine_input
Xf15 outp outn cmref cmref nbias vdd 0 fine_input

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
