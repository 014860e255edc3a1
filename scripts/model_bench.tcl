# Cerastep model bench

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    namespace import ::measure::read_text ::measure::is_number
    variable root [pwd]
    variable probe_hz 1e6
    variable pole_probe_hz 50e6
    variable corner_probe_hz 20e3
    variable agreement_db 0.02
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    variable compared_words {0 7}
}

proc model::number {text where} {
    if {![is_number $text]} {
        error "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Deck text with the run's variables filled in and the project's own includes inlined, because
# the shared whole-circuit files name their includes under $ROOT.
proc model::expand_deck {path substitutions} {
    variable root
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            set inner [split [expand_deck [file join $root $relative] $substitutions] \n]
            lappend lines "* $relative" {*}[lrange $inner 1 end]
            continue
        }
        lappend lines [string map $substitutions $line]
    }
    return [join $lines \n]
}

# Run one deck in the run folder, failing on any ngspice error or a missing results file
proc model::run_spice {name directory substitutions results} {
    variable root
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set handle [open $deck w]
    puts $handle [expand_deck [file join $root benches $name.sp] $substitutions]
    close $handle
    file delete -force [file join $directory $results]
    puts "model: ngspice $name"
    set start [clock milliseconds]
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [read_text $log]
    set errors [regexp -all -inline -line {^.*(?:[Ee]rror|[Ff]atal|[Aa]borted|singular matrix|too small).*$} $text]
    if {$status || [llength $errors]} {
        puts [join [lrange $errors 0 9] \n]
        error "ngspice $name failed, see $log"
    }
    if {![file exists [file join $directory $results]]} {
        error "ngspice $name wrote no $results, see $log"
    }
    puts [format "model: ngspice %s done in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return [read_text [file join $directory $results]]
}

# Labelled rows of a results file: label followed by a fixed count of numbers
proc model::labelled_rows {text path} {
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set values {}
        foreach field [lrange $fields 1 end] {
            lappend values [number $field "$path line $number"]
        }
        dict lappend rows [lindex $fields 0] $values
    }
    return $rows
}

proc model::row {rows label count path} {
    if {![dict exists $rows $label]} {
        error "$path has no $label line"
    }
    set found [dict get $rows $label]
    if {[llength $found] != 1 || [llength [lindex $found 0]] != $count} {
        error "$path: expected one $label line with $count numbers"
    }
    return [lindex $found 0]
}

# Rows keyed by step word 0..7, each with count numbers after the word
proc model::word_rows {rows label count path} {
    if {![dict exists $rows $label]} {
        error "$path has no $label lines"
    }
    set table [dict create]
    foreach values [dict get $rows $label] {
        if {[llength $values] != $count + 1} {
            error "$path: a $label line has [llength $values] numbers, expected [expr {$count + 1}]"
        }
        set word [expr {int([lindex $values 0])}]
        if {[dict exists $table $word]} {
            error "$path: $label line for step word $word repeated"
        }
        dict set table $word [lrange $values 1 end]
    }
    for {set word 0} {$word < 8} {incr word} {
        if {![dict exists $table $word]} {
            error "$path: no $label line for step word $word"
        }
    }
    return $table
}

# First-order low-pass g / sqrt(1 + (f / fp)^2) through two magnitudes; returns {gain_db pole_hz}
proc model::fit_low_pass {low_hz low_db high_hz high_db} {
    set low [expr {10.0 ** ($low_db / 10.0)}]
    set high [expr {10.0 ** ($high_db / 10.0)}]
    if {$high >= $low} {
        error "no low-pass roll-off between $low_hz Hz ($low_db dB) and $high_hz Hz ($high_db dB)"
    }
    set pole_squared [expr {($low * $low_hz ** 2 - $high * $high_hz ** 2) / ($high - $low)}]
    if {$pole_squared <= 0} {
        error "low-pass fit gives no pole from $low_db dB and $high_db dB"
    }
    set pole [expr {sqrt($pole_squared)}]
    return [list [expr {$low_db + 10.0 * log10(1.0 + ($low_hz / $pole) ** 2)}] $pole]
}

# First-order high-pass g f / sqrt(f^2 + fc^2) through two magnitudes; returns {gain_db corner_hz}
proc model::fit_high_pass {low_hz low_db high_hz high_db} {
    set low [expr {10.0 ** ($low_db / 10.0)}]
    set high [expr {10.0 ** ($high_db / 10.0)}]
    if {$low >= $high} {
        error "no high-pass roll-off between $low_hz Hz ($low_db dB) and $high_hz Hz ($high_db dB)"
    }
    set ratio [expr {$high / $low}]
    set corner_squared [expr {$high_hz ** 2 * $low_hz ** 2 * (1.0 - $ratio) / ($ratio * $low_hz ** 2 - $high_hz ** 2)}]
    if {$corner_squared <= 0} {
        error "high-pass fit gives no corner from $low_db dB and $high_db dB"
    }
    set corner [expr {sqrt($corner_squared)}]
    return [list [expr {$high_db + 10.0 * log10(1.0 + ($corner / $high_hz) ** 2)}] $corner]
}

