snap internal
cd build/layout
# Start from an empty cell, since a copy left by an earlier run would be read back.
file delete xor_pulse.mag
load xor_pulse -quiet

# DEVICES
set gate_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1.3 l 0.15 nf 1 guard 1 botc 0]
set gate_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 guard 1 topc 0]
set inverter_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2.5 l 0.15 nf 1 guard 1 botc 0]
set inverter_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 topc 0]
load xor_pulse
units microns

# The kit's via procedures read the box in internal units.
proc kit_draw {command} {
    units internal
    $command
    units microns
}

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    box values [grid $left] [grid $y1] [grid $right] [grid $y2]
    paint $layer
}

proc via {x y} {
    box values [grid [expr {$x - 0.13}]] [grid [expr {$y - 0.13}]] [grid [expr {$x + 0.13}]] [grid [expr {$y + 0.13}]]
    kit_draw sky130::via1_draw
}

proc contact {x y} {
    box values [grid [expr {$x - 0.085}]] [grid [expr {$y - 0.085}]] [grid [expr {$x + 0.085}]] [grid [expr {$y + 0.085}]]
    kit_draw sky130::mcon_draw
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

proc pad {name x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint metal2
    label $name c metal2
    port make
}

# Metal2 tracks are drawn last, from the first to the last via recorded on them.
proc track_via {track x y} {
    global taps height
    via $x $y
    lappend taps($track) $x
    set height($track) $y
}

# FLOORPLAN
# Both gates share one pfet row and one nfet row. The XB gate is the X gate
# moved by four columns, so the two outputs see the same wiring.
set pitch 1.58
set first 5.73
set row_p 8.4
set row_n 3.8
set row_inverter [expr {$row_p - 0.6}]
set rail_vdd 6.9
set rail_vss 5.4
set rail_out 6.15
array set top {A 10.3 AN 10.9 BN 11.5 B 12.1}
array set bottom {A 0.5 AN 1.1 BN 1.7 B 2.3}
set gates_p {AN B BN A AN BN B A}
set gates_n {B A AN BN BN A AN B}
set strap_p [list [expr {$row_p - 0.83}] [expr {$row_p - 0.4}]]
set strap_n [list [expr {$row_n - 0.095}] [expr {$row_n + 0.405}]]

proc column {k} {
    global first pitch
    return [expr {$first + $k * $pitch}]
}

proc boundary {k} {
    return [expr {[column $k] + 0.79}]
}

# GATE ARRAY
# Neighbouring columns share the side of their tap rings.
for {set k 0} {$k < 8} {incr k} {
    set x [column $k]
    place $gate_p $x $row_p
    place $gate_n $x $row_n
    set signal [lindex $gates_p $k]
    rect metal1 [expr {$x - 0.13}] [expr {$row_p + 0.675}] [expr {$x + 0.13}] $top($signal)
    track_via top_$signal $x $top($signal)
    set signal [lindex $gates_n $k]
    rect metal1 [expr {$x - 0.13}] $bottom($signal) [expr {$x + 0.13}] [expr {$row_n - 0.255}]
    track_via bottom_$signal $x $bottom($signal)
}

# Terminal straps
for {set k -1} {$k < 8} {incr k} {
    set left [expr {$k < 0 ? [boundary -1] - 0.145 : [column $k] + 0.105}]
    set right [expr {$k > 6 ? [boundary 7] + 0.145 : [column [expr {$k + 1}]] - 0.105}]
    rect metal1 $left [lindex $strap_p 0] $right [lindex $strap_p 1]
    rect metal1 $left [lindex $strap_n 0] $right [lindex $strap_n 1]
}

# Supply drops at both ends and between the gates
foreach k {-1 3 7} {
    set x [boundary $k]
    contact $x [expr {$row_p - 0.615}]
    rect metal1 [expr {$x - 0.13}] [expr {$rail_vdd - 0.13}] [expr {$x + 0.13}] [lindex $strap_p 0]
    track_via VDD $x $rail_vdd
    contact $x [expr {$row_n + 0.155}]
    rect metal1 [expr {$x - 0.13}] [lindex $strap_n 1] [expr {$x + 0.13}] [expr {$rail_vss + 0.13}]
    track_via VSS $x $rail_vss
}

# Outputs
foreach k {1 5} signal {X XB} {
    set x [boundary $k]
    rect metal1 [expr {$x - 0.13}] [lindex $strap_n 1] [expr {$x + 0.13}] [lindex $strap_p 0]
    track_via $signal $x $rail_out
}

# INPUT INVERTERS
# Drawn for A on the left and mirrored about the array for B.
set mirror [expr {[column 0] + [column 7]}]

proc inverter {side input output} {
    global inverter_p inverter_n row_inverter row_n rail_vdd rail_vss top bottom mirror
    set flip [list apply {{side mirror x} {expr {$side ? $mirror - $x : $x}}} $side $mirror]

    # Each 5 um pfet is two 2.5 um devices in parallel, to stay close to the row height.
    foreach x {1.9 3.48} {
        place $inverter_p [{*}$flip $x] $row_inverter
        rect metal1 [{*}$flip [expr {$x - 0.13}]] [expr {$row_inverter + 1.275}] [{*}$flip [expr {$x + 0.13}]] $top($input)
        track_via top_$input [{*}$flip $x] $top($input)
    }
    track_via VDD [{*}$flip 1.68] $rail_vdd
    track_via VDD [{*}$flip 3.7] $rail_vdd
    rect metal1 [{*}$flip 1.025] [expr {$row_inverter - 0.2}] [{*}$flip 1.795] [expr {$row_inverter + 0.2}]
    contact [{*}$flip 1.11] $row_inverter
    rect metal1 [{*}$flip 2.005] [expr {$row_inverter - 0.23}] [{*}$flip 3.375] [expr {$row_inverter + 0.2}]

    # nfet
    place $inverter_n [{*}$flip 2.47] $row_n
    rect metal1 [{*}$flip 2.34] $bottom($input) [{*}$flip 2.6] [expr {$row_n - 0.215}]
    track_via bottom_$input [{*}$flip 2.47] $bottom($input)
    rect metal1 [{*}$flip 2.135] [expr {$row_n - 0.055}] [{*}$flip 2.365] [expr {$rail_vss + 0.13}]
    track_via VSS [{*}$flip 2.2] $rail_vss
    rect metal1 [{*}$flip 1.595] $row_n [{*}$flip 2.365] [expr {$row_n + 0.3}]
    contact [{*}$flip 1.68] [expr {$row_n + 0.155}]

    # Output, with a jog past the nfet gate contact to the lower track
    rect metal1 [{*}$flip 2.56] [expr {$row_n - 0.055}] [{*}$flip 2.82] [expr {$top($output) + 0.13}]
    track_via top_$output [{*}$flip 2.69] $top($output)
    rect metal1 [{*}$flip 2.56] [expr {$row_n - 0.055}] [{*}$flip 3.25] [expr {$row_n + 0.25}]
    rect metal1 [{*}$flip 2.99] $bottom($output) [{*}$flip 3.25] [expr {$row_n + 0.25}]
    track_via bottom_$output [{*}$flip 3.12] $bottom($output)

    # Input link between the upper and lower tracks
    rect metal1 [{*}$flip 0.37] $bottom($input) [{*}$flip 0.63] $top($input)
    track_via top_$input [{*}$flip 0.5] $top($input)
    track_via bottom_$input [{*}$flip 0.5] $bottom($input)
}

inverter 0 A AN
inverter 1 B BN
rect nwell 0.845 5.63 21.675 9.97

# METAL2 TRACKS
foreach track [array names taps] {
    set xs [lsort -real $taps($track)]
    set width [expr {[string match V* $track] ? 0.2 : 0.15}]
    rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$height($track) - $width}] [expr {[lindex $xs end] + 0.13}] [expr {$height($track) + $width}]
}

