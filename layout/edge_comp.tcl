snap internal
cd build/layout
file delete -force edge_comp.mag
load edge_comp -quiet

# DEVICES
# Every device is made while units are internal, because the generators draw at the wrong scale under microns.
# The mirror is one device of eight fingers whose drains are split between the diode and out1 by the wiring.
set tail_source [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 4 guard 1 viagl 100]
set stage_source [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 4 guard 1 viagr 100]
set finger_low [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 5 l 2 nf 1 guard 0 topc 0]
set finger_high [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 5 l 2 nf 1 guard 0 botc 0]
set mirror [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 7 l 0.8 nf 8 guard 1 topc 1 botc 0 viagl 100]
set stage_sink [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 7 l 0.8 nf 8 guard 1 topc 1 botc 0 viagr 100]
set inverter_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 1 nf 1 guard 1 topc 1 botc 0 viagr 100]
set inverter_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 1 nf 1 guard 1 topc 1 botc 0 viagl 100]
set clamp_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 1 topc 0 botc 1 viagl 100]
set clamp_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 guard 1 topc 0 botc 1 viagr 100]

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
set yrow 1.5         ;# inverter and power-down clamps
set ymirror 8.0      ;# mirror load and second-stage sink
set ypair 16.4       ;# input pair diffusion centre
set ytail 24.535     ;# tail source
set ystage 30.725    ;# second-stage source
set top 35.235
set xmirror 5.3
set xsink 15.9
set xclamp_n 10.205
set xinv_n 13.0
set xinv_p 16.5
set xclamp_p 19.3
set xout1 10.6       ;# out1 riser between the mirror and the sink
set xout2 21.34      ;# out2 riser
set pitch 3.0
set finger 1.09      ;# mirror and sink finger pitch

# PLACEMENT
place $stage_source $xc $ystage          ;# XM5 to XM8
place $tail_source $xc $ytail            ;# XM1 to XM4
place $mirror $xmirror $ymirror          ;# XM11, XM12
place $stage_sink $xsink $ymirror        ;# XM13
place $clamp_n $xclamp_n $yrow           ;# XM16
place $inverter_n $xinv_n $yrow          ;# XM15
place $inverter_p $xinv_p $yrow          ;# XM14
place $clamp_p $xclamp_p $yrow           ;# XM17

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

# MIRROR
# Strips from left to right: diode, VSS, out1, VSS, diode, VSS, out1, VSS, diode, so the fingers run A B B A A B B A.
# The gate bar joins the eight gate contacts and the centre diode strip.
for {set k -4} {$k <= 4} {incr k} {
    set mirror_x($k) [expr {$xmirror + $k * $finger}]
    set sink_x($k) [expr {$xsink + $k * $finger}]
}
rect metal1 {$xmirror - 4.195} {$ymirror + 3.505} {$xmirror + 4.195} {$ymirror + 3.735}
rect metal1 {$xmirror - 0.115} {$ymirror + 3.3} {$xmirror + 0.115} {$ymirror + 3.6}
foreach k {-4 0 4} {
    via1 $mirror_x($k) {$ymirror + 2.0}
}
rect metal2 {$mirror_x(-4) - 0.13} {$ymirror + 1.93} {$mirror_x(4) + 0.13} {$ymirror + 2.07}
foreach k {-2 2} {
    via1 $mirror_x($k) $ymirror
}
rect metal2 {$mirror_x(-2) - 0.13} {$ymirror - 0.07} {$xout1 + 0.13} {$ymirror + 0.07}
via1 $xout1 $ymirror

# SECOND-STAGE SINK
# Even strips are VSS and odd strips out2. The gate bar is out1 and reaches the out1 riser on the left.
rect metal1 $xout1 {$ymirror + 3.505} {$xsink + 4.195} {$ymirror + 3.735}
foreach k {-3 -1 1 3} {
    via1 $sink_x($k) {$ymirror + 1.5}
}
rect metal2 {$sink_x(-3) - 0.13} {$ymirror + 1.43} {$xout2 + 0.14} {$ymirror + 1.57}

