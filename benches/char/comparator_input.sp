Comparator input capacitance in reset and in evaluation

* Corner: tt. For another corner change the .lib section, .temp and vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vcm=1.1 clock=0

* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* Clock held in reset or evaluation, inputs 10 mV apart so the latch settles
vclk clk 0 {clock}
vinp inp 0 dc {vcm+5m} ac 1
vinn inn 0 {vcm-5m}
vrefp refp 0 {vcm}
vrefn refn 0 {vcm}

xdut clk inp inn refp refn q qb up down vdd vss comparator
.include build/xschem/comparator.spice

.control
set num_threads=1

* Reset
ac lin 1 10meg 10meg
let cin_ff = -imag(i(vinp)) / (2 * pi * 10meg) * 1e15
echo "reset cin_ff = $&cin_ff"

* Evaluation, latch decided
alterparam clock = 1.8
reset
ac lin 1 10meg 10meg
let cin_ff = -imag(i(vinp)) / (2 * pi * 10meg) * 1e15
echo "evaluation cin_ff = $&cin_ff"
.endc
.end
