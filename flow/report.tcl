# Slack and antenna report of the routed control logic

set report [file join $::env(REPORTS_DIR) cerastep_slack.rpt]
set handle [open $report w]
close $handle

proc note {report text} {
    set handle [open $report a]
    puts $handle $text
    close $handle
}

# Load both corners and the routed design
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db [file join $::env(RESULTS_DIR) 6_final.odb]
read_sdc $::env(SDC_FILE)
read_spef [file join $::env(RESULTS_DIR) 6_final.spef]
# Propagate load alone, because the mode pins' clock is virtual
set_propagated_clock [get_clocks load]

# Refuse unconstrained ports and endpoints
set constraints [file join $::env(REPORTS_DIR) cerastep_constraints.rpt]
set clean [check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock \
    -loops -multiple_clock -generated_clocks > $constraints]
note $report "constraints_clean $clean"

# Write the worst slack of each path group
foreach corner $::env(CORNERS) {
    foreach type {max min} {
        note $report "corner $corner $type"
        report_checks -path_delay $type -scenes $corner -format slack_only -digits 4 >> $report
    }
}

# Count antenna violations
note $report "antenna_violations [check_antennas]"
note $report "end of report"