# DIODE
# Drains of A leave downwards on metal1 between the fingers. The left one lands on the mirror's gate bar, and
# the right one crosses over to it on metal2 above the sink's gate bar.
set ydiode [expr {$ymirror + 4.4}]
rect metal1 {$finger_x(1) + 1.03} {$ypair - 2.5} {$finger_x(1) + 1.57} {$ypair - 2.25}
rect metal1 {$finger_x(1) + 1.43} {$ymirror + 3.6} {$finger_x(1) + 1.57} {$ypair - 2.25}
rect metal1 {$finger_x(4) - 1.57} {$ypair - 2.5} {$finger_x(4) - 1.03} {$ypair - 2.25}
rect metal1 {$finger_x(4) - 1.57} {$ydiode - 0.16} {$finger_x(4) - 1.43} {$ypair - 2.25}
via1 {$finger_x(1) + 1.5} $ydiode
via1 {$finger_x(4) - 1.5} $ydiode
rect metal2 {$finger_x(1) + 1.5} {$ydiode - 0.07} {$finger_x(4) - 1.5} {$ydiode + 0.07}

# OUT1
# The riser runs from the drains of B down past the mirror to the drain of the clamp XM16.
rect metal1 {$finger_x(2) + 1.03} {$ypair - 2.5} {$finger_x(3) - 1.03} {$ypair - 2.2}
rect metal1 {$xout1 - 0.07} {$yrow + 0.1} {$xout1 + 0.07} {$ypair - 2.2}

# OUT2
foreach dx {-4.29 4.29} {
    via1 {$xc + $dx} {$ystage - 1}
}
rect metal2 {$xc - 4.29} {$ystage - 1.07} {$xout2 + 0.14} {$ystage - 0.93}
rect metal2 {$xout2 - 0.14} {$yrow + 0.57} {$xout2 + 0.14} {$ystage - 0.93}
# Inverter gates share one metal1 bar, which reaches the riser on metal2 with the clamp XM17's drain.
rect metal1 {$xinv_n - 0.48} {$yrow + 0.255} {$xinv_n + 0.48} {$yrow + 0.755}
rect metal1 {$xinv_n - 0.48} {$yrow + 0.525} {$xinv_p + 0.48} {$yrow + 0.755}
via1 $xinv_p {$yrow + 0.64}
via1 {$xclamp_p - 0.395} {$yrow + 0.18}
rect metal2 {$xclamp_p - 0.465} {$yrow + 0.18} {$xclamp_p - 0.325} {$yrow + 0.71}
rect metal2 $xinv_p {$yrow + 0.57} {$xout2 + 0.14} {$yrow + 0.71}

# DEC
set xdec 14.6
rect metal1 {$xinv_n + 0.53} {$yrow - 0.35} {$xinv_p - 0.53} {$yrow - 0.1}
via1 $xdec {$yrow - 0.225}

# VBP
rect metal1 {$xc - 8.415} {$ystage + 2.205} {$xc + 8.415} {$ystage + 2.435}
rect metal1 {$xc - 8.415} {$ytail + 2.205} {$xc + 8.415} {$ytail + 2.435}
rect metal1 {$xc - 8.0} {$ytail + 2.205} {$xc - 7.7} {$ystage - 2.205}
via1 4.0 {$ystage + 2.32}
rect metal2 3.93 {$ystage + 2.32} 4.07 {$top - 0.8}