# PORTS
# Track ends out to the pads
rect metal2 0.1 [expr {$rail_vdd - 0.2}] 1.6 [expr {$rail_vdd + 0.2}]
rect metal2 0.1 [expr {$rail_out - 0.15}] [boundary 1] [expr {$rail_out + 0.15}]
rect metal2 [boundary 5] [expr {$rail_out - 0.15}] 22.42 [expr {$rail_out + 0.15}]
rect metal2 20.3 [expr {$rail_vss - 0.2}] 22.42 [expr {$rail_vss + 0.2}]
rect metal2 0.1 [expr {$bottom(A) - 0.15}] 1.0 [expr {$bottom(A) + 0.15}]
rect metal2 21.5 [expr {$bottom(B) - 0.15}] 22.42 [expr {$bottom(B) + 0.15}]

pad VDD 0.1 6.7 1.5 7.9
pad VSS 21.02 4.4 22.42 5.6
pad A 0.1 0.1 0.9 0.9
pad B 21.62 1.9 22.42 2.7
pad X 0.1 5.75 0.9 6.55
pad XB 21.62 5.75 22.42 6.55

# OUTPUT
writeall force xor_pulse $gate_p $gate_n $inverter_p $inverter_n
load xor_pulse
gds write xor_pulse
quit -noprompt
