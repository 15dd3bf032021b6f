Coulisse kick: ladder taps and residue amplifier outputs while all 22 comparators fire and reset
* The ladder precharges onto the input with every DAC select open, and the sampler holds from
* 40 ns, so only the comparators move the taps and the amplifier outputs. The clocks stay low
* until 200 ns and each node's idle value is taken at 199 ns. Sampling instants fall at 200, 220,
* 240 and 260 ns; cclk rises 0.85 ns and fclk 11 ns after each, and both fall at 14 ns.
* The held top plates leak at 125 C, so the amplifier outputs drift slowly. The drift rate over the
* last 20 ns of the quiet stretch is taken out of every departure and printed as idle_drift_mv.

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* static input 8.5 LSB, half an LSB above c5's threshold, through 200 Ohm
.param h = '1/128'
Vinp vinp_src 0 '{vcm}+8.5*h'
Vinn vinn_src 0 '{vcm}-8.5*h'
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* control lines: precharge on, DAC selects off, top-plate reset released at 40 ns
Vtrk trk 0 {vdd}
Vtrkb trk_b 0 0
Vsel sel_off 0 0
Vselb sel_b_off 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Vrstb rst_b 0 pwl(0 0 40n 0 40.1n {vdd})

* clocks: 0.1 ns edges through two inverters each, on their own supply
Vdrv vdrv 0 {vdd}
Vcclk cclk_src 0 pwl(0 0 200.85n 0 200.95n {vdd} 214n {vdd} 214.1n 0 220.85n 0 220.95n {vdd} 234n {vdd} 234.1n 0 240.85n 0 240.95n {vdd} 254n {vdd} 254.1n 0 260.85n 0 260.95n {vdd} 274n {vdd} 274.1n 0)
XC1n cclk_m cclk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1p cclk_m cclk_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2n cclk cclk_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC2p cclk cclk_m vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Vfclk fclk_src 0 pwl(0 0 211n 0 211.1n {vdd} 214n {vdd} 214.1n 0 231n 0 231.1n {vdd} 234n {vdd} 234.1n 0 251n 0 251.1n {vdd} 254n {vdd} 254.1n 0 271n 0 271.1n {vdd} 274n {vdd} 274.1n 0)
XF1n fclk_m fclk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1p fclk_m fclk_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2n fclk fclk_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2p fclk fclk_m vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* front end
Xbias nbias vcma vdd 0 bias
Xladder vrefp vrefn vinp vinn trk trk_b sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off dacp dacn tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 tap36 tap40 tap44 tap48 tap52 tap56 tap60 vdd 0 ladder_dac
Xsampler dacp dacn resp resn vcma rst rst_b vdd 0 sampler
Xamp resp resn outp outn tap32 tap56 nbias vdd 0 residue_amp

* coarse flash
Xc1 cclk vinp vinn tap8 tap56 coarse0 coarse_b0 up1 down1 nbias vdd 0 comparator
Xc2 cclk vinp vinn tap16 tap48 coarse1 coarse_b1 up2 down2 nbias vdd 0 comparator
Xc3 cclk vinp vinn tap24 tap40 coarse2 coarse_b2 up3 down3 nbias vdd 0 comparator
Xc4 cclk vinp vinn tap32 tap32 coarse3 coarse_b3 up4 down4 nbias vdd 0 comparator
Xc5 cclk vinp vinn tap40 tap24 coarse4 coarse_b4 up5 down5 nbias vdd 0 comparator
Xc6 cclk vinp vinn tap48 tap16 coarse5 coarse_b5 up6 down6 nbias vdd 0 comparator
Xc7 cclk vinp vinn tap56 tap8 coarse6 coarse_b6 up7 down7 nbias vdd 0 comparator

