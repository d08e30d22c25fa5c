snap internal
cd build/layout
file delete -force ramp_gen.mag
load ramp_gen -quiet

# SIZES
# C_r plates are the integrator's C_int plate trimmed by 0.3 um, which centres the column's threshold at
# typical; both follow the same MIM edge and area terms.
set plate 25.9
set miller 31.0
# The nulling resistor is a snake of the kit's PCell; 18 fingers of 14.6 um extract to L = 260 um.
set zero_fingers 18
set zero_finger 14.6
# Line capacitance: stacked MIM pairs, m3_1 as wide as a C_r plate and m3_2 narrower, so that its
# metal4 bottom plate clears the m3_1 bottom-plate strip by 0.43 um (met4.5b). The two contacts
# cover opposite halves, since a cap2m contact must not cross a capm contact (cap2m.8).
set line_length 40.0
set line_width 25.9
set stack_width 23.4
set stack_offset -0.5

# DEVICES
# Made while units are internal; the kit's generators draw at the wrong scale under microns.
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set tail_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 4 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set pout_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 12 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set decap_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 10 l 10 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set pair_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 2 nf 4 guard 0 topc 1 botc 0]
set dummy_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 2 nf 1 guard 0 topc 1 botc 0]
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 1 nf 4 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set out_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 6 l 1 nf 4 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set reset_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 1 topc 0 botc 1 viagl 100]
set invp_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 1 topc 0 viagl 100 viagr 100]
set invn_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 botc 0 viagl 100 viagr 100]
set long_p_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 guard 1 topc 0 viagl 100 viagr 100]
set switch_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 1 nf 1 guard 1 botc 0 viagl 100 viagr 100]
set zero_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $zero_finger nx $zero_fingers snake 1 guard 1 viagb 100]
set plate_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $plate l $plate]
set miller_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $miller l $miller]
set line_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $line_width l $line_length ccov +45]
set stack_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 w $stack_width l $line_length ccov -45]

load ramp_gen
units microns

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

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
proc via4 {x y} { kit_via via4 $x $y 0.59 }

# Metal1 to metal4 at one point, with the metal3 pad that the via2 and via3 stack needs.
proc up14 {x y} {
    via1 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3 $x $y
}

