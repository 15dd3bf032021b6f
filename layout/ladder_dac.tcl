# Ladder and interstage DAC

set pitch 12.6
set strip_pitch 6.3
set units 64
set tg_row -13.5
set pre_row -30.5
set track_top -25.0
set tracks {dacp dacn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
    sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 trk trk_b}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y {orient ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orient child 0 0
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Draw one kit device into a cell of its own
proc device {cell kind params} {
    load $cell -silent
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $cell
}

device ladder_res_strip sky130_fd_pr__res_high_po_5p73 {l 1.24 guard 0}
device ladder_nfet_dac sky130_fd_pr__nfet_01v8_lvt {w 15 l 0.15 topc 0 guard 0}
device ladder_pfet_dac sky130_fd_pr__pfet_01v8_lvt {w 15 l 0.35 topc 0 guard 1}
device ladder_nfet_pre sky130_fd_pr__nfet_01v8_lvt {w 50 l 0.15 topc 0 guard 0}
device ladder_pfet_pre sky130_fd_pr__pfet_01v8_lvt {w 50 l 0.35 topc 0 guard 1}

# Transmission gate, source side at x = 0, devices to the left
proc gate_cell {cell nfet pfet width strap_end} {
    load $cell -silent
    set xn -4.3
    set xp -2.2
    set half [expr {$width / 2.0}]
    set ys [expr {$half - 1.0}]
    set yd [expr {$half - 2.5}]
    place $nfet $xn 0
    place $pfet $xp 0

    # Join the sources, and the PMOS well through li to its own tap ring
    rect metal1 -5.0 [expr {$ys - 0.25}] -4.405 [expr {$ys + 0.25}]
    rect metal1 -1.995 [expr {$ys - 0.25}] -1.4 [expr {$ys + 0.25}]
    via1 -4.75 $ys
    via1 -1.65 $ys
    rect metal2 -5.0 [expr {$ys - 0.2}] $strap_end [expr {$ys + 0.2}]
    rect locali [expr {$xp + 0.38}] -1.0 [expr {$xp + 0.9}] 1.0

    # Join the drains
    rect metal1 -4.195 [expr {$yd - 0.25}] -3.55 [expr {$yd + 0.25}]
    rect metal1 -3.0 [expr {$yd - 0.25}] -2.405 [expr {$yd + 0.25}]
    via1 -3.8 $yd
    via1 -2.75 $yd
    rect metal2 -3.96 [expr {$yd - 0.2}] -2.59 [expr {$yd + 0.2}]

    # Contact the gates at the bottom only
    set yn [expr {-$half - 0.85}]
    set yp [expr {-$half - 1.55}]
    rect metal1 [expr {$xn - 0.16}] [expr {$yn - 0.2}] [expr {$xn + 0.16}] [expr {-$half - 0.2}]
    via1 $xn $yn
    rect metal1 [expr {$xp - 0.16}] [expr {$yp - 0.2}] [expr {$xp + 0.16}] [expr {-$half - 0.25}]
    via1 $xp $yp
    save $cell
    return [list $yd $yn $yp]
}

# Join two strips at both heads into one unit
load ladder_res_unit -silent
place ladder_res_strip [expr {-$strip_pitch / 2}] 0
place ladder_res_strip [expr {$strip_pitch / 2}] 0
rect metal1 [expr {-$strip_pitch / 2}] -2.4 [expr {$strip_pitch / 2}] -0.8
rect metal1 [expr {-$strip_pitch / 2}] 0.8 [expr {$strip_pitch / 2}] 2.4
save ladder_res_unit

set dac_ends [gate_cell ladder_gate_dac ladder_nfet_dac ladder_pfet_dac 15 0.2]
set pre_ends [gate_cell ladder_gate_pre ladder_nfet_pre ladder_pfet_pre 50 -1.0]

load ladder_dac -silent

# Space the DAC tracks widely, because coupling between them or to a select line slows their settling.
proc track_y {name} {
    global tracks track_top
    set index [lsearch $tracks $name]
    if {$index < 2} {
        return [expr {$track_top - 3.0 * $index}]
    }
    return [expr {$track_top - 6.0 - ($index - 2)}]
}

# Run a gate stub on metal2 from y to its track
proc stub {x y name} {
    set yt [track_y $name]
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.2}]
    via2 $x $yt
}

# Place the units in one row with a dummy at each end
for {set i 0} {$i <= $units + 1} {incr i} {
    place ladder_res_unit [expr {$i * $pitch}] 0
}
# Short each dummy, which the first and last links tie to vrefn and vrefp
foreach i [list 0 [expr {$units + 1}]] {
    set x [expr {$i * $pitch}]
    rect metal1 [expr {$x - $strip_pitch / 2 - 2.845}] -2.64 [expr {$x + $strip_pitch / 2 + 2.845}] 2.64
}

# Link the units, even junctions at the bottom heads and odd ones at the top
for {set k 0} {$k <= $units} {incr k} {
    set x1 [expr {$k * $pitch}]
    set x2 [expr {($k + 1) * $pitch}]
    if {$k % 2 == 0} {
        rect metal1 $x1 -2.4 $x2 -0.8
    } else {
        rect metal1 $x1 0.8 $x2 2.4
    }
}
set xleft [expr {-$strip_pitch / 2 - 4.2}]
set xright [expr {($units + 1) * $pitch + $strip_pitch / 2 + 4.2}]
pin vrefn metal1 [expr {0.5 * $pitch - 0.3}] -2.4 [expr {0.5 * $pitch + 0.3}] -0.8
pin vrefp metal1 [expr {($units + 0.5) * $pitch - 0.3}] -2.4 [expr {($units + 0.5) * $pitch + 0.3}] -0.8

