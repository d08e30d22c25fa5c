snap internal
cd build/layout
# Start from an empty top cell, since load would otherwise read the last run's px_comp.mag.
file delete -force px_comp.mag
load px_comp -quiet

# DEVICES
# Generated while units are internal; the kit's procedures draw at the wrong scale otherwise.
set pair [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 13 l 1 nf 4 guard 0 topc 1 botc 0]
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 13 l 1 nf 1 guard 0 topc 1 botc 0]
set source [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 2 m 2 guard 1 viagl 100 viagr 100]
set stage_source [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 1 nf 2 guard 1 viagl 100 viagr 100]
set load [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 9 l 1.2 nf 8 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set stage [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 6 l 0.3 nf 4 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set invp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 1 topc 0 viagl 100 viagr 100]
set invn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 botc 0 viagl 100 viagr 100]
set clamp_low [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set clamp_high [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 1 topc 0 botc 1 viagl 100 viagr 100]

load px_comp
units microns

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procedure sizes the box in internal units, so it runs with units internal.
proc via1 {x y} {
    box values [expr {$x - 0.135}] [expr {$y - 0.135}] [expr {$x + 0.135}] [expr {$y + 0.135}]
    units internal
    sky130::via1_draw
    units microns
}

# PLACEMENT
# Cell origins (um): input pair, mirror load, tail source, second stage and its source, inverter,
# power-down clamps.
set px 7.0;  set py 21.5
set mx 7.0;  set my 7.3
set tx 17.575; set ty 24.0
set nx 16.0; set ny 7.0
set sx [expr {$tx + 2.0}]; set sy 16.6
set ix [expr {$sx + 1.07}]; set ipy 13.5; set iny 10.2
set cx 22.6; set c1y 3.0; set c2y 5.6
set right 24.1
set top 32.7

getcell $pair child 0 0 parent ${px}um ${py}um
getcell $dummy child 0 0 parent [expr {$px - 3.8}]um ${py}um
getcell $dummy child 0 0 parent [expr {$px + 3.8}]um ${py}um
getcell $load child 0 0 parent ${mx}um ${my}um
getcell $source child 0 0 parent ${tx}um ${ty}um
getcell $stage child 0 0 parent ${nx}um ${ny}um
getcell $stage_source child 0 0 parent ${sx}um ${sy}um
getcell $invp child 0 0 parent ${ix}um ${ipy}um
getcell $invn child 0 0 parent ${ix}um ${iny}um
getcell $clamp_low child 0 0 parent ${cx}um ${c1y}um
getcell $clamp_high child 0 0 parent ${cx}um ${c2y}um

# INPUT PAIR WELL AND RING
# The pair and its dummies share one n-well, merged with the tail source well on the right.
rect nwell [expr {$px - 5.5}] [expr {$py - 7.7}] [expr {$tx - 4.6}] [expr {$py + 7.7}]
rect nwell [expr {$ix - 1.055}] $ipy [expr {$ix + 1.055}] [expr {$sy - 1.5}]
rect nwell [expr {$sx - 2.125}] $sy [expr {$sx + 2.125}] $ty
box values $px $py $px $py
units internal
sky130::guard_ring 10.2 14.6 [dict merge $sky130::ruleset \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell \
     viagl 100 viagr 100 full_metal 1}]
units microns

# DUMMY TIES
# Dummy gate, source and drain all go to the well ring, so LVS drops them.
rect metal1 [expr {$px - 5.25}] [expr {$py + 6.0}] [expr {$px - 3.04}] [expr {$py + 6.755}]
rect metal1 [expr {$px + 3.04}] [expr {$py + 6.0}] [expr {$px + 5.25}] [expr {$py + 6.755}]

# PAIR GATES
# Fingers run A B B A (SENSE, RAMP, RAMP, SENSE); RAMP is tapped at the centre between its fingers.
set ramp_y [expr {$py + 7.9}]
set sense_y [expr {$py + 8.9}]
rect metal1 [expr {$px - 1.125}] [expr {$py + 6.525}] [expr {$px + 1.125}] [expr {$py + 6.755}]
rect metal1 [expr {$px - 0.15}] [expr {$py + 6.525}] [expr {$px + 0.15}] [expr {$ramp_y + 0.18}]
via1 $px $ramp_y
rect metal2 0 [expr {$ramp_y - 0.15}] [expr {$px + 0.18}] [expr {$ramp_y + 0.15}]
foreach side {-1 1} {
    set gx [expr {$px + $side * 1.935}]
    rect metal1 [expr {$gx - 0.165}] [expr {$py + 6.525}] [expr {$gx + 0.165}] [expr {$sense_y + 0.18}]
    via1 $gx $sense_y
}
rect metal2 0 [expr {$sense_y - 0.15}] [expr {$px + 2.1}] [expr {$sense_y + 0.15}]