* fine flash
Xfm7 fclk outp outn tap4 tap60 fine0 fine_b0 fup0 fdown0 nbias vdd 0 comparator
Xfm6 fclk outp outn tap8 tap56 fine1 fine_b1 fup1 fdown1 nbias vdd 0 comparator
Xfm5 fclk outp outn tap12 tap52 fine2 fine_b2 fup2 fdown2 nbias vdd 0 comparator
Xfm4 fclk outp outn tap16 tap48 fine3 fine_b3 fup3 fdown3 nbias vdd 0 comparator
Xfm3 fclk outp outn tap20 tap44 fine4 fine_b4 fup4 fdown4 nbias vdd 0 comparator
Xfm2 fclk outp outn tap24 tap40 fine5 fine_b5 fup5 fdown5 nbias vdd 0 comparator
Xfm1 fclk outp outn tap28 tap36 fine6 fine_b6 fup6 fdown6 nbias vdd 0 comparator
Xf0 fclk outp outn tap32 tap32 fine7 fine_b7 fup7 fdown7 nbias vdd 0 comparator
Xf1 fclk outp outn tap36 tap28 fine8 fine_b8 fup8 fdown8 nbias vdd 0 comparator
Xf2 fclk outp outn tap40 tap24 fine9 fine_b9 fup9 fdown9 nbias vdd 0 comparator
Xf3 fclk outp outn tap44 tap20 fine10 fine_b10 fup10 fdown10 nbias vdd 0 comparator
Xf4 fclk outp outn tap48 tap16 fine11 fine_b11 fup11 fdown11 nbias vdd 0 comparator
Xf5 fclk outp outn tap52 tap12 fine12 fine_b12 fup12 fdown12 nbias vdd 0 comparator
Xf6 fclk outp outn tap56 tap8 fine13 fine_b13 fup13 fdown13 nbias vdd 0 comparator
Xf7 fclk outp outn tap60 tap4 fine14 fine_b14 fup14 fdown14 nbias vdd 0 comparator

* estimated wire loads, as in the core
Cw_vinp vinp 0 20f
Cw_vinn vinn 0 20f
Cw_dacp dacp 0 10f
Cw_dacn dacn 0 10f
Cw_resp resp 0 5f
Cw_resn resn 0 5f
Cw_outp outp 0 30f
Cw_outn outn 0 30f
Cw_vcma vcma 0 10f
Cw_nbias nbias 0 10f
Cw_cclk cclk 0 30f
Cw_fclk fclk 0 50f
Cw_tap4 tap4 0 15f
Cw_tap8 tap8 0 15f
Cw_tap12 tap12 0 15f
Cw_tap16 tap16 0 15f
Cw_tap20 tap20 0 15f
Cw_tap24 tap24 0 15f
Cw_tap28 tap28 0 15f
Cw_tap32 tap32 0 15f
Cw_tap36 tap36 0 15f
Cw_tap40 tap40 0 15f
Cw_tap44 tap44 0 15f
Cw_tap48 tap48 0 15f
Cw_tap52 tap52 0 15f
Cw_tap56 tap56 0 15f
Cw_tap60 tap60 0 15f
Cw_coarse0 coarse0 0 8f
Cw_coarse1 coarse1 0 8f
Cw_coarse2 coarse2 0 8f
Cw_coarse3 coarse3 0 8f
Cw_coarse4 coarse4 0 8f
Cw_coarse5 coarse5 0 8f
Cw_coarse6 coarse6 0 8f
Cw_up1 up1 0 5f
Cw_up2 up2 0 5f
Cw_up3 up3 0 5f
Cw_up4 up4 0 5f
Cw_up5 up5 0 5f
Cw_up6 up6 0 5f
Cw_up7 up7 0 5f
Cw_down1 down1 0 5f
Cw_down2 down2 0 5f
Cw_down3 down3 0 5f
Cw_down4 down4 0 5f
Cw_down5 down5 0 5f
Cw_down6 down6 0 5f
Cw_down7 down7 0 5f
Cw_fine0 fine0 0 8f
Cw_fine1 fine1 0 8f
Cw_fine2 fine2 0 8f
Cw_fine3 fine3 0 8f
Cw_fine4 fine4 0 8f
Cw_fine5 fine5 0 8f
Cw_fine6 fine6 0 8f
Cw_fine7 fine7 0 8f
Cw_fine8 fine8 0 8f
Cw_fine9 fine9 0 8f
Cw_fine10 fine10 0 8f
Cw_fine11 fine11 0 8f
Cw_fine12 fine12 0 8f
Cw_fine13 fine13 0 8f
Cw_fine14 fine14 0 8f
Cw_fup0 fup0 0 5f
Cw_fup1 fup1 0 5f
Cw_fup2 fup2 0 5f
Cw_fup3 fup3 0 5f
Cw_fup4 fup4 0 5f
Cw_fup5 fup5 0 5f
Cw_fup6 fup6 0 5f
Cw_fup7 fup7 0 5f
Cw_fup8 fup8 0 5f
Cw_fup9 fup9 0 5f
Cw_fup10 fup10 0 5f
Cw_fup11 fup11 0 5f
Cw_fup12 fup12 0 5f
Cw_fup13 fup13 0 5f
Cw_fup14 fup14 0 5f
Cw_fdown0 fdown0 0 5f
Cw_fdown1 fdown1 0 5f
Cw_fdown2 fdown2 0 5f
Cw_fdown3 fdown3 0 5f
Cw_fdown4 fdown4 0 5f
Cw_fdown5 fdown5 0 5f
Cw_fdown6 fdown6 0 5f
Cw_fdown7 fdown7 0 5f
Cw_fdown8 fdown8 0 5f
Cw_fdown9 fdown9 0 5f
Cw_fdown10 fdown10 0 5f
Cw_fdown11 fdown11 0 5f
Cw_fdown12 fdown12 0 5f
Cw_fdown13 fdown13 0 5f
Cw_fdown14 fdown14 0 5f

