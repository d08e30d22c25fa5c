snap internal
cd build/layout
file delete -force edge_unit.mag
load edge_unit -quiet

# UNIT DEVICES
# Made while units are internal; the kit's generators draw at the wrong scale under microns.
set diode_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 2 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set decap_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 10 l 10 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set switch_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set pullup_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]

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
        set box [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                     [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
        if {$x1 == $x2} {
            rect metal3 {*}$box
            set layer($i) metal3
        } elseif {$y1 == $y2} {
            rect metal4 {*}$box
            set layer($i) metal4
        } else {
            error "path segment ($x1 $y1) to ($x2 $y2) is neither vertical nor horizontal"
        }
        if {$i > 0 && $layer($i) ne $layer([expr {$i - 1}])} { via3 $x1 $y1 }
    }
    foreach {segment point which} [list 0 0 $start [expr {$count - 2}] [expr {2 * ($count - 1)}] $end] {
        if {$which ne "pad"} continue
        lassign [lrange $points $point [expr {$point + 1}]] x y
        if {$layer($segment) eq "metal3"} { via2 $x $y } else { stack23 $x $y }
    }
}

# A label for a net that a bench probes, on a piece of its metal.
proc net_label {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

# Ports are collected while routing and made at the end in the order of the subcircuit.
proc port_pad {name layer x1 y1 x2 y2} {
    global port_pads
    rect $layer $x1 $y1 $x2 $y2
    set port_pads($name) [list $layer $x1 $y1 $x2 $y2]
}

# FLOORPLAN
# Rows from the bottom: a channel for the integrator's ports and the latches; the XOR with the bias
# diode and the sign flop, the integrator and the edge comparator; a channel; the two pixel
# comparators with the bias decoupling and the bias switch; a channel; the two sense nodes; and a
# channel for the lines that the sense nodes share.
set row_low 7.5
set row_low_top [expr {$row_low + 33.0}]
place integrator xint 32.6 [expr {$row_low + 0.5}]
place xor_pulse xxor 3.5 [expr {$row_low + 20.0}]

# The edge comparator hangs from the row's top edge, down into the latch channel, so the rows
# above keep their height whatever its own.
place edge_comp xedge 64.2 0
set edge_y [expr {$row_low_top - [lindex $size(xedge) 1]}]
select cell xedge
move up ${edge_y}um
lset offset(xedge) 1 [expr {[lindex $offset(xedge) 1] + $edge_y}]
foreach {instance y} [list xint [expr {$row_low + 0.5}] xxor [expr {$row_low + 20.0}]] {
    if {$y + [lindex $size($instance) 1] > $row_low_top} { error "$instance reaches above the low row" }
}

set row_comp [expr {$row_low_top + 8.0}]
place px_comp xcomp_a 3.0 $row_comp
place px_comp xcomp_b [expr {3.0 + [lindex $size(xcomp_a) 0] + 7.0}] $row_comp
set row_comp_top [expr {$row_comp + [lindex $size(xcomp_a) 1]}]

# Each sense node sits over its comparator with the two SENSE pads on one vertical line, so the
# two sense routes are equal and short.
set row_sense [expr {$row_comp_top + 4.5}]
foreach side {a b} {
    lassign [pin xcomp_$side px_comp SENSE] comp_sense_x
    place px_sense xsense_$side 0 $row_sense
    set shift [expr {$comp_sense_x - [lindex [pin xsense_$side px_sense SENSE] 0]}]
    select cell xsense_$side
    move right ${shift}um
    lset offset(xsense_$side) 0 [expr {[lindex $offset(xsense_$side) 0] + $shift}]
}
set row_sense_top [expr {$row_sense + [lindex $size(xsense_a) 1]}]
set top [expr {$row_sense_top + 4.0}]

# Bias diode beside the integrator's sources, and the decoupling beside comparator B's bias pad.
set diode_x 21.125
set diode_y 14.92
getcell $diode_cell child 0 0 parent ${diode_x}um ${diode_y}um
identify xbias
set decap_x 72.78
set decap_y [list [expr {$row_comp + 9.0}] [expr {$row_comp + 22.5}]]
foreach y $decap_y number {0 1} {
    getcell $decap_cell child 0 0 parent ${decap_x}um ${y}um
    identify xdecouple_$number
}

# Latch and its tap cell in the bottom channel, under the edge comparator's DEC pad.
set latch_x 79.8
set latch_y 1.0
getcell sky130_fd_sc_hd__dlxtp_1 child 0 0 parent ${latch_x}um ${latch_y}um
identify xlatch
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent [expr {$latch_x + 5.52}]um ${latch_y}um
identify xlatch_tap

# SIGN latch left of the FLAG latch, sharing its rails, with a tap cell between them.
set sign_latch_x [expr {$latch_x - 5.98}]
getcell sky130_fd_sc_hd__dlxtp_1 child 0 0 parent ${sign_latch_x}um ${latch_y}um
identify xsign_latch
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent [expr {$latch_x - 0.46}]um ${latch_y}um
identify xsign_latch_tap

# Sign flop and its clock inverter below the XOR, where pwm_a and pwm_b both pass.
set flop_x 3.0
set flop_y 20.5
set sign_inv_x [expr {$flop_x + 7.36}]
getcell sky130_fd_sc_hd__dfxtp_1 child 0 0 parent ${flop_x}um ${flop_y}um
identify xsign_flop
getcell sky130_fd_sc_hd__inv_1 child 0 0 parent ${sign_inv_x}um ${flop_y}um
identify xsign_inv
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent [expr {$sign_inv_x + 1.38}]um ${flop_y}um
identify xsign_tap

# LANES AND TRACKS
# Vertical lanes (x) and horizontal tracks (y) of the unit's own wiring, 0.9 um apart.
set lane_vdd_left 0.5
set lane_x 1.4
set lane_ramp_a 1.5
set lane_pwm_a 2.3
set lane_pwm_b 27.6
set lane_xb 28.5
set lane_xor_vss 29.4
set lane_bias_low 30.3
set lane_bias_a 31.5
set lane_ramp_b [expr {[lindex [pin xcomp_b px_comp RAMP] 0] - 1.85}]
set lane_xb_down 14.0
set lane_vref 62.4
set lane_vint 63.3
set lane_bias_b 79.8
set lane_pd 87.0
set lane_pd_bar 87.9
set lane_vdd_right 88.8
set lane_vss_right 89.7
set right 90.2

set track_vdd_low 1.5
set track_xb 3.9
set track_x 5.0
set track_vint 6.0
set track_bias_low 6.5
set track_vss_low 7.0
set track_bias [expr {$row_low_top + 0.9}]
set track_shield [expr {$track_bias + 0.9}]
set track_pwm_a [expr {$track_bias + 1.8}]
set track_pwm_b [expr {$track_bias + 2.7}]
set track_ramp [expr {$track_bias + 3.6}]
set track_vss [expr {[lindex [pin xcomp_a px_comp VSS] 1]}]
set track_vdd [expr {[lindex [pin xcomp_a px_comp VDD] 1]}]
set track_pd [expr {$track_bias + 5.195}]

# Bias switch and pull-up right of the decoupling's lane, with the PD inverter above them.
set switch_x 82.0
set switch_y [expr {$track_bias + 2.4}]
set pullup_x 84.9
set pullup_y [expr {$switch_y + 0.025}]
getcell $switch_cell child 0 0 parent ${switch_x}um ${switch_y}um
identify xbias_switch
getcell $pullup_cell child 0 0 parent ${pullup_x}um ${pullup_y}um
identify xbias_pullup
set pd_inv_x 81.06
set pd_inv_y [expr {$track_pd - 1.195}]
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent [expr {$pd_inv_x - 0.46}]um ${pd_inv_y}um
identify xpd_tap
getcell sky130_fd_sc_hd__inv_1 child 0 0 parent ${pd_inv_x}um ${pd_inv_y}um
identify xpd_inv

# A kit cell's pin on local interconnect, brought up to metal3 with an mcon, metal1, via1,
# metal2 and via2; metal1 covers the mcon by 0.03 um or more (m1.4).
# The via sits drop um below the pin, where the cell has no metal1 of its own.
proc li_up {x y drop} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - $drop - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    via1 $x [expr {$y - $drop}]
    via2 $x [expr {$y - $drop}]
}