# SENSE SHIELD
# A VDD line between the two input runs keeps the ramp edge off the held SENSE node.
set shield_y [expr {($ramp_y + $sense_y) / 2.0}]
rect metal2 1.0 [expr {$shield_y - 0.15}] [expr {$px + 0.6}] [expr {$shield_y + 0.15}]

# PAIR DRAINS AND TAIL
# Columns left to right: mirror, tail, out1, tail, mirror.
set tail_y [expr {$py + 3.5}]
set held_y [expr {$py - 3.0}]
foreach column {-2.58 2.58} { via1 [expr {$px + $column}] $held_y }
rect metal2 [expr {$px - 2.78}] [expr {$held_y - 0.15}] [expr {$px + 2.78}] [expr {$held_y + 0.15}]
foreach column {-1.29 1.29} { via1 [expr {$px + $column}] $tail_y }
rect metal2 [expr {$px - 1.49}] [expr {$tail_y - 0.15}] [expr {$tx + 0.15}] [expr {$tail_y + 0.15}]

# PAIR TO LOAD
# The mirror node lands on the load's gate bar; out1 drops to the load's out1 strap on metal2.
rect metal1 [expr {$px - 2.695}] [expr {$my + 4.5}] [expr {$px - 2.465}] [expr {$py - 6.6}]
rect metal1 [expr {$px - 0.115}] [expr {$py - 8.55}] [expr {$px + 0.115}] [expr {$py - 6.6}]
via1 $px [expr {$py - 8.4}]
set out1_y [expr {$my + 3.0}]
rect metal2 [expr {$px - 0.2}] [expr {$out1_y - 0.15}] [expr {$px + 0.2}] [expr {$py - 8.4}]

# MIRROR LOAD
# Drain columns run A B A B A with sources between (ABBAABBA fingers); A is the diode side.
rect metal1 [expr {$mx - 5.795}] [expr {$my + 4.505}] [expr {$mx + 5.795}] [expr {$my + 4.735}]
rect metal1 [expr {$mx - 6.075}] [expr {$my + 4.3}] [expr {$mx - 5.795}] [expr {$my + 4.735}]
foreach column {-5.96 0 5.96} { via1 [expr {$mx + $column}] $my }
rect metal2 [expr {$mx - 6.16}] [expr {$my - 0.15}] [expr {$mx + 6.16}] [expr {$my + 0.15}]
foreach column {-2.98 2.98} { via1 [expr {$mx + $column}] $out1_y }
rect metal2 [expr {$mx - 3.18}] [expr {$out1_y - 0.15}] [expr {$nx + 0.18}] [expr {$out1_y + 0.15}]
set vss_y [expr {$my - 3.0}]
foreach column {-6.53 -4.47 -1.49 1.49 4.47 6.53} { via1 [expr {$mx + $column}] $vss_y }
rect metal2 [expr {$mx - 6.66}] [expr {$vss_y - 0.15}] [expr {$mx + 6.66}] [expr {$vss_y + 0.15}]

# SECOND STAGE
rect metal1 [expr {$nx - 1.03}] [expr {$ny + 3.005}] [expr {$nx + 1.03}] [expr {$ny + 3.5}]
via1 $nx $out1_y
set out2_low [expr {$ny + 1.5}]
foreach column {-0.59 0.59} { via1 [expr {$nx + $column}] $out2_low }
set stage_vss [expr {$ny - 1.5}]
foreach column {-1.75 -1.18 0 1.18 1.75} { via1 [expr {$nx + $column}] $stage_vss }
rect metal2 [expr {$nx - 1.88}] [expr {$stage_vss - 0.15}] [expr {$nx + 1.88}] [expr {$stage_vss + 0.15}]

# TAIL SOURCE
# Two rows of two fingers, with the tail on the centre columns and VDD on the outer ones.
rect metal1 [expr {$tx - 4.125}] [expr {$ty - 0.385}] [expr {$tx + 4.125}] [expr {$ty + 0.385}]
set vbp_y $ty
via1 [expr {$tx + 2.0}] $vbp_y
rect metal2 [expr {$tx + 1.8}] [expr {$vbp_y - 0.15}] $right [expr {$vbp_y + 0.15}]
rect metal2 [expr {$right - 0.7}] [expr {$vbp_y - 0.3}] $right [expr {$vbp_y + 0.3}]
foreach row {-1 1} {
    foreach side {-1 1} {
        set x1 [expr {$tx + $side * 4.175}]
        set x2 [expr {$tx + $side * 4.975}]
        set y1 [expr {$ty + $row * 0.59}]
        set y2 [expr {$ty + $row * 4.59}]
        rect metal1 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    }
}
set tail_low [expr {$ty - 2.59}]
via1 $tx $tail_low
via1 $tx $tail_y
rect metal2 [expr {$tx - 0.15}] [expr {$tail_low - 0.15}] [expr {$tx + 0.15}] [expr {$tail_y + 0.15}]