# Gain and corner of one coupling, averaged over the step words, which move the first cell's
# input capacitance; returns {gain_db corner_hz}
proc model::coupling_fit {rows label path} {
    variable probe_hz
    variable corner_probe_hz
    set table [word_rows $rows $label 2 $path]
    set gain_sum 0.0
    set corner_sum 0.0
    for {set word 0} {$word < 8} {incr word} {
        lassign [dict get $table $word] low_db high_db
        lassign [fit_high_pass $corner_probe_hz $low_db $probe_hz $high_db] gain_db corner_hz
        set gain_sum [expr {$gain_sum + $gain_db}]
        set corner_sum [expr {$corner_sum + $corner_hz}]
    }
    return [list [expr {$gain_sum / 8}] [expr {$corner_sum / 8}]]
}

# Factor by which the settle switch raises a coupling's corner
proc model::settle_ratio {label plain_hz settled_hz} {
    if {$settled_hz <= $plain_hz} {
        error "settle did not raise the corner of $label ($plain_hz Hz open, $settled_hz Hz closed)"
    }
    return [expr {$settled_hz / $plain_hz}]
}

# Differential source resistance from the gain open and into a differential test resistor
proc model::source_ohm {test_ohm open_db loaded_db} {
    if {$loaded_db >= $open_db} {
        error "a test load of $test_ohm Ohm did not lower the gain ($open_db dB, $loaded_db dB)"
    }
    return [expr {$test_ohm * (10.0 ** (($open_db - $loaded_db) / 20.0) - 1.0)}]
}

# Parameter set of one corner from the block runs
proc model::block_parameters {directory substitutions} {
    variable probe_hz
    variable pole_probe_hz

    # Measure the cells at every step word, and with their ground lifted
    set path [file join $directory model_cell.txt]
    set rows [labelled_rows [run_spice model_cell $directory $substitutions model_cell.txt] $path]
    set cells [word_rows $rows cell 2 $path]
    set lifted [word_rows $rows cell_lifted 1 $path]
    set loaded [word_rows $rows cell_loaded 1 $path]
    set lift [lindex [row $rows cell_lift 1 $path] 0]
    set test_ohm [lindex [row $rows cell_test_ohm 1 $path] 0]
    set parameters [dict create]
    dict set parameters cell_current_a [lindex [row $rows cell_current 1 $path] 0]
    for {set word 0} {$word < 8} {incr word} {
        lassign [dict get $cells $word] low_db high_db
        lassign [fit_low_pass $probe_hz $low_db $pole_probe_hz $high_db] gain_db pole_hz
        dict set parameters cell_gain_db_$word $gain_db
        dict set parameters cell_pole_hz_$word $pole_hz
        dict set parameters cell_ground_db_per_v_$word [expr {([dict get $lifted $word] - $low_db) / $lift}]
        dict set parameters cell_out_ohm_$word [source_ohm $test_ohm $low_db [dict get $loaded $word]]
    }

    # Measure the mux in both states, open and into a test load
    set path [file join $directory model_mux.txt]
    set rows [labelled_rows [run_spice model_mux $directory $substitutions model_mux.txt] $path]
    set test_ohm [lindex [row $rows mux_test_ohm 1 $path] 0]
    foreach state {on off} {
        set open_db [lindex [row $rows mux_$state 1 $path] 0]
        dict set parameters mux_${state}_db $open_db
        dict set parameters mux_${state}_ohm [source_ohm $test_ohm $open_db [lindex [row $rows mux_${state}_loaded 1 $path] 0]]
    }

    # Measure the couplings into their first cells, settle open and closed
    set path [file join $directory model_couple.txt]
    set rows [labelled_rows [run_spice model_couple $directory $substitutions model_couple.txt] $path]
    foreach label {couple4 couple2 couple1 out_couple} {
        lassign [coupling_fit $rows $label $path] gain_db corner_hz
        dict set parameters ${label}_db $gain_db
        dict set parameters ${label}_corner_hz $corner_hz
        lassign [coupling_fit $rows ${label}_settle $path] settled_db settled_hz
        set ratio [settle_ratio $label $corner_hz $settled_hz]
        dict set parameters ${label}_settle_ratio $ratio
        puts [format "model: %s corner %.4g Hz, %.4g Hz with settle high (ratio %.2f)" \
                  $label $corner_hz $settled_hz $ratio]
    }
    foreach label {couple4_load_on couple2_load_on couple1_load_on out_couple_load} {
        set table [word_rows $rows $label 1 $path]
        set sum 0.0
        dict for {word load} $table {
            set sum [expr {$sum + $load}]
        }
        dict set parameters ${label}_s [expr {$sum / 8}]
    }
    lassign [row $rows couple_load_off 3 $path] load4 load2 load1
    dict set parameters couple4_load_off_s $load4
    dict set parameters couple2_load_off_s $load2
    dict set parameters couple1_load_off_s $load1

    # Measure the buffer into the filter load, its ground and the ground wiring
    set path [file join $directory model_buffer.txt]
    set rows [labelled_rows [run_spice model_buffer $directory $substitutions model_buffer.txt] $path]
    lassign [row $rows buffer 2 $path] low_db high_db
    lassign [fit_low_pass $probe_hz $low_db $pole_probe_hz $high_db] gain_db pole_hz
    lassign [row $rows buffer_lifted 2 $path] lift lifted_db
    dict set parameters buffer_db $gain_db
    dict set parameters buffer_pole_hz $pole_hz
    dict set parameters buffer_ground_db_per_v [expr {($lifted_db - $low_db) / $lift}]
    dict set parameters buffer_current_a [lindex [row $rows buffer_current 1 $path] 0]
    dict set parameters ground_ohm [lindex [row $rows ground_ohm 1 $path] 0]
    dict set parameters out_cm_v [lindex [row $rows out_cm 1 $path] 0]
    variable loop_nodes [list [lindex [row $rows bias_cascode 1 $path] 0] [lindex [row $rows dac_pass 1 $path] 0]]
    return $parameters
}

