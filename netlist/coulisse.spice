* Coulisse top level: core and co-simulated output stage

.subckt coulisse vinp vinn vrefp vrefn clk rst_n code0 code1 code2 code3 code4 code5 vdd vss

Xcore vinp vinn vinp vinn vrefp vrefn clk coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 lclk vdd vss coulisse_core

* comparator outputs into the logic, most significant node first
abridge_in [lclk rst_n coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+ [d_clk d_rst_n d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+ d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ coulisse_to_logic

* output stage in Icarus
astage [d_clk d_rst_n d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+ d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] coulisse_output_stage

* code back to the analog side
abridge_out [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [code5 code4 code3 code2 code1 code0] coulisse_to_analog

* gate load of the logic inputs
Cl_lclk lclk vss 5f
Cl_rst_n rst_n vss 2f

.ends coulisse

* Every bridge and the co-simulated block have their delays set, because the XSPICE default is 1 ns.
.model coulisse_to_logic adc_bridge in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p
.model coulisse_output_stage d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/output_stage_cosim.vvp"] delay=10p
.model coulisse_to_analog dac_bridge out_low=0 out_high={vdd} out_undef='vdd/2' input_load=1f t_rise=10p t_fall=10p

