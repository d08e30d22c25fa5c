snap internal
cd build/layout
# Start from an empty cell, since a copy left by an earlier run would be read back.
file delete px_sense.mag
load px_sense -quiet

# DEVICES
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 1 botc 0]
set inverter_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1]
set inverter_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 2 nf 1 guard 1 botc 0]
set hold_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 w 11 l 11]
load px_sense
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
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {kind x y size} {
    set half [expr {$size / 2.0}]
    box values [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
    kit_draw sky130::${kind}_draw
}

proc contact {x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    kit_draw sky130::mcon_draw
}

proc place {cell x y} {
    getcell $cell child 0 0 parent $x $y
}

proc pad {name x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint metal2
    label $name c metal2
    port make
}

# PLACEMENT
# Row A holds the reset, shutter and anti-blooming switches, row B the shutter_b inverter.
# Both rows sit under the capacitor.
set row_a 3.5
set row_b 8.0
place $switch 3.6 $row_a
place $switch 6.2 $row_a
place $switch 8.8 $row_a
place $inverter_n 6.2 $row_b
place $inverter_p 10.1 $row_b
place $hold_cap 9.8 7.6

# Switch ring bridges
rect locali 4.65 [expr {$row_a + 0.755}] 5.15 [expr {$row_a + 0.925}]
rect locali 7.25 [expr {$row_a + 0.755}] 7.75 [expr {$row_a + 0.925}]

# SENSE
# The top plate leaves the capacitor on a metal5 stub to the left. Its metal4 landing
# must stay 1.34 um from the MIM (cap2m.11), which sets the capacitor's x position.
rect metal1 3.88 [expr {$row_a - 0.365}] 5.92 [expr {$row_a + 0.055}]
via via1 4.9 [expr {$row_a - 0.155}] 0.26
rect metal2 4.77 [expr {$row_a - 0.155}] 5.03 5.65
rect metal2 0.8 5.35 5.03 5.65
rect metal2 0.8 1.0 1.1 7.6
via via2 0.95 7.6 0.28
rect metal3 0.65 7.3 1.25 7.9
via via3 0.95 7.6 0.32
via via4 0.95 7.6 1.18
rect metal5 0.15 6.8 3.3 8.4

# PD
rect metal1 6.48 [expr {$row_a - 0.365}] 8.52 [expr {$row_a + 0.055}]
via via1 7.5 [expr {$row_a - 0.155}] 0.26
rect metal2 7.37 1.0 7.63 [expr {$row_a - 0.155}]

# VRST
rect metal1 3.09 1.75 3.32 [expr {$row_a + 0.055}]
rect metal1 9.08 1.75 9.31 [expr {$row_a + 0.055}]
rect metal1 3.09 1.75 9.31 2.05
via via1 4.9 1.9 0.26
rect metal2 4.77 1.0 5.03 1.9

# PIX_RST
via via1 3.6 [expr {$row_a + 0.33}] 0.26
rect metal2 3.47 1.0 3.73 [expr {$row_a + 0.33}]

# SHUTTER
via via1 6.2 [expr {$row_a + 0.33}] 0.26
via via1 6.2 [expr {$row_b - 0.775}] 0.26
rect metal2 6.07 1.0 6.33 [expr {$row_b - 0.775}]
rect metal1 6.055 [expr {$row_b + 0.66}] 6.345 [expr {$row_b + 1.8}]
rect metal1 9.9 [expr {$row_b + 0.235}] 10.3 [expr {$row_b + 1.8}]
rect metal1 6.055 [expr {$row_b + 1.5}] 10.3 [expr {$row_b + 1.8}]

# SHUTTER_B
rect metal1 6.305 [expr {$row_b - 0.35}] 9.07 $row_b
via via1 8.8 [expr {$row_a + 0.33}] 0.26
via via1 8.8 [expr {$row_b - 0.175}] 0.26
rect metal2 8.67 [expr {$row_a + 0.33}] 8.93 [expr {$row_b - 0.175}]

# VDD
contact 11.73 [expr {$row_b - 0.265}] 11.9 [expr {$row_b - 0.095}]
rect metal1 11.13 [expr {$row_b - 0.33}] 11.96 [expr {$row_b - 0.03}]
via via1 11.245 [expr {$row_b - 0.18}] 0.26
rect metal2 11.05 1.0 11.45 [expr {$row_b - 0.18}]

# VSS
contact 9.68 [expr {$row_a - 0.24}] 9.85 [expr {$row_a - 0.07}]
rect metal1 9.62 [expr {$row_a - 0.3}] 15.05 $row_a
via via1 14.9 [expr {$row_a - 0.15}] 0.26
contact 5.325 [expr {$row_b - 0.085}] 5.495 [expr {$row_b + 0.085}]
rect metal1 5.265 [expr {$row_b - 0.15}] 6.095 [expr {$row_b + 0.15}]
rect metal1 5.28 [expr {$row_b - 0.15}] 5.54 10.35
via via1 5.41 10.2 0.26
rect metal2 5.28 10.05 15.2 10.35
rect metal2 14.6 1.0 15.2 10.35
via via2 14.9 7.6 0.28
rect metal3 14.6 7.3 15.2 7.9
via via3 14.9 7.6 0.32

# PORTS
pad VDD 10.55 0.1 11.95 1.3
pad VSS 14.2 0.1 15.6 1.3
pad VRST 4.5 0.1 5.3 1.3
pad PIX_RST 3.2 0.1 4.0 1.3
pad SHUTTER 5.8 0.1 6.6 1.3
pad PD 7.1 0.1 7.9 1.3
pad SENSE 0.5 0.1 1.3 1.3

# OUTPUT
writeall force px_sense $switch $inverter_n $inverter_p $hold_cap
load px_sense
gds write px_sense
quit -noprompt
