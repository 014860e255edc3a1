# Two-tone figures from transient records

source [file join [file dirname [info script]] measure.tcl]

set usage "tclsh scripts/im3_figures.tcl WINDOW ?RECORD_FILE? | -split WINDOW NODE..."

# Check that both tones of a levelled output sit within 1% of 50 mV
proc check_level {figures} {
    set level [measure::tone_level [list [dict get $figures tone_low] [dict get $figures tone_high]] 0.05]
    if {[dict get $level deviation_pct] > 1.0} {
        error [format "a tone reached %.3f mV, %.2f%% from 50 mV, so no figure is given" \
            [expr {1e3 * [dict get $level tone]}] [dict get $level deviation_pct]]
    }
    return [dict get $level tone]
}

# Window length in seconds, the last part of each record
proc window_length {text usage} {
    if {![measure::is_number $text] || $text <= 0} {
        error "the window '$text' is not a positive number of seconds\nusage: $usage"
    }
    return $text
}

# Take the last WINDOW seconds of tones at 10 and 11 MHz
if {[catch {
    if {[lindex $argv 0] eq "-split"} {

        # Report each probed node of the block chains; every chain output must be levelled
        if {[llength $argv] < 3} {
            error "usage: $usage"
        }
        set window [window_length [lindex $argv 1] $usage]
        foreach node [lrange $argv 2 end] {
            set path [measure::input_path {} split_$node.txt $usage]
            set figures [measure::im3 [measure::read_rows $path 2] 10e6 11e6 $window]
            set tone [expr {0.5 * ([dict get $figures tone_low] + [dict get $figures tone_high])}]
            if {[string match *_out $node]} {
                check_level $figures
            }
            puts [format "%s_tone_mv = %.3f" $node [expr {1e3 * $tone}]]
            puts [format "%s_im3_dbc = %.3f" $node [dict get $figures im3_dbc]]
        }
    } else {
        if {![llength $argv]} {
            error "usage: $usage"
        }
        set window [window_length [lindex $argv 0] $usage]
        set path [measure::input_path [lrange $argv 1 end] two_tone.txt $usage]
        set figures [measure::im3 [measure::read_rows $path 2] 10e6 11e6 $window]
        puts [format "tone_low_mv = %.3f" [expr {1e3 * [dict get $figures tone_low]}]]
        puts [format "tone_high_mv = %.3f" [expr {1e3 * [dict get $figures tone_high]}]]
        set tone [check_level $figures]
        puts [format "tone_mv = %.3f" [expr {1e3 * $tone}]]
        puts [format "im3_dbc = %.3f" [dict get $figures im3_dbc]]
        puts [format "im3_low_dbc = %.3f" [dict get $figures im3_low_dbc]]
        puts [format "im3_high_dbc = %.3f" [dict get $figures im3_high_dbc]]
    }
} message]} {
    puts stderr "im3_figures: $message"
    exit 1
}
