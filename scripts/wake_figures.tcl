# Wake-up figures after pd falls

source [file join [file dirname [info script]] measure.tcl]

# The record holds time, differential output, vbn and vcn
set usage "usage: tclsh scripts/wake_figures.tcl PD_FALL PERIOD LEVEL_TOLERANCE GAIN_TOLERANCE_DB RECORD"
if {[llength $argv] != 5} {
    puts stderr $usage
    exit 2
}
lassign $argv fall period tolerance gain_db record
foreach value [list $fall $period $tolerance $gain_db] {
    if {![measure::is_number $value] || $value <= 0} {
        puts stderr "wake_figures: '$value' is not a positive number\n$usage"
        exit 2
    }
}
if {[info exists env(SIGNOFF_DIR)] && [file pathtype $record] eq "relative"} {
    set record [file join $env(SIGNOFF_DIR) $record]
}

if {[catch {
    set times {}; set output {}; set vbn {}; set vcn {}
    foreach row [measure::read_rows $record 4] {
        lassign $row t o b c
        lappend times $t; lappend output $o; lappend vbn $b; lappend vcn $c
    }

    # Output level within the tolerance of its final value
    set level [dict get [measure::settle $times $output $fall $period $tolerance] settle]

    # Tone amplitude over each period ending a tenth of a period apart, fitted apart from the level's drift
    set amplitudes {}
    set end [lindex $times end]
    for {set t [expr {$fall + $period}]} {$t <= $end + 1e-12} {set t [expr {$t + 0.1 * $period}]} {
        lappend amplitudes [list $t [measure::tone_fit $times $output [expr {$t - $period}] $period \
            [expr {1.0 / $period}] 200]]
    }
    if {[llength $amplitudes] < 2} {
        error "the record ends within a period of pd falling"
    }
    set swing [lindex $amplitudes end 1]
    if {$swing < 1e-4} {
        error "the output carries no tone at the end of the record"
    }

    # Gain within its tolerance once the amplitude stays within it; a period after pd falls at the earliest
    set gain 0.0
    foreach pair $amplitudes {
        lassign $pair t amplitude
        if {$amplitude <= 0 || abs(20.0 * log10($amplitude / $swing)) > $gain_db} {
            set gain [expr {$t - $fall}]
        }
    }

    # Bias lines within 1% and 1 mV
    set vbn_final [lindex $vbn end]
    set vbn_settle [dict get [measure::settle $times $vbn $fall $period [expr {0.01 * $vbn_final}]] settle]
    set vcn_settle [dict get [measure::settle $times $vcn $fall $period 0.001] settle]

    puts [format "level settles in %.3f us, gain in %.3f us, vbn in %.3f us, vcn in %.3f us, final swing %.2f mV" \
        [expr {1e6 * $level}] [expr {1e6 * $gain}] [expr {1e6 * $vbn_settle}] [expr {1e6 * $vcn_settle}] [expr {1e3 * $swing}]]
    puts [format "wake_us = %.3f" [expr {1e6 * max($level, $gain)}]]
    puts [format "wake_level_us = %.3f" [expr {1e6 * $level}]]
    puts [format "wake_gain_us = %.3f" [expr {1e6 * $gain}]]
    puts [format "wake_vbn_us = %.3f" [expr {1e6 * $vbn_settle}]]
    puts [format "wake_vcn_us = %.3f" [expr {1e6 * $vcn_settle}]]
} message]} {
    puts stderr "wake_figures: $message"
    exit 1
}
