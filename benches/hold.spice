* Coulisse front end in hold

* The blocks of coulisse_core as they stand at the fine decision instant: precharge open,
* DAC level 4 selected, every comparator in reset, and the core's wire loads. The clock and
* decoder outputs are constant in this state, so they are the rails. The sampler's top-plate
* reset is a pair of ports: open in hold, closed while the converter tracks.
.subckt coulisse_hold vinp vinn vrefp vrefn rst rst_b dacp dacn resp resn outp outn nbias vcma
+ tap32 vdd vss

* ladder and DAC with sel4 on and the precharge gates open
Xladder vrefp vrefn vinp vinn vss vdd vss vss vss vss vdd vss vss vss
+ vdd vdd vdd vdd vss vdd vdd vdd dacp dacn
+ tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 tap36 tap40 tap44 tap48 tap52 tap56 tap60 vdd vss ladder_dac
Xsampler dacp dacn resp resn vcma rst rst_b vdd vss sampler
* The amplifier's supply passes a 0 V ammeter, so that a bench can read its power
Vamp vdd vdd_amp 0
Xamp resp resn outp outn tap32 tap56 nbias vdd_amp vss residue_amp

* coarse flash in reset, on the converter's input
Xc1 vss vinp vinn tap8 tap56 coarse0 coarse_b0 up1 down1 nbias vdd vss comparator
Xc2 vss vinp vinn tap16 tap48 coarse1 coarse_b1 up2 down2 nbias vdd vss comparator
Xc3 vss vinp vinn tap24 tap40 coarse2 coarse_b2 up3 down3 nbias vdd vss comparator
Xc4 vss vinp vinn tap32 tap32 coarse3 coarse_b3 up4 down4 nbias vdd vss comparator
Xc5 vss vinp vinn tap40 tap24 coarse4 coarse_b4 up5 down5 nbias vdd vss comparator
Xc6 vss vinp vinn tap48 tap16 coarse5 coarse_b5 up6 down6 nbias vdd vss comparator
Xc7 vss vinp vinn tap56 tap8 coarse6 coarse_b6 up7 down7 nbias vdd vss comparator

* fine flash in reset, on the amplifier outputs
Xfm7 vss outp outn tap4 tap60 fine0 fine_b0 fup0 fdown0 nbias vdd vss comparator
Xfm6 vss outp outn tap8 tap56 fine1 fine_b1 fup1 fdown1 nbias vdd vss comparator
Xfm5 vss outp outn tap12 tap52 fine2 fine_b2 fup2 fdown2 nbias vdd vss comparator
Xfm4 vss outp outn tap16 tap48 fine3 fine_b3 fup3 fdown3 nbias vdd vss comparator
Xfm3 vss outp outn tap20 tap44 fine4 fine_b4 fup4 fdown4 nbias vdd vss comparator
Xfm2 vss outp outn tap24 tap40 fine5 fine_b5 fup5 fdown5 nbias vdd vss comparator
Xfm1 vss outp outn tap28 tap36 fine6 fine_b6 fup6 fdown6 nbias vdd vss comparator
Xf0 vss outp outn tap32 tap32 fine7 fine_b7 fup7 fdown7 nbias vdd vss comparator
Xf1 vss outp outn tap36 tap28 fine8 fine_b8 fup8 fdown8 nbias vdd vss comparator
Xf2 vss outp outn tap40 tap24 fine9 fine_b9 fup9 fdown9 nbias vdd vss comparator
Xf3 vss outp outn tap44 tap20 fine10 fine_b10 fup10 fdown10 nbias vdd vss comparator
Xf4 vss outp outn tap48 tap16 fine11 fine_b11 fup11 fdown11 nbias vdd vss comparator
Xf5 vss outp outn tap52 tap12 fine12 fine_b12 fup12 fdown12 nbias vdd vss comparator
Xf6 vss outp outn tap56 tap8 fine13 fine_b13 fup13 fdown13 nbias vdd vss comparator
Xf7 vss outp outn tap60 tap4 fine14 fine_b14 fup14 fdown14 nbias vdd vss comparator

* the core's estimated wire loads
Cw_vinp vinp vss 20f
Cw_vinn vinn vss 20f
Cw_resp resp vss 5f
Cw_resn resn vss 5f
Cw_outp outp vss 30f
Cw_outn outn vss 30f
Cw_vcma vcma vss 10f
Cw_nbias nbias vss 10f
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

* Start near the held state with every latch low, so that none sits metastable
.nodeset v(outp)=1.1 v(outn)=1.1 v(xamp.cmfb)=1.0 v(xamp.loadgate)=1.0
+ v(xamp.xp)=0.65 v(xamp.xn)=0.65 v(xamp.sourcep)=0.3 v(xamp.sourcen)=0.3
.nodeset v(coarse0)=0 v(coarse_b0)=1.5 v(coarse1)=0 v(coarse_b1)=1.5 v(coarse2)=0 v(coarse_b2)=1.5 v(coarse3)=0 v(coarse_b3)=1.5
+ v(coarse4)=0 v(coarse_b4)=1.5 v(coarse5)=0 v(coarse_b5)=1.5 v(coarse6)=0 v(coarse_b6)=1.5 v(fine0)=0 v(fine_b0)=1.5
+ v(fine1)=0 v(fine_b1)=1.5 v(fine2)=0 v(fine_b2)=1.5 v(fine3)=0 v(fine_b3)=1.5 v(fine4)=0 v(fine_b4)=1.5
+ v(fine5)=0 v(fine_b5)=1.5 v(fine6)=0 v(fine_b6)=1.5 v(fine7)=0 v(fine_b7)=1.5 v(fine8)=0 v(fine_b8)=1.5
+ v(fine9)=0 v(fine_b9)=1.5 v(fine10)=0 v(fine_b10)=1.5 v(fine11)=0 v(fine_b11)=1.5 v(fine12)=0 v(fine_b12)=1.5
+ v(fine13)=0 v(fine_b13)=1.5 v(fine14)=0 v(fine_b14)=1.5
.ends coulisse_hold
