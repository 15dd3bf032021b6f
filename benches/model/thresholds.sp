Coulisse thresholds: the 22 comparator thresholds by bisection
* Every comparator has its own differential source, so all 22 brackets narrow in one transient
* a step. In each step clk falls at 1 ns and rises at 11 ns, so clock_gen fires the coarse and
* then the fine bank as in conversion, and every q is read at the end. Twelve steps narrow a
* coarse bracket to 0.004 LSB and a fine one to 0.03 mV, about the spread that the time step
* and tolerances give a decision this close to its threshold.
*
* The core gives no comparator an input of its own, so each takes its source through the
* impedance it sees in the core: a coarse comparator 200 Ohm and the input wire, a fine one R_P,
* the residue amplifier's two strip units in series and six in parallel. The DAC selects stay
* open, since the scattered coarse decisions of a bisection would select several taps at once.

.param fine_cm = '(vrefp + vrefn)/2'

* supplies and bias
Vdd vdd 0 {vdd}
Xbias nbias vcma vdd 0 bias
Cw_nbias nbias 0 10f
Cw_vcma vcma 0 10f

* clock: 0.1 ns edges through an inverter-sized driver, own supply
Vdrv vdrv 0 {vdd}
Vclk clk_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 11n 0 11.1n {vdd})
XD1n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1p clk_m clk_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2n clk clk_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2p clk clk_m vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phases from clock_gen, ended by the fine comparators' completion as in the core
Xclock clk rst rst_b trk trk_b cnv cclk fclk lclk
+ up_f0 up_f1 up_f2 up_f3 up_f4 up_f5 up_f6 up_f7 up_f8 up_f9 up_f10 up_f11 up_f12 up_f13 up_f14
+ down_f0 down_f1 down_f2 down_f3 down_f4 down_f5 down_f6 down_f7 down_f8 down_f9 down_f10 down_f11 down_f12 down_f13 down_f14
+ vdd 0 clock_gen
Cw_rst rst 0 15f
Cw_rst_b rst_b 0 15f
Cw_cclk cclk 0 30f
Cw_fclk fclk 0 50f
Cw_cnv cnv 0 10f
Cw_lclk lclk 0 10f
Cl_lclk lclk 0 5f

* ladder from the references through 20 Ohm, precharge from clock_gen and every DAC select open
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20
Vsel sel_off 0 0
Vselb sel_b_off 0 {vdd}
* The ladder's own input pins sit at vcm through 200 Ohm, apart from the comparators' sources.
Vladder_in ladder_in 0 {vcm}
Rladder_inp ladder_in ladder_inp 200
Rladder_inn ladder_in ladder_inn 200
Cw_vinp ladder_inp 0 20f
Cw_vinn ladder_inn 0 20f
Xladder vrefp vrefn ladder_inp ladder_inn trk trk_b sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off dacp dacn
+ tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 tap36 tap40 tap44 tap48 tap52 tap56 tap60 vdd 0 ladder_dac

* sampling capacitors and their reset switches, the load of rst and rst_b
Xsampler dacp dacn resp resn vcma rst rst_b vdd 0 sampler
Cw_resp resp 0 5f
Cw_resn resn 0 5f

* coarse comparator fed like the converter input: 200 Ohm and the input wire
.subckt coarse_stage clk srcp srcn refp refn q nbias vdd vss
Rp srcp inp 200
Rn srcn inn 200
Cwp inp vss 20f
Cwn inn vss 20f
Xcomparator clk inp inn refp refn q qb up down nbias vdd vss comparator
Cwq q vss 8f
Cwup up vss 5f
Cwdown down vss 5f
.ends

* fine comparator fed like the residue amplifier output, through R_P to its source
.subckt fine_stage clk srcp srcn refp refn q up down nbias vdd vss
XRp1 srcp p1 vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRp2 p1 p2 vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRp3 p2 inp vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRp4 p2 inp vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRp5 p2 inp vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRp6 p2 inp vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRp7 p2 inp vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRp8 p2 inp vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRn1 srcn n1 vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRn2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRn3 n2 inn vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRn4 n2 inn vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRn5 n2 inn vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRn6 n2 inn vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRn7 n2 inn vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
XRn8 n2 inn vss sky130_fd_pr__res_high_po_1p41 l=5.3 mult=1 m=1
Cwp inp vss 30f
Cwn inn vss 30f
Xcomparator clk inp inn refp refn q qb up down nbias vdd vss comparator
Cwq q vss 8f
Cwup up vss 5f
Cwdown down vss 5f
.ends