# A kit cell's pin brought up to metal2 only.
proc li_m2 {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    via1 $x $y
}

# A metal1 point of the unit's own devices brought up to metal3.
proc m1_up {x y} {
    via1 $x $y
    via2 $x $y
}

# SENSE NODES
foreach side {a b} {
    lassign [pin xsense_$side px_sense SENSE] x y_top
    lassign [pin xcomp_$side px_comp SENSE] - y_bottom
    path [list $x $y_top $x $y_bottom]
    net_label sense_$side metal3 $x [expr {($y_top + $y_bottom) / 2.0}]
}

# RAMP
# Both branches have the same shape: a short metal4 stub left of the pad and a lane down the
# comparator's left side to the ramp track.
foreach side {a b} lane [list $lane_ramp_a $lane_ramp_b] {
    lassign [pin xcomp_$side px_comp RAMP] x y
    path [list $x $y $lane $y $lane $track_ramp] pad end
}
path [list 0 $track_ramp $lane_ramp_b $track_ramp] end end
via3 $lane_ramp_a $track_ramp
via3 $lane_ramp_b $track_ramp
port_pad RAMP metal4 0 [expr {$track_ramp - 0.3}] 0.6 [expr {$track_ramp + 0.3}]

# BIAS LINE
# The bias diode's gate and drain, the integrator's source gates, both comparators, the edge
# comparator and the decoupling. Comparator A joins from the lane between the comparators,
# comparator B and the decoupling from a lane at their right.
set diode_gate_y [expr {$diode_y + 2.14}]
rect metal1 [expr {$diode_x - 4.125}] [expr {$diode_y + 2.025}] [expr {$diode_x + 4.125}] [expr {$diode_y + 2.255}]
rect metal1 [expr {$diode_x - 0.115}] [expr {$diode_y + 1.7}] [expr {$diode_x + 0.115}] [expr {$diode_y + 2.1}]
rect metal1 [expr {$diode_x - 0.2}] [expr {$diode_gate_y - 0.2}] [expr {$diode_x + 0.2}] [expr {$diode_gate_y + 0.2}]
m1_up $diode_x $diode_gate_y
rect metal3 [expr {$diode_x - 0.3}] [expr {$diode_gate_y - 0.3}] [expr {$diode_x + 0.3}] [expr {$diode_gate_y + 0.3}]
via3 $diode_x $diode_gate_y
lassign [pin xint integrator VBP] int_bias_x int_bias_y
path [list $diode_x $diode_gate_y $lane_bias_low $diode_gate_y] end end
path [list $lane_bias_low $track_bias $lane_bias_low $track_bias_low $int_bias_x $track_bias_low $int_bias_x $int_bias_y] end pad
via3 $lane_bias_low $diode_gate_y
via3 $lane_bias_low $track_bias

