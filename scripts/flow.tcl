# Control logic through the stock OpenROAD flow

source [file join [file dirname [info script]] measure.tcl]

namespace eval flow {
    namespace import ::measure::read_text
    variable corners {slow fast}
}

# Read the slack report into a dict of corner, then max or min, to the worst slack (ns)
proc flow::parse_slacks {text} {
    set slacks [dict create]
    set section {}
    set finished 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match -* $line]} {
            continue
        }
        if {[regexp {^corner (\S+) (max|min)$} $line -> corner type]} {
            if {[dict exists $slacks $corner $type]} {
                error "slack report repeats corner $corner $type"
            }
            set section [list $corner $type]
            dict set slacks $corner $type {}
            continue
        }
        if {[regexp {^(antenna_violations|constraints_clean) } $line] || $line eq "end of report"} {
            set section {}
            if {$line eq "end of report"} {
                set finished 1
            }
            continue
        }
        if {[regexp {^Group\s+Slack$} $line]} {
            continue
        }
        if {[llength $section] == 2 && [regexp {^(\S+)\s+(\S+)$} $line -> group value]} {
            if {![string is double -strict $value]} {
                error "slack report has '$value' for group $group"
            }
            dict set slacks {*}$section [concat [dict get $slacks {*}$section] $value]
            continue
        }
        error "slack report has an unexpected line: $line"
    }
    if {!$finished} {
        error "slack report is cut short"
    }
    variable corners
    set worst [dict create]
    foreach corner $corners {
        foreach type {max min} {
            if {![dict exists $slacks $corner $type]} {
                error "slack report has no $type paths at corner $corner"
            }
            set values [dict get $slacks $corner $type]
            if {[llength $values] == 0} {
                error "slack report has no path group for $type at corner $corner"
            }
            dict set worst $corner $type [tcl::mathfunc::min {*}$values]
        }
    }
    return $worst
}

# Pick the worst corner for max (setup) or min (hold)
proc flow::worst_slack {slacks type} {
    set values {}
    dict for {corner types} $slacks {
        lappend values [dict get $types $type]
    }
    return [tcl::mathfunc::min {*}$values]
}

proc flow::parse_antennas {text} {
    set found [regexp -all -line -inline {^antenna_violations (\S+)$} $text]
    if {[llength $found] != 2 || ![string is integer -strict [lindex $found 1]]} {
        error "slack report has no antenna count"
    }
    return [lindex $found 1]
}

# Require a clean constraint check, or the slacks leave paths out
proc flow::parse_constraints {text} {
    set found [regexp -all -line -inline {^constraints_clean (\S+)$} $text]
    if {[llength $found] != 2} {
        error "slack report has no constraint check"
    }
    if {[lindex $found 1] ne "1"} {
        error "the constraints leave ports or endpoints unconstrained"
    }
}

# Count routing violations in the router's report and its last log count
proc flow::parse_drc {report log} {
    set listed [regexp -all -line {^\s*violation type:} $report]
    set counts [regexp -all -line -inline {Number of violations = (\d+)\.} $log]
    if {[llength $counts] == 0} {
        error "detailed routing log has no violation count"
    }
    set last [lindex $counts end]
    return [expr {max($listed, $last)}]
}

proc flow::run {root out} {
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME does not name the flow"
    }
    set flow_home $::env(FLOW_HOME)
    set work [file join $out orfs]
    file delete -force $work
    file mkdir $work
    set settings [list -C $work -f [file join $flow_home Makefile] FLOW_HOME=$flow_home \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]
    set log [file join $out flow.log]

    # Run the flow to the final layout
    puts "flow: running the stock flow in $work"
    set start [clock seconds]
    if {[catch {exec make {*}$settings finish >& $log} message]} {
        error "the stock flow failed, see $log"
    }
    puts "flow: finished the layout in [expr {[clock seconds] - $start}] s"

    # Time the routed design at both corners
    puts "flow: timing the routed design"
    set report_log [file join $out report.log]
    if {[catch {exec make {*}$settings run RUN_SCRIPT=[file join $root flow report.tcl] \
            RUN_LOG_NAME_STEM=cerastep_report >& $report_log} message]} {
        error "the timing report failed, see $report_log"
    }

    set reports [file join $work reports sky130hd cerastep_ctrl base]
    set logs [file join $work logs sky130hd cerastep_ctrl base]
    set timing [read_text [file join $reports cerastep_slack.rpt]]
    if {[catch {parse_constraints $timing} message]} {
        error "$message, see [file join $reports cerastep_constraints.rpt]"
    }
    set slacks [parse_slacks $timing]
    dict for {corner types} $slacks {
        puts "flow: $corner setup [dict get $types max] ns, hold [dict get $types min] ns"
    }
    set routing [parse_drc [read_text [file join $reports 5_route_drc.rpt]] \
        [read_text [file join $logs 5_2_route.log]]]
    set antennas [parse_antennas $timing]
    puts "flow: $routing routing violations, $antennas antenna violations"

    puts "setup_slack_ns = [worst_slack $slacks max]"
    puts "hold_slack_ns = [worst_slack $slacks min]"
    puts "violations = [expr {$routing + $antennas}]"
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    set root [pwd]
    if {[info exists env(SIGNOFF_DIR)]} {
        set out $env(SIGNOFF_DIR)
    } else {
        set out [file join $root build flow]
    }
    file mkdir $out
    if {[catch {flow::run $root [file normalize $out]} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