# Metal1 to metal3 at one point.
proc up12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc hline {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# FLOORPLAN
# From the bottom: the VSS rail; the reset switch with its NAND, the mirror load, output device, nulling
# resistor and the power-down group; the input pair; one row of 4/4 PMOS on VBPR; the via islands of
# the capacitors; the C_r array with the Miller capacitor beside its first plate; a VSS shield; the
# line capacitance array. The bias decoupling lies under C_r, shielded from vcr by its bottom plates.
set y_unit 21.2       ;# PMOS row
set y_pair 13.5
set y_load 5.5
set y_out 5.8
set y_reset 5.0
set y_island 25.4
set y_miller_low 28.0 ;# bottom of the Miller capacitor's metal3

set ring_left 1.0
set x_bias_a [expr {$ring_left + 2.715}]
set x_src [expr {$x_bias_a + 5.43}]
set x_bias_b [expr {$x_src + 5.43}]
set x_tail [expr {$x_bias_b + 2.715 + 9.15}]
set x_pout [expr {$x_tail + 9.15 + 26.31}]
set x_pair $x_tail
set x_load $x_tail
set x_out [expr {$x_load + 3.15 + 0.6 + 3.15}]
set zero_half [expr {($zero_fingers - 1) * 0.83 / 2.0}]    ;# terminal columns
set x_zero [expr {$x_out + 3.15 + 0.6 + $zero_half + 1.005}]
set y_zero [expr {0.985 + $zero_finger / 2.0 + 0.565}]
set x_reset 6.605
set x_inv 13.0
set x_nand [expr {$x_inv + 3.5}]
set y_invn 4.7
set y_invp 8.0
set x_pd_off 56.0       ;# output gate clamp
set x_pd_inv 60.0
set y_pd_inv 8.6
set x_switch 65.5
set y_switch 4.7
set y_pull_up 9.3

# Plates: metal3 reaches 0.93 um past the capacitor's width (its bottom-plate strip) and 0.2 um past
# its length; neighbours keep the kit's 1.2 um between bottom plates.
set half_x [expr {$plate / 2.0 + 0.93}]
set half_y [expr {$plate / 2.0 + 0.2}]
set pitch_x [expr {2 * $half_x + 1.2}]
set pitch_y [expr {2 * $half_y + 1.2}]
set miller_half_x [expr {$miller / 2.0 + 0.93}]
set miller_half_y [expr {$miller / 2.0 + 0.2}]
set array_left 1.3
set y_miller [expr {$y_miller_low + $miller_half_y}]
set row1_low [expr {$y_miller + $miller_half_y + 1.2}]
for {set column 0} {$column < 3} {incr column} {
    set x_column($column) [expr {$array_left + $half_x + $column * $pitch_x}]
}
for {set row 0} {$row < 3} {incr row} {
    set y_row($row) [expr {$row1_low + $half_y + ($row - 1) * $pitch_y}]
}
set x_miller [expr {$x_column(0) + $half_x + 1.2 + $miller_half_x}]
# The VSS trunk on the right keeps its metal3 1.2 um from the bottom plates.
set right [expr {max(89.2, $x_column(2) + $half_x + 1.92)}]
set plates {0 0 0 1 1 1 2 1 0 2 1 2 2 2}

# PLACEMENT
place $unit_cell $x_bias_a $y_unit       ;# XMBIAS1
place $unit_cell $x_src $y_unit          ;# XMSRC
place $unit_cell $x_bias_b $y_unit       ;# XMBIAS2
place $tail_cell $x_tail $y_unit         ;# XMTAIL
place $pout_cell $x_pout $y_unit         ;# XMPOUT
place $pair_cell $x_pair $y_pair         ;# XMIN1, XMIN2
set dummy_offset 6.3
place $dummy_cell [expr {$x_pair - $dummy_offset}] $y_pair
place $dummy_cell [expr {$x_pair + $dummy_offset}] $y_pair
place $load_cell $x_load $y_load         ;# XMLD1, XMLD2
place $out_cell $x_out $y_out            ;# XMOUT
place $zero_cell $x_zero $y_zero         ;# XRZ
place $reset_cell $x_reset $y_reset      ;# XMRST
place $invp_cell $x_inv $y_invp          ;# XMRSTP1
place $invn_cell $x_inv $y_invn          ;# XMRSTN1
place $invp_cell $x_nand $y_invp         ;# XMRSTP2
place $invn_cell $x_nand $y_invn         ;# XMRSTN2
place $invn_cell $x_pd_off $y_invn       ;# XMPDF
place $invn_cell $x_pd_inv $y_invn       ;# XMPDN
place $long_p_cell $x_pd_inv $y_pd_inv   ;# XMPDP
place $switch_cell $x_switch $y_switch   ;# XMSW
place $long_p_cell $x_switch $y_pull_up  ;# XMPU
foreach {column row} $plates {
    place $plate_cell $x_column($column) $y_row($row)    ;# XCR1 to XCR7
}
place $miller_cell $x_miller $y_miller   ;# XCC
set x_decap_a [expr {$ring_left + 5.715}]
set x_decap_b [expr {$x_decap_a + 11.43}]
set y_decap $y_row(0)
place $decap_cell $x_decap_a $y_decap    ;# XMDEC1
place $decap_cell $x_decap_b $y_decap    ;# XMDEC2
set y_decap_row $y_row(1)
set decap_row {}
for {set index 0} {$index < 6} {incr index} {
    lappend decap_row [expr {$x_decap_a + $index * 11.43}]
    place $decap_cell [lindex $decap_row end] $y_decap_row    ;# XMDEC3 to XMDEC8
}

# Line array: three rows of stacks above C_r, whose top bus is followed by a VSS shield on metal4
# and metal5.
set top_bus [expr {$y_row(2) + $half_y + 0.9}]
set shield_low [expr {$top_bus + 2.0}]   ;# 1.6 um from the vcr bus, so the shield adds little to C_r
set shield_high [expr {$shield_low + 2.0}]
set line_pitch [expr {$line_length + 2.6}]
set y_line(0) [expr {$shield_high + 3.3 + $line_length / 2.0}]
for {set row 1} {$row < 3} {incr row} {
    set y_line($row) [expr {$y_line(0) + $row * $line_pitch}]
}
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        place $line_cell $x_column($column) $y_line($row)                               ;# XCL1 to XCL9
        place $stack_cell [expr {$x_column($column) + $stack_offset}] $y_line($row)     ;# XCLS1 to XCLS9
    }
}

# RAILS
set vdd_y [expr {$y_unit - 2.3}]
hline metal2 0 $right $vdd_y 0.6
hline metal2 0 $right 0.6 1.2
set bias_y [expr {$y_unit + 2.14}]
hline metal2 0 [expr {$x_pout + 18.0}] $bias_y
set drain_y [expr {$y_unit + 0.2}]

# PMOS ROW
# Rings of neighbouring cells share a side. Every gate bar is on VBPR; the diodes are the outer
# unit cells, with the ramp source between them.
set ring_sides [list $ring_left [expr {$x_src - 2.715}] [expr {$x_src + 2.715}] [expr {$x_bias_b + 2.715}] \
    [expr {$x_tail + 9.15}] [expr {$x_pout + 26.31}]]
