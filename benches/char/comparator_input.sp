Comparator preamplifier gain, time constant and input capacitance

* Corner: tt. The comparator-char target rewrites the .lib, .temp and vdd lines for the other corners.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include build/xschem/comparator.spice
.include build/xschem/bias.spice

* Supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias nbias vcma vdd vss bias

* Clock held low, so the StrongArm input devices load the preamplifier as they do before a decision
vclk clk 0 0

* Inputs and references at a threshold, differential small signal on the inputs
vinp inp 0 dc 1.1 ac 0.5
vinn inn 0 dc 1.1 ac -0.5
vrefp refp 0 1.1
vrefn refn 0 1.1

xdut clk inp inn refp refn q qb up down nbias vdd vss comparator

* Estimated loads: decoder gate and logic bridge on q and qb, one completion gate on up and down
cq q 0 10f
cqb qb 0 10f
cup up 0 5f
cdown down 0 5f

.control
set num_threads=1

* Cases k = 0, 7 and -7, taps as the fine comparators see them
foreach k 0 7 -7
  let reference = $k*0.0625
  let high = 1.1 + reference/2
  let low = 1.1 - reference/2
  alter vinp dc = $&high
  alter vrefp dc = $&high
  alter vinn dc = $&low
  alter vrefn dc = $&low
  ac dec 40 1meg 100g

  * gain at 1 MHz and the time constant of the -3 dB point
  let output = v(xdut.preamp_y) - v(xdut.preamp_x)
  let magnitude = abs(output)
  let gain = magnitude[0]
  let corner_level = gain/sqrt(2)
  meas ac f3db when magnitude=$&corner_level fall=1
  let tau_ns = 1e9/(2*pi*f3db)

  * input capacitance at inp, from its current at 10 MHz
  let input_current = imag(i(vinp))
  meas ac current_imag find input_current at=10meg
  let cin_ff = abs(current_imag)/(2*pi*10e6)*1e15/0.5

  if $k eq 0
    echo "preamp_gain_kzero = $&gain"
    echo "preamp_tau_kzero_ns = $&tau_ns"
    echo "input_capacitance_ff = $&cin_ff"
  end
  if $k eq 7
    echo "preamp_gain_kplus7 = $&gain"
    echo "preamp_tau_kplus7_ns = $&tau_ns"
  end
  if $k eq -7
    echo "preamp_gain_kminus7 = $&gain"
    echo "preamp_tau_kminus7_ns = $&tau_ns"
  end
  destroy all
end
.endc
.end