lassign [pin xcomp_a px_comp VBP] x y
path [list $x $y $lane_bias_a $y $lane_bias_a $track_bias] pad end
via3 $lane_bias_a $track_bias
lassign [pin xcomp_b px_comp VBP] x y
path [list $x $y $lane_bias_b $y] pad end
set decap_gate_top [expr {[lindex $decap_y 1] + 5.14}]
path [list $lane_bias_b $decap_gate_top $lane_bias_b $track_bias] end end
via3 $lane_bias_b $y
via3 $lane_bias_b $track_bias
foreach y $decap_y {
    set gate_y [expr {$y + 5.14}]
    rect metal1 [expr {$decap_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$decap_x + 0.2}] [expr {$gate_y + 0.2}]
    m1_up $decap_x $gate_y
    rect metal3 [expr {$decap_x - 0.3}] [expr {$gate_y - 0.3}] [expr {$decap_x + 0.3}] [expr {$gate_y + 0.3}]
    via3 $decap_x $gate_y
    path [list $decap_x $gate_y $lane_bias_b $gate_y] end end
    via3 $lane_bias_b $gate_y
}
lassign [pin xedge edge_comp VBP] x y
path [list $x $y $x $track_bias] pad end
via3 $x $track_bias
net_label vbp metal4 [expr {$lane_bias_a + 2.0}] $track_bias