# SECOND-STAGE SOURCE
# The centre column is out2. The gate bar climbs to the tail's bottom gate bar, which is VBP.
rect metal1 [expr {$sx - 1.125}] [expr {$sy + 0.705}] [expr {$sx + 1.125}] [expr {$sy + 0.935}]
rect metal1 [expr {$sx - 0.15}] [expr {$sy + 0.705}] [expr {$sx + 0.15}] [expr {$ty - 4.795}]
foreach side {-1 1} {
    set x1 [expr {$sx + $side * 1.175}]
    set x2 [expr {$sx + $side * 1.975}]
    rect metal1 [expr {min($x1, $x2)}] [expr {$sy - 0.5}] [expr {max($x1, $x2)}] [expr {$sy + 0.5}]
}
# The ring is strapped to the tail ring on metal1, since sources fed only through the well count as open.
rect metal1 [expr {$sx + 1.745}] [expr {$sy + 1.0}] [expr {$tx + 4.975}] [expr {$sy + 1.3}]
rect metal1 [expr {$tx + 4.745}] [expr {$sy + 1.0}] [expr {$tx + 4.975}] [expr {$ty - 5.0}]

# OUT2 RUN
set out2_x [expr {$right - 1.1}]
via1 $sx $sy
rect metal2 [expr {$sx - 0.2}] [expr {$sy - 0.15}] [expr {$out2_x + 0.15}] [expr {$sy + 0.15}]
rect metal1 [expr {$out2_x - 0.15}] [expr {$out2_low - 0.15}] [expr {$out2_x + 0.15}] [expr {$sy + 0.15}]
via1 $out2_x $sy
via1 $out2_x $out2_low
rect metal2 [expr {$nx - 0.79}] [expr {$out2_low - 0.15}] [expr {$out2_x + 0.15}] [expr {$out2_low + 0.15}]