foreach x $ring_sides {
    via1 $x $vdd_y
}
foreach {x half} [list $x_bias_a 1.98 $x_src 1.98 $x_bias_b 1.98 $x_tail 8.415 $x_pout 25.575] {
    rect metal1 [expr {$x - $half}] [expr {$y_unit + 2.025}] [expr {$x + $half}] [expr {$y_unit + 2.255}]
    via1 $x $bias_y
}
foreach x [list [expr {$x_pout - 12.87}] [expr {$x_pout + 12.87}]] {
    via1 $x $bias_y
}

# Diode drains on the inner columns, sources on the outer ones.
rect metal1 [expr {$x_bias_a + 1.9}] [expr {$y_unit + 1.7}] [expr {$x_bias_a + 2.26}] [expr {$y_unit + 2.255}]
rect metal1 [expr {$x_bias_b - 2.26}] [expr {$y_unit + 1.7}] [expr {$x_bias_b - 1.9}] [expr {$y_unit + 2.255}]
proc source_link {x side} {
    global y_unit
    rect metal1 $x [expr {$y_unit - 1.0}] [expr {$x + $side * 0.685}] [expr {$y_unit - 0.6}]
}
source_link [expr {$x_bias_a - 2.145}] -1
source_link [expr {$x_bias_b + 2.145}] 1
source_link [expr {$x_src + 2.145}] 1
source_link [expr {$x_tail - 8.58}] -1
source_link [expr {$x_tail + 8.58}] 1
source_link [expr {$x_pout - 25.74}] -1
source_link [expr {$x_pout + 25.74}] 1
set vdd_column_y [expr {$y_unit - 1.95}]
via1 $x_tail $vdd_column_y
for {set k 2} {$k <= 10} {incr k 2} {
    via1 [expr {$x_pout + ($k - 6) * 4.29}] $vdd_column_y
}

# Tail and output drains.
foreach x [list [expr {$x_tail - 4.29}] [expr {$x_tail + 4.29}]] { via1 $x $drain_y }
hline metal2 [expr {$x_tail - 4.44}] [expr {$x_tail + 4.44}] $drain_y
for {set k 1} {$k <= 11} {incr k 2} {
    via1 [expr {$x_pout + ($k - 6) * 4.29}] $drain_y
}
set x_out_riser [expr {$x_out + 1.29}]
hline metal2 [expr {$x_out_riser - 0.15}] $right $drain_y

# DECOUPLING
# Gate bars up to VBPR; sources and drains to the rings, whose left side is the VDD strap. Six more
# cells lie under C_r's second row, away from the Miller capacitor, whose bottom plate is RAMP.
proc decap_wiring {x y} {
    rect metal1 [expr {$x - 4.98}] [expr {$y + 5.025}] [expr {$x + 4.98}] [expr {$y + 5.255}]
    via1 $x [expr {$y + 5.14}]
    foreach side {-1 1} {
        rect metal1 [expr {$x + $side * 5.145}] [expr {$y - 1.0}] [expr {$x + $side * 5.83}] [expr {$y - 0.6}]
    }
}
foreach x [list $x_decap_a $x_decap_b] { decap_wiring $x $y_decap }
foreach x $decap_row { decap_wiring $x $y_decap_row }
hline metal2 $x_decap_a $x_decap_b [expr {$y_decap + 5.14}]
hline metal2 $x_decap_a [lindex $decap_row end] [expr {$y_decap_row + 5.14}]
set x_decap_gate [expr {($x_decap_a + $x_decap_b) / 2.0}]
vline metal2 $x_decap_gate $bias_y [expr {$y_decap_row + 5.14}]

# VDD STRAP
vline metal1 $ring_left $y_unit [expr {$y_decap_row + 5.0}] 0.23

# INPUT PAIR
# Fingers A B B A (RAMP_SENSE, vcr, vcr, RAMP_SENSE) with a dummy at each end. Its well joins the
# PMOS row's well, which ties it to VDD.
rect nwell [expr {$x_pair - $dummy_offset - 1.47}] [expr {$y_pair + 2.0}] [expr {$x_pair + $dummy_offset + 1.47}] [expr {$y_unit - 2.6}]
set vcr_gate_y [expr {$y_pair + 3.2}]
set sense_y [expr {$y_pair + 4.4}]
rect metal1 [expr {$x_pair - 2.125}] [expr {$y_pair + 2.025}] [expr {$x_pair + 2.125}] [expr {$y_pair + 2.255}]
via1 $x_pair [expr {$y_pair + 2.14}]
vline metal2 $x_pair [expr {$y_pair + 2.14}] $vcr_gate_y
foreach side {-1 1} {
    set x [expr {$x_pair + $side * 3.435}]
    rect metal1 [expr {$x - 0.15}] [expr {$y_pair + 2.025}] [expr {$x + 0.15}] [expr {$sense_y + 0.15}]
    via1 $x $sense_y
}
hline metal2 0 [expr {$x_pair + 3.6}] $sense_y