# BIAS SWITCH AND PULL-UP
# The pin reaches the bias line only through the switch: pin on the switch's left terminal, the line
# on its right terminal and on the pull-up's left one. The line's end steps right, clear of the
# pin's via stack just above it.
set terminal_y [expr {$switch_y - 0.155}]
set switch_vbp_x [expr {$switch_x + 0.395}]
set switch_pin_x [expr {$switch_x - 0.395}]
set track_ibias [expr {$track_bias + 0.8}]
set line_end_x [expr {$switch_x + 1.2}]
path [list $lane_bias_low $track_bias $line_end_x $track_bias] end end
via1 $switch_vbp_x $terminal_y
via1 [expr {$pullup_x - 0.395}] $terminal_y
rect metal2 [expr {$switch_vbp_x - 0.15}] [expr {$track_bias - 0.15}] [expr {$switch_vbp_x + 0.15}] [expr {$terminal_y + 0.15}]
rect metal2 [expr {$switch_vbp_x - 0.15}] [expr {$terminal_y - 0.15}] [expr {$pullup_x - 0.245}] [expr {$terminal_y + 0.15}]
rect metal2 [expr {$switch_vbp_x - 0.15}] [expr {$track_bias - 0.15}] $line_end_x [expr {$track_bias + 0.15}]
stack23 $line_end_x $track_bias
via1 $switch_pin_x $terminal_y
rect metal2 [expr {$switch_pin_x - 0.15}] [expr {$track_ibias - 0.15}] [expr {$switch_pin_x + 0.15}] [expr {$terminal_y + 0.15}]
path [list $switch_pin_x $track_ibias $right $track_ibias] pad end
port_pad IBIAS metal4 [expr {$right - 0.8}] [expr {$track_ibias - 0.2}] $right [expr {$track_ibias + 0.2}]

# Switch ring and the PD inverter's ground rail to the ground lane, each by its own via stack.
set ring_vss_y [expr {$switch_y - 0.9}]
m1_up [expr {$switch_x + 0.965}] $ring_vss_y
rect metal3 [expr {$switch_x + 0.665}] [expr {$ring_vss_y - 0.3}] [expr {$switch_x + 1.265}] [expr {$ring_vss_y + 0.3}]
via3 [expr {$switch_x + 0.965}] $ring_vss_y
path [list [expr {$switch_x + 0.965}] $ring_vss_y $lane_vss_right $ring_vss_y] end end
via3 $lane_vss_right $ring_vss_y
set pd_tie_x [expr {$pd_inv_x - 0.31}]
m1_up $pd_tie_x $pd_inv_y
path [list $pd_tie_x $pd_inv_y $pd_tie_x $ring_vss_y [expr {$switch_x + 0.965}] $ring_vss_y] end end

# Pull-up: right terminal to its ring, ring to the supply lane.
rect metal1 [expr {$pullup_x + 0.28}] [expr {$pullup_y - 0.33}] [expr {$pullup_x + 0.88}] [expr {$pullup_y - 0.03}]
set ring_vdd_y [expr {$pullup_y + 0.4}]
m1_up [expr {$pullup_x + 0.965}] $ring_vdd_y
rect metal3 [expr {$pullup_x + 0.665}] [expr {$ring_vdd_y - 0.3}] [expr {$pullup_x + 1.265}] [expr {$ring_vdd_y + 0.3}]
via3 [expr {$pullup_x + 0.965}] $ring_vdd_y
path [list [expr {$pullup_x + 0.965}] $ring_vdd_y $lane_vdd_right $ring_vdd_y] end end
via3 $lane_vdd_right $ring_vdd_y

# PD INVERTER
# pd_bar leaves on metal1 right of the cell and drops on metal2 to a bar over both gates.
set pd_x [expr {$pd_inv_x + 0.485}]
set pd_bar_y [expr {$pd_inv_y + 1.9}]
set pd_bar_x [expr {$pd_inv_x + 1.74}]
li_up $pd_x $track_pd 0
rect mcon [expr {$pd_inv_x + 0.8}] [expr {$pd_bar_y - 0.085}] [expr {$pd_inv_x + 0.97}] [expr {$pd_bar_y + 0.085}]
rect metal1 [expr {$pd_inv_x + 0.74}] [expr {$pd_bar_y - 0.15}] [expr {$pd_bar_x + 0.15}] [expr {$pd_bar_y + 0.15}]
via1 $pd_bar_x $pd_bar_y
set gate_y [expr {$switch_y + 0.62}]
via1 $switch_x $gate_y
via1 $pullup_x [expr {$pullup_y + 0.35}]
rect metal2 [expr {$switch_x - 0.15}] [expr {$pullup_y + 0.2}] [expr {$pullup_x + 0.15}] [expr {$gate_y + 0.15}]
rect metal2 [expr {$pd_bar_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$pd_bar_x + 0.15}] [expr {$pd_bar_y + 0.15}]
net_label pd_bar metal2 $pd_bar_x [expr {$pd_bar_y - 1.0}]
set pd_vpwr [expr {$pd_inv_y + 2.72}]
via1 [expr {$pd_inv_x - 0.23}] $pd_vpwr
rect metal2 [expr {$pd_inv_x - 0.38}] [expr {$pd_vpwr - 0.15}] $lane_vdd_right [expr {$pd_vpwr + 0.15}]
via2 $lane_vdd_right $pd_vpwr

