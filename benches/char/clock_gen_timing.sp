clock_gen phase timing
* run from build/lead: ngspice -b ../../benches/char/clock_gen_timing.sp, with CORNER, VDD and TEMP set by alterparam lines below
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../xschem/clock_gen.spice
.param vdd=1.8 hang=0
.temp 27
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* clock through an inverter-sized driver
Vclk clksrc 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
XD1 clkm clksrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 clkm clksrc vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 clk clkm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 clk clkm vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stand-in completion: each fine comparator answers two gates after fclk, or never when hang=1
XE1 fcm fclk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE2 fcm fclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE3 fupa fcm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE4 fupa fcm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
Rh fupa fupx 1
Vh fuph 0 0
Xc clk rst rst_b trk trk_b cnv cclk fclk lclk fupx fupa fupa fupa fupa fupa fupa fupa fupa fupa fupa fupa fupa fupa fupa
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 clock_gen

* loads: reset gates, precharge gates, comparator clocks
Crst rst 0 40f
Crstb rst_b 0 40f
Ctrk trk 0 160f
Ctrkb trk_b 0 320f
Ccclk cclk 0 120f
Cfclk fclk 0 250f
.tran 5p 60n
.option klu
.control
set num_threads=1
run
let t0 = 50e-9
meas tran tclk when v(clk)=0.9 fall=3
meas tran trst when v(rst)=0.9 fall=3
meas tran tcclk when v(cclk)=0.9 rise=3
meas tran ttrk when v(trk)=0.9 fall=3
meas tran tfclk when v(fclk)=0.9 rise=2
meas tran tcnvf when v(cnv)=0.9 fall=2
meas tran trstr when v(rst)=0.9 rise=2
meas tran ttrkr when v(trk)=0.9 rise=2
let s_rst = (trst - tclk)*1e12
let s_cclk = (tcclk - trst)*1e12
let s_trk = (ttrk - trst)*1e12
let e_cnv = (tcnvf - tfclk)*1e12
let e_rst = (trstr - tcnvf)*1e12
let e_trk = (ttrkr - trstr)*1e12
echo "sample_after_clk_ps = $&s_rst"
echo "cclk_after_sample_ps = $&s_cclk"
echo "trk_after_sample_ps = $&s_trk"
echo "cnv_fall_after_fclk_ps = $&e_cnv"
echo "rst_after_cnv_ps = $&e_rst"
echo "trk_after_rst_ps = $&e_trk"
.endc
.end
