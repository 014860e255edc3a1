# Tests of the range figures

source [file join [file dirname [info script]] .. scripts measure.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root scripts range_figures.tcl]
set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return nan
}

proc run {path} {
    global script
    set status [catch {exec tclsh $script $path 2>@1} output]
    return [list $status $output]
}

# Known ranges
set figures [measure::range_figures 0 -1.6 28.4]
check "30 dB at the 2 dB end is on target" {abs([dict get $figures range_error_pct]) < 1e-9}
set figures [measure::range_figures 7 -2.0 88.0]
check "a doubled 3 dB range reads 100 %" {abs([dict get $figures range_error_pct] - 100.0) < 1e-9}
set figures [measure::range_figures 7 43.0 -2.0]
check "codes 0 and 15 swapped read 200 %" {abs([dict get $figures range_error_pct] - 200.0) < 1e-9}

# Worst end picked in both orders
lassign [run [file join $cases range_ideal.txt]] status output
check "ideal table passes with zero error" {$status == 0 && abs([figure $output range_error_pct]) < 1e-6}
lassign [run [file join $cases range_worst_high.txt]] status output
check "worse 3 dB end gives 5 %" {$status == 0 && abs([figure $output range_error_pct] - 5.0) < 1e-3}
lassign [run [file join $cases range_worst_low.txt]] status output
check "worse 2 dB end gives 5 %" {$status == 0 && abs([figure $output range_error_pct] - 5.0) < 1e-3}
check "each end's range is printed" {abs([figure $output range_w0_db] - 28.5) < 1e-3}
lassign [run [file join $cases range_swapped.txt]] status output
check "swapped codes give 200 %" {$status == 0 && abs([figure $output range_error_pct] - 200.0) < 1e-3}

# Bad input fails
lassign [run [file join $cases range_missing_code.txt]] status output
check "missing code fails" {$status != 0 && [string match *lacks* $output]}
lassign [run [file join $cases gains_garbled.txt]] status output
check "garbled table fails" {$status != 0}
lassign [run [file join $cases no_such_file.txt]] status output
check "missing file fails" {$status != 0}

puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
