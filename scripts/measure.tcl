# Gain-sweep and two-tone measurements

namespace eval measure {
    namespace export read_text is_number
}

# A finite number, refusing nan and inf, which Tcl's own test lets through
proc measure::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
        && ![string match -nocase *inf* $text]}]
}

# Whole text of a file, failing on a missing or unreadable one
proc measure::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read numeric rows, failing on a missing file, a garbled line or too few columns
proc measure::read_rows {path columns} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $columns} {
            close $handle
            error "$path line $number: expected $columns numbers, got '$line'"
        }
        set row {}
        foreach field [lrange $fields 0 [expr {$columns - 1}]] {
            if {![is_number $field]} {
                close $handle
                error "$path line $number: '$field' is not a number"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    close $handle
    if {![llength $rows]} {
        error "$path holds no data"
    }
    return $rows
}

# Input file of a measurement script, named on its command line or found in the run folder
proc measure::input_path {arguments default usage} {
    global env
    if {[llength $arguments] > 1} {
        error "usage: $usage"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "no input named and SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) $default]
}

# Least-squares line through (x, y); returns {slope intercept}
proc measure::fit_line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points, got $n"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "all x values are equal"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# Figures of one step word's gain table, gains indexed by code 0..15
proc measure::code_figures {word gains} {
    if {[llength $gains] != 16} {
        error "step word $word has [llength $gains] codes, expected 16"
    }
    set codes {}
    for {set code 0} {$code < 16} {incr code} {
        lappend codes $code
    }
    lassign [fit_line $codes $gains] slope intercept
    set linearity 0.0
    foreach code $codes gain $gains {
        set deviation [expr {abs($gain - ($intercept + $slope * $code))}]
        if {$deviation > $linearity} {
            set linearity $deviation
        }
    }

    # Compare each step with the sample's own mean step
    set range [expr {[lindex $gains 15] - [lindex $gains 0]}]
    set mean_step [expr {$range / 15.0}]
    set step_error 0.0
    set monotonic 1
    for {set code 0} {$code < 15} {incr code} {
        set step [expr {[lindex $gains [expr {$code + 1}]] - [lindex $gains $code]}]
        if {$step <= 0} {
            set monotonic 0
        }
        set error [expr {abs($step - $mean_step)}]
        if {$error > $step_error} {
            set step_error $error
        }
    }

    set figures [range_figures $word [lindex $gains 0] [lindex $gains 15]]
    return [dict merge $figures [dict create linearity_db $linearity step_error_db $step_error \
        monotonic $monotonic mean_step $mean_step]]
}

# Range from code 0 to code 15 against 15 steps of 2 dB plus word/7 dB
proc measure::range_figures {word gain0 gain15} {
    set range [expr {$gain15 - $gain0}]
    set target [expr {15.0 * (2.0 + $word / 7.0)}]
    set range_error [expr {100.0 * abs($range - $target) / $target}]
    return [dict create range $range target $target range_error_pct $range_error]
}

# Gains at code 15 against seven equal steps between words 0 and 7
proc measure::word_figures {gains} {
    if {[llength $gains] != 8} {
        error "the step-word table has [llength $gains] words, expected 8"
    }
    set first [lindex $gains 0]
    set increment [expr {([lindex $gains 7] - $first) / 7.0}]
    set worst 0.0
    set rising 1
    for {set word 0} {$word < 8} {incr word} {
        set error [expr {abs([lindex $gains $word] - ($first + $word * $increment))}]
        if {$error > $worst} {
            set worst $error
        }
        if {$word > 0 && [lindex $gains $word] <= [lindex $gains [expr {$word - 1}]]} {
            set rising 0
        }
    }
    return [dict create word_error_db $worst word_monotonic $rising]
}

# Sort rows of "word code gain" into per-word lists by code
proc measure::gain_table {rows} {
    set table [dict create]
    foreach row $rows {
        lassign $row word code gain
        if {$word != round($word) || $code != round($code) || $word < 0 || $word > 7
                || $code < 0 || $code > 15} {
            error "row '$row' has a step word or code out of range"
        }
        set key [list [expr {int($word)}] [expr {int($code)}]]
        if {[dict exists $table {*}$key]} {
            error "word [lindex $key 0] code [lindex $key 1] appears twice"
        }
        dict set table {*}$key $gain
    }
    return $table
}

# Value at time t by straight lines, walking the index forward from where the last call left it
proc measure::interpolate {times values indexName t} {
    upvar 1 $indexName index
    set last [expr {[llength $times] - 2}]
    while {$index < $last && [lindex $times [expr {$index + 1}]] < $t} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v0}]
}