foreach side {-1 1} {
    set x [expr {$x_pair + $side * $dummy_offset}]
    rect metal1 [expr {$x - 1.26}] [expr {$y_pair + 1.7}] [expr {$x + 1.26}] [expr {$y_pair + 2.255}]
    rect metal1 [expr {$x - 0.15}] [expr {$y_pair + 1.7}] [expr {$x + 0.15}] [expr {$vdd_y + 0.1}]
    via1 $x $vdd_y
}

set tail_y [expr {$y_pair - 0.5}]
set mirror_y [expr {$y_pair - 1.9}]
set first_y [expr {$y_pair - 3.0}]
foreach column {-2.29 2.29} { via1 [expr {$x_pair + $column}] $tail_y }
hline metal2 [expr {$x_pair - 2.44}] [expr {$x_pair + 2.44}] $tail_y
via2 $x_pair $tail_y
via2 $x_pair $drain_y
vline metal3 $x_pair $tail_y $drain_y 0.4
foreach column {-4.58 4.58} { via1 [expr {$x_pair + $column}] $mirror_y }
hline metal2 [expr {$x_pair - 4.73}] [expr {$x_pair + 4.73}] $mirror_y
rect metal1 [expr {$x_pair - 0.115}] [expr {$first_y - 0.15}] [expr {$x_pair + 0.115}] [expr {$y_pair - 2.0}]
via1 $x_pair $first_y

# MIRROR LOAD
# Drain columns A B A with sources between (ABBA fingers); A is the diode side, joined to the gate bar.
rect metal1 [expr {$x_load - 2.415}] [expr {$y_load + 1.005}] [expr {$x_load + 2.415}] [expr {$y_load + 1.235}]
foreach side {-1 1} {
    rect metal1 [expr {$x_load + $side * 2.695}] [expr {$y_load + 0.7}] [expr {$x_load + $side * 2.3}] [expr {$y_load + 1.235}]
}
via1 [expr {$x_load - 2.58}] [expr {$y_load + 0.1}]
vline metal2 [expr {$x_load - 2.58}] [expr {$y_load + 0.1}] $mirror_y
via1 $x_load [expr {$y_load - 0.2}]
vline metal2 $x_load [expr {$y_load - 0.2}] $first_y
foreach column {-1.29 1.29} {
    via1 [expr {$x_load + $column}] [expr {$y_load - 0.9}]
    vline metal2 [expr {$x_load + $column}] 0.6 [expr {$y_load - 0.9}]
}

# OUTPUT STAGE
rect metal1 [expr {$x_out - 2.415}] [expr {$y_out + 3.005}] [expr {$x_out + 2.415}] [expr {$y_out + 3.235}]
via1 $x_out [expr {$y_out + 3.12}]
vline metal2 $x_out [expr {$y_out + 3.12}] $first_y
foreach side {-1 1} {
    rect metal1 [expr {$x_out + $side * 2.58}] [expr {$y_out - 1.0}] [expr {$x_out + $side * 3.15}] [expr {$y_out - 0.6}]
}
via1 $x_out [expr {$y_out - 2.8}]
vline metal2 $x_out 0.6 [expr {$y_out - 2.8}]
set out_drain_y [expr {$y_out + 1.7}]
foreach column {-1.29 1.29} { via1 [expr {$x_out + $column}] $out_drain_y }
hline metal2 [expr {$x_out - 1.44}] [expr {$x_out + 1.44}] $out_drain_y
via2 $x_out_riser $out_drain_y
via2 $x_out_riser $drain_y
vline metal3 $x_out_riser $out_drain_y $drain_y 0.4

# NULLING RESISTOR
# Both ends of the snake are at its bottom: first on the left, zero on the right.
set zero_term_y [expr {$y_zero - $zero_finger / 2.0 + 1.08}]
foreach side {-1 1} {
    set x [expr {$x_zero + $side * $zero_half}]
    foreach dy {-0.6 0 0.6} { mcon $x [expr {$zero_term_y + $dy}] }
    rect metal1 [expr {$x - 0.145}] [expr {$zero_term_y - 0.75}] [expr {$x + 0.145}] [expr {$zero_term_y + 0.75}]
    via1 $x $zero_term_y
}
set x_first_drop [expr {$x_zero - $zero_half}]
hline metal2 $x_pair [expr {$x_first_drop + 0.15}] $first_y
vline metal2 $x_first_drop $zero_term_y $first_y
set x_zero_lane [expr {$x_zero + $zero_half}]
via2 $x_zero_lane $zero_term_y
vline metal3 $x_zero_lane $zero_term_y $y_island 0.4
rect metal3 [expr {$x_zero_lane - 0.3}] [expr {$y_island - 0.3}] [expr {$x_zero_lane + 0.3}] [expr {$y_island + 0.3}]
foreach dx {-2.5 0 2.5} {
    via1 [expr {$x_zero + $dx}] 0.985
}

