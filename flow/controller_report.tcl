# ---------------------------------------------------------------------------
# controller_report.tcl  routed setup, hold and clk to on[] per corner
# ---------------------------------------------------------------------------

# The flow sources this after its final report, with the SPEF of the routed
# design read, and OpenSTA's report_worst_slack takes no corner here.
# run_flow.py sources it again for the typical corner, into its own report.
set report $::env(REPORTS_DIR)/6_corners.rpt
if {[info exists ::env(CORNER_REPORT)]} {
    set report $::env(CORNER_REPORT)
}
close [open $report w]

proc append_line {report line} {
    set channel [open $report a]
    puts $channel $line
    close $channel
}

# ---------------------------------------------------------------------------
# Worst paths and slack
# ---------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
    foreach check {max min} {
        append_line $report "=== $check paths at $corner"
        report_checks -path_delay $check -scenes $corner -format full_clock_expanded \
            -fields {slew cap fanout} -digits 3 >> $report

        set worst ""
        foreach path [find_timing_paths -path_delay $check -scenes $corner -group_path_count 1] {
            set slack [get_property $path slack]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
        if {$worst eq ""} {
            error "no $check paths at $corner"
        }
        append_line $report [format "worst %s slack at %s: %.4f ns" $check $corner $worst]
    }
}

# ---------------------------------------------------------------------------
# Clock to switch controls
# ---------------------------------------------------------------------------
# The late arrival at each on[] port counts from the ideal edge at the clk
# port, with the derate, as the output budget is checked.
set switch_controls [get_ports {on[*]}]
foreach corner $::env(CORNERS) {
    append_line $report "=== clk to on\[\] at $corner"
    report_checks -path_delay max -scenes $corner -to $switch_controls \
        -group_path_count 24 -format end -digits 3 >> $report

    set arrivals {}
    foreach path [find_timing_paths -path_delay max -scenes $corner -to $switch_controls \
                      -group_path_count 24] {
        set port [get_full_name [get_property $path endpoint]]
        set arrival [get_property [lindex [get_property $path points] end] arrival]
        lappend arrivals [list $arrival $port]
    }
    if {[llength $arrivals] != [llength $switch_controls]} {
        error "[llength $arrivals] of [llength $switch_controls] on\[\] paths at $corner"
    }
    set arrivals [lsort -real -index 0 $arrivals]
    lassign [lindex $arrivals end] worst worst_port
    lassign [lindex $arrivals 0] best best_port
    append_line $report [format "clk to on\[\] at %s: worst %.4f ns at %s, best %.4f ns at %s" \
                             $corner $worst $worst_port $best $best_port]
}
