snap internal
cd build/layout
file delete -force integrator.mag
load integrator -quiet

# DEVICES
# Every device is made while units are internal, because the generators draw at the wrong scale under microns.
set pmos_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 1 guard 1 viagl 100]
set switch_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 0.5 nf 1 guard 1 topc 0 viagb 100]
set dump_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 10 l 1 nf 1 guard 1 topc 0 viagr 100]
set reset_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 1 topc 0 viagr 100]
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 26.55 l 26.55]

load integrator
units microns

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc via {kind x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    units internal
    sky130::${kind}_draw
    units microns
}

proc via1 {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pad {name x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint metal2
    label $name c metal2
    port make
}

# PLACEMENT
# Both sources sit on the left edge, where the unit places its bias diodes.
place $pmos_cell 2.98 5.5        ;# MDSRC
place $pmos_cell 2.98 11.69      ;# MSRC
place $dump_cell 8.0 9.2         ;# MDUMP
place $switch_cell 11.0 5.345    ;# MSWD
place $switch_cell 13.6 5.345    ;# MSWI
place $reset_cell 16.4 5.345     ;# MRST
place $cap_cell 14.855 16.075     ;# XCINT, over the devices, right and bottom edges fixed

# VDD
rect metal1 0.15 5.3 0.95 5.7
rect metal1 0.15 11.49 0.95 11.89
rect metal2 0.1 0.2 0.6 11.9
via1 0.265 5.5
via1 0.265 11.69

# VBP
via1 2.98 7.82
via1 2.98 9.37
rect metal2 2.91 0.6 3.05 9.37

# DUMP
# The diode load joins gate and drain on metal1 below its channel.
via1 5.125 5.5
via1 7.355 5.5
via1 10.605 5.5
rect metal2 5.125 5.43 10.605 5.57
rect metal1 7.24 3.965 7.7 4.5

# SRC
via1 5.125 11.69
via1 11.395 5.5
via1 13.205 5.5
rect metal2 5.125 11.62 12.37 11.76
rect metal2 12.23 5.43 12.37 11.76
rect metal2 11.395 5.43 13.205 5.57

# VINT
via1 13.995 5.5
via1 16.005 5.5
rect metal2 13.995 5.43 16.005 5.57
rect metal2 14.93 5.43 15.07 8.07
rect metal2 14.93 7.93 22.28 8.07
rect metal2 22.0 0.3 22.28 8.07
rect metal2 22.0 0.3 23.4 0.58
# The top plate comes down on a metal4 strap to a metal3 island below the capacitor.
# The island stays 1.2 um from the bottom plate and 1.34 um from the MIM (capm.2b, capm.11).
rect metal4 21.6 0.1 22.8 3.2
rect metal3 21.6 0.1 22.8 1.35
via via2 22.0 0.3 22.28 0.58
via via3 22.0 0.9 22.32 1.22

# GATES
via1 11.0 4.975
rect metal2 10.93 0.6 11.07 4.975
via1 13.6 4.975
rect metal2 13.53 0.6 13.67 4.975
via1 16.4 5.015
rect metal2 16.33 0.6 16.47 5.015

# VSS
rect metal1 8.53 9.0 9.33 9.4
rect metal1 16.68 5.4 17.48 5.6
rect metal1 9.1 3.2 28.2 3.5
rect metal1 9.1 3.2 9.33 3.7
rect metal1 17.25 3.2 17.48 4.6
rect metal1 10.2 3.2 10.5 4.5
rect metal1 12.8 3.2 13.1 4.5
rect metal1 15.6 3.2 15.9 4.5
via1 27.95 3.35
rect metal2 27.7 0.2 28.2 4.4
# The bottom plate takes its via2 in the margin between the MIM and the plate's own via3 strip.
via via2 27.81 4.0 28.09 4.28

# PORTS
pad VDD 0.1 0.2 1.6 1.4
pad VSS 26.8 0.2 28.3 1.4
pad VBP 2.58 0.2 3.38 1.0
pad X 13.2 0.2 14.0 1.0
pad XB 10.6 0.2 11.4 1.0
pad INT_RST 16.0 0.2 16.8 1.0
pad VINT 23.4 0.2 24.2 1.0

# OUTPUT
writeall force integrator $pmos_cell $switch_cell $dump_cell $reset_cell $cap_cell
load integrator
gds write integrator
quit -noprompt
