* Coulisse core: analog blocks, comparator banks and estimated wire loads

.subckt coulisse_core vinp vinn coarse_inp coarse_inn vrefp vrefn clk coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 lclk vdd vss

* bias and clocks
Xbias nbias vcma vdd vss bias
Xclock clk rst rst_b trk trk_b cnv cclk fclk lclk fup0 fup1 fup2 fup3 fup4 fup5 fup6 fup7 fup8 fup9 fup10 fup11 fup12 fup13 fup14 fdown0 fdown1 fdown2 fdown3 fdown4 fdown5 fdown6 fdown7 fdown8 fdown9 fdown10 fdown11 fdown12 fdown13 fdown14 vdd vss clock_gen

* ladder, interstage DAC and sampling capacitors
Xladder vrefp vrefn vinp vinn trk trk_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 dacp dacn tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 tap36 tap40 tap44 tap48 tap52 tap56 tap60 vdd vss ladder_dac
Xsampler dacp dacn resp resn vcma rst rst_b vdd vss sampler
Xamp resp resn outp outn tap32 tap56 nbias vdd vss residue_amp
Xdecoder cnv coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 up1 up2 up3 up4 up5 up6 up7 down1 down2 down3 down4 down5 down6 down7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 vdd vss dac_decoder

* coarse flash c1..c7, threshold 8k - 32 LSB on taps 8k and 64 - 8k
* Its inputs are a port of their own, joined to vinp and vinn in the top level, so a
* testbench can hold the coarse code while it sets the residue.
Xc1 cclk coarse_inp coarse_inn tap8 tap56 coarse0 coarse_b0 up1 down1 nbias vdd vss comparator
Xc2 cclk coarse_inp coarse_inn tap16 tap48 coarse1 coarse_b1 up2 down2 nbias vdd vss comparator
Xc3 cclk coarse_inp coarse_inn tap24 tap40 coarse2 coarse_b2 up3 down3 nbias vdd vss comparator
Xc4 cclk coarse_inp coarse_inn tap32 tap32 coarse3 coarse_b3 up4 down4 nbias vdd vss comparator
Xc5 cclk coarse_inp coarse_inn tap40 tap24 coarse4 coarse_b4 up5 down5 nbias vdd vss comparator
Xc6 cclk coarse_inp coarse_inn tap48 tap16 coarse5 coarse_b5 up6 down6 nbias vdd vss comparator
Xc7 cclk coarse_inp coarse_inn tap56 tap8 coarse6 coarse_b6 up7 down7 nbias vdd vss comparator

* fine flash f-7..f7, threshold k x 62.5 mV at the amplifier output on taps 32 + 4k and 32 - 4k
Xfm7 fclk outp outn tap4 tap60 fine0 fine_b0 fup0 fdown0 nbias vdd vss comparator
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

* estimated wire loads, from the floorplan's route lengths at about 0.1 fF/um
* The nets inside ladder_dac take their wiring from its extracted layout instead.
Cw_vinp vinp vss 20f
Cw_vinn vinn vss 20f
Cw_resp resp vss 5f
Cw_resn resn vss 5f
Cw_outp outp vss 30f
Cw_outn outn vss 30f
Cw_vcma vcma vss 10f
Cw_nbias nbias vss 10f
Cw_rst rst vss 15f
Cw_rst_b rst_b vss 15f
Cw_cclk cclk vss 30f
Cw_fclk fclk vss 50f
Cw_cnv cnv vss 10f
Cw_lclk lclk vss 10f
Cw_coarse0 coarse0 vss 8f
Cw_up1 up1 vss 5f
Cw_down1 down1 vss 5f
Cw_coarse1 coarse1 vss 8f
Cw_up2 up2 vss 5f
Cw_down2 down2 vss 5f
Cw_coarse2 coarse2 vss 8f
Cw_up3 up3 vss 5f
Cw_down3 down3 vss 5f
Cw_coarse3 coarse3 vss 8f
Cw_up4 up4 vss 5f
Cw_down4 down4 vss 5f
Cw_coarse4 coarse4 vss 8f
Cw_up5 up5 vss 5f
Cw_down5 down5 vss 5f
Cw_coarse5 coarse5 vss 8f
Cw_up6 up6 vss 5f
Cw_down6 down6 vss 5f
Cw_coarse6 coarse6 vss 8f
Cw_up7 up7 vss 5f
Cw_down7 down7 vss 5f
Cw_fine0 fine0 vss 8f
Cw_fup0 fup0 vss 5f
Cw_fdown0 fdown0 vss 5f
Cw_fine1 fine1 vss 8f
Cw_fup1 fup1 vss 5f
Cw_fdown1 fdown1 vss 5f
Cw_fine2 fine2 vss 8f
Cw_fup2 fup2 vss 5f
Cw_fdown2 fdown2 vss 5f
Cw_fine3 fine3 vss 8f
Cw_fup3 fup3 vss 5f
Cw_fdown3 fdown3 vss 5f
Cw_fine4 fine4 vss 8f
Cw_fup4 fup4 vss 5f
Cw_fdown4 fdown4 vss 5f
Cw_fine5 fine5 vss 8f
Cw_fup5 fup5 vss 5f
Cw_fdown5 fdown5 vss 5f
Cw_fine6 fine6 vss 8f
Cw_fup6 fup6 vss 5f
Cw_fdown6 fdown6 vss 5f
Cw_fine7 fine7 vss 8f
Cw_fup7 fup7 vss 5f
Cw_fdown7 fdown7 vss 5f
Cw_fine8 fine8 vss 8f
Cw_fup8 fup8 vss 5f
Cw_fdown8 fdown8 vss 5f
Cw_fine9 fine9 vss 8f
Cw_fup9 fup9 vss 5f
Cw_fdown9 fdown9 vss 5f
Cw_fine10 fine10 vss 8f
Cw_fup10 fup10 vss 5f
Cw_fdown10 fdown10 vss 5f
Cw_fine11 fine11 vss 8f
Cw_fup11 fup11 vss 5f
Cw_fdown11 fdown11 vss 5f
Cw_fine12 fine12 vss 8f
Cw_fup12 fup12 vss 5f
Cw_fdown12 fdown12 vss 5f
Cw_fine13 fine13 vss 8f
Cw_fup13 fup13 vss 5f
Cw_fdown13 fdown13 vss 5f
Cw_fine14 fine14 vss 8f
Cw_fup14 fup14 vss 5f
Cw_fdown14 fdown14 vss 5f

.ends coulisse_core