# Tie the substrate to vss around the ladder, under the DAC gates and beside the precharge gates
proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect locali [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
set xc [expr {($units / 2 + 0.5) * $pitch}]
ptap $xleft 3.5 $xright 4.1
ptap $xleft -4.1 $xright -3.5
ptap $xleft -23.7 [expr {$xc - 5.4}] -23.1
ptap [expr {$xc + 5.4}] -23.7 $xright -23.1
ptap [expr {$xc - 6.0}] -56.2 [expr {$xc - 5.4}] -3.5
ptap [expr {$xc + 5.4}] -56.2 [expr {$xc + 6.0}] -3.5
rect metal1 [expr {$xleft + 0.1}] -23.6 [expr {$xleft + 0.6}] 4.0
rect metal1 [expr {$xright - 0.6}] -23.6 [expr {$xright - 0.1}] 4.0
pin vss metal1 [expr {$xleft + 0.1}] -1.0 [expr {$xleft + 0.6}] 1.0

# Place the DAC gates, tap a to dacp left of its riser and tap 64 - a to dacn right of it
lassign $dac_ends yd yn yp
set ys [expr {$tg_row + 6.5}]
for {set a 4} {$a < $units} {incr a 8} {
    set x [expr {($a + 0.5) * $pitch}]
    via1 $x -1.6
    rect metal2 [expr {$x - 0.2}] [expr {$ys - 0.2}] [expr {$x + 0.2}] -1.4
    pin tap$a metal2 [expr {$x - 0.2}] -3.0 [expr {$x + 0.2}] -2.4
    place ladder_gate_dac $x $tg_row
    place ladder_gate_dac $x $tg_row h
    set cp [expr {($a - 4) / 8}]
    set cn [expr {(60 - $a) / 8}]
    stub [expr {$x - 3.275}] [expr {$tg_row + $yd}] dacp
    stub [expr {$x - 4.3}] [expr {$tg_row + $yn}] sel$cp
    stub [expr {$x - 2.2}] [expr {$tg_row + $yp}] sel_b$cp
    stub [expr {$x + 3.275}] [expr {$tg_row + $yd}] dacn
    stub [expr {$x + 4.3}] [expr {$tg_row + $yn}] sel$cn
    stub [expr {$x + 2.2}] [expr {$tg_row + $yp}] sel_b$cn
}

# Bring out the taps that have no DAC gate
for {set a 8} {$a < $units} {incr a 8} {
    set x [expr {($a + 0.5) * $pitch}]
    via1 $x -1.6
    rect metal2 [expr {$x - 0.2}] -3.0 [expr {$x + 0.2}] -1.4
    pin tap$a metal2 [expr {$x - 0.2}] -3.0 [expr {$x + 0.2}] -2.4
}

# Place the precharge gates at the midpoint, vinp to dacp and vinn to dacn
lassign $pre_ends yd yn yp
place ladder_gate_pre $xc $pre_row
place ladder_gate_pre $xc $pre_row h
stub [expr {$xc - 3.275}] [expr {$pre_row + $yd}] dacp
stub [expr {$xc - 4.3}] [expr {$pre_row + $yn}] trk
stub [expr {$xc - 2.2}] [expr {$pre_row + $yp}] trk_b
stub [expr {$xc + 3.275}] [expr {$pre_row + $yd}] dacn
stub [expr {$xc + 4.3}] [expr {$pre_row + $yn}] trk
stub [expr {$xc + 2.2}] [expr {$pre_row + $yp}] trk_b
set ys [expr {$pre_row + 24.0}]
pin vinp metal2 [expr {$xc - 3.5}] [expr {$ys - 0.2}] [expr {$xc - 2.5}] [expr {$ys + 0.2}]
pin vinn metal2 [expr {$xc + 2.5}] [expr {$ys - 0.2}] [expr {$xc + 3.5}] [expr {$ys + 0.2}]

# Run each bus track on metal3 only as far as the gates on it
proc track_span {name} {
    global pitch units xc
    if {$name in {dacp dacn}} {
        return [list [expr {4.5 * $pitch - 3.6}] [expr {($units - 3.5) * $pitch + 3.6}]]
    }
    if {$name in {trk trk_b}} {
        return [list [expr {$xc - 4.6}] [expr {$xc + 4.6}]]
    }
    set code [string trimleft $name sel_b]
    set xa [expr {(8 * $code + 4.5) * $pitch}]
    set xb [expr {(60.5 - 8 * $code) * $pitch}]
    return [list [expr {min($xa, $xb) - 4.6}] [expr {max($xa, $xb) + 4.6}]]
}
foreach name $tracks {
    set y [track_y $name]
    lassign [track_span $name] x1 x2
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    pin $name metal3 $x1 [expr {$y - 0.25}] [expr {$x1 + 1.0}] [expr {$y + 0.25}]
}

# Pin vdd, which no device here uses
rect metal1 $xleft 5.0 [expr {$xleft + 2.0}] 5.5
pin vdd metal1 $xleft 5.0 [expr {$xleft + 2.0}] 5.5

# Write the cell
select top cell
units microns
puts "ladder_dac: [box width] x [box height] um"
save ladder_dac
gds write ladder_dac
puts "ladder_dac: wrote ladder_dac.mag and ladder_dac.gds"
quit -noprompt