# PD and pd_bar to the edge comparator's clamps, whose pads face the latches. Both come down
# lanes right of the edge comparator and turn under it.
set track_edge_pd [expr {$latch_y + 4.4}]
set track_edge_pd_bar [expr {$latch_y + 3.6}]
lassign [pin xedge edge_comp PD] x y
path [list $x $y $x $track_edge_pd $lane_pd $track_edge_pd $lane_pd $track_pd] pad end
via3 $lane_pd $track_pd
set pd_bar_turn [expr {$pd_inv_y - 0.4}]
lassign [pin xedge edge_comp PD_B] x y
path [list $x $y $x $track_edge_pd_bar $lane_pd_bar $track_edge_pd_bar $lane_pd_bar $pd_bar_turn $pd_bar_x $pd_bar_turn] pad pad

# PD to both comparators and the inverter, on a track under the comparators.
foreach side {a b} {
    lassign [pin xcomp_$side px_comp PD] x y
    path [list $x $y $x $track_pd] pad end
    via3 $x $track_pd
}
lassign [pin xcomp_a px_comp PD] x
path [list $x $track_pd $pd_x $track_pd] end pad
path [list $pd_x $track_pd $right $track_pd] end end
port_pad PD metal4 [expr {$right - 0.6}] [expr {$track_pd - 0.3}] $right [expr {$track_pd + 0.3}]

# COMPARATOR OUTPUTS TO THE XOR
lassign [pin xcomp_a px_comp PWM] x y
lassign [pin xxor xor_pulse A] xor_x xor_y
path [list $x $y $x $track_pwm_a $lane_pwm_a $track_pwm_a $lane_pwm_a $xor_y $xor_x $xor_y]
net_label pwm_a metal3 $x [expr {$track_pwm_a + 1.0}]
lassign [pin xcomp_b px_comp PWM] x y
lassign [pin xxor xor_pulse B] xor_x xor_y
path [list $x $y $x $track_pwm_b $lane_pwm_b $track_pwm_b $lane_pwm_b $xor_y $xor_x $xor_y]
net_label pwm_b metal3 $x [expr {$track_pwm_b + 1.0}]

# XOR TO THE INTEGRATOR
# X goes down the XOR's left side, XB down its right side and then left of the bias diode, so
# neither runs beside the bias line.
lassign [pin xxor xor_pulse X] x y
lassign [pin xint integrator X] int_x int_y
path [list $x $y $lane_x $y $lane_x $track_x $int_x $track_x $int_x $int_y]
net_label x metal3 $lane_x [expr {$track_x + 2.0}]
lassign [pin xxor xor_pulse XB] x y
lassign [pin xint integrator XB] int_x int_y
set xb_turn [expr {$diode_y + 9.5}]
path [list $x $y $lane_xb $y $lane_xb $xb_turn $lane_xb_down $xb_turn $lane_xb_down $track_xb $int_x $track_xb $int_x $int_y]
net_label xb metal3 $lane_xb_down [expr {$track_xb + 2.0}]

# INTEGRATOR TO THE EDGE COMPARATOR
lassign [pin xint integrator VINT] x y
lassign [pin xedge edge_comp VINT] edge_x edge_y
path [list $x $y $x $track_vint $lane_vint $track_vint $lane_vint $edge_y $edge_x $edge_y]
net_label vint metal3 $lane_vint [expr {$track_vint + 2.0}]
lassign [pin xedge edge_comp VREF] x y
path [list $x $y $lane_vref $y $lane_vref 0] pad end
port_pad VREF metal3 [expr {$lane_vref - 0.3}] 0 [expr {$lane_vref + 0.3}] 0.6
lassign [pin xint integrator INT_RST] x y
path [list $x $y $x 0] pad end
port_pad INT_RST metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6

