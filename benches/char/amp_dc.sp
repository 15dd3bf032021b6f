Residue amplifier static transfer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/bias.spice
.include ../../build/xschem/residue_amp.spice
.param vdd=1.8
.temp 27

* supply and bias
Vdd vdd 0 {vdd}
Vamp vdd vdd_amp 0
Xbias nbias vcma vdd 0 bias
Xamp inp inn outp outn cmref casref nbias vdd_amp 0 residue_amp

* cmref from the ladder midpoint, references through 20 Ohm
Vrefp refp 0 1.35
Vrefn refn 0 0.85
Rrefp refp lp 20
Rrefn refn ln 20
Rladq lp casref 1.125k
Rladp casref cmref 3.375k
Rladn cmref ln 4.5k

* differential input about vcma, inverting amplifier
Vid vid 0 0
Einp inp vcma vid 0 0.5
Einn inn vcma vid 0 -0.5

* estimated comparator gates and wire
Cloadp outp 0 300f
Cloadn outn 0 300f

.control
set num_threads=1
op
echo "vcma = $&v(vcma)"
echo "nbias = $&v(nbias)"
echo "cmref = $&v(cmref)"
let iamp = -1e6*i(vamp)
echo "amp_current_ua = $&iamp"
let cmerr0 = 1000*((v(outp) + v(outn))/2 - v(cmref))
echo "cm_error_mv_zero = $&cmerr0"
dc vid -0.13 0.13 0.0025
let vo = v(outp) - v(outn)
let vi = v(vid)
let cm = 1000*((v(outp) + v(outn))/2 - v(cmref))
let ncount = length(vi)
let mid = floor(ncount/2)
let g0 = -(vo[mid+1] - vo[mid-1])/(vi[mid+1] - vi[mid-1])
echo "gain_small = $&g0"
let cmmax = vecmax(abs(cm))
echo "cm_error_mv_max = $&cmmax"
* nonlinearity against the small-signal gain line through the zero point
let dev = vo - vo[mid] + g0*vi
let lsbin = 0.015625*0.93
let k = 0
let nl4 = 0
let nl8 = 0
while k < ncount
  let r = abs(vi[k])/lsbin
  let rel = abs(dev[k])/(g0*abs(vi[k]) + 1e-9)
  if r > 0.9 & r <= 4.01
    if rel > nl4
      let nl4 = rel
    end
  end
  if r > 0.9 & r <= 8.01
    if rel > nl8
      let nl8 = rel
    end
  end
  let k = k + 1
end
let nl4p = 100*nl4
let nl8p = 100*nl8
echo "nonlinearity_4_pct = $&nl4p"
echo "nonlinearity_8_pct = $&nl8p"
.endc
.end