* coarse flash c1..c7 on taps 8k and 64 - 8k, input common mode vcm
Vp_c1 src_p_c1 0 {vcm}
Vn_c1 src_n_c1 0 {vcm}
Xc1 cclk src_p_c1 src_n_c1 tap8 tap56 q_c1 nbias vdd 0 coarse_stage
Vp_c2 src_p_c2 0 {vcm}
Vn_c2 src_n_c2 0 {vcm}
Xc2 cclk src_p_c2 src_n_c2 tap16 tap48 q_c2 nbias vdd 0 coarse_stage
Vp_c3 src_p_c3 0 {vcm}
Vn_c3 src_n_c3 0 {vcm}
Xc3 cclk src_p_c3 src_n_c3 tap24 tap40 q_c3 nbias vdd 0 coarse_stage
Vp_c4 src_p_c4 0 {vcm}
Vn_c4 src_n_c4 0 {vcm}
Xc4 cclk src_p_c4 src_n_c4 tap32 tap32 q_c4 nbias vdd 0 coarse_stage
Vp_c5 src_p_c5 0 {vcm}
Vn_c5 src_n_c5 0 {vcm}
Xc5 cclk src_p_c5 src_n_c5 tap40 tap24 q_c5 nbias vdd 0 coarse_stage
Vp_c6 src_p_c6 0 {vcm}
Vn_c6 src_n_c6 0 {vcm}
Xc6 cclk src_p_c6 src_n_c6 tap48 tap16 q_c6 nbias vdd 0 coarse_stage
Vp_c7 src_p_c7 0 {vcm}
Vn_c7 src_n_c7 0 {vcm}
Xc7 cclk src_p_c7 src_n_c7 tap56 tap8 q_c7 nbias vdd 0 coarse_stage

* fine flash f0..f14 on taps 4 + 4j and 60 - 4j, at the amplifier output common mode, which the
* common-mode loop holds on tap32
Vp_f0 src_p_f0 0 {fine_cm}
Vn_f0 src_n_f0 0 {fine_cm}
Xf0 fclk src_p_f0 src_n_f0 tap4 tap60 q_f0 up_f0 down_f0 nbias vdd 0 fine_stage
Vp_f1 src_p_f1 0 {fine_cm}
Vn_f1 src_n_f1 0 {fine_cm}
Xf1 fclk src_p_f1 src_n_f1 tap8 tap56 q_f1 up_f1 down_f1 nbias vdd 0 fine_stage
Vp_f2 src_p_f2 0 {fine_cm}
Vn_f2 src_n_f2 0 {fine_cm}
Xf2 fclk src_p_f2 src_n_f2 tap12 tap52 q_f2 up_f2 down_f2 nbias vdd 0 fine_stage
Vp_f3 src_p_f3 0 {fine_cm}
Vn_f3 src_n_f3 0 {fine_cm}
Xf3 fclk src_p_f3 src_n_f3 tap16 tap48 q_f3 up_f3 down_f3 nbias vdd 0 fine_stage
Vp_f4 src_p_f4 0 {fine_cm}
Vn_f4 src_n_f4 0 {fine_cm}
Xf4 fclk src_p_f4 src_n_f4 tap20 tap44 q_f4 up_f4 down_f4 nbias vdd 0 fine_stage
Vp_f5 src_p_f5 0 {fine_cm}
Vn_f5 src_n_f5 0 {fine_cm}
Xf5 fclk src_p_f5 src_n_f5 tap24 tap40 q_f5 up_f5 down_f5 nbias vdd 0 fine_stage
Vp_f6 src_p_f6 0 {fine_cm}
Vn_f6 src_n_f6 0 {fine_cm}
Xf6 fclk src_p_f6 src_n_f6 tap28 tap36 q_f6 up_f6 down_f6 nbias vdd 0 fine_stage
Vp_f7 src_p_f7 0 {fine_cm}
Vn_f7 src_n_f7 0 {fine_cm}
Xf7 fclk src_p_f7 src_n_f7 tap32 tap32 q_f7 up_f7 down_f7 nbias vdd 0 fine_stage
Vp_f8 src_p_f8 0 {fine_cm}
Vn_f8 src_n_f8 0 {fine_cm}
Xf8 fclk src_p_f8 src_n_f8 tap36 tap28 q_f8 up_f8 down_f8 nbias vdd 0 fine_stage
Vp_f9 src_p_f9 0 {fine_cm}
Vn_f9 src_n_f9 0 {fine_cm}
Xf9 fclk src_p_f9 src_n_f9 tap40 tap24 q_f9 up_f9 down_f9 nbias vdd 0 fine_stage
Vp_f10 src_p_f10 0 {fine_cm}
Vn_f10 src_n_f10 0 {fine_cm}
Xf10 fclk src_p_f10 src_n_f10 tap44 tap20 q_f10 up_f10 down_f10 nbias vdd 0 fine_stage
Vp_f11 src_p_f11 0 {fine_cm}
Vn_f11 src_n_f11 0 {fine_cm}
Xf11 fclk src_p_f11 src_n_f11 tap48 tap16 q_f11 up_f11 down_f11 nbias vdd 0 fine_stage
Vp_f12 src_p_f12 0 {fine_cm}
Vn_f12 src_n_f12 0 {fine_cm}
Xf12 fclk src_p_f12 src_n_f12 tap52 tap12 q_f12 up_f12 down_f12 nbias vdd 0 fine_stage
Vp_f13 src_p_f13 0 {fine_cm}
Vn_f13 src_n_f13 0 {fine_cm}
Xf13 fclk src_p_f13 src_n_f13 tap56 tap8 q_f13 up_f13 down_f13 nbias vdd 0 fine_stage
Vp_f14 src_p_f14 0 {fine_cm}
Vn_f14 src_n_f14 0 {fine_cm}
Xf14 fclk src_p_f14 src_n_f14 tap60 tap4 q_f14 up_f14 down_f14 nbias vdd 0 fine_stage