# OUTPUT INVERTER
# Single-sided gate contacts shift each device off its origin (pfet up 0.18, nfet down 0.155).
set gate_y [expr {($ipy + $iny) / 2.0}]
rect metal1 [expr {$ix - 0.145}] [expr {$iny + 0.215}] [expr {$ix + 0.145}] [expr {$ipy - 0.445}]
via1 $ix $gate_y
via1 $out2_x $gate_y
rect metal2 [expr {$ix - 0.13}] [expr {$gate_y - 0.15}] [expr {$out2_x + 0.15}] [expr {$gate_y + 0.15}]
rect metal1 [expr {$ix - 0.905}] [expr {$ipy - 0.24}] [expr {$ix - 0.105}] [expr {$ipy + 0.6}]
rect metal1 [expr {$ix - 0.905}] [expr {$iny - 0.365}] [expr {$ix - 0.105}] [expr {$iny + 0.055}]
set pwm_x1 [expr {$right - 0.6}]
foreach y [list [expr {$ipy + 0.18}] [expr {$iny - 0.155}]] {
    via1 [expr {$ix + 0.23}] $y
    rect metal2 [expr {$ix + 0.1}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}
rect metal2 $pwm_x1 [expr {$iny - 0.305}] $right [expr {$ipy + 0.33}]

# POWER-DOWN CLAMPS
# Stacked with their gates facing each other (out1 below, out2 above), and PD between them. The
# left ring sides land on the inverter's ground strap.
rect metal1 [expr {$cx - 0.88}] [expr {$c1y - 0.3}] [expr {$cx - 0.28}] $c1y
rect metal1 [expr {$cx - 0.88}] $c2y [expr {$cx - 0.28}] [expr {$c2y + 0.3}]
rect metal1 [expr {$cx - 0.12}] [expr {$c1y + 0.215}] [expr {$cx + 0.12}] [expr {$c2y - 0.215}]
set pd_y [expr {($c1y + $c2y) / 2.0}]
via1 $cx $pd_y
rect metal2 [expr {$cx - 0.3}] [expr {$pd_y - 0.3}] [expr {$cx + 0.3}] [expr {$pd_y + 0.3}]

set drain_x [expr {$cx + 0.395}]
set out1_x 18.3
set clamp1_y [expr {$c1y - 0.155}]
rect metal2 [expr {$nx + 0.18}] [expr {$out1_y - 0.15}] [expr {$out1_x + 0.15}] [expr {$out1_y + 0.15}]
via1 $out1_x $out1_y
rect metal1 [expr {$out1_x - 0.15}] [expr {$clamp1_y - 0.15}] [expr {$out1_x + 0.15}] [expr {$out1_y + 0.15}]
via1 $out1_x $clamp1_y
via1 $drain_x $clamp1_y
rect metal2 [expr {$out1_x - 0.15}] [expr {$clamp1_y - 0.15}] [expr {$drain_x + 0.15}] [expr {$clamp1_y + 0.15}]
set clamp2_y [expr {$c2y + 0.155}]
via1 $drain_x $clamp2_y
rect metal2 [expr {$drain_x - 0.15}] [expr {$clamp2_y - 0.15}] [expr {$drain_x + 0.15}] [expr {$out2_low + 0.15}]

# SUPPLY RAILS
# Ring sides carry the supplies up to the VDD rail and down to the VSS rail.
set vdd_y1 [expr {$top - 1.4}]
rect metal2 0 $vdd_y1 $right $top
rect metal2 0 0 $right 1.4
foreach x [list [expr {$px - 5.1}] [expr {$px + 5.1}]] {
    rect metal1 [expr {$x - 0.15}] [expr {$py + 6.0}] [expr {$x + 0.15}] [expr {$top - 0.1}]
}
foreach x [list [expr {$tx - 4.86}] [expr {$tx + 4.86}]] {
    rect metal1 [expr {$x - 0.115}] [expr {$ty + 5.0}] [expr {$x + 0.115}] [expr {$top - 0.1}]
}
rect metal1 [expr {$ix + 0.675}] [expr {$ipy + 1.0}] [expr {$ix + 0.905}] [expr {$sy - 1.0}]
foreach {x y2} [list [expr {$mx - 6.53}] [expr {$my - 4.5}] [expr {$mx + 6.53}] [expr {$my - 4.5}] \
        [expr {$nx - 1.75}] [expr {$ny - 3.0}] [expr {$nx + 1.75}] [expr {$ny - 3.0}] \
        [expr {$ix - 0.79}] [expr {$iny - 0.5}] [expr {$ix + 0.79}] [expr {$iny - 0.5}]] {
    rect metal1 [expr {$x - 0.115}] 0.1 [expr {$x + 0.115}] $y2
}
foreach x [list [expr {$mx - 6.53}] [expr {$mx + 6.53}] [expr {$nx - 1.75}] [expr {$nx + 1.75}] \
        [expr {$ix - 0.79}] [expr {$ix + 0.79}]] {
    foreach y {0.25 0.7 1.15} { via1 $x $y }
}
foreach x [list [expr {$px - 5.1}] [expr {$px + 5.1}] [expr {$tx - 4.86}] [expr {$tx + 4.86}]] {
    foreach y {0.25 0.7 1.15} { via1 $x [expr {$vdd_y1 + $y}] }
}
via1 [expr {$px - 5.1}] $shield_y

# PORTS
rect metal2 0 [expr {$sense_y - 0.3}] 0.7 [expr {$sense_y + 0.3}]
rect metal2 0 [expr {$ramp_y - 0.3}] 0.7 [expr {$ramp_y + 0.3}]
proc pin {name x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c metal2
    port make
}
pin VDD 0 $vdd_y1 $right $top
pin VSS 0 0 $right 1.4
pin VBP [expr {$right - 0.7}] [expr {$vbp_y - 0.3}] $right [expr {$vbp_y + 0.3}]
pin PD [expr {$cx - 0.3}] [expr {$pd_y - 0.3}] [expr {$cx + 0.3}] [expr {$pd_y + 0.3}]
pin SENSE 0 [expr {$sense_y - 0.3}] 0.7 [expr {$sense_y + 0.3}]
pin RAMP 0 [expr {$ramp_y - 0.3}] 0.7 [expr {$ramp_y + 0.3}]
pin PWM $pwm_x1 [expr {$gate_y - 0.3}] $right [expr {$gate_y + 0.3}]

# PROBED NETS
foreach {name x y} [list tail [expr {$px + 3.0}] $tail_y mirror [expr {$px + 1.0}] $held_y \
        out1 $px [expr {$out1_y + 1.0}] out2 [expr {$sx + 2.5}] $sy] {
    box values $x $y $x $y
    label $name c metal2
}

writeall force px_comp $pair $dummy $source $stage_source $load $stage $invp $invn $clamp_low $clamp_high
load px_comp
gds write px_comp
quit -noprompt
