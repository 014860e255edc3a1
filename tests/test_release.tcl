# Tests of the fast-settling and wake-up figure scripts

source [file join [file dirname [info script]] .. scripts measure.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] harness.tcl]
set scratch [file normalize [file join $root build test_release]]
file delete -force $scratch
file mkdir $scratch

# A 1 MHz tone of 20 mV with a step at the release that decays with tau
proc release_record {release amplitude tau {span 14e-6}} {
    set times {}; set values {}
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k * 5e-9 <= $span} {incr k} {
        set t [expr {$k * 5e-9}]
        set value [expr {0.02 * sin(2 * $pi * 1e6 * $t)}]
        if {$t >= $release} {
            set value [expr {$value + $amplitude * exp(-($t - $release) / $tau)}]
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

# Write columns side by side, one row a sample
proc write_columns {path args} {
    set handle [open $path w]
    set count [llength [lindex $args 0]]
    for {set k 0} {$k < $count} {incr k} {
        puts $handle [join [lmap column $args {lindex $column $k}] " "]
    }
    close $handle
    return $path
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return nan
    }
    return $value
}

# Capture: the one-period level after the release against the one before it
set tau 5.8e-6
lassign [release_record 5e-6 0.05 $tau] times values
set expected [expr {0.05 * $tau * (1.0 - exp(-1e-6 / $tau)) / 1e-6}]
set capture [measure::capture $times $values 5e-6 1e-6]
check "a 50 mV step reads its first-period mean" {abs($capture - $expected) < 0.01 * $expected}
lassign [release_record 5e-6 0.1 $tau] times values
check "a doubled step doubles the capture" {abs([measure::capture $times $values 5e-6 1e-6] - 2 * $expected) < 0.02 * $expected}
lassign [release_record 5e-6 -0.05 $tau] times values
check "a falling step reads as a rising one" {abs([measure::capture $times $values 5e-6 1e-6] - $expected) < 0.01 * $expected}
lassign [release_record 5e-6 0.0 $tau] times values
check "the tone alone leaves no capture" {[measure::capture $times $values 5e-6 1e-6] < 1e-4}
check "a release at the record's end fails" {[catch {measure::capture $times $values 13.5e-6 1e-6}]}

# The release script on known records: a fast step on the zero crossing, a slow one on the peak
proc run_release {args} {
    set status [catch {exec tclsh [file join $::root scripts release_figures.tcl] settle 1e-6 0.005 5e-6 5.25e-6 {*}$args 2>@1} output]
    return [list $status $output]
}
lassign [release_record 5e-6 0.1 0.2e-6] times values
set fast [write_columns [file join $scratch fast_0.txt] $times $values]
lassign [release_record 5e-6 0.1 0.4e-6] times values
set slower [write_columns [file join $scratch slower_0.txt] $times $values]
lassign [release_record 5.25e-6 0.03 2e-6] times values
set peak [write_columns [file join $scratch peak_1.txt] $times $values]
lassign [release_record 5.25e-6 0.06 2e-6] times values
set bigger [write_columns [file join $scratch bigger_1.txt] $times $values]

lassign [run_release $fast $peak] status output
set fast_settle [printed $output settle_us]
check "release script runs on one record of each phase" {$status == 0}
check "a 0.2 us decay from 100 mV settles to 5 mV within a period of 0.6 us" {$fast_settle > 0.5 && $fast_settle < 1.7}
set peak_settle [printed $output settle_peak_us]
check "the peak record settles in about 2 us ln(6)" {$peak_settle > 3.4 && $peak_settle < 4.8}
set step [printed $output capture_mv]
check "the peak record's capture is its first-period mean, near 23.6 mV" {abs($step - 1e3 * 0.03 * 2.0 * (1 - exp(-0.5))) < 0.3}

lassign [run_release $fast $slower $peak $bigger] status output
set both [printed $output settle_us]
set step_both [printed $output capture_mv]
lassign [run_release $bigger $peak $slower $fast] status reversed
check "the slower zero-crossing record is the worst in either order" {$both > $fast_settle + 0.2 && $both == [printed $reversed settle_us]}
check "the larger capture is the worst in either order" {abs($step_both - 2 * $step) < 1.0 && $step_both == [printed $reversed capture_mv]}

# Window bound: a tone starting on its zero crossing, averaged over the period that ends at t
check "a 50 mV tone keeps the window beyond 5 mV until 0.811 periods" {abs([measure::window_bound 0.05 1e-6 0.005] - 0.8106e-6) < 1e-9}
check "a 100 mV tone keeps it until 0.870 periods" {abs([measure::window_bound 0.1 1e-6 0.005] - 0.8701e-6) < 1e-9}
check "the bound scales with the period" {abs([measure::window_bound 0.05 2e-6 0.005] - 1.6212e-6) < 2e-9}
check "a 10 mV tone never leaves a 5 mV band" {[measure::window_bound 0.01 1e-6 0.005] == 0.0}
check "a negative amplitude fails" {[catch {measure::window_bound -0.05 1e-6 0.005}]}
check "a garbled tolerance fails" {[catch {measure::window_bound 0.05 1e-6 five}]}

# The release script reads the largest zero-release tone and its window bound, in either order
lassign [release_record 5e-6 0.1 0.2e-6] times values
set louder [write_columns [file join $scratch louder_0.txt] $times [lmap value $values {expr {2.0 * $value}}]]
lassign [run_release $fast $peak] status output
check "a 20 mV tone reads 20 mV" {abs([printed $output tone_mv] - 20.0) < 0.05}
check "a 20 mV tone leaves the band 0.653 us after the release" {abs([printed $output window_us] - 0.653) < 0.002}
lassign [run_release $fast $louder $peak] status output
lassign [run_release $louder $fast $peak] status reversed
check "the louder record's 40 mV is taken first or last" {abs([printed $output tone_mv] - 40.0) < 0.1
    && [printed $output tone_mv] == [printed $reversed tone_mv]}
check "a 40 mV tone leaves the band 0.784 us after the release" {abs([printed $output window_us] - 0.784) < 0.002}

# Bad input must fail
lassign [run_release $fast] status output
check "release script refuses records without a peak release" {$status != 0}
lassign [run_release $fast [file join $scratch missing_1.txt]] status output
check "release script refuses a missing record" {$status != 0}
set unnamed [write_columns [file join $scratch unnamed.txt] $times $values]
lassign [run_release $fast $unnamed] status output
check "release script refuses a record that names no phase" {$status != 0}
set handle [open [file join $scratch garbled_1.txt] w]
puts $handle "0 0.1\n1e-6 abc"
close $handle
lassign [run_release $fast [file join $scratch garbled_1.txt]] status output
check "release script refuses a garbled record" {$status != 0}
set status [catch {exec tclsh [file join $root scripts release_figures.tcl] settle x 0.005 5e-6 5.25e-6 $fast $peak 2>@1} output]
check "release script refuses a garbled period" {$status != 0}

# Tone-free records: a level that steps at the release and decays with tau to a final offset
proc level_record {path release amplitude tau final} {
    set times {}; set values {}
    for {set k 0} {$k * 5e-9 <= 14e-6} {incr k} {
        set t [expr {$k * 5e-9}]
        set value $final
        if {$t >= $release} {
            set value [expr {$value + $amplitude * exp(-($t - $release) / $tau)}]
        }
        lappend times $t
        lappend values $value
    }
    return [write_columns $path $times $values]
}

# One-period average of the decay falls to 5 mV at tau ln(amplitude tau (e^(1 us / tau) - 1) / (1 us 5 mV))
proc offset_expected {amplitude tau} {
    return [expr {1e6 * $tau * log($amplitude * $tau * (exp(1e-6 / $tau) - 1.0) / (1e-6 * 0.005))}]
}
set quick [level_record [file join $scratch quick_offset.txt] 5e-6 0.1 0.4e-6 0.02]
set slow [level_record [file join $scratch slow_offset.txt] 5e-6 0.1 0.8e-6 -0.01]
lassign [run_release $fast $peak -offset $quick] status output
set offset [printed $output offset_us]
check "release script runs with a tone-free record" {$status == 0}
check "a 0.4 us decay from 100 mV onto 20 mV settles to 5 mV in 1.80 us" {abs($offset - [offset_expected 0.1 0.4e-6]) < 0.02}
check "the tone-free record leaves the toned figures as they were" {[printed $output settle_us] == $fast_settle
    && [printed $output settle_peak_us] == $peak_settle && [printed $output capture_mv] == $step}
lassign [run_release $fast $peak -offset $slow] status output
check "a 0.8 us decay onto -10 mV settles to 5 mV in 2.95 us" {$status == 0
    && abs([printed $output offset_us] - [offset_expected 0.1 0.8e-6]) < 0.02}
lassign [run_release $fast $peak -offset $quick $slow] status output
lassign [run_release $fast $peak -offset $slow $quick] status_reversed reversed
check "the slower tone-free record is the worst in either order" {$status == 0 && $status_reversed == 0
    && [printed $output offset_us] == [printed $reversed offset_us]
    && abs([printed $output offset_us] - [offset_expected 0.1 0.8e-6]) < 0.02}
lassign [run_release $fast $peak] status output
check "no tone-free record gives no offset figure" {$status == 0 && ![regexp -line {^offset_us} $output]}

# Bad tone-free input must fail
lassign [run_release $fast $peak -offset [file join $scratch missing_offset.txt]] status output
check "release script refuses a missing tone-free record" {$status != 0 && ![regexp -line {^offset_us} $output]}
lassign [run_release $fast $peak -offset $quick [file join $scratch garbled_1.txt]] status output
check "release script refuses a garbled tone-free record" {$status != 0 && ![regexp -line {^offset_us} $output]}
lassign [run_release $fast $peak -offset] status output
check "release script refuses -offset without records" {$status != 0}

# Wake-up: the level decays from 100 mV with tau_level, the tone swing grows to 50 mV with tau_gain
proc wake_record {path tau_level tau_gain} {
    set pi [expr {acos(-1.0)}]
    set times {}; set output {}; set vbn {}; set vcn {}
    for {set k 0} {$k * 5e-9 <= 34e-6} {incr k} {
        set t [expr {$k * 5e-9}]
        if {$t < 2e-6} {
            lappend output 0.0
            lappend vbn 0.0
            lappend vcn 1.8
        } else {
            set s [expr {$t - 2e-6}]
            set swing [expr {0.05 * (1.0 - exp(-$s / $tau_gain))}]
            lappend output [expr {0.1 * exp(-$s / $tau_level) + $swing * sin(2 * $pi * 1e6 * $t)}]
            lappend vbn [expr {0.7 * (1.0 - exp(-$s / 0.2e-6))}]
            lappend vcn [expr {1.64 + 0.16 * exp(-$s / 0.5e-6)}]
        }
        lappend times $t
    }
    return [write_columns $path $times $output $vbn $vcn]
}
proc run_wake {path} {
    set status [catch {exec tclsh [file join $::root scripts wake_figures.tcl] 2e-6 1e-6 0.005 0.2 $path 2>@1} output]
    return [list $status $output]
}

# Level slower than gain, then gain slower than level
lassign [run_wake [wake_record [file join $scratch wake_level.txt] 2e-6 1e-6]] status output
set level [printed $output wake_level_us]
set gain [printed $output wake_gain_us]
check "wake script runs" {$status == 0}
check "a 2 us level decay from 100 mV settles in about 2 us ln(20)" {$level > 5.0 && $level < 7.2}
check "a 1 us swing rise settles to 0.2 dB in about 1 us ln(44) plus up to a period" {$gain > 3.3 && $gain < 5.0}
check "wake-up is the level's time when the level is slower" {[printed $output wake_us] == $level}
lassign [run_wake [wake_record [file join $scratch wake_gain.txt] 0.5e-6 3e-6]] status output
check "wake-up is the gain's time when the gain is slower" {[printed $output wake_us] == [printed $output wake_gain_us]
    && [printed $output wake_gain_us] > 10.0}
check "vcn's 0.5 us return from 160 mV settles to 1 mV in under 4 us" {[printed $output wake_vcn_us] > 1.5 && [printed $output wake_vcn_us] < 4.0}

# The tone fit reads a tone on a ramp exactly, and twice the tone as twice
set times {}; set values {}; set doubled {}
for {set k 0} {$k <= 400} {incr k} {
    set t [expr {$k * 5e-9}]
    lappend times $t
    lappend values [expr {0.3 + 0.01 * $t / 1e-6 + 0.024 * sin(2 * acos(-1.0) * 1e6 * $t + 0.7)}]
    lappend doubled [expr {0.3 + 0.01 * $t / 1e-6 + 0.048 * sin(2 * acos(-1.0) * 1e6 * $t + 0.7)}]
}
check "the tone fit reads 24 mV on a 10 mV/us ramp" {abs([measure::tone_fit $times $values 0.5e-6 1e-6 1e6 200] - 0.024) < 1e-5}
check "the tone fit reads a doubled tone as 48 mV" {abs([measure::tone_fit $times $doubled 0.5e-6 1e-6 1e6 200] - 0.048) < 1e-5}

# Bad input must fail
lassign [run_wake [file join $scratch no_such_wake.txt]] status output
check "wake script refuses a missing record" {$status != 0}
lassign [run_wake $fast] status output
check "wake script refuses a record without four columns" {$status != 0}
set handle [open [file join $scratch silent.txt] w]
for {set k 0} {$k <= 2000} {incr k} {
    puts $handle "[expr {$k * 1e-8}] 0.0 0.7 1.64"
}
close $handle
lassign [run_wake [file join $scratch silent.txt]] status output
check "wake script refuses a record with no tone" {$status != 0}

finish