# LATCH
# D and GATE are reached from below, under the cell's own metal1 straps.
set latch_d [list [expr {$latch_x + 1.635}] [expr {$latch_y + 0.85}]]
set latch_gate [list [expr {$latch_x + 0.235}] [expr {$latch_y + 0.85}]]
set latch_q [list [expr {$latch_x + 5.315}] [expr {$latch_y + 1.87}]]
li_up [expr {$latch_x + 1.635}] [expr {$latch_y + 1.19}] 0.34
li_up [expr {$latch_x + 0.235}] [expr {$latch_y + 1.19}] 0.34
li_up {*}$latch_q 0
lassign [pin xedge edge_comp DEC] x y
lassign $latch_d d_x d_y
set dec_turn [expr {$latch_y + 3.6}]
path [list $x $y $x $dec_turn $d_x $dec_turn $d_x $d_y] pad pad
net_label dec metal3 $x [expr {$dec_turn + 0.8}]
lassign $latch_gate x y
path [list $x $y $x 0] pad end
port_pad FLAG_LATCH metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
set strobe_y 1.2
li_up [expr {$sign_latch_x + 0.235}] [expr {$latch_y + 1.19}] 0.34
path [list [expr {$sign_latch_x + 0.235}] [expr {$latch_y + 0.85}] [expr {$sign_latch_x + 0.235}] $strobe_y $x $strobe_y] pad end
via3 $x $strobe_y
lassign $latch_q x y
path [list $x $y $x 0] pad end
port_pad FLAG metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6

# SIGN
# The flop's clock is pwm_b inverted, and its Q crosses the bottom channel to the SIGN latch beside
# the FLAG latch. The inverter's input leaves on a metal2 stub past the tap, clear of its output.
set clock [list [expr {$flop_x + 0.265}] [expr {$flop_y + 1.19}]]
set flop_d [list [expr {$flop_x + 1.51}] [expr {$flop_y + 0.9}]]
set flop_q [list [expr {$flop_x + 7.05}] [expr {$flop_y + 2.0}]]
set inv_a [list [expr {$sign_inv_x + 0.485}] [expr {$flop_y + 1.195}]]
set inv_y [list [expr {$sign_inv_x + 0.885}] [expr {$flop_y + 1.9}]]
foreach point [list $clock $flop_d $flop_q $inv_y] { li_up {*}$point 0 }
li_m2 {*}$inv_a

lassign [pin xxor xor_pulse A] - xor_y
lassign $flop_d x y
path [list $lane_pwm_a $xor_y $lane_pwm_a $y $x $y] end pad

lassign $inv_a x y
set stub_x [expr {$sign_inv_x + 2.22}]
rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$stub_x + 0.15}] [expr {$y + 0.15}]
set track_pwm_b_low [expr {$flop_y + 5.5}]
lassign [pin xxor xor_pulse B] - xor_y
path [list $stub_x $y $stub_x $track_pwm_b_low $lane_pwm_b $track_pwm_b_low $lane_pwm_b $xor_y] pad end

set track_clock [expr {$flop_y + 3.7}]
lassign $inv_y x y
path [list $x $y $x $track_clock [lindex $clock 0] $track_clock {*}$clock] pad pad
net_label pwm_b_n metal4 [expr {$x - 2.0}] $track_clock

set track_sign 2.2
set sign_d [list [expr {$sign_latch_x + 1.635}] [expr {$latch_y + 0.85}]]
set sign_q [list [expr {$sign_latch_x + 5.315}] [expr {$latch_y + 1.87}]]
li_up [lindex $sign_d 0] [expr {$latch_y + 1.19}] 0.34
li_up {*}$sign_q 0
lassign $flop_q x y
path [list $x $y $x $track_sign [lindex $sign_d 0] $track_sign {*}$sign_d] pad pad
net_label sign_sample metal4 [expr {$x + 2.0}] $track_sign
lassign $sign_q x y
path [list $x $y $x 0] pad end
port_pad SIGN metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6

# Flop row supplies: VPWR to the left supply lane, VGND to the XOR's ground lane carried down.
set flop_tie_x [expr {$flop_x + 4.0}]
set flop_vpwr [expr {$flop_y + 2.72}]
foreach y [list $flop_y $flop_vpwr] {
    m1_up $flop_tie_x $y
    rect metal3 [expr {$flop_tie_x - 0.3}] [expr {$y - 0.3}] [expr {$flop_tie_x + 0.3}] [expr {$y + 0.3}]
    via3 $flop_tie_x $y
}
path [list $lane_vdd_left $flop_vpwr $flop_tie_x $flop_vpwr] end end
via3 $lane_vdd_left $flop_vpwr
path [list $lane_xor_vss $xb_turn $lane_xor_vss $flop_y $flop_tie_x $flop_y] end end

