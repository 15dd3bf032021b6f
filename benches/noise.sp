Sampler and residue amplifier noise in hold
* An estimate: ngspice has no periodic noise analysis, so the amplifier
* noise comes from .noise in hold and the sampled kT/C is added by hand.
* Both are referred to the converter's differential input.

* Fine comparator held in reset, its preamplifier pairs load the outputs
.subckt fine_input inp inn refp refn nbias vdd vss
Xcomparator vss inp inn refp refn q qb up down nbias vdd vss comparator
.ends

* supply and bias
Vdd vdd 0 {vdd}
Xbias nbias vcma vdd 0 bias

* ladder midpoint for cmref, references through 20 Ohm
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Rrefp refp lp 20
Rrefn refn ln 20
Rladq lp casref 1.125k
Rladp casref cmref 3.375k
Rladn cmref ln 4.5k

* DAC taps through the tap and DAC gate resistance (estimate, noisy)
Vtapp tapp 0 dc {vcm} ac 1
Vtapn tapn 0 {vcm}
Rdacp tapp dacp 3.5k
Rdacn tapn dacn 3.5k

* sampler in hold, amplifier loaded by the fifteen fine comparators and wire
Xsampler dacp dacn resp resn vcma 0 vdd vdd 0 sampler
* The held charge puts the top plates at vcma. These 1 GOhm bench resistors
* give the operating point that charge, since switch leakage alone lets the
* plates drift to about 0.5 V. Their noise lies below 1 kHz.
Rholdp resp vcma 1g
Rholdn resn vcma 1g
Xamp resp resn outp outn cmref casref nbias vdd 0 residue_amp
Cwp outp 0 30f
Cwn outn 0 30f
Xf1 outp outn cmref cmref nbias vdd 0 fine_input
Xf2 outp outn cmref cmref nbias vdd 0 fine_input
Xf3 outp outn cmref cmref nbias vdd 0 fine_input
Xf4 outp outn cmref cmref nbias vdd 0 fine_input
Xf5 outp outn cmref cmref nbias vdd 0 fine_input
Xf6 outp outn cmref cmref nbias vdd 0 fine_input
Xf7 outp outn cmref cmref nbias vdd 0 fine_input
Xf8 outp outn cmref cmref nbias vdd 0 fine_input
Xf9 outp outn cmref cmref nbias vdd 0 fine_input
Xf10 outp outn cmref cmref nbias vdd 0 fine_input
Xf11 outp outn cmref cmref nbias vdd 0 fine_input
Xf12 outp outn cmref cmref nbias vdd 0 fine_input
Xf13 outp outn cmref cmref nbias vdd 0 fine_input
Xf14 outp outn cmref cmref nbias vdd 0 fine_input
Xf15 outp outn cmref cmref nbias vdd 0 fine_input

* Start the solver near the held state, so the operating point converges by itself
.nodeset v(resp)=1.0 v(resn)=1.0 v(outp)=1.1 v(outn)=1.1 v(xamp.cmfb)=1.0
+ v(xamp.loadgate)=1.0 v(xamp.xp)=0.65 v(xamp.xn)=0.65 v(xamp.sourcep)=0.3 v(xamp.sourcen)=0.3
+ v(nbias)=0.67 v(vcma)=1.0

* temperature for kT/C
Btemp temp 0 v=temper

.control
set num_threads=1
op
let kelvin = v(temp) + 273.15
let cm_op = (v(outp) + v(outn))/2
echo "op_output_cm_v = $&cm_op"
echo "op_cmfb_v = $&v(xamp.cmfb)"
echo "op_input_p_v = $&v(resp)"
echo "op_input_n_v = $&v(resn)"
echo "op_tail_v = $&v(xamp.sourcep)"
echo "op_vcma_v = $&v(vcma)"

* gain and top-plate attenuation at 1 MHz
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
let alpha = abs(v(resp) - v(resn))
let gain_m = gain
let alpha_m = alpha
echo "hold_gain = $&gain_m"
echo "alpha = $&alpha_m"

* amplifier and DAC path noise at the output, integrated in V rms
noise v(outp, outn) vtapp dec 20 10k 10g 1
setplot noise2
let amplifier_in = onoise_total/ac1.gain_m
* poly resistors must show thermal noise
let poly_unit = 1e6*onoise_total_r.xamp.xrpp1.x0.rbody_thermal
echo "load_unit_noise_uv = $&poly_unit"

* sampled kT/C of both C_S, charge held on C_S + C_P
let cs = 500e-15
let ktc = sqrt(2*1.380649e-23*op1.kelvin/(ac1.alpha_m*cs))
let total_mv = 1000*sqrt(amplifier_in^2 + ktc^2)
let amplifier_mv = 1000*amplifier_in
let ktc_mv = 1000*ktc
echo "amplifier_noise_mv = $&amplifier_mv"
echo "ktc_noise_mv = $&ktc_mv"
echo "input_noise_mv = $&total_mv"
.endc
.end
