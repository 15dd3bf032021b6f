Sampler and residue amplifier noise in hold
* An estimate: ngspice has no periodic noise analysis, so the amplifier
* noise comes from .noise in hold and the sampled kT/C is added by hand.
* Both are referred to the converter's differential input.

* supply and bias
Vdd vdd 0 {vdd}
Xbias nbias vcma vdd 0 bias

* ladder midpoint for cmref, references through 20 Ohm
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Rrefp refp lp 20
Rrefn refn ln 20
Rladp lp cmref 4.5k
Rladn cmref ln 4.5k

* DAC taps through the tap and DAC gate resistance (estimate, noisy)
Vtapp tapp 0 dc {vcm} ac 1
Vtapn tapn 0 {vcm}
Rdacp tapp dacp 3.5k
Rdacn tapn dacn 3.5k

* sampler in hold, amplifier with 15 comparator gates and wire (estimate)
Xsampler dacp dacn resp resn vcma 0 vdd vdd 0 sampler
* The held charge puts the top plates at vcma. These 1 GOhm bench resistors
* stand for it in the operating point, since switch leakage alone lets the
* plates drift to about 0.5 V. Their noise lies below 1 kHz.
Rholdp resp vcma 1g
Rholdn resn vcma 1g
Xamp resp resn outp outn cmref nbias vdd 0 residue_amp
Cloadp outp 0 300f
Cloadn outn 0 300f

* temperature for kT/C
Btemp temp 0 v=temper

.control
set num_threads=1
op
let kelvin = v(temp) + 273.15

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
let poly_unit = 1e6*onoise_total_r.xamp.xrlp1.x0.rbody_thermal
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