.csparam vdd_v = 'vdd'
.csparam coarse_cm = 'vcm'
.csparam fine_cm_v = 'fine_cm'
.option klu
.save v(clk) v(cclk) v(fclk) v(tap4) v(tap12) v(tap20) v(tap28) v(tap36) v(tap44) v(tap52) v(tap60)
+ v(q_c1) v(q_c2) v(q_c3) v(q_c4) v(q_c5) v(q_c6) v(q_c7) v(q_f0) v(q_f1) v(q_f2) v(q_f3)
+ v(q_f4) v(q_f5) v(q_f6) v(q_f7) v(q_f8) v(q_f9) v(q_f10) v(q_f11) v(q_f12) v(q_f13) v(q_f14)
+ v(xc1.xcomparator.preamp_x) v(xc1.xcomparator.preamp_y) v(xc2.xcomparator.preamp_x) v(xc2.xcomparator.preamp_y) v(xc3.xcomparator.preamp_x) v(xc3.xcomparator.preamp_y)
+ v(xc4.xcomparator.preamp_x) v(xc4.xcomparator.preamp_y) v(xc5.xcomparator.preamp_x) v(xc5.xcomparator.preamp_y) v(xc6.xcomparator.preamp_x) v(xc6.xcomparator.preamp_y)
+ v(xc7.xcomparator.preamp_x) v(xc7.xcomparator.preamp_y) v(xf0.xcomparator.preamp_x) v(xf0.xcomparator.preamp_y) v(xf1.xcomparator.preamp_x) v(xf1.xcomparator.preamp_y)
+ v(xf2.xcomparator.preamp_x) v(xf2.xcomparator.preamp_y) v(xf3.xcomparator.preamp_x) v(xf3.xcomparator.preamp_y) v(xf4.xcomparator.preamp_x) v(xf4.xcomparator.preamp_y)
+ v(xf5.xcomparator.preamp_x) v(xf5.xcomparator.preamp_y) v(xf6.xcomparator.preamp_x) v(xf6.xcomparator.preamp_y) v(xf7.xcomparator.preamp_x) v(xf7.xcomparator.preamp_y)
+ v(xf8.xcomparator.preamp_x) v(xf8.xcomparator.preamp_y) v(xf9.xcomparator.preamp_x) v(xf9.xcomparator.preamp_y) v(xf10.xcomparator.preamp_x) v(xf10.xcomparator.preamp_y)
+ v(xf11.xcomparator.preamp_x) v(xf11.xcomparator.preamp_y) v(xf12.xcomparator.preamp_x) v(xf12.xcomparator.preamp_y) v(xf13.xcomparator.preamp_x) v(xf13.xcomparator.preamp_y)
+ v(xf14.xcomparator.preamp_x) v(xf14.xcomparator.preamp_y)