# RESET SWITCH AND NAND
# rst leaves the switch's gate below it and VRAMP_LO leaves its source to the left, so neither
# crosses the vcr lane, which comes down onto the drain from above. The NAND's RAMP_START pair is
# drawn as an inverter, and its pdb pair stands 3.5 um to the right.
set x_vcr [expr {$x_reset + 0.395}]
up12 $x_vcr [expr {$y_reset + 0.3}]
set rst_y [expr {$y_reset - 0.62}]
via1 $x_reset $rst_y
set lo_y [expr {$y_reset + 0.3}]
via1 [expr {$x_reset - 0.395}] $lo_y
hline metal2 0 [expr {$x_reset - 0.25}] $lo_y
rect metal1 [expr {$x_reset - 1.08}] 0.2 [expr {$x_reset - 0.85}] [expr {$y_reset - 1.0}]
foreach y {0.35 0.85} { via1 [expr {$x_reset - 0.965}] $y }

# Small cells: a source strip joined to its own ring, which a tie holds at the rail.
proc p_source_to_ring {x y} {
    rect metal1 [expr {$x - 0.905}] [expr {$y - 0.24}] [expr {$x - 0.105}] [expr {$y + 0.6}]
}
proc n_source_to_ring {x y} {
    rect metal1 [expr {$x - 0.905}] [expr {$y - 0.365}] [expr {$x - 0.105}] [expr {$y + 0.055}]
}
proc n_ring_ties {x y} {
    foreach side {-1 1} {
        rect metal1 [expr {$x + $side * 0.79 - 0.115}] 0.2 [expr {$x + $side * 0.79 + 0.115}] [expr {$y - 0.5}]
        foreach y_tie {0.35 0.85} { via1 [expr {$x + $side * 0.79}] $y_tie }
    }
}
proc p_ring_tie {x y} {
    global vdd_y
    rect metal1 [expr {$x + 0.675}] [expr {$y + 1.0}] [expr {$x + 0.905}] [expr {$vdd_y + 0.1}]
    via1 [expr {$x + 0.79}] $vdd_y
}

set gate_y [expr {($y_invp + $y_invn) / 2.0}]
foreach x [list $x_inv $x_nand] {
    rect metal1 [expr {$x - 0.145}] [expr {$y_invn + 0.215}] [expr {$x + 0.145}] [expr {$y_invp - 0.445}]
    p_source_to_ring $x $y_invp
    p_ring_tie $x $y_invp
    n_ring_ties $x $y_invn
}
up12 $x_inv $gate_y
vline metal3 $x_inv 0 $gate_y 0.6
n_source_to_ring $x_inv $y_invn

set x_rst_join [expr {$x_inv - 1.4}]
set rst_low [expr {$y_invn - 1.5}]
set drain_p_y [expr {$y_invp + 0.18}]
set drain_n_y [expr {$y_invn - 0.155}]
via1 [expr {$x_inv + 0.23}] $drain_p_y
via1 [expr {$x_nand + 0.23}] $drain_p_y
hline metal2 [expr {$x_rst_join - 0.15}] [expr {$x_nand + 0.36}] $drain_p_y
via1 [expr {$x_inv + 0.23}] $drain_n_y
via1 [expr {$x_nand - 0.22}] $drain_n_y
hline metal2 [expr {$x_inv + 0.1}] [expr {$x_nand - 0.09}] $drain_n_y
rect metal1 [expr {$x_nand + 0.105}] $rst_low [expr {$x_nand + 0.335}] [expr {$y_invn - 0.3}]
via1 [expr {$x_nand + 0.22}] [expr {$rst_low + 0.15}]
hline metal2 [expr {$x_rst_join - 0.15}] [expr {$x_nand + 0.37}] [expr {$rst_low + 0.15}]
vline metal2 $x_rst_join $rst_low [expr {$y_invp + 0.33}]
hline metal2 [expr {$x_reset - 0.13}] [expr {$x_rst_join + 0.15}] $rst_y

# pdb crosses to the power-down group on metal4, below every plate.
up14 $x_nand $gate_y

