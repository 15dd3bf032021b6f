Residue amplifier settling after the sampling instant
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/bias.spice
.include ../../build/xschem/sampler.spice
.include ../../build/xschem/residue_amp.spice
.param vdd=1.8
.temp 27
.param residue=4 lsb=0.015625 level=4
.param tsample=20n

* supply and bias
Vdd vdd 0 {vdd}
Vamp vdd vdd_amp 0
Xbias nbias vcma vdd 0 bias

* cmref from the ladder midpoint, references through 20 Ohm
Vrefp refp 0 1.35
Vrefn refn 0 0.85
Rrefp refp lp 20
Rrefn refn ln 20
Rladp lp cmref 4.5k
Rladn cmref ln 4.5k

* DAC nodes: the input until 2.5 ns after sampling, then the tap pair of
* coarse code 4 with a 0.8 ns time constant (ladder_dac stand-in)
Bdacp dacsp 0 v = 1.1 + (residue+level)*lsb/2 - residue*lsb/2*(time > tsample+2.5n ? 1 - exp(-(time-tsample-2.5n)/0.8n) : 0)
Bdacn dacsn 0 v = 1.1 - (residue+level)*lsb/2 + residue*lsb/2*(time > tsample+2.5n ? 1 - exp(-(time-tsample-2.5n)/0.8n) : 0)
Rdacp dacsp dacp 200
Rdacn dacsn dacn 200

* reset opens at the sampling instant
Vrst rst 0 pwl(0 {vdd} {tsample} {vdd} {tsample+0.1n} 0)
Vrstb rst_b 0 pwl(0 0 {tsample} 0 {tsample+0.1n} {vdd})

Xsampler dacp dacn resp resn vcma rst rst_b vdd 0 sampler
Xamp resp resn outp outn cmref nbias vdd_amp 0 residue_amp
* estimated comparator gates and wire
Cloadp outp 0 300f
Cloadn outn 0 300f

.control
set num_threads=1
option klu
save outp outn cmref resp resn i(vamp)
let results = vector(6)
foreach r -7.9 -4 -1 1 4 7.9
  alterparam residue = $r
  reset
  tran 20p 60n
  let vo = v(outp) - v(outn)
  let cm = 1000*((v(outp) + v(outn))/2 - v(cmref))
  meas tran at_deadline find vo at=29.5n
  meas tran final find vo at=58n
  meas tran cm_worst_pos max cm from=20n to=58n
  meas tran cm_worst_neg min cm from=20n to=58n
  meas tran current avg i(vamp) from=40n to=58n
  let gain = final/($r*0.015625)
  let settle_lsb = abs(at_deadline - final)/(gain*0.015625)
  let current_ua = current*1e6
  echo "r = $r gain = $&gain settle_lsb = $&settle_lsb cm_mv = $&cm_worst_neg .. $&cm_worst_pos current_ua = $&current_ua"
end
.endc
.end