proc model::write_parameters {path corner parameters} {
    set handle [open $path w]
    puts $handle "# generator: scripts/model_bench.tcl, block runs at corner $corner"
    puts $handle "corner $corner"
    dict for {key value} $parameters {
        puts $handle [format "%s %.9g" $key $value]
    }
    close $handle
}

# Line of the top level that wires the cells' ground, renamed for the wiring run
proc model::ground_wire {} {
    variable root
    set path [file join $root spice cerastep.spice]
    if {![regexp -line {^Rvss_cells\s+\S+\s+\S+\s+(.+)$} [read_text $path] -> rest]} {
        error "$path has no Rvss_cells line"
    }
    return "Rground_wire wire 0 $rest"
}

# Rows of a whitespace table as {line_number fields}, each with exactly the named columns
proc model::table_rows {path columns} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: expected '$columns', got '$line'"
        }
        lappend rows [list $number $fields]
    }
    return $rows
}

# Strict table of "word code gain_db" rows; every word of words must have all sixteen codes
proc model::read_gains {path words} {
    set gains [dict create]
    foreach row [table_rows $path {word code gain_db}] {
        lassign $row number fields
        set line [join $fields]
        lassign $fields word code gain
        if {![string is integer -strict $word] || ![string is integer -strict $code]} {
            error "$path line $number: word and code must be integers, got '$line'"
        }
        set key [list $word $code]
        if {[dict exists $gains $key]} {
            error "$path line $number: word $word code $code repeated"
        }
        dict set gains $key [number $gain "$path line $number"]
    }
    foreach word $words {
        for {set code 0} {$code < 16} {incr code} {
            if {![dict exists $gains [list $word $code]]} {
                error "$path: no gain for word $word code $code"
            }
        }
    }
    return $gains
}

# Amplitude of the freq_hz component over whole cycles of uniform samples
proc model::single_bin {times values freq_hz} {
    set count [llength $times]
    if {$count < 8 || $count != [llength $values]} {
        error "a single-bin DFT needs eight or more samples, got $count"
    }
    set spacing [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    set cycles [expr {$count * $spacing * $freq_hz}]
    if {$spacing <= 0 || abs($cycles - round($cycles)) > 1e-6 || round($cycles) < 1} {
        error "samples span [format %.6g $cycles] cycles of $freq_hz Hz, not whole cycles"
    }
    set pi [expr {acos(-1.0)}]
    set in_phase 0.0
    set quadrature 0.0
    foreach time $times value $values {
        set phase [expr {2.0 * $pi * $freq_hz * $time}]
        set in_phase [expr {$in_phase + $value * cos($phase)}]
        set quadrature [expr {$quadrature + $value * sin($phase)}]
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / $count}]
}

# Gain of each word pair from "word code time vin vout" samples
proc model::wave_gains {path freq_hz} {
    set samples [dict create]
    foreach row [table_rows $path {word code time vin vout}] {
        lassign $row number fields
        set values {}
        foreach field [lrange $fields 2 end] {
            lappend values [number $field "$path line $number"]
        }
        dict lappend samples [lrange $fields 0 1] $values
    }
    set gains [dict create]
    dict for {key rows} $samples {
        set times {}
        set inputs {}
        set outputs {}
        foreach row $rows {
            lassign $row time input output
            lappend times $time
            lappend inputs $input
            lappend outputs $output
        }
        set input [single_bin $times $inputs $freq_hz]
        set output [single_bin $times $outputs $freq_hz]
        if {$input <= 0 || $output <= 0} {
            error "$path: no signal at word [lindex $key 0] code [lindex $key 1]"
        }
        dict set gains $key [expr {20.0 * log10($output / $input)}]
    }
    return $gains
}