# SENSE NODES' SHARED LINES
# Each line drops from its pad to a track under the sense node, runs right to a lane beside it
# and rises to the top channel, where the two sides join. The tracks stop short of the other
# side's sense route, so no line of the sequencer crosses a sense node.
set sense_lines {PIX_RST VRST SHUTTER PD}
set sense_tracks {}
foreach number {0 1 2 3} { lappend sense_tracks [expr {$row_comp_top + 0.9 + 0.9 * $number}] }
set top_tracks [list [expr {$row_sense_top + 1.5}] [expr {$row_sense_top + 2.4}] [expr {$row_sense_top + 3.3}]]
foreach side {a b} {
    set sense_right [expr {[lindex $offset(xsense_$side) 0] + 17.3}]
    foreach line $sense_lines track $sense_tracks number {3 2 1 0} {
        lassign [pin xsense_$side px_sense $line] x y
        set line_lane($side,$line) [expr {$sense_right + 0.9 * ($number + 1)}]
        if {$line eq "PD"} {
            path [list $x $y $x $track $line_lane($side,$line) $track $line_lane($side,$line) $top]
            port_pad PD_[string toupper $side] metal3 [expr {$line_lane($side,$line) - 0.3}] [expr {$top - 0.6}] \
                [expr {$line_lane($side,$line) + 0.3}] $top
        } else {
            set top_track [lindex $top_tracks [lsearch {PIX_RST VRST SHUTTER} $line]]
            path [list $x $y $x $track $line_lane($side,$line) $track $line_lane($side,$line) $top_track] pad end
            via3 $line_lane($side,$line) $top_track
        }
    }
}
foreach line {PIX_RST VRST SHUTTER} top_track $top_tracks {
    path [list 0 $top_track $line_lane(b,$line) $top_track] end end
    port_pad $line metal4 0 [expr {$top_track - 0.3}] 0.6 [expr {$top_track + 0.3}]
}

# SUPPLIES
# Metal4 straps lie on the comparators' metal2 rails, a trunk down each side of the unit feeds
# the lower rows, and tracks in the bottom channel reach the integrator and the latch.
foreach {name track} [list VDD $track_vdd VSS $track_vss] {
    set left [expr {$name eq "VDD" ? $lane_vdd_left : 3.0}]
    set right_end [expr {$name eq "VDD" ? $lane_vdd_right : $lane_vss_right}]
    rect metal4 [expr {$left - 0.5}] [expr {$track - 0.5}] [expr {$right_end + 0.5}] [expr {$track + 0.5}]
    foreach side {a b} {
        set comp_x [lindex $offset(xcomp_$side) 0]
        foreach x [list [expr {$comp_x + 7.0}] [expr {$comp_x + 12.0}] [expr {$comp_x + 20.0}]] {
            stack23 $x $track
        }
        lassign [pin xsense_$side px_sense $name] x y
        path [list $x $y $x $track] pad pad
    }
}
path [list $lane_vdd_left $track_vdd $lane_vdd_left $track_vdd_low $int_bias_x $track_vdd_low] end end
via3 $lane_vdd_left $track_vdd
lassign [pin xint integrator VDD] x y
path [list $x $y $x $track_vdd_low] pad end
via3 $x $track_vdd_low
path [list $int_bias_x $track_vdd_low $x $track_vdd_low] end end
lassign [pin xxor xor_pulse VDD] x y
path [list $x $y $lane_vdd_left $y] pad end
via3 $lane_vdd_left $y
lassign [pin xedge edge_comp VDD] x y
path [list $x $y $lane_vdd_right $y] pad end
set latch_vpwr [expr {$latch_y + 2.72}]
set latch_vgnd $latch_y
set latch_tie_x [expr {$latch_x + 3.4}]
path [list $lane_vdd_right $track_vdd $lane_vdd_right $latch_vpwr $latch_tie_x $latch_vpwr] end end
foreach {name x y} [list VDD $lane_vdd_right $track_vdd VDD $lane_vdd_right $latch_vpwr \
        VSS $lane_vss_right $track_vss VSS $lane_vss_right $latch_vgnd VSS $lane_vss_right $track_vss_low] {
    via3 $x $y
}
foreach y [list $latch_vpwr $latch_vgnd] {
    m1_up $latch_tie_x $y
    rect metal3 [expr {$latch_tie_x - 0.3}] [expr {$y - 0.3}] [expr {$latch_tie_x + 0.3}] [expr {$y + 0.3}]
    via3 $latch_tie_x $y
}
via3 $lane_vdd_right [lindex [pin xedge edge_comp VDD] 1]
path [list $lane_vss_right $track_vss $lane_vss_right $latch_vgnd $latch_tie_x $latch_vgnd] end end
lassign [pin xint integrator VSS] int_vss_x int_vss_y
path [list $int_vss_x $int_vss_y $int_vss_x $track_vss_low $lane_vss_right $track_vss_low] pad end
lassign [pin xedge edge_comp VSS] x y
path [list $x $y $x $track_vss_low] pad end
via3 $x $track_vss_low
lassign [pin xxor xor_pulse VSS] x y
path [list $x $y $lane_xor_vss $y $lane_xor_vss $track_vss] pad end
via3 $lane_xor_vss $track_vss
# The XOR's ground lane carries on below its pad as a shield between XB and the bias lane, and a
# ground track runs between the bias track and comparator B's output track, which lie alongside
# each other for 30 um.
path [list $lane_xor_vss $y $lane_xor_vss $xb_turn] end end
path [list $lane_xor_vss $track_shield [expr {[lindex [pin xcomp_b px_comp PWM] 0] + 0.6}] $track_shield] end end
via3 $lane_xor_vss $track_shield