# Magnitude of one frequency in uniformly resampled, Hann-windowed data
proc measure::tone_amplitude {times values start span frequency points} {
    set step [expr {$span / $points}]
    set index 0
    set real 0.0
    set imaginary 0.0
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k < $points} {incr k} {
        set t [expr {$start + $k * $step}]
        set value [interpolate $times $values index $t]
        set window [expr {0.5 - 0.5 * cos(2.0 * $pi * $k / $points)}]
        set phase [expr {2.0 * $pi * $frequency * ($t - $start)}]
        set real [expr {$real + $window * $value * cos($phase)}]
        set imaginary [expr {$imaginary - $window * $value * sin($phase)}]
    }

    # Undo the Hann window's coherent gain of one half
    return [expr {4.0 * hypot($real, $imaginary) / $points}]
}

# Worst third-order product of two tones, in dBc against the neighbouring tone
proc measure::im3 {rows f1 f2 span} {
    if {$f2 <= $f1} {
        error "the upper tone must lie above the lower one"
    }
    set times {}
    set values {}
    set previous -1e99
    foreach row $rows {
        lassign $row t v
        if {$t < $previous} {
            error "time runs backwards at $t"
        }
        if {$t > $previous} {
            lappend times $t
            lappend values $v
        }
        set previous $t
    }
    set end [lindex $times end]
    set start [expr {$end - $span}]
    if {$start < [lindex $times 0]} {
        error "the record is shorter than the [expr {$span * 1e6}] us window"
    }

    # Hann's main lobe spans two bins each side, so the window must hold two or more whole periods of
    # the tone spacing, or the tones and products leak into each other
    set spacings [expr {$span * ($f2 - $f1)}]
    if {$spacings < 2.0 - 1e-6 || abs($spacings - round($spacings)) > 1e-6} {
        error "a [expr {$span * 1e6}] us window cannot part tones [expr {($f2 - $f1) / 1e6}] MHz apart"
    }

    # Sample well above the upper product
    set points [expr {int(ceil(64.0 * (2.0 * $f2 - $f1) * $span))}]
    set lower [tone_amplitude $times $values $start $span $f1 $points]
    set upper [tone_amplitude $times $values $start $span $f2 $points]
    set below [tone_amplitude $times $values $start $span [expr {2.0 * $f1 - $f2}] $points]
    set above [tone_amplitude $times $values $start $span [expr {2.0 * $f2 - $f1}] $points]
    if {$lower <= 0 || $upper <= 0} {
        error "a fundamental tone is missing from the record"
    }
    set tiny 1e-30
    set im3_low [expr {20.0 * log10(max($below, $tiny) / $lower)}]
    set im3_high [expr {20.0 * log10(max($above, $tiny) / $upper)}]
    return [dict create im3_dbc [expr {max($im3_low, $im3_high)}] im3_low_dbc $im3_low \
        im3_high_dbc $im3_high tone_low $lower tone_high $upper]
}

# Tone farthest from the target level and its distance in percent
proc measure::tone_level {tones target} {
    if {![llength $tones]} {
        error "no tone level to check"
    }
    if {![string is double -strict $target] || $target <= 0} {
        error "the target level '$target' is not a positive number"
    }
    set worst {}
    set deviation -1.0
    foreach tone $tones {
        if {![string is double -strict $tone] || $tone <= 0} {
            error "tone level '$tone' is not a positive number"
        }
        set distance [expr {100.0 * abs($tone - $target) / $target}]
        if {$distance > $deviation} {
            set deviation $distance
            set worst $tone
        }
    }
    return [dict create tone $worst deviation_pct $deviation]
}

# One-period moving average of a record, empty where the window reaches before its start
proc measure::moving_average {times values period} {
    set count [llength $times]
    if {$count < 3 || $count != [llength $values]} {
        error "a settling record needs matching time and value columns"
    }

    # Integrate so that any window average is a difference
    set integral [list 0.0]
    for {set k 1} {$k < $count} {incr k} {
        set t0 [lindex $times [expr {$k - 1}]]
        set t1 [lindex $times $k]
        if {$t1 < $t0} {
            error "time runs backwards at $t1"
        }
        lappend integral [expr {[lindex $integral end]
            + 0.5 * ($t1 - $t0) * ([lindex $values [expr {$k - 1}]] + [lindex $values $k])}]
    }
    set averages {}
    set index 0
    foreach t $times area $integral {
        set back [expr {$t - $period}]
        if {$back < [lindex $times 0]} {
            lappend averages {}
            continue
        }
        set earlier [interpolate $times $integral index $back]
        lappend averages [expr {($area - $earlier) / $period}]
    }
    return $averages
}

# Settling of a one-period moving average after a switch; returns the time from the switch
proc measure::settle {times values switch period tolerance} {
    set averages [moving_average $times $values $period]
    if {$switch < [lindex $times 0] + $period || $switch + 2.0 * $period > [lindex $times end]} {
        error "the switch at $switch s leaves less than a period on either side of the record"
    }

    # Take the final value from the last period, then find the last time outside the band
    set final [lindex $averages end]
    set outside $switch
    foreach t $times average $averages {
        if {$t < $switch || $average eq {}} {
            continue
        }
        if {abs($average - $final) > $tolerance} {
            set outside $t
        }
    }
    return [dict create settle [expr {$outside - $switch}] final $final]
}