# VDD
foreach y [list [expr {$ytail + 1}] [expr {$ystage + 1}]] {
    foreach dx {-8.58 0 8.58} {
        via1 {$xc + $dx} $y
    }
}
via1 {$xc - 9.15} {$ytail + 1}
via1 {$xc + 9.15} {$ystage + 1}
rect metal2 0.3 {$ytail + 0.93} {$xc + 8.58} {$ytail + 1.07}
rect metal2 0.3 {$ystage + 0.93} 22.3 {$ystage + 1.07}
rect metal2 0.3 {$ytail + 0.8} 0.7 {$ystage + 1.2}
rect metal2 21.75 0.1 22.3 $top
# The inverter and XM17 take VDD from a metal1 rail along the bottom edge.
rect metal1 14.9 0.2 22.3 0.5
via1 22.02 0.35
# The two p-device wells are merged, since they are closer than the well spacing.
rect nwell {$xinv_p - 1.48} {$yrow - 1.42} {$xclamp_p + 1.23} {$yrow + 1.42}
rect metal1 {$xinv_p + 1.1} 0.2 {$xinv_p + 1.33} {$yrow - 1.0}
rect metal1 {$xinv_p + 0.53} {$yrow - 0.35} {$xinv_p + 1.2} {$yrow - 0.1}
rect metal1 {$xclamp_p + 0.85} 0.2 {$xclamp_p + 1.08} {$yrow - 0.7}
rect metal1 {$xclamp_p + 0.4} {$yrow + 0.0} {$xclamp_p + 0.95} {$yrow + 0.25}

# VSS
# The mirror's ring, the VSS strips of both eight-finger devices and the sink's ring share one metal2 strap.
set yvss [expr {$ymirror - 2.0}]
foreach k {-3 -1 1 3} {
    via1 $mirror_x($k) $yvss
}
foreach k {-4 -2 0 2 4} {
    via1 $sink_x($k) $yvss
}
via1 {$xmirror - 4.93} $yvss
via1 {$xsink + 4.93} $yvss
rect metal2 {$xmirror - 5.06} {$yvss - 0.07} {$xsink + 5.06} {$yvss + 0.07}
rect metal1 0.2 0.2 14.5 0.5
rect metal1 {$xmirror - 5.045} 0.2 {$xmirror - 4.815} {$ymirror - 3.9}
rect metal1 {$xclamp_n - 1.08} 0.2 {$xclamp_n - 0.85} {$yrow - 0.7}
rect metal1 {$xclamp_n - 0.95} {$yrow + 0.0} {$xclamp_n - 0.4} {$yrow + 0.25}
rect metal1 {$xinv_n - 1.33} 0.2 {$xinv_n - 1.1} {$yrow - 0.7}
rect metal1 {$xinv_n - 1.2} {$yrow - 0.35} {$xinv_n - 0.53} {$yrow - 0.1}
foreach x {2.4 3.1} {
    via1 $x 0.35
}

# POWER-DOWN GATES
# Each clamp's gate contact drops on metal1 below the device to a via under its pad.
foreach x [list $xclamp_n $xclamp_p] {
    rect metal1 {$x - 0.23} 0.66 {$x + 0.23} {$yrow - 0.215}
    via1 $x 0.85
}

# PORTS
pad VDD 21.0 {$top - 1.2} 22.4 $top
pad VSS 2.0 0.1 3.5 0.7
pad VBP 3.6 {$top - 1.2} 4.4 {$top - 0.4}
pad VINT 0.1 {$ypair - 3.22} 0.9 {$ypair - 2.42}
pad VREF 0.1 {$ypair + 2.42} 0.9 {$ypair + 3.22}
pad PD {$xclamp_n - 0.4} 0.6 {$xclamp_n + 0.4} 1.1
pad PD_B {$xclamp_p - 0.4} 0.6 {$xclamp_p + 0.4} 1.1
pad DEC {$xdec - 0.4} 0.6 {$xdec + 0.4} {$yrow - 0.09}

# OUTPUT
writeall force edge_comp $tail_source $stage_source $finger_low $finger_high $mirror $stage_sink $inverter_p $inverter_n $clamp_n $clamp_p
load edge_comp
gds write edge_comp
quit -noprompt