# POWER-DOWN GROUP
# PD_RAMP comes up from the bottom edge to the inverter and the output gate clamp; pdb runs to the
# bias switch, the VBPR pull-up and the NAND.
n_source_to_ring $x_pd_off $y_invn
n_ring_ties $x_pd_off $y_invn
n_source_to_ring $x_pd_inv $y_invn
n_ring_ties $x_pd_inv $y_invn
set pd_y [expr {$y_invn + 1.2}]
rect metal1 [expr {$x_pd_off - 0.145}] [expr {$y_invn + 0.215}] [expr {$x_pd_off + 0.145}] [expr {$pd_y + 0.15}]
via1 $x_pd_off $pd_y
rect metal1 [expr {$x_pd_inv - 0.145}] [expr {$y_invn + 0.215}] [expr {$x_pd_inv + 0.145}] [expr {$y_pd_inv - 0.3}]
via1 $x_pd_inv $pd_y
via2 $x_pd_inv $pd_y
hline metal2 $x_pd_off $x_pd_inv $pd_y
vline metal3 $x_pd_inv 0 $pd_y 0.6

# Output gate clamp: drain on first, which runs over the nulling resistor.
via1 [expr {$x_pd_off + 0.23}] $drain_n_y
hline metal2 [expr {$x_zero - $zero_half - 0.15}] [expr {$x_pd_off + 0.38}] $drain_n_y

# Inverter output pdb.
rect metal1 [expr {$x_pd_inv - 1.33}] [expr {$y_pd_inv - 0.03}] [expr {$x_pd_inv - 0.53}] [expr {$y_pd_inv + 0.39}]
via1 [expr {$x_pd_inv - 1.215}] [expr {$y_pd_inv + 0.71}]
vline metal2 [expr {$x_pd_inv - 1.215}] [expr {$y_pd_inv + 0.71}] $vdd_y
set x_pdb [expr {$x_pd_inv + 1.3}]
via1 [expr {$x_pd_inv + 0.23}] $drain_n_y
hline metal2 [expr {$x_pd_inv + 0.1}] [expr {$x_pdb + 0.15}] $drain_n_y
via1 [expr {$x_pd_inv + 0.645}] [expr {$y_pd_inv + 0.18}]
hline metal2 [expr {$x_pd_inv + 0.5}] [expr {$x_pdb + 0.15}] [expr {$y_pd_inv + 0.18}]
vline metal2 $x_pdb $drain_n_y [expr {$y_pd_inv + 0.33}]
via2 $x_pdb $gate_y
rect metal3 [expr {$x_pdb - 0.3}] [expr {$gate_y - 0.3}] [expr {$x_pdb + 0.3}] [expr {$gate_y + 0.3}]
via3 $x_pdb $gate_y
hline metal4 $x_nand $x_pdb $gate_y 0.4

# Bias switch: IBIAS_RAMP on the left, VBPR on the right, gate up to pdb.
set switch_gate_y [expr {$y_switch + 1.6}]
rect metal1 [expr {$x_switch - 0.15}] [expr {$y_switch + 0.505}] [expr {$x_switch + 0.15}] [expr {$switch_gate_y + 0.15}]
via1 $x_switch $switch_gate_y
hline metal2 $x_pdb $x_switch $switch_gate_y
set switch_term_y [expr {$y_switch - 0.3}]
via1 [expr {$x_switch - 0.645}] $switch_term_y
via2 [expr {$x_switch - 0.645}] $switch_term_y
vline metal3 [expr {$x_switch - 0.645}] 0 $switch_term_y 0.6
via1 [expr {$x_switch + 0.645}] $switch_term_y
foreach side {-1 1} {
    rect metal1 [expr {$x_switch + $side * 1.215 - 0.115}] 0.2 [expr {$x_switch + $side * 1.215 + 0.115}] [expr {$y_switch - 1.0}]
    foreach y {0.35 0.85} { via1 [expr {$x_switch + $side * 1.215}] $y }
}

# VBPR pull-up: source on its ring, gate down to pdb, drain with the switch up to the bias line.
rect metal1 [expr {$x_switch - 1.33}] [expr {$y_pull_up - 0.03}] [expr {$x_switch - 0.53}] [expr {$y_pull_up + 0.39}]
via1 [expr {$x_switch - 1.215}] [expr {$y_pull_up + 0.71}]
vline metal2 [expr {$x_switch - 1.215}] [expr {$y_pull_up + 0.71}] $vdd_y
set pull_gate_y [expr {$y_pull_up - 1.55}]
rect metal1 [expr {$x_switch - 0.15}] [expr {$pull_gate_y - 0.15}] [expr {$x_switch + 0.15}] [expr {$y_pull_up - 0.235}]
via1 $x_switch $pull_gate_y
hline metal2 $x_pdb $x_switch $pull_gate_y
set x_vbpr_riser 76.5
set vbpr_y [expr {$y_pull_up + 0.18}]
via1 [expr {$x_switch + 0.645}] $vbpr_y
vline metal2 [expr {$x_switch + 0.645}] $switch_term_y $vbpr_y
hline metal2 [expr {$x_switch + 0.645}] $x_vbpr_riser $vbpr_y
via2 $x_vbpr_riser $vbpr_y
via2 $x_vbpr_riser $bias_y
vline metal3 $x_vbpr_riser $vbpr_y $bias_y 0.6

