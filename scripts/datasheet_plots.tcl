# Datasheet plots with gnuplot

namespace eval plot {
    variable colours {#1f5fa8 #c0392b #2e8b57 #d68910 #7d3c98 #555555}
}

proc plot::write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc plot::colour {index} {
    variable colours
    return [lindex $colours [expr {$index % [llength $colours]}]]
}

proc plot::header {output width height} {
    return [join [list \
        "set terminal png size $width,$height font \"DejaVuSans,9\"" \
        "set output \"$output\"" \
        "set grid" \
        "set key top left opaque"] \n]
}

# Gain against code at both step ends, one colour a corner
proc plot::gain {folder tables} {
    set series {}
    set index 0
    dict for {corner table} $tables {
        foreach word {0 7} point {7 5} {
            set data [file join $folder gain_${corner}_w$word.dat]
            write_data $data [lmap code [lsort -integer [dict keys [dict get $table $word]]] {
                list $code [dict get $table $word $code]
            }]
            lappend series "\"$data\" using 1:2 with linespoints lw 1.5 pt $point ps 0.8\
                lc rgb \"[colour $index]\" title \"$corner, step word $word\" noenhanced"
        }
        incr index
    }
    return [join [list [header [file join $folder datasheet_gain.png] 680 420] \
        "set xlabel \"gain code\"" "set ylabel \"gain at 1 MHz (dB)\"" \
        "set xrange \[-0.5:15.5\]" "set xtics 1" \
        "plot [join $series ", \\\n    "]"] \n]
}

# Response at code 15 and step word 7, one line a corner
proc plot::passband {folder responses} {
    set series {}
    set index 0
    dict for {corner path} $responses {
        set data [file join $folder passband_$corner.dat]
        write_data $data [measure::read_rows $path 2]
        lappend series "\"$data\" using 1:2 with lines lw 1.5 lc rgb \"[colour $index]\" title \"$corner\" noenhanced"
        incr index
    }
    return [join [list [header [file join $folder datasheet_passband.png] 680 420] \
        "set key bottom center" \
        "set xlabel \"frequency (Hz)\"" "set ylabel \"differential gain (dB)\"" \
        "set logscale x" "set xrange \[1e3:1e9\]" "set yrange \[0:50\]" "set format x \"10^{%L}\"" \
        "plot [join $series ", \\\n    "]"] \n]
}

# Model against transistors at 1 MHz, and their difference, one colour a corner
proc plot::model {folder comparisons} {
    set curves {}
    set differences {}
    set index 0
    dict for {corner pair} $comparisons {
        lassign $pair model transistor
        foreach word {0 7} point {7 5} {
            set rows {}
            set gaps {}
            foreach code [lsort -integer [dict keys [dict get $transistor $word]]] {
                set measured [dict get $transistor $word $code]
                set modelled [dict get $model $word $code]
                lappend rows [list $code $modelled $measured]
                lappend gaps [list $code [expr {$modelled - $measured}]]
            }
            set data [file join $folder model_${corner}_w$word.dat]
            write_data $data $rows
            set gap_data [file join $folder model_gap_${corner}_w$word.dat]
            write_data $gap_data $gaps
            set style "lc rgb \"[colour $index]\""
            lappend curves "\"$data\" using 1:2 with lines lw 1.5 $style notitle" \
                "\"$data\" using 1:3 with points pt $point ps 0.8 $style notitle"
            lappend differences "\"$gap_data\" using 1:2 with linespoints lw 1.5 pt $point ps 0.8 $style\
                title \"$corner, step word $word\" noenhanced"
        }
        incr index
    }
    return [join [list [header [file join $folder datasheet_model.png] 680 620] \
        "set multiplot layout 2,1" "set xrange \[-0.5:15.5\]" "set xtics 1" "set xlabel \"gain code\"" \
        "set title \"Gain at 1 MHz, model (lines) and transistors (points)\"" \
        "set ylabel \"gain (dB)\"" \
        "plot [join $curves ", \\\n    "]" \
        "set title \"Model minus transistors\"" "set ylabel \"difference (dB)\"" \
        "set yrange \[*<-0.4:0.4<*\]" "set key outside right" \
        "plot [join $differences ", \\\n    "], \\\n    0.3 with lines dt 2 lc rgb \"black\" title \"limit\",\
            -0.3 with lines dt 2 lc rgb \"black\" notitle" \
        "unset multiplot"] \n]
}

# One-period moving average of a record as time and level pairs, from where a whole period lies behind
proc plot::average {times values period} {
    set result {}
    foreach t $times average [measure::moving_average $times $values $period] {
        if {$average ne {}} {
            lappend result [list $t $average]
        }
    }
    return $result
}

# At most about 800 points of a level in us and mV, from a time origin and against a final value
proc plot::level_rows {level origin final} {
    set thin [expr {max(1, [llength $level] / 800)}]
    set rows {}
    set k 0
    foreach pair $level {
        if {$k % $thin == 0} {
            lappend rows [list [expr {1e6 * ([lindex $pair 0] - $origin)}] [expr {1e3 * ([lindex $pair 1] - $final)}]]
        }
        incr k
    }
    return $rows
}

# Output level (tone averaged out) and vcn after a gain change, each against its final value
proc plot::settling {folder records switch period tolerance} {
    set band [expr {1e3 * $tolerance}]
    set output_series {}
    set vcn_series {}
    set index 0
    foreach {label path} $records {
        set times {}; set output {}; set vcn {}
        foreach row [measure::read_rows $path 4] {
            lassign $row t o b c
            lappend times $t; lappend output $o; lappend vcn $c
        }
        set level [average $times $output $period]
        set data [file join $folder settle_output_$index.dat]
        write_data $data [level_rows $level $switch [lindex $level end 1]]
        lappend output_series "\"$data\" using 1:2 with lines lw 1.5 lc rgb \"[colour $index]\" title \"$label\" noenhanced"

        set final [lindex $vcn end]
        set rows {}
        set thin [expr {max(1, [llength $times] / 800)}]
        set k 0
        foreach t $times value $vcn {
            if {$k % $thin == 0} {
                lappend rows [list [expr {1e6 * ($t - $switch)}] [expr {1e3 * ($value - $final)}]]
            }
            incr k
        }
        set data [file join $folder settle_vcn_$index.dat]
        write_data $data $rows
        lappend vcn_series "\"$data\" using 1:2 with lines lw 1.5 lc rgb \"[colour $index]\" title \"$label\" noenhanced"
        incr index
    }
    return [join [list [header [file join $folder datasheet_settling.png] 680 560] \
        "set multiplot layout 2,1" "set key top right" \
        "set xlabel \"time after the gain word changes (us)\"" \
        "set ylabel \"output level minus final (mV)\"" \
        "set xrange \[-2:60\]" "set yrange \[-30:30\]" \
        "plot [join $output_series ", \\\n    "], \\\n    $band with lines lc rgb \"black\" title \"settling band\",\
            -$band with lines lc rgb \"black\" notitle" \
        "set ylabel \"vcn minus final (mV)\"" "set autoscale y" "set xrange \[-1:10\]" \
        "plot [join $vcn_series ", \\\n    "]" \
        "unset multiplot"] \n]
}

# Output level after the same gain change without and with settle, each against its final value
proc plot::modes {folder records switch release period tolerance} {
    set band [expr {1e3 * $tolerance}]
    set series {}
    set index 0
    set end 0.0
    foreach path $records label {"settle low (gain_step)" "settle held (fast_settle_far)"} {
        set times {}
        set output {}
        foreach row [measure::read_rows $path 2] {
            lappend times [lindex $row 0]
            lappend output [lindex $row 1]
        }
        set level [average $times $output $period]
        set end [expr {max($end, 1e6 * [lindex $times end])}]
        set data [file join $folder modes_$index.dat]
        write_data $data [level_rows $level 0.0 [lindex $level end 1]]
        lappend series "\"$data\" using 1:2 with lines lw 1.5 lc rgb \"[colour $index]\" title \"$label\" noenhanced"
        incr index
    }
    set change [format %g [expr {1e6 * $switch}]]
    set freed [format %g [expr {1e6 * $release}]]
    return [join [list [header [file join $folder datasheet_modes.png] 680 360] \
        "set key top right" \
        "set xlabel \"time (us)\"" "set ylabel \"output level minus final (mV)\"" \
        "set xrange \[0:[format %g $end]\]" "set yrange \[*<-10:10<*\]" \
        "set arrow from $change, graph 0 to $change, graph 1 nohead lc rgb \"#888888\"" \
        "set label \"word change\" at $change, graph 0.94 left offset 0.5,0" \
        "set arrow from $freed, graph 0 to $freed, graph 1 nohead lc rgb \"#888888\"" \
        "set label \"settle released\" at $freed, graph 0.86 left offset 0.5,0" \
        "plot [join $series ", \\\n    "], \\\n    $band with lines lc rgb \"black\" title \"settling band\",\
            -$band with lines lc rgb \"black\" notitle"] \n]
}

# Run one gnuplot script, failing on any error it reports
proc plot::run {folder name script} {
    set path [file join $folder $name.gp]
    set handle [open $path w]
    puts $handle $script
    close $handle
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $path: $message"
    }
    if {[regexp -nocase {error|warning} $message]} {
        error "gnuplot complained on $path: $message"
    }
}