# Step in the one-period average across a release: the period after it against the period before it
proc measure::capture {times values release period} {
    set averages [moving_average $times $values $period]
    if {$release < [lindex $times 0] + $period || $release + 2.0 * $period > [lindex $times end]} {
        error "the release at $release s leaves less than a period on either side of the record"
    }
    set defined_times {}
    set defined {}
    foreach t $times average $averages {
        if {$average ne {}} {
            lappend defined_times $t
            lappend defined $average
        }
    }
    set index 0
    set before [interpolate $defined_times $defined index $release]
    set after [interpolate $defined_times $defined index [expr {$release + $period}]]
    return [expr {abs($after - $before)}]
}

# Amplitude of a tone riding on a level and a ramp: least squares on 1, t, sin and cos over the window
proc measure::tone_fit {times values start span frequency points} {
    set pi [expr {acos(-1.0)}]
    set step [expr {$span / ($points - 1)}]
    set index 0
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            set normal($row,$column) 0.0
        }
    }
    for {set k 0} {$k < $points} {incr k} {
        set t [expr {$start + $k * $step}]
        set value [interpolate $times $values index $t]
        set phase [expr {2.0 * $pi * $frequency * ($t - $start)}]
        set basis [list 1.0 [expr {($t - $start) / $span}] [expr {sin($phase)}] [expr {cos($phase)}] $value]
        for {set row 0} {$row < 4} {incr row} {
            for {set column 0} {$column < 5} {incr column} {
                set normal($row,$column) [expr {$normal($row,$column) + [lindex $basis $row] * [lindex $basis $column]}]
            }
        }
    }

    # Solve the normal equations by elimination with partial pivoting
    for {set pivot 0} {$pivot < 4} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < 4} {incr row} {
            if {abs($normal($row,$pivot)) > abs($normal($best,$pivot))} {
                set best $row
            }
        }
        if {abs($normal($best,$pivot)) < 1e-12} {
            error "the tone fit is singular; the window needs more points or a longer span"
        }
        for {set column 0} {$column < 5} {incr column} {
            set swap $normal($pivot,$column)
            set normal($pivot,$column) $normal($best,$column)
            set normal($best,$column) $swap
        }
        for {set row 0} {$row < 4} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$normal($row,$pivot) / $normal($pivot,$pivot)}]
            for {set column $pivot} {$column < 5} {incr column} {
                set normal($row,$column) [expr {$normal($row,$column) - $factor * $normal($pivot,$column)}]
            }
        }
    }
    set sine [expr {$normal(2,4) / $normal(2,2)}]
    set cosine [expr {$normal(3,4) / $normal(3,3)}]
    return [expr {hypot($sine, $cosine)}]
}

# Largest distance from the final value after a switch
proc measure::excursion {times values switch} {
    set final [lindex $values end]
    set worst 0.0
    foreach t $times value $values {
        if {$t >= $switch && abs($value - $final) > $worst} {
            set worst [expr {abs($value - $final)}]
        }
    }
    return [dict create excursion $worst final $final]
}

# Settling of the half peak-to-peak swing over a sliding period after a switch
proc measure::envelope_settle {times values switch period tolerance} {
    set count [llength $times]
    if {$count < 3 || $count != [llength $values]} {
        error "a settling record needs matching time and value columns"
    }
    if {$switch < [lindex $times 0] + $period || $switch + 2.0 * $period > [lindex $times end]} {
        error "the switch at $switch s leaves less than a period on either side of the record"
    }

    # Slide a one-period window, ending at each sample from the switch on
    set envelopes {}
    set start 0
    for {set k 0} {$k < $count} {incr k} {
        set t [lindex $times $k]
        if {$t < $switch} {
            continue
        }
        while {[lindex $times $start] < $t - $period} {
            incr start
        }
        set window [lrange $values $start $k]
        set swing [expr {0.5 * ([tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window])}]
        lappend envelopes [list $t $swing]
    }
    set final [lindex $envelopes end 1]
    set outside $switch
    foreach pair $envelopes {
        lassign $pair t swing
        if {abs($swing - $final) > $tolerance} {
            set outside $t
        }
    }
    return [dict create settle [expr {$outside - $switch}] final $final]
}

# Time after a release that a one-period trailing average of a tone of this amplitude, starting on its
# rising zero crossing, stays beyond the tolerance with a perfect circuit; zero if it never leaves it
proc measure::window_bound {amplitude period tolerance} {
    foreach value [list $amplitude $period $tolerance] {
        if {![is_number $value] || $value <= 0} {
            error "'$value' is not a positive number"
        }
    }

    # The average is A (1 - cos 2 pi t / T) / 2 pi, beyond the band while the cosine is below this
    set pi [expr {acos(-1.0)}]
    set limit [expr {1.0 - 2.0 * $pi * $tolerance / $amplitude}]
    if {$limit <= -1.0} {
        return 0.0
    }
    return [expr {$period * (1.0 - acos($limit) / (2.0 * $pi))}]
}