# Worst |model - transistor| over the transistor's points; returns {gap word code}
proc model::worst_gap {model transistor} {
    if {![dict size $transistor]} {
        error "no transistor points to compare"
    }
    set worst -1.0
    set where {}
    dict for {key gain} $transistor {
        if {![dict exists $model $key]} {
            error "the model has no gain for word [lindex $key 0] code [lindex $key 1]"
        }
        set gap [expr {abs([dict get $model $key] - $gain)}]
        if {$gap > $worst} {
            set worst $gap
            set where $key
        }
    }
    return [list $worst {*}$where]
}

proc model::write_gains {path gains} {
    set handle [open $path w]
    foreach key [lsort -command model::compare_keys [dict keys $gains]] {
        puts $handle [format "%d %d %.6f" {*}$key [dict get $gains $key]]
    }
    close $handle
}

proc model::compare_keys {left right} {
    foreach a $left b $right {
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

# Compile the model with its bench and run it with plusargs
proc model::run_icarus {directory arguments} {
    variable root
    set binary [file join $directory model_sweep.vvp]
    set sources [list [file join $root model cerastep_model.sv] [file join $root rtl cerastep_ctrl.sv] \
                     [file join $root model model_sweep_tb.sv]]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources} message]} {
        error "iverilog failed: $message"
    }
    set log [file join $directory model_sweep.log]
    set status [catch {exec vvp -n $binary {*}$arguments >& $log} message]
    set text [read_text $log]
    if {$status || [regexp -line {^(FATAL|ERROR|VVP ERROR)} $text]} {
        puts $text
        error "the model run failed, see $log"
    }
}

proc model::main {} {
    global env
    variable root
    variable probe_hz
    variable agreement_db
    variable compared_words

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; run the bench through signoff"
        }
    }
    set directory $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set start [clock milliseconds]

    # Give every ngspice run of the bench one thread and the kit's settings
    set handle [open [file join $directory .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $handle
    set substitutions [list \$SIGNOFF_HEADER $env(SIGNOFF_HEADER) \$SIGNOFF_NETLIST $env(SIGNOFF_NETLIST) \
                           \$PDK_ROOT $pdk_root \$ROOT $root \$GROUND_WIRE [ground_wire]]
    cd $directory

    # Measure the blocks and write the parameter file
    set parameters [block_parameters $directory $substitutions]
    set params [file join $directory params.txt]
    write_parameters $params $corner $parameters
    puts "model: wrote $params"

    # Run the model over every word pair
    puts "model: Icarus time-domain run, 8 step words x 16 codes"
    run_icarus $directory [list +params=$params +wave=[file join $directory model_wave.txt] \
                               +response=[file join $directory model_response.txt]]
    set model [wave_gains [file join $directory model_wave.txt] $probe_hz]
    set response [dict create]
    foreach row [table_rows [file join $directory model_response.txt] {word code response_db gain_db}] {
        lassign $row number fields
        lassign $fields word code level pin
        dict set response [list $word $code] [number $level "model_response.txt line $number"]
        if {abs($level - [number $pin "model_response.txt line $number"]) > 1e-6} {
            error "gain_db $pin differs from response_db $level at word $word code $code"
        }
    }
    lassign [worst_gap $response $model] spread word code
    puts [format "model: time domain against response_db, worst %.4f dB at word %d code %d" $spread $word $code]
    if {$spread > $agreement_db} {
        error "the time-domain gain departs from response_db by more than $agreement_db dB"
    }
    write_gains [file join $directory model_gains.txt] $model
    set model [read_gains [file join $directory model_gains.txt] {0 1 2 3 4 5 6 7}]

    # Simulate the whole circuit at both step ends
    variable loop_nodes
    lappend substitutions \$BIAS_CASCODE_V [lindex $loop_nodes 0] \$DAC_PASS_V [lindex $loop_nodes 1]
    run_spice model_chain $directory $substitutions transistor_gains.txt
    set transistor [read_gains [file join $directory transistor_gains.txt] $compared_words]

    # Compare
    lassign [worst_gap $model $transistor] error_db word code
    puts [format "model: worst gap at word %d code %d, model %.3f dB, transistors %.3f dB" $word $code \
              [dict get $model [list $word $code]] [dict get $transistor [list $word $code]]]
    puts [format "model: corner %s done in %.0f s" $corner [expr {([clock milliseconds] - $start) / 1000.0}]]
    puts [format "error_db = %.4f" $error_db]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
