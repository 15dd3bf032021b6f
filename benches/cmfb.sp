Residue amplifier common-mode loop in hold
* The front end holds a residue as in conversion, with every comparator in reset. The loop
* gain comes from Tian's method at the metal separator R1 between cmfb and loadgate, opened
* by alter. The static output common mode over r = -8..8 then comes from a slow transient
* that steps the held residue from the converged operating point, with R1 closed.
* A held top plate has no DC path, so 1 GOhm from each plate to the held voltage stands in
* for the held charge. Its pole lies below 1 kHz, far under the loop's crossover.

.include benches/hold.spice

* supplies and references through 20 Ohm
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Vrn vrn_src 0 {vrefn}
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* input at x = 4 LSB, the centre of segment 4, through 200 Ohm
.param h = '1/128'
Vinp vinp_src 0 '{vcm}+4*h'
Vinn vinn_src 0 '{vcm}-4*h'
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* bias and the front end in hold, top-plate reset open
Xbias nbias vcma vdd 0 bias
Xhold vinp vinn vrefp vrefn 0 vdd dacp dacn resp resn outp outn nbias vcma tap32 vdd 0
+ coulisse_hold

* held top-plate voltage, vcma plus and minus half of vhold
* The steps set r = -8..8 in 1 LSB steps, 200 ns each; the plates move by -alpha r.
Rholdp resp holdp 1g
Rholdn resn holdn 1g
Vhold holdp holdn dc 0
+ pwl(0 0 50n 0 60n 0.116 250n 0.116 260n 0.1015 450n 0.1015 460n 0.087 650n 0.087 
+ 660n 0.0725 850n 0.0725 860n 0.058 1050n 0.058 1060n 0.0435 1250n 0.0435 1260n 0.029 
+ 1450n 0.029 1460n 0.0145 1650n 0.0145 1660n 0 1850n 0 1860n -0.0145 2050n -0.0145 
+ 2060n -0.029 2250n -0.029 2260n -0.0435 2450n -0.0435 2460n -0.058 2650n -0.058 
+ 2660n -0.0725 2850n -0.0725 2860n -0.087 3050n -0.087 3060n -0.1015 3250n -0.1015 
+ 3260n -0.116)
Rsplitp holdp vcma 10meg
Rsplitn holdn vcma 10meg

* Tian probe at the separator
Vprobe xhold.xamp.loadgate xhold.xamp.cmfb dc 0 ac 0
Iprobe 0 xhold.xamp.loadgate dc 0 ac 0

.nodeset v(resp)=1.0 v(resn)=1.0 v(nbias)=0.67 v(vcma)=1.0

.control
set num_threads=1

* operating point the figures start from
op
let cm_op = (v(outp) + v(outn))/2
echo "op_output_cm_v = $&cm_op"
echo "op_cmfb_v = $&v(xhold.xamp.cmfb)"
echo "op_input_p_v = $&v(resp)"
echo "op_input_n_v = $&v(resn)"
echo "op_tail_v = $&v(xhold.xamp.sourcep)"
echo "op_nbias_v = $&v(nbias)"
echo "op_vcma_v = $&v(vcma)"
echo "op_tap32_v = $&v(tap32)"
let amp_power = 1000*v(vdd)*i(v.xhold.vamp)
echo "amp_power_mw = $&amp_power"

* open the separator, the probe carries the loop
alter @r.xhold.xamp.r1[resistance] = 1e12

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10k 20g
let tv = -v(xhold.xamp.cmfb)/v(xhold.xamp.loadgate)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10k 20g
let ti = i(vprobe)/(1 - i(vprobe))

* combine the two
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=10k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=unity_hz
let phase_margin = 180 + phase_unity
echo "loop_gain_db = $&loop_dc_db"
let unity_mhz = unity_hz/1e6
echo "unity_gain_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin"

* Close the separator again (metal1, one square), and hold the plates through 1 kOhm so
* that they follow each step within nanoseconds. The plates draw no DC current, so the
* held voltage is the same.
alter @r.xhold.xamp.r1[resistance] = 0.125
alter rholdp = 1k
alter rholdn = 1k

* static common mode at the end of each step
tran 1n 3450n 0 5n
let cm = 1000*((v(outp) + v(outn))/2 - v(tap32))
let swing = v(outp) - v(outn)
meas tran cm_r_m8 find cm at=249n
meas tran cm_r_m4 find cm at=1049n
meas tran cm_r_0 find cm at=1849n
meas tran cm_r_p4 find cm at=2649n
meas tran cm_r_p8 find cm at=3449n
meas tran swing_r_m8 find swing at=249n
meas tran swing_r_p8 find swing at=3449n
let cm_max = 0
let level = 0
while level < 17
  let instant = 249e-9 + level*200e-9
  meas tran cm_level find cm at=$&instant
  if abs(cm_level) > cm_max
    let cm_max = abs(cm_level)
  end
  let level = level + 1
end
echo "output_swing_v_r_minus8 = $&swing_r_m8"
echo "output_swing_v_r_plus8 = $&swing_r_p8"
echo "cm_error_mv_r_minus8 = $&cm_r_m8"
echo "cm_error_mv_r_minus4 = $&cm_r_m4"
echo "cm_error_mv_r_0 = $&cm_r_0"
echo "cm_error_mv_r_plus4 = $&cm_r_p4"
echo "cm_error_mv_r_plus8 = $&cm_r_p8"
echo "cm_error_mv_max = $&cm_max"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
