# Sweep figures from a gain table

source [file join [file dirname [info script]] measure.tcl]

if {[catch {
    set path [measure::input_path $argv gains.txt "tclsh scripts/sweep_figures.tcl ?GAINS_FILE?"]
    set table [measure::gain_table [measure::read_rows $path 3]]
    set worst [dict create range_error_pct 0.0 linearity_db 0.0 step_error_db 0.0]
    set monotonic 1
    set ends 0

    # Judge every step word that has all sixteen codes
    foreach word [lsort -integer [dict keys $table]] {
        set codes [dict get $table $word]
        if {[dict size $codes] == 1 && [dict exists $codes 15]} {
            continue
        }
        set gains {}
        for {set code 0} {$code < 16} {incr code} {
            if {![dict exists $codes $code]} {
                error "step word $word lacks code $code"
            }
            lappend gains [dict get $codes $code]
        }
        set figures [measure::code_figures $word $gains]
        incr ends
        puts [format "range_w%d_db = %.4f" $word [dict get $figures range]]
        puts [format "mean_step_w%d_db = %.4f" $word [dict get $figures mean_step]]
        foreach name {range_error_pct linearity_db step_error_db} {
            dict set worst $name [expr {max([dict get $worst $name], [dict get $figures $name])}]
        }
        set monotonic [expr {$monotonic && [dict get $figures monotonic]}]
    }
    if {!$ends} {
        error "no step word has a full code sweep"
    }
    foreach name {range_error_pct linearity_db step_error_db} {
        puts [format "%s = %.4f" $name [dict get $worst $name]]
    }
    puts "monotonic = $monotonic"

    # Judge the step words at code 15 where all eight were run
    set words {}
    for {set word 0} {$word < 8} {incr word} {
        if {[dict exists $table $word 15]} {
            lappend words [dict get $table $word 15]
        }
    }
    if {[llength $words] == 8} {
        set figures [measure::word_figures $words]
        puts [format "word_error_db = %.4f" [dict get $figures word_error_db]]
        puts "word_monotonic = [dict get $figures word_monotonic]"
    } elseif {[llength $words] > 2} {
        error "only [llength $words] of the eight step words were run at code 15"
    }
} message]} {
    puts stderr "sweep_figures: $message"
    exit 1
}
