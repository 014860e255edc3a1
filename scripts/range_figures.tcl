# Range figures from a gain table of codes 0 and 15

source [file join [file dirname [info script]] measure.tcl]

if {[catch {
    set path [measure::input_path $argv gains.txt "tclsh scripts/range_figures.tcl ?GAINS_FILE?"]
    set table [measure::gain_table [measure::read_rows $path 3]]
    set worst 0.0

    # Judge both step ends
    foreach word {0 7} {
        foreach code {0 15} {
            if {![dict exists $table $word $code]} {
                error "step word $word lacks code $code"
            }
        }
        set figures [measure::range_figures $word [dict get $table $word 0] [dict get $table $word 15]]
        puts [format "range_w%d_db = %.4f" $word [dict get $figures range]]
        set worst [expr {max($worst, [dict get $figures range_error_pct])}]
    }
    puts [format "range_error_pct = %.4f" $worst]
} message]} {
    puts stderr "range_figures: $message"
    exit 1
}