* start every SR latch with q low, so no latch sits metastable in the operating point
.ic v(coarse0)=0 v(coarse1)=0 v(coarse2)=0 v(coarse3)=0 v(coarse4)=0 v(coarse5)=0 v(coarse6)=0
+ v(fine0)=0 v(fine1)=0 v(fine2)=0 v(fine3)=0 v(fine4)=0 v(fine5)=0 v(fine6)=0 v(fine7)=0
+ v(fine8)=0 v(fine9)=0 v(fine10)=0 v(fine11)=0 v(fine12)=0 v(fine13)=0 v(fine14)=0

.csparam vdd_v = 'vdd'
.option klu
.save v(tap4) v(tap8) v(tap12) v(tap16) v(tap20) v(tap24) v(tap28) v(tap32) v(tap36) v(tap40)
+ v(tap44) v(tap48) v(tap52) v(tap56) v(tap60) v(outp) v(outn) v(cclk) v(fclk)
+ v(coarse3) v(coarse4) v(fine7) v(up5) v(down5)
.tran 0.02n 280n 0 0.2n

.control
set num_threads=1
run
let half = vdd_v/2
let tidle = 199e-9
let tquiet = 179e-9
let tstart = 200e-9
let tstop = 280e-9

* fine decision instants, fclk crossing half the supply
let nfine = 0
let instants = vector(4)
foreach c 1 2 3 4
  meas tran tcross when v(fclk)=$&half rise=$c
  let instants[nfine] = tcross
  let nfine = nfine + 1
end
let instants_ns = instants*1e9
echo "fine decision instants (ns): $&instants_ns"

* idle value, drift over the quiet stretch, and worst departures per node
let kick = 0
let kick_decision = 0
let drift = 0
foreach node tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 tap36 tap40 tap44 tap48 tap52 tap56 tap60 outp outn
  meas tran idle find v($node) at=$&tidle
  meas tran earlier find v($node) at=$&tquiet
  let moved = abs(idle - earlier)
  if moved gt drift
    let drift = moved
  end
  let rate = (idle - earlier)/(tidle - tquiet)
  let departure = abs(v($node) - idle - rate*(time - tidle))
  meas tran worst max departure from=$&tstart to=$&tstop
  if worst gt kick
    let kick = worst
  end
  let atdecision = 0
  let k = 0
  while k < 4
    let instant = instants[k]
    meas tran value find v($node) at=$&instant
    let away = abs(value - idle - rate*(instant - tidle))
    if away gt atdecision
      let atdecision = away
    end
    let k = k + 1
  end
  if atdecision gt kick_decision
    let kick_decision = atdecision
  end
  let worst_mv = worst*1000
  let atdecision_mv = atdecision*1000
  let idle_v = idle
  echo "$node idle $&idle_v V, worst $&worst_mv mV, $&atdecision_mv mV at fclk"
end

* decisions, so a bench that never clocked cannot pass
meas tran c5 find v(coarse4) at=213e-9
meas tran c4 find v(coarse3) at=213e-9
if c5 lt half
  echo "c5 did not decide 1 at 8.5 LSB"
  quit 1
end
if c4 lt half
  echo "c4 did not decide 1 at 8.5 LSB"
  quit 1
end

let kick_mv = kick*1000
let kick_fine_decision_mv = kick_decision*1000
let idle_drift_mv = drift*1000
echo "kick_mv = $&kick_mv"
echo "kick_fine_decision_mv = $&kick_fine_decision_mv"
echo "idle_drift_mv = $&idle_drift_mv"
.endc
.end