# NMOS RING TIES
foreach {x y_top} [list [expr {$x_load - 3.15}] [expr {$y_load - 1.0}] [expr {$x_load + 3.15}] [expr {$y_load - 1.0}] \
        [expr {$x_out - 3.15}] [expr {$y_out - 3.0}] [expr {$x_out + 3.15}] [expr {$y_out - 3.0}]] {
    rect metal1 [expr {$x - 0.115}] 0.2 [expr {$x + 0.115}] $y_top
    foreach y {0.35 0.85} { via1 $x $y }
}

# VCR
# The first plate's top plate comes down on a metal4 strap to the lane. Top plates are chained up each
# column and joined by a bus above the array, which clears the ends of the bottom-plate strips.
set plate_top_low [expr {$y_row(0) - $plate / 2.0 + 0.195}]
set vcr_top [expr {$plate_top_low - 2.6}]
rect metal4 [expr {$x_vcr - 0.4}] [expr {$vcr_top - 0.5}] [expr {$x_vcr + 0.4}] [expr {$plate_top_low + 0.5}]
via3 $x_vcr [expr {$vcr_top - 0.1}]
vline metal3 $x_vcr [expr {$y_reset + 0.3}] $vcr_top 0.6
set x_src_drain [expr {$x_src - 2.145}]
up12 $x_src_drain $drain_y
via2 $x_vcr $vcr_gate_y
hline metal2 $x_vcr $x_pair $vcr_gate_y
set top_bus [expr {$y_row(2) + $half_y + 0.9}]
foreach column {0 1 2} {
    set x [expr {$x_column($column) - 0.73}]
    set low [expr {$column == 0 ? $y_row(0) : $y_row(1)}]
    rect metal4 [expr {$x - 2.0}] $low [expr {$x + 2.0}] [expr {$top_bus + 0.4}]
}
rect metal4 [expr {$x_column(0) - 2.73}] [expr {$top_bus - 0.4}] [expr {$x_column(2) + 1.27}] [expr {$top_bus + 0.4}]

# C_R BOTTOM PLATES
# Strip chains run down each column to a VSS line in the gap under the second row, which goes on
# down the right edge to the rail.
set strip_x [expr {$plate / 2.0 + 0.67}]
set strip_half [expr {$plate / 2.0 + 0.14}]
set gap_low [expr {$y_row(1) - $half_y - 0.95}]
set gap_high [expr {$y_row(1) - $half_y - 0.15}]
set x_vss_trunk [expr {$right - 0.5}]
foreach column {0 1 2} {
    set x [expr {$x_column($column) + $strip_x}]
    set low [expr {$column == 0 ? $y_row(0) - $strip_half : $gap_low}]
    rect metal4 [expr {$x - 0.24}] $low [expr {$x + 0.24}] [expr {$y_row(2) + $strip_half}]
}
rect metal4 [expr {$x_column(0) + $strip_x - 0.24}] $gap_low [expr {$x_vss_trunk + 0.4}] $gap_high
rect metal4 [expr {$x_vss_trunk - 0.4}] [expr {$y_island - 0.5}] [expr {$x_vss_trunk + 0.4}] $gap_high
via3 $x_vss_trunk $y_island
vline metal3 $x_vss_trunk 0 [expr {$y_island + 0.3}] 0.6
foreach y {0.35 0.85} { via2 $x_vss_trunk $y }

# MILLER CAPACITOR
# Top plate (zero) down on a metal4 strap to the resistor's lane; the bottom plate's strip down to the
# RAMP drain line.
set miller_top_low [expr {$y_miller - $miller / 2.0 + 0.195}]
rect metal4 [expr {$x_zero_lane - 0.4}] [expr {$y_island - 0.5}] [expr {$x_zero_lane + 0.4}] [expr {$miller_top_low + 0.5}]
via3 $x_zero_lane $y_island
set x_miller_strip [expr {$x_miller + $miller / 2.0 + 0.67}]
rect metal4 [expr {$x_miller_strip - 0.24}] [expr {$y_island - 0.5}] [expr {$x_miller_strip + 0.24}] [expr {$y_miller - $miller / 2.0}]
rect metal4 [expr {$x_miller_strip - 0.4}] [expr {$y_island - 0.5}] [expr {$x_miller_strip + 0.4}] [expr {$y_island + 0.5}]
via3 $x_miller_strip $y_island
vline metal3 $x_miller_strip $drain_y [expr {$y_island + 0.3}] 0.6
via2 $x_miller_strip $drain_y

