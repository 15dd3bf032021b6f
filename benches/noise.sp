Front-end noise in hold
* An estimate: ngspice has no periodic noise analysis, so the noise of the ladder, the DAC
* switches and the residue amplifier comes from .noise in hold and the sampled kT/C is added
* by hand. Both are referred to the converter's differential input through the hold gain
* from the DAC output to the amplifier output.

.include benches/hold.spice

* supplies; the references carry the test signal, equal and opposite, so that the DAC
* output moves differentially and tap32 stays put
Vdd vdd 0 {vdd}
Vrp vrp_src 0 dc {vrefp} ac 0.5
Vrn vrn_src 0 dc {vrefn} ac 0.5 180
Rrp vrp_src vrefp 20
Rrn vrn_src vrefn 20

* input at x = 4 LSB through 200 Ohm
.param h = '1/128'
Vinp vinp_src 0 '{vcm}+4*h'
Vinn vinn_src 0 '{vcm}-4*h'
Rinp vinp_src vinp 200
Rinn vinn_src vinn 200

* bias and the front end in hold, top-plate reset open
Xbias nbias vcma vdd 0 bias
Xhold vinp vinn vrefp vrefn 0 vdd dacp dacn resp resn outp outn nbias vcma tap32 vdd 0
+ coulisse_hold

* The held charge puts the top plates at vcma. These 1 GOhm bench resistors give the
* operating point that charge, since switch leakage alone lets the plates drift to about
* 0.5 V. Their noise lies below 1 kHz.
Rholdp resp vcma 1g
Rholdn resn vcma 1g

.nodeset v(resp)=0.9 v(resn)=0.9 v(nbias)=0.67 v(vcma)=0.9

* temperature for kT/C
Btemp temp 0 v=temper

.control
set num_threads=1
op
let kelvin = v(temp) + 273.15
let cm_op = (v(outp) + v(outn))/2
echo "op_output_cm_v = $&cm_op"
echo "op_input_p_v = $&v(resp)"
echo "op_input_n_v = $&v(resn)"
echo "op_vcma_v = $&v(vcma)"

* hold gain and top-plate attenuation at 1 MHz, from the DAC output
ac lin 1 1meg 1meg
let dac = abs(v(dacp) - v(dacn))
let gain = abs(v(outp) - v(outn))/dac
let alpha = abs(v(resp) - v(resn))/dac
let gain_m = gain
let alpha_m = alpha
echo "hold_gain = $&gain_m"
echo "alpha = $&alpha_m"

* ladder, DAC and amplifier noise at the output, integrated in V rms
noise v(outp, outn) vrp dec 20 10k 10g 1
setplot noise2
let amplifier_in = onoise_total/ac1.gain_m
* poly resistors must show thermal noise
let poly_unit = 1e6*onoise_total_r.xhold.xamp.xrpp1.x0.rbody_thermal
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

* the amplifier's time constant from the hold gain's -3 dB point
ac dec 40 1meg 10g
let gain_db = db(abs(v(outp) - v(outn))/abs(v(dacp) - v(dacn)))
meas ac gain_low_db find gain_db at=1meg
let corner_db = gain_low_db - 3.0103
meas ac corner_hz when gain_db=corner_db fall=1
let amp_tau_ns = 1e9/(2*pi*corner_hz)
echo "amp_tau_ns = $&amp_tau_ns"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
