# Gain-change settling figures from transient records

source [file join [file dirname [info script]] measure.tcl]

# Records hold time, differential output, vbn and vcn, with the word change at SWITCH seconds
if {[llength $argv] < 4} {
    puts stderr "usage: tclsh scripts/settle_figures.tcl SWITCH PERIOD OUTPUT_TOLERANCE RECORD ?RECORD ...?"
    exit 2
}
lassign $argv switch period tolerance
set records [lrange $argv 3 end]
if {[info exists env(SIGNOFF_DIR)]} {
    set records [lmap record $records {
        expr {[file pathtype $record] eq "relative" ? [file join $env(SIGNOFF_DIR) $record] : $record}
    }]
}

if {[catch {
    set worst [dict create settle_us 0.0 vbn_settle_us 0.0 vcn_settle_us 0.0 vbn_dip_pct 0.0 vcn_move_mv 0.0]
    foreach record $records {
        set times {}; set output {}; set vbn {}; set vcn {}
        foreach row [measure::read_rows $record 4] {
            lassign $row t o b c
            lappend times $t; lappend output $o; lappend vbn $b; lappend vcn $c
        }

        # Output level and tone swing within the tolerance, bias lines within 1% and 1 mV
        set figures [dict create]
        set level [dict get [measure::settle $times $output $switch $period $tolerance] settle]
        set swing [dict get [measure::envelope_settle $times $output $switch $period $tolerance] settle]
        dict set figures settle_us [expr {1e6 * max($level, $swing)}]
        set bias [measure::excursion $times $vbn $switch]
        set band [expr {0.01 * [dict get $bias final]}]
        dict set figures vbn_settle_us [expr {1e6 * [dict get [measure::settle $times $vbn $switch $period $band] settle]}]
        dict set figures vbn_dip_pct [expr {100.0 * [dict get $bias excursion] / [dict get $bias final]}]
        dict set figures vcn_settle_us [expr {1e6 * [dict get [measure::settle $times $vcn $switch $period 0.001] settle]}]
        dict set figures vcn_move_mv [expr {1e3 * [dict get [measure::excursion $times $vcn $switch] excursion]}]
        puts [format "%s: output settles in %.2f us, vbn moves %.2f%%, vcn moves %.2f mV" \
            [file tail $record] [dict get $figures settle_us] [dict get $figures vbn_dip_pct] [dict get $figures vcn_move_mv]]
        dict for {name value} $figures {
            dict set worst $name [expr {max([dict get $worst $name], $value)}]
        }
    }
    dict for {name value} $worst {
        puts [format "%s = %.3f" $name $value]
    }
} message]} {
    puts stderr "settle_figures: $message"
    exit 1
}
