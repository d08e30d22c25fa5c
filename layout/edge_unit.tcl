snap internal
cd build/layout
file delete -force edge_unit.mag
load edge_unit -quiet

# UNIT DEVICES
# Made while units are internal; the kit's generators draw at the wrong scale under microns.
set diode_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 2 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set decap_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 10 l 10 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]

load edge_unit
units microns

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc kit_via {kind x y half} {
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    units internal
    sky130::${kind}_draw
    units microns
}

proc via1 {x y} { kit_via via1 $x $y 0.13 }
proc via2 {x y} { kit_via via2 $x $y 0.14 }
proc via3 {x y} { kit_via via3 $x $y 0.16 }

# A via2 and via3 stack needs a metal3 pad of 0.6 um square for the area rule.
proc stack23 {x y} {
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3 $x $y
}

# PLACEMENT
# A block goes in with the lower-left corner of its bounding box at (x, y), unrotated, so that
# a port's place in the unit is its place in the block's own .mag moved by the same offset.
proc place {cell instance x y} {
    global offset size
    getcell $cell child 0 0 parent 0 0
    identify $instance
    set bbox [box values]
    move to ${x}um ${y}um
    set offset($instance) [list [expr {$x - [lindex $bbox 0]}] [expr {$y - [lindex $bbox 1]}]]
    set size($instance) [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
}

# A block's port pad as the block's script drew it, read back from its .mag (0.005 um units).
proc port_box {cell port} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp {^rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x1 y1 x2 y2 name]
            && $name eq $port} {
            return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    error "$cell.mag has no metal2 port $port"
}

# Centre of a port pad in the unit.
proc pin {instance cell port} {
    global offset
    lassign [port_box $cell $port] x1 y1 x2 y2
    lassign $offset($instance) dx dy
    return [list [expr {($x1 + $x2) / 2.0 + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}]]
}

# WIRES
# Vertical runs on metal3 and horizontal runs on metal4, with a via3 at every bend; an end that
# lands on a block's metal2 pad gets a via2, or a via2 and via3 stack.
set wire 0.4

proc path {points {start pad} {end pad}} {
    global wire
    set half [expr {$wire / 2.0}]
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 == $x2} {
            rect metal3 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
            set layer($i) metal3
        } elseif {$y1 == $y2} {
            rect metal4 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
            set layer($i) metal4
        } else {
            error "path segment ($x1 $y1) to ($x2 $y2) is neither vertical nor horizontal"
        }
        if {$i > 0 && $layer($i) ne $layer([expr {$i - 1}])} { via3 $x1 $y1 }
    }
    foreach {index which} [list 0 $start [expr {$count - 2}] $end] {
        if {$which ne "pad"} continue
        set point [expr {$index == 0 ? 0 : 2 * ($count - 1)}]
        lassign [lrange $points $point [expr {$point + 1}]] x y
        if {$layer($index) eq "metal3"} { via2 $x $y } else { stack23 $x $y }
    }
}

# A label for a net that a bench probes, on a piece of its metal.
proc net_label {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

proc port_pad {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# FLOORPLAN
# Rows from the bottom: a channel for the integrator's ports and the latch; the XOR and bias diode,
# the integrator and the edge comparator; a channel; the two pixel comparators; a channel; the two
# sense nodes with the bias decoupling; and a channel for the lines that the sense nodes share.
# Vertical runs are metal3 and horizontal runs metal4, in the channels and in lanes between blocks.
set row_low 7.5
set xor_x 3.5
set integrator_x 29.8
set edge_x 62.3
set comp_a_x 3.0
set comp_b_x 43.4

place integrator xint $integrator_x [expr {$row_low + 0.5}]
place edge_comp xedge $edge_x $row_low
place xor_pulse xxor $xor_x [expr {$row_low + 20.0}]
set row_low_top [expr {max([lindex $size(xedge) 1] + $row_low, [lindex $size(xint) 1] + $row_low + 0.5,
                           [lindex $size(xxor) 1] + $row_low + 20.0)}]

set row_comp [expr {$row_low_top + 8.0}]
place px_comp xcomp_a $comp_a_x $row_comp
place px_comp xcomp_b $comp_b_x $row_comp
set row_comp_top [expr {$row_comp + [lindex $size(xcomp_a) 1]}]

# Each sense node sits over its comparator with the two SENSE pads on one vertical line, so the
# two sense routes are equal and short.
set row_sense [expr {$row_comp_top + 3.6}]
foreach side {a b} comp_x [list $comp_a_x $comp_b_x] {
    place px_sense xsense_$side $comp_x $row_sense
    set shift [expr {[lindex [pin xcomp_$side px_comp SENSE] 0] - [lindex [pin xsense_$side px_sense SENSE] 0]}]
    select cell xsense_$side
    move to [expr {$comp_x + $shift + [lindex $size(xsense_$side) 0] * 0}]um ${row_sense}um
    lset offset(xsense_$side) 0 [expr {[lindex $offset(xsense_$side) 0] + $shift}]
}
set row_sense_top [expr {$row_sense + [lindex $size(xsense_a) 1]}]
