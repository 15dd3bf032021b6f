* clock_gen phase timing
* Run through scripts/run_char.tcl, which supplies the corner and the cells.

.option klu

* clock_gen among the blocks it clocks, with the core's wire loads. The coarse flash sees
* the input on the ladder taps and the fine flash a residue held at the amplifier output,
* so every comparator decides as in the converter. Comparator f-7 reaches clock_gen's
* completion through u0 and d0, and c4 reaches the decoder's through u4 and d4, which the
* hung copy leaves open.
.subckt assembly clk vinp vinn outp outn fup0 fdown0 u0 d0 up4 down4 u4 d4 vdd vss
Xclock clk rst rst_b trk trk_b cnv cclk fclk lclk fup0 fup1 fup2 fup3 fup4 fup5 fup6 fup7 fup8 fup9 fup10
+ fup11 fup12 fup13 fup14 fdown0 fdown1 fdown2 fdown3 fdown4 fdown5 fdown6 fdown7 fdown8 fdown9 fdown10
+ fdown11 fdown12 fdown13 fdown14 vdd vss clock_gen
Xbias nbias vcma vdd vss bias
Vrp vrp_src vss {vrefp}
Vrn vrn_src vss {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20
Xladder vrefp vrefn vinp vinn trk trk_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3
+ sel_b4 sel_b5 sel_b6 sel_b7 dacp dacn tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 tap36 tap40 tap44 tap48
+ tap52 tap56 tap60 vdd vss ladder_dac
Xsampler dacp dacn resp resn vcma rst rst_b vdd vss sampler
Xdecoder cnv coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 up1 up2 up3 up4 up5 up6 up7
+ down1 down2 down3 down4 down5 down6 down7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 vdd vss dac_decoder
Xc1 cclk vinp vinn tap8 tap56 coarse0 coarse_b0 up1 down1 nbias vdd vss comparator
Xc2 cclk vinp vinn tap16 tap48 coarse1 coarse_b1 up2 down2 nbias vdd vss comparator
Xc3 cclk vinp vinn tap24 tap40 coarse2 coarse_b2 up3 down3 nbias vdd vss comparator
Xc4 cclk vinp vinn tap32 tap32 coarse3 coarse_b3 u4 d4 nbias vdd vss comparator
Xc5 cclk vinp vinn tap40 tap24 coarse4 coarse_b4 up5 down5 nbias vdd vss comparator
Xc6 cclk vinp vinn tap48 tap16 coarse5 coarse_b5 up6 down6 nbias vdd vss comparator
Xc7 cclk vinp vinn tap56 tap8 coarse6 coarse_b6 up7 down7 nbias vdd vss comparator
Xfm7 fclk outp outn tap4 tap60 fine0 fine_b0 u0 d0 nbias vdd vss comparator
Xfm6 fclk outp outn tap8 tap56 fine1 fine_b1 fup1 fdown1 nbias vdd vss comparator
Xfm5 fclk outp outn tap12 tap52 fine2 fine_b2 fup2 fdown2 nbias vdd vss comparator
Xfm4 fclk outp outn tap16 tap48 fine3 fine_b3 fup3 fdown3 nbias vdd vss comparator
Xfm3 fclk outp outn tap20 tap44 fine4 fine_b4 fup4 fdown4 nbias vdd vss comparator
Xfm2 fclk outp outn tap24 tap40 fine5 fine_b5 fup5 fdown5 nbias vdd vss comparator
Xfm1 fclk outp outn tap28 tap36 fine6 fine_b6 fup6 fdown6 nbias vdd vss comparator
Xf0 fclk outp outn tap32 tap32 fine7 fine_b7 fup7 fdown7 nbias vdd vss comparator
Xf1 fclk outp outn tap36 tap28 fine8 fine_b8 fup8 fdown8 nbias vdd vss comparator
Xf2 fclk outp outn tap40 tap24 fine9 fine_b9 fup9 fdown9 nbias vdd vss comparator
Xf3 fclk outp outn tap44 tap20 fine10 fine_b10 fup10 fdown10 nbias vdd vss comparator
Xf4 fclk outp outn tap48 tap16 fine11 fine_b11 fup11 fdown11 nbias vdd vss comparator
Xf5 fclk outp outn tap52 tap12 fine12 fine_b12 fup12 fdown12 nbias vdd vss comparator
Xf6 fclk outp outn tap56 tap8 fine13 fine_b13 fup13 fdown13 nbias vdd vss comparator
Xf7 fclk outp outn tap60 tap4 fine14 fine_b14 fup14 fdown14 nbias vdd vss comparator
Cw_vcma vcma vss 10f
Cw_nbias nbias vss 10f
Cw_rst rst vss 15f
Cw_rst_b rst_b vss 15f
Cw_cclk cclk vss 30f
Cw_fclk fclk vss 50f
Cw_cnv cnv vss 10f
Cw_lclk lclk vss 15f
Cw_coarse0 coarse0 vss 8f
Cw_coarse1 coarse1 vss 8f
Cw_coarse2 coarse2 vss 8f
Cw_coarse3 coarse3 vss 8f
Cw_coarse4 coarse4 vss 8f
Cw_coarse5 coarse5 vss 8f
Cw_coarse6 coarse6 vss 8f
Cw_up1 up1 vss 5f
Cw_up2 up2 vss 5f
Cw_up3 up3 vss 5f
Cw_up4 u4 vss 5f
Cw_up5 up5 vss 5f
Cw_up6 up6 vss 5f
Cw_up7 up7 vss 5f
Cw_down1 down1 vss 5f
Cw_down2 down2 vss 5f
Cw_down3 down3 vss 5f
Cw_down4 d4 vss 5f
Cw_down5 down5 vss 5f
Cw_down6 down6 vss 5f
Cw_down7 down7 vss 5f
Cw_fup0 u0 vss 5f
Cw_fup1 fup1 vss 5f
Cw_fup2 fup2 vss 5f
Cw_fup3 fup3 vss 5f
Cw_fup4 fup4 vss 5f
Cw_fup5 fup5 vss 5f
Cw_fup6 fup6 vss 5f
Cw_fup7 fup7 vss 5f
Cw_fup8 fup8 vss 5f
Cw_fup9 fup9 vss 5f
Cw_fup10 fup10 vss 5f
Cw_fup11 fup11 vss 5f
Cw_fup12 fup12 vss 5f
Cw_fup13 fup13 vss 5f
Cw_fup14 fup14 vss 5f
Cw_fdown0 d0 vss 5f
Cw_fdown1 fdown1 vss 5f
Cw_fdown2 fdown2 vss 5f
Cw_fdown3 fdown3 vss 5f
Cw_fdown4 fdown4 vss 5f
Cw_fdown5 fdown5 vss 5f
Cw_fdown6 fdown6 vss 5f
Cw_fdown7 fdown7 vss 5f
Cw_fdown8 fdown8 vss 5f
Cw_fdown9 fdown9 vss 5f
Cw_fdown10 fdown10 vss 5f
Cw_fdown11 fdown11 vss 5f
Cw_fdown12 fdown12 vss 5f
Cw_fdown13 fdown13 vss 5f
Cw_fdown14 fdown14 vss 5f
.ends

* supplies and the inverter clock driver, 0.1 ns edges
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vclk clksrc 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
XD1n clkm clksrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1p clkm clksrc vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2n clk clkm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2p clk clkm vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input at x = 12 LSB (coarse code 5) and a residue 1 mV above f0's threshold, each
* through 200 Ohm
.param h = '1/128'
Vinp vinp_src 0 'vcm+h*12'
Vinn vinn_src 0 'vcm-h*12'
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200
Voutp outp_src 0 'vcm+0.0005'
Voutn outn_src 0 'vcm-0.0005'
Routp outp_src outp 200
Routn outn_src outn 200

* a converter, and one whose comparators f-7 and c4 never report
Xnormal clk vinp vinn outp outn f0u f0d f0u f0d c4u c4d c4u c4d vdd 0 assembly
Xhung clk vinp vinn outp outn 0 0 h0u h0d 0 0 h4u h4d vdd 0 assembly

.control
set num_threads=1
save vdd clk xnormal.rst xnormal.rst_b xnormal.trk xnormal.cnv xnormal.cclk xnormal.fclk
+ xhung.rst xhung.trk xhung.cnv xhung.fclk
+ xnormal.sel5 xnormal.sel_b5 xhung.sel5 xhung.sel_b5 f0u f0d c4u c4d
+ xnormal.up1 xnormal.up2 xnormal.up3 xnormal.up5 xnormal.up6 xnormal.up7
+ xnormal.down1 xnormal.down2 xnormal.down3 xnormal.down5 xnormal.down6 xnormal.down7
+ xnormal.fup1 xnormal.fup2 xnormal.fup3 xnormal.fup4 xnormal.fup5 xnormal.fup6 xnormal.fup7
+ xnormal.fup8 xnormal.fup9 xnormal.fup10 xnormal.fup11 xnormal.fup12 xnormal.fup13 xnormal.fup14
+ xnormal.fdown1 xnormal.fdown2 xnormal.fdown3 xnormal.fdown4 xnormal.fdown5 xnormal.fdown6
+ xnormal.fdown7 xnormal.fdown8 xnormal.fdown9 xnormal.fdown10 xnormal.fdown11 xnormal.fdown12
+ xnormal.fdown13 xnormal.fdown14
tran 20p 52n
let half = v(vdd)[0]/2
let failed = 0

* second conversion: clk falls at 30 ns and rises at 40 ns
* A failed meas keeps its old value, so each time starts at -1 and is checked.
let t0 = 29e-9
let t1 = 39e-9
foreach name tclk trst trstb tcclk ttrk tclkr tfclk tcnv trstr ttrkr tsel tselb thfclk thcnv thrstr thtrkr tnext
  let $name = -1
end
meas tran tclk when v(clk)=$&half fall=1 td=$&t0
meas tran trst when v(xnormal.rst)=$&half fall=1 td=$&t0
meas tran trstb when v(xnormal.rst_b)=$&half rise=1 td=$&t0
meas tran tcclk when v(xnormal.cclk)=$&half rise=1 td=$&t0
meas tran ttrk when v(xnormal.trk)=$&half fall=1 td=$&t0
meas tran tclkr when v(clk)=$&half rise=1 td=$&t0
meas tran tfclk when v(xnormal.fclk)=$&half rise=1 td=$&t1
meas tran tcnv when v(xnormal.cnv)=$&half fall=1 td=$&t1
meas tran trstr when v(xnormal.rst)=$&half rise=1 td=$&t1
meas tran ttrkr when v(xnormal.trk)=$&half rise=1 td=$&t1
meas tran tsel when v(xnormal.sel5)=$&half fall=1 td=$&t1
meas tran tselb when v(xnormal.sel_b5)=$&half rise=1 td=$&t1
meas tran thfclk when v(xhung.fclk)=$&half rise=1 td=$&t1
meas tran thcnv when v(xhung.cnv)=$&half fall=1 td=$&t1
meas tran thrstr when v(xhung.rst)=$&half rise=1 td=$&t1
meas tran thtrkr when v(xhung.trk)=$&half rise=1 td=$&t1
meas tran tnext when v(xhung.rst)=$&half fall=1 td=49e-9
foreach name tclk trst trstb tcclk ttrk tclkr tfclk tcnv trstr ttrkr tsel tselb thfclk thcnv thrstr thtrkr tnext
  if $name lt 0
    echo "measurement $name failed"
    let failed = 1
  end
end

* fine completion: the last of the fifteen comparators to assert up or down
let tdone = -1
let undecided = 0
let decided = v(f0u) + v(f0d)
meas tran tdone when decided=$&half rise=1 td=$&t1
if tdone lt 0
  let undecided = 1
end
let k = 1
while k < 15
  let tk = -1
  let decided = v(xnormal.fup$&k) + v(xnormal.fdown$&k)
  meas tran tk when decided=$&half rise=1 td=$&t1
  if tk lt 0
    let undecided = undecided + 1
  end
  if tk gt tdone
    let tdone = tk
  end
  let k = k + 1
end
if undecided gt 0
  echo "fine completion not reached: $&undecided comparators undecided"
  let failed = 1
end

* coarse completion and the select it enables, then the same on the decoder's fallback
let tcdone = -1
let undecided = 0
let decided = v(c4u) + v(c4d)
meas tran tcdone when decided=$&half rise=1 td=$&t0
if tcdone lt 0
  let undecided = 1
end
foreach k 1 2 3 5 6 7
  let tk = -1
  let decided = v(xnormal.up$k) + v(xnormal.down$k)
  meas tran tk when decided=$&half rise=1 td=$&t0
  if tk lt 0
    let undecided = undecided + 1
  end
  if tk gt tcdone
    let tcdone = tk
  end
end
if undecided gt 0
  echo "coarse completion not reached: $&undecided comparators undecided"
  let failed = 1
end
foreach name tselon tselbon thselon thselbon
  let $name = -1
end
meas tran tselon when v(xnormal.sel5)=$&half rise=1 td=$&t0
meas tran tselbon when v(xnormal.sel_b5)=$&half fall=1 td=$&t0
meas tran thselon when v(xhung.sel5)=$&half rise=1 td=$&t0
meas tran thselbon when v(xhung.sel_b5)=$&half fall=1 td=$&t0
foreach name tselon tselbon thselon thselbon
  if $name lt 0
    echo "measurement $name failed"
    let failed = 1
  end
end

let sample_ns = (trst - tclk)*1e9
let sample_b_ns = (trstb - tclk)*1e9
let cclk_ns = (tcclk - trst)*1e9
let trk_open_ns = (ttrk - trst)*1e9
let fclk_ns = (tfclk - tclkr)*1e9
let done_ns = (tdone - tfclk)*1e9
let cnv_after_done_ns = (tcnv - tdone)*1e9
let cnv_end_ns = (tcnv - tfclk)*1e9
let dac_open = tsel
if tselb gt dac_open
  let dac_open = tselb
end
let dac_open_ns = (trstr - dac_open)*1e9
let rst_close_ns = (trstr - tcnv)*1e9
let trk_close_ns = (ttrkr - trstr)*1e9
let fallback_ns = (thcnv - thfclk)*1e9
let hung_rst_close_ns = (thrstr - thcnv)*1e9
let hung_trk_close_ns = (thtrkr - thrstr)*1e9
let tracking_ns = (tnext - thtrkr)*1e9
let completion_margin_ns = (thcnv - tcnv)*1e9
let coarse_done_ns = (tcdone - tclk)*1e9
let select_on = tselon
if tselbon gt select_on
  let select_on = tselbon
end
let select_ns = (select_on - tclk)*1e9
let hung_select_on = thselon
if thselbon gt hung_select_on
  let hung_select_on = thselbon
end
let fallback_select_ns = (hung_select_on - tclk)*1e9
echo "sample_after_clk_ns = $&sample_ns"
echo "rst_b_after_clk_ns = $&sample_b_ns"
echo "cclk_after_sample_ns = $&cclk_ns"
echo "coarse_done_after_clk_ns = $&coarse_done_ns"
echo "select_after_clk_ns = $&select_ns"
echo "fallback_select_after_clk_ns = $&fallback_select_ns"
echo "trk_after_sample_ns = $&trk_open_ns"
echo "fclk_after_clk_rise_ns = $&fclk_ns"
echo "fine_done_after_fclk_ns = $&done_ns"
echo "cnv_fall_after_done_ns = $&cnv_after_done_ns"
echo "cnv_fall_after_fclk_ns = $&cnv_end_ns"
echo "rst_after_dac_open_ns = $&dac_open_ns"
echo "rst_after_cnv_ns = $&rst_close_ns"
echo "trk_after_rst_ns = $&trk_close_ns"
echo "fallback_cnv_after_fclk_ns = $&fallback_ns"
echo "fallback_after_completion_ns = $&completion_margin_ns"
echo "fallback_rst_after_cnv_ns = $&hung_rst_close_ns"
echo "fallback_trk_after_rst_ns = $&hung_trk_close_ns"
echo "tracking_ns = $&tracking_ns"
if failed gt 0
  quit 1
end
.endc
.end