.control
set num_threads=1
option noinit
* Direct Newton never converges on this deck, so gmin stepping starts at once. This saves
* about 100 iterations of every step's operating point.
option noopiter
set names = ( c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 )
let half = vdd_v/2
let lsb = 1/64
let steps = 12
let clocks_fired = vector(1)*0 + 1

* brackets: 8 LSB either side of each coarse threshold, 62.5 mV either side of each fine one
let lo = vector(22)*0
let hi = vector(22)*0
let n = 0
while n < 22
  if n lt 7
    let centre = (n - 3)*8*lsb
    let lo[n] = centre - 8*lsb
    let hi[n] = centre + 8*lsb
  else
    let centre = (n - 14)*0.0625
    let lo[n] = centre - 0.0625
    let hi[n] = centre + 0.0625
  end
  let n = n + 1
end
let lo_start = lo
let hi_start = hi

let step = 0
while step < steps
  * set every source to the middle of its bracket
  let n = 0
  foreach name $names
    let middle = (lo[n] + hi[n])/2
    if n lt 7
      let cm = coarse_cm
    else
      let cm = fine_cm_v
    end
    alter vp_$name dc = cm + middle/2
    alter vn_$name dc = cm - middle/2
    let n = n + 1
  end
  tran 0.1n 16n

  * both banks must have fired in this step
  * A failed meas keeps the old value, so each reading starts from an impossible one.
  let coarse_fire = -1
  let fine_fire = -1
  meas tran coarse_fire when v(cclk)=$&half rise=1
  meas tran fine_fire when v(fclk)=$&half rise=1
  if coarse_fire lt 0
    let clocks_fired[0] = 0
  end
  if fine_fire lt 0
    let clocks_fired[0] = 0
  end

  * check once that every preamplifier output, read as its clock starts to rise, still holds its
  * operating point value
  if step eq 0
    let start_level = 0.05*vdd_v
    meas tran coarse_start when v(cclk)=$&start_level rise=1
    meas tran fine_start when v(fclk)=$&start_level rise=1
    let drift_worst = 0
    let n = 0
    foreach name $names
      if n lt 7
        let tread = coarse_start
      else
        let tread = fine_start
      end
      meas tran px find v(x{$name}.xcomparator.preamp_x) at=$&tread
      meas tran py find v(x{$name}.xcomparator.preamp_y) at=$&tread
      let settled = v(x{$name}.xcomparator.preamp_x)[0] - v(x{$name}.xcomparator.preamp_y)[0]
      let drift = abs(px - py - settled)
      if drift gt drift_worst
        let drift_worst = drift
      end
      let n = n + 1
    end
    let drift_mv = 1000*drift_worst
    echo "preamp_drift_mv = $&drift_mv"

    * report the phases against the falling clk, the sampling edge
    let clk_fall = -1
    meas tran clk_fall when v(clk)=$&half fall=1
    let coarse_clock_ns = 1e9*(coarse_fire - clk_fall)
    let fine_clock_ns = 1e9*(fine_fire - clk_fall)
    echo "coarse_clock_ns = $&coarse_clock_ns"
    echo "fine_clock_ns = $&fine_clock_ns"
  end

  * narrow every bracket on its own decision
  let n = 0
  foreach name $names
    let middle = (lo[n] + hi[n])/2
    let qv = v(q_$name)[length(time) - 1]
    if qv gt half
      let hi[n] = middle
    else
      let lo[n] = middle
    end
    let n = n + 1
  end
  destroy $curplot
  let step = step + 1
end

* a bracket that kept one of its ends never held the threshold
if clocks_fired eq 1
  let n = 0
  foreach name $names
    let threshold = (lo[n] + hi[n])/2
    if lo[n] eq lo_start[n]
      echo "comparator $name: threshold below its bracket, no figure"
    else
      if hi[n] eq hi_start[n]
        echo "comparator $name: threshold above its bracket, no figure"
      else
        if n lt 7
          let k = n + 1
          let value = threshold/lsb
          echo "coarse_threshold_lsb_$&k = $&value"
        else
          let j = n - 7
          let value = 1000*threshold
          echo "fine_threshold_mv_$&j = $&value"
        end
      end
    end
    let n = n + 1
  end
else
  echo "clock_gen missed a bank in some step, no thresholds"
end
* report the run's CPU
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
