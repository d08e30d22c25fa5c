snap internal
cd build/layout
file delete -force edge_comp.mag
load edge_comp -quiet

# DEVICES
# Every device is made while units are internal, because the generators draw at the wrong scale under microns.
set tail_source [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 4 guard 1 viagl 100]
set stage_source [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 4 guard 1 viagr 100]
set finger_low [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 5 l 2 nf 1 guard 0 topc 0]
set finger_high [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 5 l 2 nf 1 guard 0 botc 0]
set load_left [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 guard 1 botc 0 viagl 100]
set load_right [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 guard 1 botc 0 viagr 100]
set stage_sink [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 4 nf 2 guard 1 botc 0 viagb 100]
set inverter_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 1 nf 1 guard 1 topc 0 viagl 100]
set inverter_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 1 nf 1 guard 1 botc 0 viagl 100]

load edge_comp
units microns

proc place {cell x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

proc setbox {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {uplevel 1 [list expr $value]}]
}

proc rect {layer x1 y1 x2 y2} {
    uplevel 1 [list setbox $x1 $y1 $x2 $y2]
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc kit_draw {procedure} {
    units internal
    sky130::$procedure
    units microns
}

proc via1 {x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    box values [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    kit_draw via1_draw
}

proc pad {name x1 y1 x2 y2} {
    uplevel 1 [list setbox $x1 $y1 $x2 $y2]
    paint metal2
    label $name c metal2
    port make
}

# FLOORPLAN
set xc 10.815        ;# column centre
set ysink 3.6        ;# second-stage sink and inverter n-device
set yload 7.89       ;# mirror load and inverter p-device
set ypair 14.365     ;# input pair diffusion centre
set ytail 22.5       ;# tail source
set ystage 28.69     ;# second-stage source
set xinv 18.6
set pitch 3.0

# PLACEMENT
place $stage_source $xc $ystage          ;# XM5 to XM8
place $tail_source $xc $ytail            ;# XM1 to XM4
place $load_left {$xc - 3.2} $yload      ;# XM11
place $load_right {$xc + 3.2} $yload     ;# XM12
place $stage_sink $xc $ysink             ;# XM13
place $inverter_p $xinv $yload           ;# XM14
place $inverter_n $xinv $ysink           ;# XM15

# Input pair fingers in the order dummy, A, B, B, A, dummy. A (XM9, VINT) is gated from below and B (XM10, VREF)
# from above. A cell with one gate contact is off-centre by 0.18 um, so the offsets line up the diffusions.
set fingers {dummy a b b a dummy}
for {set k 0} {$k < 6} {incr k} {
    set finger_x($k) [expr {$xc + ($k - 2.5) * $pitch}]
    if {[lindex $fingers $k] eq "b"} {
        place $finger_high $finger_x($k) {$ypair + 0.18}
    } else {
        place $finger_low $finger_x($k) {$ypair - 0.18}
    }
}

# PAIR WELL
# The pair sits in its own n-well, ringed by a tap that is tied to the tail.
setbox {$finger_x(0) - 1.74} {$ypair - 3.4} {$finger_x(5) + 1.74} {$ypair + 3.4}
kit_draw nwell_draw
setbox {$finger_x(0) - 1.825} {$ypair - 0.085} {$finger_x(0) - 1.655} {$ypair + 0.085}
kit_draw mcon_draw
via1 {$finger_x(0) - 1.74} $ypair

# TAIL
foreach {k side} {0 -1 0 1 1 -1 2 -1 3 1 4 1 5 -1 5 1} {
    via1 {$finger_x($k) + $side * 1.145} $ypair
}
rect metal2 {$finger_x(0) - 1.74} {$ypair - 0.07} {$finger_x(5) + 1.145} {$ypair + 0.07}
# Dummies are tied to the tail on every terminal. A VDD diffusion would forward-bias into the tail well.
rect metal1 {$finger_x(0) - 1.26} {$ypair - 2.935} {$finger_x(0) - 0.8} {$ypair - 2.3}
rect metal1 {$finger_x(5) + 0.8} {$ypair - 2.935} {$finger_x(5) + 1.26} {$ypair - 2.3}
rect metal2 {$xc - 0.07} $ypair {$xc + 0.07} {$ytail - 1}
via1 {$xc - 4.29} {$ytail - 1}
via1 {$xc + 4.29} {$ytail - 1}
rect metal2 {$xc - 4.29} {$ytail - 1.07} {$xc + 4.29} {$ytail - 0.93}

# VINT
via1 $finger_x(1) {$ypair - 2.82}
via1 $finger_x(4) {$ypair - 2.82}
rect metal2 0.5 {$ypair - 2.89} $finger_x(4) {$ypair - 2.75}

# VREF
# VREF leaves on metal1 along the top gate contacts, under the tail riser.
rect metal1 0.32 {$ypair + 2.705} {$finger_x(3) + 0.98} {$ypair + 2.935}
via1 0.5 {$ypair + 2.82}

# DIODE
# Drains of A leave downwards on metal1 between the fingers and land on the gate bars of the load.
rect metal1 {$finger_x(1) + 1.03} {$ypair - 2.5} {$finger_x(1) + 1.57} {$ypair - 2.25}
rect metal1 {$finger_x(1) + 1.43} $yload {$finger_x(1) + 1.57} {$ypair - 2.25}
rect metal1 {$finger_x(4) - 1.57} {$ypair - 2.5} {$finger_x(4) - 1.03} {$ypair - 2.25}
rect metal1 {$finger_x(4) - 1.57} $yload {$finger_x(4) - 1.43} {$ypair - 2.25}
rect metal1 {$xc - 3.2 + 1.85} {$yload + 0.7} {$xc - 3.2 + 2.26} {$yload + 1.235}
via1 {$xc - 2.3} {$yload + 1.12}
via1 {$xc + 2.3} {$yload + 1.12}
rect metal2 {$xc - 2.3} {$yload + 1.05} {$xc + 2.3} {$yload + 1.19}

# OUT1
rect metal1 {$finger_x(2) + 1.03} {$ypair - 2.5} {$finger_x(3) - 1.03} {$ypair - 2.2}
rect metal1 {$xc - 0.07} {$ysink + 1.0} {$xc + 0.07} {$ypair - 2.2}
rect metal1 {$xc - 0.07} {$yload - 0.3} {$xc + 3.2 - 1.915} {$yload - 0.05}
rect metal1 {$xc - 4.125} {$ysink + 1.005} {$xc + 4.125} {$ysink + 1.235}

# OUT2
foreach dx {-4.29 4.29} {
    via1 {$xc + $dx} {$ystage - 1}
}
rect metal2 {$xc - 4.29} {$ystage - 1.07} 20.83 {$ystage - 0.93}
rect metal2 20.55 5.56 20.83 {$ystage - 0.93}
# The link to the inverter gates drops to metal1 to pass under the DEC riser.
rect metal1 {$xinv - 0.07} {$ysink + 0.255} {$xinv + 0.07} {$yload - 0.525}
rect metal1 {$xinv - 0.18} 5.6 20.83 5.8
via1 $xinv 5.7
via1 20.69 5.7
rect metal2 {$xc - 0.07} 5.63 $xinv 5.77
via1 $xc {$ysink - 0.5}
rect metal2 {$xc - 0.07} {$ysink - 0.5} {$xc + 0.07} 5.77

# DEC
via1 {$xinv + 0.645} {$yload + 0.18}
via1 {$xinv + 0.645} {$ysink - 0.155}
rect metal2 {$xinv + 0.575} 0.6 {$xinv + 0.715} {$yload + 0.18}

# VBP
rect metal1 {$xc - 8.415} {$ystage + 2.205} {$xc + 8.415} {$ystage + 2.435}
rect metal1 {$xc - 8.415} {$ytail + 2.205} {$xc + 8.415} {$ytail + 2.435}
rect metal1 {$xc - 8.0} {$ytail + 2.205} {$xc - 7.7} {$ystage - 2.205}
via1 4.0 {$ystage + 2.32}
rect metal2 3.93 {$ystage + 2.32} 4.07 32.4

# VDD
foreach y [list [expr {$ytail + 1}] [expr {$ystage + 1}]] {
    foreach dx {-8.58 0 8.58} {
        via1 {$xc + $dx} $y
    }
}
via1 {$xc - 9.15} {$ytail + 1}
via1 {$xc + 9.15} {$ystage + 1}
rect metal2 0.3 {$ytail + 0.93} {$xc + 8.58} {$ytail + 1.07}
rect metal2 0.3 {$ystage + 0.93} 22.2 {$ystage + 1.07}
rect metal2 0.3 {$ytail + 0.8} 0.7 {$ystage + 1.2}
rect metal2 21.4 9.4 22.2 33.2
# XM14 reaches the VDD riser on metal1 over its own top, under the out2 and DEC risers.
rect metal1 {$xinv - 1.33} {$yload + 1.0} {$xinv - 1.1} 9.7
rect metal1 {$xinv - 1.33} 9.4 22.2 9.7
via1 21.8 9.55
rect metal1 {$xinv - 1.33} {$yload + 0.08} {$xinv - 0.53} {$yload + 0.28}

# VSS
rect metal1 4.785 1.0 19.93 1.4
rect metal1 {$xc - 3.2 - 2.83} 1.0 {$xc - 3.2 - 2.6} {$yload - 1.5}
rect metal1 {$xc - 3.2 - 2.83} {$yload - 0.3} {$xc - 3.2 - 2.03} {$yload - 0.1}
rect metal1 {$xc + 3.2 + 2.6} 1.0 {$xc + 3.2 + 2.83} {$yload - 1.5}
rect metal1 {$xc + 3.2 + 2.03} {$yload - 0.3} {$xc + 3.2 + 2.83} {$yload - 0.1}
rect metal1 {$xc - 4.0} 1.0 {$xc - 3.0} {$ysink - 1.515}
rect metal1 {$xc + 3.0} 1.0 {$xc + 4.0} {$ysink - 1.515}
rect metal1 {$xc - 4.405} {$ysink - 1.6} {$xc - 4.175} {$ysink - 1.0}
rect metal1 {$xc + 4.175} {$ysink - 1.6} {$xc + 4.405} {$ysink - 1.0}
rect metal1 {$xinv - 1.33} 1.0 {$xinv - 1.1} {$ysink - 0.7}
rect metal1 {$xinv - 1.33} {$ysink - 0.255} {$xinv - 0.53} {$ysink - 0.055}
foreach column {6.4 7.1} {
    via1 $column 1.2
}

# PORTS
pad VDD 21.0 32.0 22.4 33.2
pad VSS 6.0 0.2 7.5 1.4
pad VBP 3.6 32.0 4.4 32.8
pad VINT 0.1 {$ypair - 3.22} 0.9 {$ypair - 2.42}
pad VREF 0.1 {$ypair + 2.42} 0.9 {$ypair + 3.22}
pad DEC {$xinv + 0.245} 0.2 {$xinv + 1.045} 1.0

# OUTPUT
writeall force edge_comp $tail_source $stage_source $finger_low $finger_high $load_left $load_right $stage_sink $inverter_p $inverter_n
load edge_comp
gds write edge_comp
quit -noprompt
