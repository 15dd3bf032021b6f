Residue amplifier common-mode loop
* Loop gain by Tian's method at the metal separator R1 between cmfb and
* loadgate, opened here with alter, and the static output common mode
* against cmref over r = -8..8 on a second copy driven at its inputs.

* Fine comparator held in reset, its preamplifier pairs load the outputs
.subckt fine_input inp inn refp refn nbias vdd vss
Xcomparator vss inp inn refp refn q qb up down nbias vdd vss comparator
.ends

* supply and bias
Vdd vdd 0 {vdd}
Xbias nbias vcma vdd 0 bias

* ladder midpoint equivalents, references through 20 Ohm
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Rrefp1 refp lp1 20
Rrefn1 refn ln1 20
Rladq1 lp1 casref1 1.125k
Rladp1 casref1 cmref1 3.375k
Rladn1 cmref1 ln1 4.5k
Rrefp2 refp lp2 20
Rrefn2 refn ln2 20
Rladq2 lp2 casref2 1.125k
Rladp2 casref2 cmref2 3.375k
Rladn2 cmref2 ln2 4.5k

* sampler in hold, DAC nodes at a tap pair through the DAC path estimate
Vtapp tapp 0 {vcm}
Vtapn tapn 0 {vcm}
Rdacp tapp dacp 3.5k
Rdacn tapn dacn 3.5k
Xsampler dacp dacn resp resn vcma 0 vdd vdd 0 sampler
* The held charge puts the top plates at vcma. These 1 GOhm bench resistors
* give the operating point that charge, since switch leakage alone lets the
* plates drift to about 0.5 V. Their noise lies below 1 kHz.
Rholdp resp vcma 1g
Rholdn resn vcma 1g

* amplifier under test, loaded by the fifteen fine comparators and wire
Xamp resp resn outp outn cmref1 casref1 nbias vdd 0 residue_amp
Cwp outp 0 30f
Cwn outn 0 30f
Xfa1 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa2 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa3 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa4 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa5 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa6 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa7 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa8 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa9 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa10 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa11 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa12 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa13 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa14 outp outn cmref1 cmref1 nbias vdd 0 fine_input
Xfa15 outp outn cmref1 cmref1 nbias vdd 0 fine_input

* Tian probe at the break
Vprobe xamp.loadgate xamp.cmfb dc 0 ac 0
Iprobe 0 xamp.loadgate dc 0 ac 0

* static copy, differential input about vcma
Vid vid 0 0
Einp inp vcma vid 0 0.5
Einn inn vcma vid 0 -0.5
Xstatic inp inn soutp soutn cmref2 casref2 nbias vdd 0 residue_amp
Cwsp soutp 0 30f
Cwsn soutn 0 30f
Xfb1 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb2 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb3 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb4 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb5 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb6 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb7 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb8 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb9 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb10 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb11 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb12 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb13 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb14 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input
Xfb15 soutp soutn cmref2 cmref2 nbias vdd 0 fine_input

* Start the solver near the held state, so the operating point converges by itself
.nodeset v(resp)=1.0 v(resn)=1.0 v(outp)=1.1 v(outn)=1.1 v(soutp)=1.1 v(soutn)=1.1
+ v(xamp.cmfb)=1.0 v(xamp.loadgate)=1.0 v(xstatic.cmfb)=1.0 v(xstatic.loadgate)=1.0
+ v(xamp.xp)=0.65 v(xamp.xn)=0.65 v(xstatic.xp)=0.65 v(xstatic.xn)=0.65 v(xamp.sourcep)=0.3 v(xamp.sourcen)=0.3
+ v(xstatic.sourcep)=0.3 v(xstatic.sourcen)=0.3 v(nbias)=0.67 v(vcma)=1.0

.control
set num_threads=1

* operating point the figures start from
op
let cm_op = (v(outp) + v(outn))/2
echo "op_output_cm_v = $&cm_op"
echo "op_cmfb_v = $&v(xamp.cmfb)"
echo "op_input_p_v = $&v(resp)"
echo "op_input_n_v = $&v(resn)"
echo "op_tail_v = $&v(xamp.sourcep)"
echo "op_nbias_v = $&v(nbias)"
echo "op_vcma_v = $&v(vcma)"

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

* static common mode over r = -8..8 in 1 LSB steps, top plates move by -alpha r LSB
* close the separator again (metal1, one square), so the sweep solves the held amplifier inside
* its loop. Under the sign-off command every point of the sweep still needs gmin stepping, so
* it takes 1 LSB steps
alter @r.xamp.r1[resistance] = 0.125
dc vid -0.116 0.116 0.0145
let lsb = 0.015625
let cm = 1000*((v(soutp) + v(soutn))/2 - v(cmref2))
let cm_max = vecmax(abs(cm))
meas dc cm_r_m8 find cm at=0.1159
meas dc cm_r_m4 find cm at=0.058
meas dc cm_r_0 find cm at=0
meas dc cm_r_p4 find cm at=-0.058
meas dc cm_r_p8 find cm at=-0.1159
echo "cm_error_mv_r_minus8 = $&cm_r_m8"
echo "cm_error_mv_r_minus4 = $&cm_r_m4"
echo "cm_error_mv_r_0 = $&cm_r_0"
echo "cm_error_mv_r_plus4 = $&cm_r_p4"
echo "cm_error_mv_r_plus8 = $&cm_r_p8"
echo "cm_error_mv_max = $&cm_max"
.endc
.end