# LINE ARRAY
# The shield under the array is VSS on metal4 and metal5: metal4 takes the m3_1 bottom-plate strips
# and the trunk, metal5 the m3_2 top plates through via4. RAMP enters on metal4 from a metal2 riser
# at the right, outside every metal3 bottom plate.
set shield_right [expr {$x_vss_trunk + 0.4}]
rect metal4 $array_left $shield_low $shield_right $shield_high
rect metal5 $array_left $shield_low [expr {$x_column(2) + 6.0}] $shield_high
rect metal4 [expr {$x_vss_trunk - 0.4}] $gap_high [expr {$x_vss_trunk + 0.4}] $shield_high
set shield_mid [expr {($shield_low + $shield_high) / 2.0}]
set line_top [expr {$y_line(2) + $line_length / 2.0}]
foreach column {0 1 2} {
    set x $x_column($column)
    via4 [expr {$x + 4.0}] $shield_mid
    rect metal5 [expr {$x + 3.0}] $shield_low [expr {$x + 5.0}] [expr {$line_top - 0.1}]
    rect metal4 [expr {$x + $line_width / 2.0 + 0.43}] [expr {$shield_high - 0.2}] [expr {$x + $line_width / 2.0 + 0.91}] [expr {$line_top + 0.14}]
    rect metal4 [expr {$x - 2.73}] $y_line(0) [expr {$x + 1.27}] [expr {$line_top + 2.3}]
}
set ramp_bus_low [expr {$line_top + 1.5}]
rect metal4 [expr {$x_column(0) - 2.73}] $ramp_bus_low [expr {$x_column(2) + 1.27}] [expr {$ramp_bus_low + 0.8}]

set x_ramp_riser 85.5
set ramp_entry_y [expr {$shield_high + 0.75}]
vline metal2 $x_ramp_riser $drain_y $ramp_entry_y
via2 $x_ramp_riser $ramp_entry_y
rect metal3 [expr {$x_ramp_riser - 0.3}] [expr {$ramp_entry_y - 0.3}] [expr {$x_ramp_riser + 0.3}] [expr {$ramp_entry_y + 0.3}]
via3 $x_ramp_riser $ramp_entry_y
rect metal4 [expr {$x_ramp_riser - 0.3}] [expr {$ramp_entry_y - 0.3}] [expr {$x_ramp_riser + 0.3}] [expr {$y_line(0) - $line_length / 2.0}]

# PORTS
proc pad {name layer x1 y1 x2 y2} {
    global port_pads
    rect $layer $x1 $y1 $x2 $y2
    set port_pads($name) [list $layer $x1 $y1 $x2 $y2]
}
pad VDD metal2 0 [expr {$vdd_y - 0.3}] 0.7 [expr {$vdd_y + 0.3}]
pad VSS metal3 [expr {$x_vss_trunk - 0.3}] 0 [expr {$x_vss_trunk + 0.3}] 0.6
pad IBIAS_RAMP metal3 [expr {$x_switch - 0.945}] 0 [expr {$x_switch - 0.345}] 0.6
pad VRAMP_LO metal2 0 [expr {$lo_y - 0.3}] 0.7 [expr {$lo_y + 0.3}]
pad RAMP_START metal3 [expr {$x_inv - 0.3}] 0 [expr {$x_inv + 0.3}] 0.6
pad PD_RAMP metal3 [expr {$x_pd_inv - 0.3}] 0 [expr {$x_pd_inv + 0.3}] 0.6
pad RAMP metal2 [expr {$right - 0.7}] [expr {$drain_y - 0.3}] $right [expr {$drain_y + 0.3}]
pad RAMP_SENSE metal2 0 [expr {$sense_y - 0.3}] 0.7 [expr {$sense_y + 0.3}]
set index 0
foreach name {VDD VSS IBIAS_RAMP VRAMP_LO RAMP_START PD_RAMP RAMP RAMP_SENSE} {
    lassign $port_pads($name) layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}

# PROBED NETS
foreach {name layer x y} [list vcr metal3 $x_vcr [expr {$y_unit + 4.0}] first metal2 [expr {$x_first_drop - 2.0}] $first_y \
        tail metal3 $x_pair [expr {$y_pair + 6.0}] zero metal3 $x_zero_lane [expr {$y_unit + 3.5}] \
        mirror metal2 [expr {$x_pair + 3.0}] $mirror_y VBPR metal2 0.35 $bias_y pdb metal4 [expr {$x_pdb - 5.0}] $gate_y] {
    box values $x $y $x $y
    label $name c $layer
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ramp_gen: %.1f x %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

writeall force ramp_gen $unit_cell $tail_cell $pout_cell $decap_cell $pair_cell $dummy_cell \
    $load_cell $out_cell $reset_cell $invp_cell $invn_cell $long_p_cell $switch_cell $zero_cell $plate_cell \
    $miller_cell $line_cell $stack_cell
load ramp_gen
gds write ramp_gen
quit -noprompt
