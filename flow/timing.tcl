# Worst slack at the slow and fast corners of the routed sequencer, with the sign-off derate.
set results $::env(RESULTS_DIR)
set out $::env(OUT_DIR)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {slow ss_100C_1v60 fast ff_n40C_1v95}

# DESIGN
define_corners {*}[dict keys $corners]
dict for {corner library} $corners {
    read_liberty -corner $corner $liberty/sky130_fd_sc_hd__$library.lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# CONSTRAINTS
set ::clock_tree_built 1
source [file dirname [info script]]/edge_seq.sdc
set_propagated_clock [all_clocks]

# The sign-off derate is set here too, so the figures keep it whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# REPORTS
check_setup -verbose > $out/check_setup.rpt
set figures [open $out/slacks.txt w]
set worst {max 1e30 min 1e30}
dict for {corner library} $corners {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3 > $out/setup_$corner.rpt
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3 > $out/hold_$corner.rpt
    foreach {side check} {max setup min hold} {
        set slack [sta::worst_slack -$side -corner $corner]
        if {abs($slack) > 1e6} { error "no constrained $check path at the $corner corner" }
        puts $figures [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
        dict set worst $side [expr {min([dict get $worst $side], $slack)}]
    }
}
puts $figures [format "setup_slack_ns = %.3f" [dict get $worst max]]
puts $figures [format "hold_slack_ns = %.3f" [dict get $worst min]]
close $figures
