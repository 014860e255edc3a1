# Settling and capture figures after settle is released

source [file join [file dirname [info script]] measure.tcl]

# Each record holds time and differential output, and its name ends in _0 (released on a zero crossing
# of the input tone) or _1 (released on its peak). Records after -offset carry no tone and are released
# at the zero-crossing time.
set usage "usage: tclsh scripts/release_figures.tcl NAME PERIOD TOLERANCE ZERO_RELEASE PEAK_RELEASE RECORD ?RECORD ...? ?-offset RECORD ...?"
if {[llength $argv] < 6} {
    puts stderr $usage
    exit 2
}
lassign $argv name period tolerance zero_release peak_release
set records [lrange $argv 5 end]
set offsets {}
set marker [lsearch -exact $records -offset]
if {$marker >= 0} {
    set offsets [lrange $records [expr {$marker + 1}] end]
    set records [lrange $records 0 [expr {$marker - 1}]]
    if {![llength $offsets] || ![llength $records]} {
        puts stderr "release_figures: -offset needs records on both sides\n$usage"
        exit 2
    }
}
foreach value [list $period $tolerance $zero_release $peak_release] {
    if {![measure::is_number $value] || $value <= 0} {
        puts stderr "release_figures: '$value' is not a positive number\n$usage"
        exit 2
    }
}
if {[info exists env(SIGNOFF_DIR)]} {
    foreach list {records offsets} {
        set $list [lmap record [set $list] {
            expr {[file pathtype $record] eq "relative" ? [file join $env(SIGNOFF_DIR) $record] : $record}
        }]
    }
}

# Time and output columns of one record
proc read_record {path} {
    set times {}
    set output {}
    foreach row [measure::read_rows $path 2] {
        lappend times [lindex $row 0]
        lappend output [lindex $row 1]
    }
    return [list $times $output]
}

if {[catch {
    set zero {}
    set peak {}
    set capture {}
    set tones {}
    set windows {}
    foreach record $records {
        if {![regexp {_([01])\.txt$} $record -> phase]} {
            error "$record does not say its release phase (_0.txt or _1.txt)"
        }
        lassign [read_record $record] times output

        # Level from the release on, and the step a release on the peak leaves behind
        set release [expr {$phase ? $peak_release : $zero_release}]
        set settle [expr {1e6 * [dict get [measure::settle $times $output $release $period $tolerance] settle]}]
        set step [expr {1e3 * [measure::capture $times $output $release $period]}]
        puts [format "%s: released on the %s, level settles in %.3f us, step %.3f mV" \
            [file tail $record] [expr {$phase ? "peak" : "zero crossing"}] $settle $step]
        if {$phase} {
            lappend peak $settle
            lappend capture $step
        } else {
            lappend zero $settle

            # Tone over the last three periods, and how long the window alone stays outside the band
            set span [expr {3.0 * $period}]
            set tone [measure::tone_fit $times $output [expr {[lindex $times end] - $span}] $span \
                [expr {1.0 / $period}] 300]
            lappend tones $tone
            lappend windows [measure::window_bound $tone $period $tolerance]
        }
    }
    if {![llength $zero] || ![llength $peak]} {
        error "the records need both a zero-crossing and a peak release"
    }

    # Level of the tone-free records from the zero-crossing release on
    set offset {}
    foreach record $offsets {
        lassign [read_record $record] times output
        set settle [expr {1e6 * [dict get [measure::settle $times $output $zero_release $period $tolerance] settle]}]
        puts [format "%s: no tone, level settles in %.3f us" [file tail $record] $settle]
        lappend offset $settle
    }

    puts [format "%s_us = %.3f" $name [tcl::mathfunc::max {*}$zero]]
    puts [format "%s_peak_us = %.3f" $name [tcl::mathfunc::max {*}$peak]]
    puts [format "capture_mv = %.3f" [tcl::mathfunc::max {*}$capture]]
    puts [format "tone_mv = %.3f" [expr {1e3 * [tcl::mathfunc::max {*}$tones]}]]
    puts [format "window_us = %.3f" [expr {1e6 * [tcl::mathfunc::max {*}$windows]}]]
    if {[llength $offset]} {
        puts [format "offset_us = %.3f" [tcl::mathfunc::max {*}$offset]]
    }
} message]} {
    puts stderr "release_figures: $message"
    exit 1
}