# Bias diode: outer source columns to the ring, ring down to the VDD track.
foreach side {-1 1} {
    rect metal1 [expr {$diode_x + $side * 4.975}] [expr {$diode_y - 1.0}] [expr {$diode_x + $side * 4.175}] [expr {$diode_y - 0.6}]
}
set ring_x [expr {$diode_x - 4.86}]
rect metal1 [expr {$ring_x - 0.2}] [expr {$diode_y - 0.2}] [expr {$ring_x + 0.2}] [expr {$diode_y + 0.2}]
m1_up $ring_x $diode_y
path [list $ring_x $diode_y $ring_x $track_vdd_low] end end
via3 $ring_x $track_vdd_low
path [list $lane_vdd_left $track_vdd_low $ring_x $track_vdd_low] end end

# Decoupling: sources and drains to the ring, both rings joined on metal2 and up to the VDD strap.
set decap_ring_x [expr {$decap_x + 5.715}]
foreach y $decap_y {
    foreach side {-1 1} {
        rect metal1 [expr {$decap_x + $side * 5.83}] [expr {$y - 1.0}] [expr {$decap_x + $side * 5.03}] [expr {$y - 0.6}]
    }
    rect metal1 [expr {$decap_ring_x - 0.2}] [expr {$y - 0.2}] [expr {$decap_ring_x + 0.2}] [expr {$y + 0.2}]
    via1 $decap_ring_x $y
}
rect metal2 [expr {$decap_ring_x - 0.2}] [lindex $decap_y 0] [expr {$decap_ring_x + 0.2}] $track_vdd
stack23 $decap_ring_x $track_vdd

port_pad VDD metal4 0 [expr {$track_vdd - 0.5}] 0.6 [expr {$track_vdd + 0.5}]
port_pad VSS metal4 [expr {$right - 0.6}] [expr {$track_vss - 0.5}] $right [expr {$track_vss + 0.5}]

# PROBED INNER NETS
# The inl bench reads comparator A's tail and mirror; their labels are repeated in the top cell,
# on a speck of metal2 over the block's own wire, under the names of the flat extraction.
proc inner_label {instance cell net} {
    global offset
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    lassign $offset($instance) dx dy
    foreach line [split $text "\n"] {
        if {[regexp {^rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x1 y1 x2 y2 name]
            && $name eq $net} {
            set x [expr {$x1 * 0.005 + $dx}]
            set y [expr {$y1 * 0.005 + $dy}]
            rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            net_label ${instance}_$net metal2 $x $y
            return
        }
    }
    error "$cell.mag has no metal2 label $net"
}
inner_label xcomp_a px_comp tail
inner_label xcomp_a px_comp mirror

# PORTS
set index 0
foreach name {VDD VSS IBIAS VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A PD_B FLAG SIGN} {
    lassign $port_pads($name) layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "edge_unit: %.1f x %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

writeall force edge_unit $diode_cell $decap_cell $switch_cell $pullup_cell
load edge_unit
gds write edge_unit
quit -noprompt
