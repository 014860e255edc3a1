# Tests of the logic bench and flow parsers

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logic_bench.tcl]
source [file join $root scripts flow.tcl]
set cases [file join $root tests cases]
source [file join [file dirname [info script]] harness.tcl]

proc near {a b} {
    return [expr {abs($a - $b) <= 1e-9}]
}

proc case {name} {
    global cases
    return [logic::read_text [file join $cases $name]]
}

# Return 1 when the script refuses the input
proc refuses {script} {
    return [catch {uplevel 1 $script}]
}

# Read the known slack report
set slacks [flow::parse_slacks [case flow_slack_known.rpt]]
check "setup slack of the known report" {[near [flow::worst_slack $slacks max] 9.3879]}
check "hold slack of the known report" {[near [flow::worst_slack $slacks min] 0.2701]}
check "slow setup is its worst group" {[near [dict get $slacks slow max] 9.5814]}
check "fast hold is its worst group" {[near [dict get $slacks fast min] 0.2701]}
check "no antenna violation in the known report" {[flow::parse_antennas [case flow_slack_known.rpt]] == 0}
check "constraints of the known report are clean" {![refuses {flow::parse_constraints [case flow_slack_known.rpt]}]}

# Find the worst corner in both orders
set slacks [flow::parse_slacks [case flow_slack_slow_worse.rpt]]
check "slow corner worse, listed last: setup" {[near [flow::worst_slack $slacks max] 3.25]}
check "slow corner worse, listed last: hold" {[near [flow::worst_slack $slacks min] 0.125]}
set slacks [flow::parse_slacks [case flow_slack_fast_worse.rpt]]
check "fast corner worse, listed last: setup" {[near [flow::worst_slack $slacks max] 7.5]}
check "negative hold slack keeps its sign" {[near [flow::worst_slack $slacks min] -0.0625]}
check "antenna count is read" {[flow::parse_antennas [case flow_slack_fast_worse.rpt]] == 2}

set slacks [flow::parse_slacks [case flow_slack_mode_worse.rpt]]
check "mode pins worse than the words: setup" {[near [flow::worst_slack $slacks max] 2.5]}
check "mode pins worse than the words: hold" {[near [flow::worst_slack $slacks min] 0.125]}

# Refuse broken slack reports
check "missing slack report fails" {[refuses {flow::read_text [file join $cases flow_slack_absent.rpt]}]}
check "slack report cut short fails" {[refuses {flow::parse_slacks [case flow_slack_cut.rpt]}]}
check "garbled slack fails" {[refuses {flow::parse_slacks [case flow_slack_garbled.rpt]}]}
check "corner with no paths fails" {[refuses {flow::parse_slacks [case flow_slack_no_paths.rpt]}]}
check "report without antenna count fails" {[refuses {flow::parse_antennas [case flow_slack_cut.rpt]}]}
check "unconstrained ports fail" {[refuses {flow::parse_constraints [case flow_slack_unconstrained.rpt]}]}

# Count routing violations
check "three routing violations" {[flow::parse_drc [case flow_drc_three.rpt] [case flow_route_three.log]] == 3}
check "clean routing" {[flow::parse_drc [case flow_drc_clean.rpt] [case flow_route_clean.log]] == 0}
check "violations listed but log clean still count" {[flow::parse_drc [case flow_drc_three.rpt] [case flow_route_clean.log]] == 3}
check "router log without a count fails" {[refuses {flow::parse_drc [case flow_drc_clean.rpt] [case flow_route_no_count.log]}]}

# Read model testbench logs
set bench [logic::parse_bench [case logic_bench_pass.log]]
check "passing testbench" {[dict get $bench failures] == 0 && [dict get $bench checks] == 3390}
set bench [logic::parse_bench [case logic_bench_fail.log]]
check "two failed checks" {[dict get $bench failures] == 2}
check "log without failure count fails" {[refuses {logic::parse_bench [case logic_bench_no_count.log]}]}
check "count unlike the FAIL lines fails" {[refuses {logic::parse_bench [case logic_bench_miscount.log]}]}
check "reset log is no testbench log" {[refuses {logic::parse_bench [case logic_reset_pass.log]}]}

# Read reset test logs
set reset [logic::parse_reset [case logic_reset_pass.log]]
check "clean reset" {[dict get $reset unknowns] == 0 && [dict get $reset failures] == 0}
set reset [logic::parse_reset [case logic_reset_unknown.log]]
check "unknown outputs are counted" {[dict get $reset unknowns] == 31 && [dict get $reset failures] == 7}
check "reset log without unknowns fails" {[refuses {logic::parse_reset [case logic_reset_no_count.log]}]}
check "testbench log is no reset log" {[refuses {logic::parse_reset [case logic_bench_pass.log]}]}

# Exit non-zero when a script cannot run
set scratch [file join $root build test_logic]
file mkdir $scratch
check "logic bench with a missing model fails" {[catch {exec env SIGNOFF_DIR=$scratch tclsh \
    [file join $root scripts logic_bench.tcl] [file join $scratch absent_model.sv] >& /dev/null}]}
check "flow without the flow's home fails" {[catch {exec env SIGNOFF_DIR=$scratch FLOW_HOME=[file join $scratch absent] \
    tclsh [file join $root scripts flow.tcl] >& /dev/null}]}

finish
