* clock_gen phase timing
* Run through scripts/run_char.tcl, which supplies the corner and the cells.

.option klu

* Comparator with its inputs at the ladder midpoint, clocked devices and all
.subckt clock_input clk nbias vdd vss
Rmid vdd mid 9k
Rlow mid vss 11k
Xcomparator clk mid mid mid mid q qb up down nbias vdd vss comparator
.ends

* Answers a fine decision two gates after its clock, like a comparator's up output
.subckt completion clk done vdd vss
xn1 mid clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
xp1 mid clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1
xn2 done mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
xp2 done mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1
.ends

* clock_gen with the converter's loads, as in netlist/coulisse_core.spice
.subckt timed clk rst trk cnv cclk fclk fup0 done vdd
Xclock clk rst rst_b trk trk_b cnv cclk fclk lclk
+ fup0 done done done done done done done done done done done done done done
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 clock_gen
Xdone fclk done vdd 0 completion
Xbias nbias vcma vdd 0 bias
Xsampler dacp dacn resp resn vcma rst rst_b vdd 0 sampler
Xladder refp refn vinp vinn trk trk_b 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ dacp dacn tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 tap36 tap40 tap44 tap48 tap52 tap56 tap60 vdd 0 ladder_dac
Xdecoder cnv 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 vdd 0 dac_decoder
Xc1 cclk nbias vdd 0 clock_input
Xc2 cclk nbias vdd 0 clock_input
Xc3 cclk nbias vdd 0 clock_input
Xc4 cclk nbias vdd 0 clock_input
Xc5 cclk nbias vdd 0 clock_input
Xc6 cclk nbias vdd 0 clock_input
Xc7 cclk nbias vdd 0 clock_input
Xf1 fclk nbias vdd 0 clock_input
Xf2 fclk nbias vdd 0 clock_input
Xf3 fclk nbias vdd 0 clock_input
Xf4 fclk nbias vdd 0 clock_input
Xf5 fclk nbias vdd 0 clock_input
Xf6 fclk nbias vdd 0 clock_input
Xf7 fclk nbias vdd 0 clock_input
Xf8 fclk nbias vdd 0 clock_input
Xf9 fclk nbias vdd 0 clock_input
Xf10 fclk nbias vdd 0 clock_input
Xf11 fclk nbias vdd 0 clock_input
Xf12 fclk nbias vdd 0 clock_input
Xf13 fclk nbias vdd 0 clock_input
Xf14 fclk nbias vdd 0 clock_input
Xf15 fclk nbias vdd 0 clock_input
Vrefp refp 0 1.35
Vrefn refn 0 0.85
Vinp vinp 0 1.1
Vinn vinn 0 1.1
Vcma vcma 0 1.0
Cw_rst rst 0 15f
Cw_rst_b rst_b 0 15f
Cw_trk trk 0 25f
Cw_trk_b trk_b 0 25f
Cw_cclk cclk 0 30f
Cw_fclk fclk 0 50f
Cw_cnv cnv 0 10f
Cw_lclk lclk 0 10f
.ends

* supplies and the inverter clock driver, 0.1 ns edges
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
XD1 clkm clksrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 clkm clksrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 clk clkm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 clk clkm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* a normal converter, and one whose comparator f-7 never completes
Xnormal clk rst trk cnv cclk fclk done done vdd timed
Xhung clk hrst htrk hcnv hcclk hfclk 0 hdone vdd timed

.control
set num_threads=1
save vdd clk rst trk cnv cclk fclk hrst htrk hcnv hfclk xnormal.rst_b
tran 20p 52n
let half = v(vdd)/2

* second cycle: clk falls at 30 ns and rises at 40 ns
meas tran tclk when v(clk)=half fall=2
meas tran tclkr when v(clk)=half rise=2
meas tran trst when v(rst)=half fall=2
meas tran trstb when v(xnormal.rst_b)=half rise=2
meas tran tcclk when v(cclk)=half rise=2
meas tran ttrk when v(trk)=half fall=2
meas tran tfclk when v(fclk)=half rise=2
meas tran tcnv when v(cnv)=half fall=2
meas tran trstr when v(rst)=half rise=2
meas tran ttrkr when v(trk)=half rise=2
meas tran thfclk when v(hfclk)=half rise=2
meas tran thcnv when v(hcnv)=half fall=2
meas tran thrstr when v(hrst)=half rise=2
meas tran thtrkr when v(htrk)=half rise=2
let sample_ns = (trst - tclk)*1e9
let sample_b_ns = (trstb - tclk)*1e9
let cclk_ns = (tcclk - trst)*1e9
let trk_open_ns = (ttrk - trst)*1e9
let fclk_ns = (tfclk - tclkr)*1e9
let cnv_end_ns = (tcnv - tfclk)*1e9
let rst_close_ns = (trstr - tcnv)*1e9
let trk_close_ns = (ttrkr - trstr)*1e9
let fallback_ns = (thcnv - thfclk)*1e9
let hung_rst_close_ns = (thrstr - thcnv)*1e9
let hung_trk_close_ns = (thtrkr - thrstr)*1e9
let tracking_ns = (tclk + 20e-9 + sample_ns*1e-9 - thtrkr)*1e9
echo "sample_after_clk_ns = $&sample_ns"
echo "rst_b_after_clk_ns = $&sample_b_ns"
echo "cclk_after_sample_ns = $&cclk_ns"
echo "trk_after_sample_ns = $&trk_open_ns"
echo "fclk_after_clk_rise_ns = $&fclk_ns"
echo "cnv_fall_after_fclk_ns = $&cnv_end_ns"
echo "rst_after_cnv_ns = $&rst_close_ns"
echo "trk_after_rst_ns = $&trk_close_ns"
echo "fallback_cnv_after_fclk_ns = $&fallback_ns"
echo "fallback_rst_after_cnv_ns = $&hung_rst_close_ns"
echo "fallback_trk_after_rst_ns = $&hung_trk_close_ns"
echo "tracking_ns = $&tracking_ns"
.endc
.end
