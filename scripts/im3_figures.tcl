# Two-tone figures from a transient record

source [file join [file dirname [info script]] measure.tcl]

# Take the last 2 us of tones at 10 and 11 MHz
if {[catch {
    set path [measure::input_path $argv two_tone.txt "tclsh scripts/im3_figures.tcl ?RECORD_FILE?"]
    set figures [measure::im3 [measure::read_rows $path 2] 10e6 11e6 2e-6]
    puts [format "im3_dbc = %.3f" [dict get $figures im3_dbc]]
    puts [format "im3_low_dbc = %.3f" [dict get $figures im3_low_dbc]]
    puts [format "im3_high_dbc = %.3f" [dict get $figures im3_high_dbc]]
    puts [format "tone_mv = %.3f" [expr {1e3 * min([dict get $figures tone_low], [dict get $figures tone_high])}]]
} message]} {
    puts stderr "im3_figures: $message"
    exit 1
}
