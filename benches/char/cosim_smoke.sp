Coulisse output stage through d_cosim, smoke test

* Run from the project root after make rtl.

.param vdd=1.8

* Clock and reset
vclk clk 0 PULSE({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst rst_n 0 PWL(0 0 5n 0 5.1n {vdd})

* Latched comparator outputs, set 2 ns (coarse) and 12 ns (fine) after each sampling edge
* Conversions: low clamp (C 0, F 1), x = 7.8 LSB (C 4, F 11), stray coarse[6] (C 3, F 9),
* high clamp (C 7, F 15), stray fine[12] (C 2, F 5)
vcoarse0 coarse0 0 PWL(0 0 32n 0 32.1n {vdd})
vcoarse1 coarse1 0 PWL(0 0 32n 0 32.1n {vdd})
vcoarse2 coarse2 0 PWL(0 0 32n 0 32.1n {vdd} 92n {vdd} 92.1n 0)
vcoarse3 coarse3 0 PWL(0 0 32n 0 32.1n {vdd} 52n {vdd} 52.1n 0 72n 0 72.1n {vdd} 92n {vdd} 92.1n 0)
vcoarse4 coarse4 0 PWL(0 0 72n 0 72.1n {vdd} 92n {vdd} 92.1n 0)
vcoarse5 coarse5 0 PWL(0 0 72n 0 72.1n {vdd} 92n {vdd} 92.1n 0)
vcoarse6 coarse6 0 PWL(0 0 52n 0 52.1n {vdd} 92n {vdd} 92.1n 0)
vfine0 fine0 0 PWL(0 0 22n 0 22.1n {vdd})
vfine1 fine1 0 PWL(0 0 42n 0 42.1n {vdd})
vfine2 fine2 0 PWL(0 0 42n 0 42.1n {vdd})
vfine3 fine3 0 PWL(0 0 42n 0 42.1n {vdd})
vfine4 fine4 0 PWL(0 0 42n 0 42.1n {vdd})
vfine5 fine5 0 PWL(0 0 42n 0 42.1n {vdd} 102n {vdd} 102.1n 0)
vfine6 fine6 0 PWL(0 0 42n 0 42.1n {vdd} 102n {vdd} 102.1n 0)
vfine7 fine7 0 PWL(0 0 42n 0 42.1n {vdd} 102n {vdd} 102.1n 0)
vfine8 fine8 0 PWL(0 0 42n 0 42.1n {vdd} 102n {vdd} 102.1n 0)
vfine9 fine9 0 PWL(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 82n 0 82.1n {vdd} 102n {vdd} 102.1n 0)
vfine10 fine10 0 PWL(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 82n 0 82.1n {vdd} 102n {vdd} 102.1n 0)
vfine11 fine11 0 PWL(0 0 82n 0 82.1n {vdd} 102n {vdd} 102.1n 0)
vfine12 fine12 0 PWL(0 0 82n 0 82.1n {vdd})
vfine13 fine13 0 PWL(0 0 82n 0 82.1n {vdd} 102n {vdd} 102.1n 0)
vfine14 fine14 0 PWL(0 0 82n 0 82.1n {vdd} 102n {vdd} 102.1n 0)

* Bridges and the co-simulated output stage
abridge_in [clk rst_n coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+ [d_clk d_rst_n d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+ d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ to_digital

astage [d_clk d_rst_n d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+ d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] output_stage

abridge_out [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [code5 code4 code3 code2 code1 code0] to_analog

.model to_digital adc_bridge in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p
.model output_stage d_cosim simulation="ivlng" sim_args=["build/rtl/output_stage_cosim.vvp"] delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=10p t_fall=10p

* Code as a number, for reading only
bcode code 0 V=(32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / 1.8

.control
set num_threads=1
save code
tran 10p 130n

* Read each code 35 ns after its sampling edge, the first in reset
let failures = 0
compose times values 4n 45n 65n 85n 105n 125n
compose expected values 0 0 39 29 63 17
let index = 0
while index < 6
  let at = times[index]
  let got = -1
  meas tran got find v(code) at=$&at
  let want = expected[index]
  echo "code at $&at s = $&got, expected $&want"
  if abs(got - want) > 0.1
    let failures = failures + 1
  end
  let index = index + 1
end
echo "smoke_failures = $&failures"
.endc
.end
