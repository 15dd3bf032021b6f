Residue amplifier common-mode loop
* Loop gain by Tian's method at the metal separator R1 between cmfb and
* loadgate, opened here with alter, and the static output common mode
* against cmref over r = -8..8 on a second copy driven at its inputs.

* supply and bias
Vdd vdd 0 {vdd}
Xbias nbias vcma vdd 0 bias

* ladder midpoint equivalents, references through 20 Ohm
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Rrefp1 refp lp1 20
Rrefn1 refn ln1 20
Rladp1 lp1 cmref1 4.5k
Rladn1 cmref1 ln1 4.5k
Rrefp2 refp lp2 20
Rrefn2 refn ln2 20
Rladp2 lp2 cmref2 4.5k
Rladn2 cmref2 ln2 4.5k

* sampler in hold, DAC nodes at a tap pair through the DAC path estimate
Vtapp tapp 0 {vcm}
Vtapn tapn 0 {vcm}
Rdacp tapp dacp 3.5k
Rdacn tapn dacn 3.5k
Xsampler dacp dacn resp resn vcma 0 vdd vdd 0 sampler
* The held charge puts the top plates at vcma. These 1 GOhm bench resistors
* stand for it in the operating point, since switch leakage alone lets the
* plates drift to about 0.5 V. Their noise lies below 1 kHz.
Rholdp resp vcma 1g
Rholdn resn vcma 1g

* amplifier under test, loaded by 15 comparator gates and wire (estimate)
Xamp resp resn outp outn cmref1 nbias vdd 0 residue_amp
Cloadp outp 0 300f
Cloadn outn 0 300f

* Tian probe at the break
Vprobe xamp.loadgate xamp.cmfb dc 0 ac 0
Iprobe 0 xamp.loadgate dc 0 ac 0

* static copy, differential input about vcma
Vid vid 0 0
Einp inp vcma vid 0 0.5
Einn inn vcma vid 0 -0.5
Xstatic inp inn soutp soutn cmref2 nbias vdd 0 residue_amp
Cstaticp soutp 0 300f
Cstaticn soutn 0 300f

.control
set num_threads=1

* open the separator, the probe carries the loop
alter @r.xamp.r1[resistance] = 1e12

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10k 20g
let tv = -v(xamp.cmfb)/v(xamp.loadgate)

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

* static common mode over r, top plates move by -alpha r LSB
dc vid -0.116 0.116 0.001
let lsb = 0.015625
let cm = 1000*((v(soutp) + v(soutn))/2 - v(cmref2))
let cm_max = vecmax(abs(cm))
meas dc cm_r_m8 find cm at=0.116
meas dc cm_r_m4 find cm at=0.058
meas dc cm_r_0 find cm at=0
meas dc cm_r_p4 find cm at=-0.058
meas dc cm_r_p8 find cm at=-0.116
echo "cm_error_mv_r_minus8 = $&cm_r_m8"
echo "cm_error_mv_r_minus4 = $&cm_r_m4"
echo "cm_error_mv_r_0 = $&cm_r_0"
echo "cm_error_mv_r_plus4 = $&cm_r_p4"
echo "cm_error_mv_r_plus8 = $&cm_r_p8"
echo "cm_error_mv_max = $&cm_max"
.endc
.end
