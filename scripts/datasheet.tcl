# Cerastep datasheet from sign-off runs

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts datasheet_read.tcl]
source [file join $root scripts datasheet_plots.tcl]

set usage "usage: tclsh scripts/datasheet.tcl ?-config FILE? ?-core-config FILE? ?-pending FILE? ?-out FOLDER?\
    ?RUN? ?CORE? ?SWEEP?"
set options [dict create -config [file join $root signoff cerastep.toml] \
    -core-config [file join $root signoff pga_group4.toml] -pending [file join $root signoff pending] \
    -out [file join $root doc]]
set folders {}
for {set k 0} {$k < [llength $argv]} {incr k} {
    set word [lindex $argv $k]
    if {[dict exists $options $word] && $k + 1 < [llength $argv]} {
        dict set options $word [lindex $argv [incr k]]
    } elseif {[string index $word 0] eq "-"} {
        puts stderr $usage
        exit 2
    } else {
        lappend folders $word
    }
}
if {[llength $folders] > 3} {
    puts stderr $usage
    exit 2
}
set defaults [lmap folder {cerastep pga_group4} {file join $root build signoff $folder}]
lappend defaults [file join $root build model_sweep]
lassign [concat $folders [lrange $defaults [llength $folders] end]] run_folder core_folder sweep_folder

# Paths as the reader would type them from the project's root
proc shown {path} {
    global root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $full
}

proc say {text} {
    puts "datasheet: $text"
}

proc number {value digits} {
    return [format "%.${digits}f" $value]
}

proc words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] ", "] and [lindex $items end]"
}

proc mean_sigma {numbers} {
    set count [llength $numbers]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set sum 0.0
    foreach value $numbers {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
    return [list $mean $sigma]
}

proc table {header lines} {
    set text [list "| [join $header " | "] |" "|[string repeat ---| [llength $header]]"]
    foreach line $lines {
        lappend text "| [join $line " | "] |"
    }
    return [join $text \n]
}

# Folder of one bench at one corner or sample, as signoff names it
proc bench_folder {bench where} {
    global run_folder
    set folder [file join $run_folder spec $bench [regsub -all {[^\w.+-]} $where _]]
    if {![file isdirectory $folder]} {
        error "the run has no folder [shown $folder]"
    }
    return $folder
}

# Whether a bench ran, was left out while its rows are pending, or is missing
proc bench_built {bench rows} {
    global run_folder pending
    if {[file isdirectory [file join $run_folder spec $bench]]} {
        return 1
    }
    foreach row $rows {
        if {![sheet::row_pending $pending cerastep $row]} {
            error "the run has no [shown [file join $run_folder spec $bench]], and row $row is not pending"
        }
    }
    return 0
}

proc status_in {statuses row} {
    if {[dict exists $statuses $row]} {
        return [dict get $statuses $row]
    }
    return "not judged"
}

proc status {row} {
    global statuses pending
    if {[dict exists $statuses $row]} {
        return [dict get $statuses $row]
    }
    if {[sheet::row_pending $pending cerastep $row]} {
        return pending
    }
    return "not judged"
}

# Limit of a row, or a dash for a pending row that the configuration does not define yet
proc row_limit {row} {
    global row_entries pending
    if {![dict exists $row_entries $row] && [sheet::row_pending $pending cerastep $row]} {
        return "-"
    }
    return [sheet::limit $row_entries $row]
}

# One line of figures by corner, each corner taken from the first row that has a value there
proc row_line {label rows digits} {
    global values corners row_entries pending
    set limits [lsort -unique [lmap row $rows {row_limit $row}]]
    if {[llength $limits] > 1} {
        set limits [lmap row $rows {string cat "$row " [row_limit $row]}]
    }
    set line [list $label [join $rows ", "] [join $limits ", "]]
    foreach row $rows {
        if {![dict exists $values $row] && ![sheet::row_pending $pending cerastep $row]} {
            error "spec/values.csv has no row $row, and it is not pending"
        }
    }
    foreach corner $corners {
        set cell "-"
        foreach row $rows {
            if {![catch {sheet::value $values $row $corner} value]} {
                set cell [number $value $digits]
                break
            }
        }
        lappend line $cell
    }
    lappend line [join [lsort -unique [lmap row $rows {status $row}]] "; "]
    return $line
}

# One line of figures by corner from the benches' own logs
proc log_line {label bench log name digits} {
    global corners
    set line [list $label "" ""]
    foreach corner $corners {
        lappend line [number [sheet::figure [file join [bench_folder $bench $corner] $log] $name] $digits]
    }
    lappend line ""
    return $line
}

# Corners and samples of a row, none for a pending row that did not run
proc row_places {row} {
    global values pending
    if {![dict exists $values $row] && [sheet::row_pending $pending cerastep $row]} {
        return {}
    }
    return [sheet::places $values $row]
}

# One line of a bench's own figures at the corners where a row runs, a dash elsewhere
proc row_log_line {label bench log name digits row} {
    global corners
    set places [row_places $row]
    set line [list $label "" ""]
    foreach corner $corners {
        if {$corner in $places} {
            lappend line [number [sheet::figure [file join [bench_folder $bench $corner] $log] $name] $digits]
        } else {
            lappend line "-"
        }
    }
    lappend line ""
    return $line
}

# Statistics of mismatch samples: label, bench, count, mean, sigma, least, greatest, row, limit, status
proc sample_lines {sample_figures items} {
    global row_entries
    set lines {}
    foreach {label key row digits} $items {
        set numbers [dict get $sample_figures $key]
        lassign [mean_sigma $numbers] mean sigma
        set limit [expr {$row eq "" ? "" : [sheet::limit $row_entries $row]}]
        set state [expr {$row eq "" ? "" : [status $row]}]
        lappend lines [list $label [lindex [split $key .] 0] [llength $numbers] [number $mean $digits] \
            [number $sigma $digits] [number [tcl::mathfunc::min {*}$numbers] $digits] \
            [number [tcl::mathfunc::max {*}$numbers] $digits] $row $limit $state]
    }
    return $lines
}

# Frequencies where a response falls 3 dB below its peak, on either side; "" where the sweep ends first
proc band_edges {response} {
    set peak [tcl::mathfunc::max {*}[lmap point $response {lindex $point 1}]]
    set level [expr {$peak - 3.0}]
    set top [lsearch -exact -real -index 1 $response $peak]
    set edges {}
    foreach direction {-1 1} {
        set edge ""
        for {set k $top} {$k + $direction >= 0 && $k + $direction < [llength $response]} {incr k $direction} {
            lassign [lindex $response $k] f0 g0
            lassign [lindex $response [expr {$k + $direction}]] f1 g1
            if {$g1 < $level} {
                set share [expr {($g0 - $level) / ($g0 - $g1)}]
                set edge [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
                break
            }
        }
        lappend edges $edge
    }
    return $edges
}

# Level step that a tone restarted at the release leaves, A times the couplings' corners in the path over f
proc tone_step_line {label period} {
    global corners parameters
    set line [list $label "" ""]
    set places [row_places fast_settle_corners]
    foreach corner $corners {
        if {$corner ni $places || ![info exists parameters] || ![dict exists $parameters $corner]} {
            lappend line "-"
            continue
        }
        set tone [sheet::figure [file join [bench_folder fast_settle $corner] post.log] tone_mv]
        set sum 0.0
        foreach {key count} {couple4_corner_hz 3 couple2_corner_hz 1 couple1_corner_hz 1 out_couple_corner_hz 1} {
            if {![dict exists $parameters $corner $key]} {
                error "the model parameters of $corner have no $key"
            }
            set sum [expr {$sum + $count * [dict get $parameters $corner $key]}]
        }
        lappend line [number [expr {$tone * $sum * $period}] 2]
    }
    lappend line ""
    return $line
}

proc corner_header {} {
    global corners
    return [list Figure Row Limit {*}$corners Status]
}

if {[catch {
    say "reading [shown $run_folder], [shown $core_folder] and [shown $sweep_folder]"
    foreach folder [list $run_folder $core_folder] {
        if {![file isdirectory $folder]} {
            error "there is no run folder [shown $folder]"
        }
    }
    set config_text [sheet::read_text [dict get $options -config]]
    set row_entries [sheet::read_rows [dict get $options -config]]
    set pending [sheet::read_pending [dict get $options -pending]]
    set values [sheet::read_values [file join $run_folder spec values.csv]]
    set report [sheet::read_json [file join $run_folder report.json]]
    set statuses [sheet::statuses $report]
    set core_values [sheet::read_values [file join $core_folder spec values.csv]]
    set core_report [sheet::read_json [file join $core_folder report.json]]
    set core_entries [sheet::read_rows [dict get $options -core-config]]
    set core_statuses [sheet::statuses $core_report]

    # Corners in the order of the run, and their conditions from the sweep decks
    set corners {}
    dict for {row entries} $values {
        foreach entry $entries {
            set where [lindex $entry 0]
            if {![string match "* sample *" $where] && $where ni $corners} {
                lappend corners $where
            }
        }
    }
    set corner_lines {}
    foreach corner $corners {
        set conditions [sheet::corner_conditions [file join [bench_folder sweep $corner] run.sp]]
        dict with conditions {
            lappend corner_lines [list $corner $process "$vdd V" "$temp C" $res $cap]
        }
    }

    # Blocks simulated from extraction and from schematics, from the run's own netlists
    set extracted {}
    set schematic {}
    foreach path [lsort [glob -nocomplain -directory [file join $run_folder netlists] *.spice]] {
        set text [sheet::read_text $path]
        set names [lmap {- name} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} $text] {
            if {[string match sky130_* $name]} continue
            set name
        }]
        if {[string match *.schematic.spice $path]} {
            lappend schematic {*}$names
        } elseif {[string match "*extracted*" [lindex [split $text \n] 0]]} {
            lappend extracted {*}$names
        } else {
            error "[shown $path] is neither a schematic nor an extracted netlist"
        }
    }
    set extracted [lsort -unique $extracted]
    set schematic [lsort -unique $schematic]
    if {![llength $extracted] && ![llength $schematic]} {
        error "[shown [file join $run_folder netlists]] holds no netlist"
    }
    set labelled [dict create]
    dict for {row entries} $values {
        foreach label [lsort -unique [lmap entry $entries {lindex $entry 3}]] {
            dict lappend labelled $label $row
        }
    }

    # Every row's bench folder must print the row's figure
    dict for {row entries} $values {
        if {![dict exists $row_entries $row figure]} {
            error "spec/values.csv has row $row, which [dict get $options -config] does not define"
        }
        lassign [split [dict get $row_entries $row figure] .] bench name
        foreach entry $entries {
            set folder [bench_folder $bench [lindex $entry 0]]
            set logs [lmap log {post.log run.log command.log} {
                if {[file exists [file join $folder $log]]} {file join $folder $log} else continue
            }]
            set found 0
            foreach log $logs {
                if {![catch {sheet::figure $log $name} message]} {
                    set found 1
                } elseif {![string match "* prints no *" $message]} {
                    error $message
                }
            }
            if {!$found} {
                error "[shown $folder] prints no value of $name for row $row"
            }
        }
    }

    # Sweep, passband and two-tone figures by corner
    set gain_tables [dict create]
    set passbands [dict create]
    foreach corner $corners {
        dict set gain_tables $corner [sheet::gain_table [file join [bench_folder sweep $corner] gains.txt] {0 7}]
        set path [file join [bench_folder passband $corner] passband.txt]
        measure::read_rows $path 2
        dict set passbands $corner $path
    }

    # Mismatch samples from their own folders
    set sample_figures [dict create]
    foreach {bench row log names} {
        mismatch mismatch_step_error post.log {range_w7_db mean_step_w7_db linearity_db step_error_db monotonic}
        mismatch mismatch_offset run.log {offset_mv}
        range range_mismatch post.log {range_w0_db range_w7_db range_error_pct}
        gain_step gain_step_settle post.log {settle_us vbn_dip_pct vcn_move_mv}
    } {
        foreach where [sheet::places $values $row] {
            set figures [sheet::figures [file join [bench_folder $bench $where] $log] $names]
            dict for {name value} $figures {
                dict lappend sample_figures $bench.$name $value
            }
            if {$log eq "post.log"} {
                dict lappend sample_figures $bench.samples $where
            }
        }
    }

    # Settling records of every corner and of the slowest mismatch sample
    if {![regexp {settle_figures\.tcl\s+(\S+)\s+(\S+)\s+(\S+)} $config_text -> switch period tolerance]
            || ![sheet::is_number $switch] || ![sheet::is_number $period] || ![sheet::is_number $tolerance]} {
        error "[dict get $options -config] gives gain_step no settling script with its switch time, period and tolerance"
    }
    set settle_lines {}
    set settle_records {}
    set slowest {}
    set slowest_time -1
    foreach where [sheet::places $values gain_step_settle] {
        set time [sheet::value $values gain_step_settle $where]
        if {$time > $slowest_time} {
            set slowest $where
            set slowest_time $time
        }
    }
    set changes {step_0_0 {0 to 15} {0.3 V} step_0_1 {7 to 8} {0.3 V}
        step_1_0 {0 to 15} {vdd - 0.3 V} step_1_1 {7 to 8} {vdd - 0.3 V}}
    foreach where [concat [sheet::places $values gain_step_settle_corners] [list $slowest]] {
        set folder [bench_folder gain_step $where]
        set text [sheet::read_text [file join $folder post.log]]
        foreach {record change common} $changes {
            if {![regexp "$record\\.txt: output settles in (\\S+) us, vbn moves (\\S+)%, vcn moves (\\S+) mV" \
                    $text -> settle dip move] || ![sheet::is_number $settle] || ![sheet::is_number $dip]
                    || ![sheet::is_number $move]} {
                error "[shown [file join $folder post.log]] has no figures of $record.txt"
            }
            lappend settle_lines [list $where $change $common $settle $dip $move]
        }
        lappend settle_records $where [file join $folder step_0_0.txt]
    }

    # Power-down and fast-settling benches, or their pending rows
    set pd_built [bench_built pd_current {pd_current_typical pd_current_corners}]
    set wake_built [bench_built wake_up {wake_up}]
    set fast_built [bench_built fast_settle {fast_settle fast_settle_corners fast_settle_offset \
        fast_settle_offset_corners}]
    set far_built [bench_built fast_settle_far {fast_settle_far fast_settle_far_peak}]
    if {$wake_built && (![regexp {wake_figures\.tcl\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $config_text \
            -> - - wake_tolerance wake_gain_db] || ![sheet::is_number $wake_tolerance]
            || ![sheet::is_number $wake_gain_db])} {
        error "[dict get $options -config] gives wake_up no figure script with its pd fall, period and tolerances"
    }
    set captures {}
    set fast_period 0
    if {$fast_built} {
        if {![regexp {release_figures\.tcl\s+settle\s+(\S+)\s+(\S+)} $config_text -> fast_period fast_tolerance]
                || ![sheet::is_number $fast_period] || ![sheet::is_number $fast_tolerance]} {
            error "[dict get $options -config] gives fast_settle no release script with its period and tolerance"
        }
        foreach where [row_places fast_settle] {
            dict for {name value} [sheet::figures [file join [bench_folder fast_settle $where] post.log] \
                    {settle_us settle_peak_us capture_mv offset_us}] {
                dict lappend sample_figures fast_settle.$name $value
            }
            dict lappend sample_figures fast_settle.samples $where
        }
        foreach where [row_places fast_settle_corners] {
            lappend captures [sheet::figure [file join [bench_folder fast_settle $where] post.log] capture_mv]
        }
        if {[dict exists $sample_figures fast_settle.capture_mv]} {
            lappend captures {*}[dict get $sample_figures fast_settle.capture_mv]
        }
    }
    set far_captures {}
    if {$far_built} {
        if {![regexp {release_figures\.tcl\s+far\s+(\S+)\s+(\S+)\s+(\S+)} $config_text \
                -> - far_tolerance far_release] || ![sheet::is_number $far_tolerance]
                || ![sheet::is_number $far_release]} {
            error "[dict get $options -config] gives fast_settle_far no release script with its release times"
        }
        foreach where [row_places fast_settle_far] {
            lappend far_captures [sheet::figure [file join [bench_folder fast_settle_far $where] post.log] capture_mv]
        }

        # Plot the plain change beside the held one at tt, both from 0 to 15 at an input common mode of 0.3 V
        set modes_records [list [file join [bench_folder gain_step tt] step_0_0.txt] \
            [file join [bench_folder fast_settle_far tt] far_0_0_0.txt]]
    }

    # Block benches by corner
    set block_lines {}
    foreach {label bench log name digits} {
        "bias settling after the supply ramp (us)" startup run.log settle_us 2
        "loop crossover (MHz)" loop run.log crossover_hz 0
        "loop gain at 1 kHz (dB)" loop run.log loop_gain_1khz_db 1
        "dV at step word 0 (mV)" step_dac run.log dv0_mv 1
        "dV at step word 7 (mV)" step_dac run.log dv7_mv 1
    } {
        set line [log_line $label $bench $log $name $digits]
        if {$name eq "crossover_hz"} {
            set line [lmap cell $line {
                if {[sheet::is_number $cell]} {number [expr {$cell / 1e6}] 2} else {set cell}
            }]
        }
        lappend block_lines $line
    }

    # Model runs, or their pending rows
    set model_built [bench_built model {model_agreement}]
    set comparisons [dict create]
    set parameters [dict create]
    set sweeps [dict create]
    if {$model_built} {
        foreach corner [sheet::places $values model_agreement] {
            set folder [bench_folder model $corner]
            dict set comparisons $corner [list \
                [sheet::gain_table [file join $folder model_gains.txt] {0 1 2 3 4 5 6 7}] \
                [sheet::gain_table [file join $folder transistor_gains.txt] {0 7}]]
            dict set parameters $corner [sheet::read_parameters [file join $folder params.txt]]
            sheet::figure [file join $folder command.log] error_db
            set path [file join $sweep_folder $corner.txt]
            if {![file isdirectory $sweep_folder]} {
                error "there is no model sweep folder [shown $sweep_folder]; make model-sweep writes it"
            }
            dict set sweeps $corner [sheet::model_sweep $path 1e6]
        }
    }

    # Logic and flow rows, or their pending rows
    bench_built logic {logic_bench logic_reset}
    set flow_built [bench_built flow {flow_setup flow_hold flow_violations}]
    set word_rate ""
    if {$flow_built} {
        set flow_where [lindex [sheet::places $values flow_setup] 0]
        set flow_log [file join [bench_folder flow $flow_where] command.log]
        set constraints [file join $root flow cerastep_ctrl.sdc]
        if {![catch {sheet::figure $flow_log word_rate_mhz} rate]} {
            set word_rate [number $rate 1]
            set rate_source "flow bench of `signoff run signoff/cerastep.toml`"
        } elseif {![string match "* prints no *" $rate]} {
            error $rate
        } elseif {[file exists $constraints]} {
            if {![regexp -line {^\s*set\s+word_period\s+(\S+)} [sheet::read_text $constraints] -> period_ns]
                    || ![sheet::is_number $period_ns] || $period_ns <= 0} {
                error "[shown $constraints] sets no word_period in ns"
            }
            set word_rate [number [expr {1e3 / $period_ns}] 1]
            set rate_source "the load clock of [shown $constraints], which the flow bench times"
        }
    }

    # Drawn core
    set core_checks {}
    foreach check {drc lvs pex faults} {
        if {![dict exists $core_report checks $check items]} {
            error "[shown $core_folder]/report.json has no $check check"
        }
        foreach item [dict get $core_report checks $check items] {
            lappend core_checks [list $check [dict get $item name] [dict get $item status] [dict get $item text]]
        }
    }
    if {![dict exists $core_report figures pga_group4.area_um2]} {
        error "[shown $core_folder]/report.json has no area of pga_group4"
    }
    set core_area [dict get $core_report figures pga_group4.area_um2]
    set core_places [sheet::places $core_values section_gain]

    # Write the document and the plots to a staging folder
    set staging [file join $root build datasheet staging]
    file delete -force $staging
    file mkdir $staging
    set run_shown [shown $run_folder]
    set core_shown [shown $core_folder]
    set sweep_shown [shown $sweep_folder]
    set verdict [dict get $report verdict]
    set core_verdict [dict get $core_report verdict]

    set doc {}
    lappend doc "<!-- Generated by make datasheet (scripts/datasheet.tcl) from $run_shown, $core_shown and\
        $sweep_shown. Edit the generator, not this file. -->" ""
    lappend doc "# Cerastep programmable-gain amplifier" ""
    lappend doc "Cerastep is a programmable-gain amplifier for the analog baseband of a software-defined radio\
        receiver, on SKY130 from a 1.62 to 1.98 V supply. A 4-bit gain word selects sixteen dB-linear\
        codes, and a 3-bit step word sets the gain of every code step from 2 dB (step word 0) to 3 dB\
        (step word 7), so the range is 30 to 45 dB. The bandwidth at maximum gain is more than 20 MHz." ""
    lappend doc "Fifteen identical nMOS-only gain cells form five sections (S8a, S8b, S4, S2 and S1, with 4,\
        4, 4, 2 and 1 cells). Bit 3 of the gain word enables S8a and S8b, bit 2 enables S4, bit 1 S2 and\
        bit 0 S1. A section that is off is bypassed by its mux and draws no current, so supply power\
        rises with the code. Each section is AC-coupled at its input, and a source-follower buffer drives\
        the output. The step DAC sets the cells' control voltage vcn from the reference input vref." ""

    lappend doc "## Ports" ""
    lappend doc [table {Port Direction Description} {
        {{vdd, vss} supply {1.62 to 1.98 V}}
        {{inp, inn} input {differential input, AC-coupled by the first enabled section}}
        {{outp, outn} output {buffered differential output}}
        {vref input {1.20 V reference, gate load only}}
        {{gain3 to gain0} input {gain word, CMOS levels}}
        {{step2 to step0} input {step word, CMOS levels: 0 gives 2 dB and 7 gives 3 dB per code}}
        {load input {word latches are transparent while load is high and hold while it is low}}
        {rst_n input {asynchronous clear, active low, to gain code 0 and step word 0}}
        {pd input {power-down, active high. Every section is bypassed and the analog blocks draw no current,\
            while the word latches keep their contents}}
        {settle input {fast settling, active high. A switched resistor across the two outputs of each coupling\
            raises its differential corner, so offset steps decay quickly}}
    }] ""

    lappend doc "## Operating conditions" ""
    if {$word_rate ne ""} {
        set rate_text "$word_rate MHz or less, the rate that the control logic is timed for ($rate_source)"
    } else {
        set rate_text "**placeholder: the rate at which the control logic is timed is not yet taken from\
            the flow run**"
    }
    lappend doc [table {Condition Range} [list \
        {{supply vdd} {1.62 to 1.98 V}} \
        {{temperature} {-40 to 85 C}} \
        {{reference vref} {1.20 V}} \
        {{input common mode} {0.3 V to vdd - 0.3 V. Within 0.1 V of vcm (about vdd - 0.8 V), a gain change causes no common-mode step}} \
        {{load} {2 pF and 10 kOhm from each output to vss}} \
        [list "word rate of load" $rate_text] \
    ]] ""
    lappend doc "To change the gain, you present both words and pulse load high. The latches are\
        transparent while load is high, so the gain follows the pins during the pulse and holds when load\
        falls. Change the words and rst_n no sooner than 5 ns after load falls and no later than 10 ns\
        before load rises, the window for which the control logic is timed. rst_n low clears both\
        words, which bypasses every section. The cells need no calibration or trim. The benches drive\
        the input from 50 Ohm per side and the word pins through 1 kOhm with 1 ns edges." ""

    lappend doc "## How the figures were made" ""
    lappend doc "Unless a table says otherwise, every figure is from the whole-circuit sign-off run\
        `signoff run signoff/cerastep.toml` (`make signoff`), which left its results in $run_shown and\
        ended in SIGNOFF $verdict. Each table names its bench, and `make BENCH CORNER=C` repeats one bench\
        at one corner. Figures marked as the model's come from the real-number SystemVerilog model in\
        Icarus, whose parameters are taken from block runs at the same corner." ""
    set extracted_text [expr {[llength $extracted] ? [words $extracted] : "no block"}]
    lappend doc "The transistor figures simulate $extracted_text from their extracted layout (capacitance\
        only) in every chain position, and [words [concat $schematic {{the control logic's standard cells}}]]\
        from their schematics, as the netlists of the run show." ""
    set notes {}
    set largest [lindex [lsort -integer -decreasing -stride 2 -index 1 \
        [concat {*}[lmap {label rows} $labelled {list $label [llength $rows]}]]] 0]
    foreach label [concat [lsearch -all -inline -not -exact [dict keys $labelled] $largest] [list $largest]] {
        set rows [dict get $labelled $label]
        if {$label eq $largest} {
            set which [expr {[dict size $labelled] > 1 ? "every other row" : "every row"}]
        } else {
            set which [words $rows]
        }
        switch -- $label {
            schematic {
                lappend notes "'schematic' for $which (the list of extracted blocks above is read from the\
                    run's netlists, not from this column)"
            }
            configured {
                lappend notes "'configured' for $which, whose benches hold no block without a layout"
            }
            default {
                lappend notes "'$label' for $which"
            }
        }
    }
    lappend doc "The netlist column of spec/values.csv reads [join $notes ", and "]." ""
    lappend doc [table {Corner Process Supply Temperature Resistors Capacitors} $corner_lines] ""
    lappend doc "A row's status is the verdict of that run: met, missed, or pending while its part is not\
        built (signoff/pending). Stretch rows are printed and gate nothing. A dash marks a corner at which\
        a row is not run." ""

    # Gain
    lappend doc "## Gain against code and step word" ""
    lappend doc "Gain is the differential gain from inp, inn to outp, outn at 1 MHz, from the sweep bench\
        (.ac at every code, step words 0 and 7, and code 15 at every step word) at each corner." ""
    lappend doc "!\[Gain against code at every corner, both step ends, sweep bench\](datasheet_gain.png)" ""
    set header [list Code]
    foreach corner $corners {
        lappend header "$corner, word 0" "$corner, word 7"
    }
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        set line [list $code]
        foreach corner $corners {
            foreach word {0 7} {
                lappend line [number [dict get $gain_tables $corner $word $code] 2]
            }
        }
        lappend lines $line
    }
    lappend doc "Gain in dB, transistors, sweep bench:" "" [table $header $lines] ""
    set lines {}
    for {set word 0} {$word < 8} {incr word} {
        set line [list $word]
        foreach corner $corners {
            if {![dict exists $gain_tables $corner $word 15]} {
                error "the sweep at $corner has no gain at code 15 for step word $word"
            }
            lappend line [number [dict get $gain_tables $corner $word 15] 2]
        }
        lappend lines $line
    }
    lappend doc "Gain in dB at code 15 against the step word, transistors, sweep bench:" "" \
        [table [list "Step word" {*}$corners] $lines] ""
    set lines [list [row_line "step words rise monotonically (1 = yes)" {step_word_monotonic} 0] \
        [row_line "worst step word from seven equal steps (dB)" {step_word_error} 3]]
    lappend doc [table [corner_header] $lines] ""

    if {$model_built && [dict exists $sweeps tt]} {
        set lines {}
        for {set code 0} {$code < 16} {incr code} {
            set line [list $code]
            for {set word 0} {$word < 8} {incr word} {
                lappend line [number [dict get $sweeps tt gains $word $code] 2]
            }
            lappend lines $line
        }
        lappend doc "The full sweep of all 8 step words and 16 codes comes from the model\
            (`make model-sweep`, $sweep_shown/tt.txt, parameters from the model bench at tt). Gain in dB at\
            1 MHz, model:" "" [table [list Code {*}[lmap word {0 1 2 3 4 5 6 7} {string cat "word $word"}]] $lines] ""
    } elseif {$model_built} {
        lappend doc "The model bench did not run at tt, so the model's full sweep is shown at its corners\
            only (see the model section)." ""
    } else {
        lappend doc "The full sweep of all 8 step words from the model is not built yet\
            (signoff/pending: [dict get $pending cerastep:spec:model_agreement])." ""
    }

    # Step accuracy and range
    lappend doc "## Step accuracy and range" ""
    lappend doc "The range is the gain at code 15 minus that at code 0, held against 30 dB at step word 0 and\
        45 dB at step word 7. Linearity is the worst deviation from the best-fit line over the sixteen\
        codes, and step error the worst single step against the mean step, both at both step ends. All are\
        from the sweep bench, transistors, untrimmed." ""
    set lines [list \
        [log_line "range at step word 0 (dB)" sweep post.log range_w0_db 2] \
        [log_line "range at step word 7 (dB)" sweep post.log range_w7_db 2] \
        [log_line "mean step at step word 0 (dB)" sweep post.log mean_step_w0_db 3] \
        [log_line "mean step at step word 7 (dB)" sweep post.log mean_step_w7_db 3] \
        [row_line "range error, worse end (%)" {range_typical range_corners} 2] \
        [row_line "deviation from the best-fit line (dB)" {linearity} 3] \
        [row_line "step error from the mean step (dB)" {step_error_stretch} 3] \
    ]
    lappend doc [table [corner_header] $lines] ""

    # Passband
    lappend doc "## Passband" ""
    lappend doc "The passband bench runs .ac from 1 kHz to 1 GHz at code 15, step word 7, transistors." ""
    lappend doc "!\[Response at code 15, step word 7, every corner, passband bench\](datasheet_passband.png)" ""
    lappend doc [table [corner_header] [list \
        [log_line "peak gain (dB)" passband run.log peak_gain_db 2] \
        [row_line "lower -3 dB point (kHz)" {passband_low} 1] \
        [row_line "upper -3 dB point (MHz)" {passband_high} 1] \
    ]] ""

    # Intermodulation
    lappend doc "## Intermodulation" ""
    lappend doc "The two_tone bench sets the input for 50 mV peak per tone differential (outp - outn),\
        25 mV on each output, with .ac, then runs .tran with tones at 10 and 11 MHz at code 15, step\
        word 7, and takes the products at 9 and 12 MHz from a 2 us window, transistors." ""
    lappend doc [table [corner_header] [list \
        [log_line "tone level reached (mV)" two_tone post.log tone_mv 2] \
        [log_line "IM3 at 9 MHz (dBc)" two_tone post.log im3_low_dbc 1] \
        [log_line "IM3 at 12 MHz (dBc)" two_tone post.log im3_high_dbc 1] \
        [row_line "IM3, worse side (dBc)" {im3} 1] \
    ]] ""

    # Noise and power
    lappend doc "## Noise and power" ""
    lappend doc "Noise is input-referred at 1 MHz at code 15, step word 7, from .noise with a 50 Ohm source on\
        each side (noise bench). Power is the mean supply power over a transient at code 15, buffer and\
        load included (power bench). Both are transistor figures. They bind at tt, and the other corners\
        are printed by stretch rows. Power falls at lower codes, because bypassed sections draw no current." ""
    lappend doc [table [corner_header] [list \
        [row_line "input-referred noise (nV/rtHz)" {noise noise_corners} 2] \
        [row_line "power at code 15 (mW)" {power power_corners} 2] \
    ]] ""

    # Mismatch
    lappend doc "## Mismatch" ""
    set mismatch_count [llength [dict get $sample_figures mismatch.samples]]
    set range_count [llength [dict get $sample_figures range.samples]]
    set settle_count [llength [dict get $sample_figures gain_step.samples]]
    set mismatch_where [lindex [dict get $sample_figures mismatch.samples] 0]
    regsub { sample \d+$} $mismatch_where {} mismatch_corner
    lappend doc "Mismatch runs use fixed seeds at $mismatch_corner, untrimmed: the mismatch bench (step word\
        7, $mismatch_count samples), the range bench (codes 0 and 15 at both step ends, $range_count\
        samples) and the gain_step bench ($settle_count samples). Each sample's figures are read from its\
        own folder, transistors." ""
    set lines [sample_lines $sample_figures {
        "mean step at step word 7 (dB)" mismatch.mean_step_w7_db {} 3
        "deviation from the best-fit line (dB)" mismatch.linearity_db {} 3
        "step error from the sample's mean step (dB)" mismatch.step_error_db mismatch_step_error 3
        "differential output offset at code 15 (mV)" mismatch.offset_mv mismatch_offset 2
        "range at step word 0 (dB)" range.range_w0_db {} 2
        "range at step word 7 (dB)" range.range_w7_db {} 2
        "range error, worse end (%)" range.range_error_pct range_mismatch 2
        "output settling after a gain change (us)" gain_step.settle_us gain_step_settle 1
        "vcn excursion after a gain change (mV)" gain_step.vcn_move_mv {} 1
        "vbn excursion after a gain change (%)" gain_step.vbn_dip_pct {} 2
    }]
    set monotonic [dict get $sample_figures mismatch.monotonic]
    set rising [llength [lsearch -all -exact -real $monotonic 1.0]]
    lappend doc [table {Figure Bench Samples Mean Sigma Least Greatest Row Limit Status} $lines] ""
    lappend doc "$rising of [llength $monotonic] mismatch samples are monotonic over the sixteen codes\
        (row mismatch_monotonic, [status mismatch_monotonic])." ""

    # Settling
    lappend doc "## Settling after a gain change" ""
    lappend doc "The gain_step bench changes the gain word from 0 to 15 and from 7 to 8 at step word 7, under a\
        1 MHz tone, with the input common mode at 0.3 V and at vdd - 0.3 V. Enabling a section steps the\
        next coupling by the section's output offset, and that step decays with the coupling's time\
        constant. The output settles when its level and its tone swing stay within\
        [format %.3g [expr {1e3 * $tolerance}]] mV of their final\
        values, averaged over one tone period. vbn and vcn are the cells' bias and control voltages.\
        The slowest mismatch sample ($slowest) is shown beside the corners without mismatch, transistors." ""
    lappend doc "!\[Output level and vcn after a gain change from 0 to 15, input common mode 0.3 V, gain_step bench\](datasheet_settling.png)" ""
    lappend doc [table {Run Change {Input common mode} {Output settles (us)} {vbn moves (%)} {vcn moves (mV)}} $settle_lines] ""
    lappend doc [table [corner_header] [list [row_line "output settling, worst change (us)" \
        {gain_step_settle_corners} 1]]] ""
    lappend doc "Row gain_step_settle holds every mismatch sample to [sheet::limit $row_entries gain_step_settle]\
        ([status gain_step_settle]). Allow this settling time after a gain change before you use the\
        output." ""

    # Power-down and fast settling
    lappend doc "## Power-down and fast settling" ""
    lappend doc "Both mode pins act at once, without a clock. While pd is high, every section is bypassed\
        and off, and the bias, the step DAC and the output buffer draw no current. The word latches keep\
        their contents, so the gain returns to the latched word when pd falls. While settle is high, a\
        switched resistor across the two outputs of each coupling raises the coupling's differential\
        corner, so the offset steps of a gain change decay much faster than in the plain change above.\
        The resistor is differential, so a common-mode step at the couplings still decays with the plain\
        time constant. Such a step occurs when S8a changes state with the input common mode far from vcm." ""
    lappend doc "To change the gain with fast settling:" "" \
        "1. Present both words, pulse load high and raise settle." \
        "2. Hold settle high for 3 us, which covers the recovery of vcn after the word change." \
        "3. Lower settle. The output level settles within the time given below." ""
    lappend doc "To wake the amplifier up:" "" \
        "1. Raise settle while pd is still high." \
        "2. Lower pd." \
        "3. Lower settle 4 us after pd falls." ""

    set text {}
    if {$pd_built} {
        lappend text "The pd_current bench holds pd high at code 15 with the output loads in place and takes\
            the mean supply current from a transient once the nodes have settled."
    }
    if {$wake_built} {
        lappend text "The wake_up bench follows the wake-up sequence under a 1 MHz tone at code 15, step word\
            7, and times each line from the fall of pd. The gain has woken when its tone amplitude stays\
            within $wake_gain_db dB of its final value, and the output level when its one-period average\
            stays within [format %.3g [expr {1e3 * $wake_tolerance}]] mV of its final value."
    }
    if {$fast_built} {
        lappend text "The fast_settle bench changes the gain word from 0 to 15 and from 7 to 8 with the input\
            common mode at vcm, and releases settle 3 us later, once on a rising zero crossing of the 1 MHz\
            tone and once on its peak. The output level has settled when its one-period average stays\
            within [format %.3g [expr {1e3 * $fast_tolerance}]] mV of its final value, timed from the\
            release, and the table gives the slower of the two changes. The same two changes are run\
            again with the tone removed, which leaves only the offset steps that the settle pair clears\
            (rows fast_settle_offset and fast_settle_offset_corners). At slow_cold it runs with\
            mismatch only, so its slow_cold figures are in the second table."
        lappend text "Two parts of the figure with the tone do not depend on the settle pair. First, the\
            shunts hold the tone off the output, so it starts afresh at the release, and a one-period\
            average that trails the release holds only the part of the first period already run. A tone\
            of amplitude A that starts on its rising zero crossing averages A (1 - cos 2 pi f t) / 2 pi\
            there, so even a perfect circuit stays outside the band for the time that the table gives\
            for the trailing window. Second, each coupling is a high-pass of corner fc, and a tone that\
            starts on its zero crossing leaves a level step of A fc / f behind it, which decays with the\
            coupling's time constant. The six couplings in the path add up to A times the sum of their\
            corners over f at the output, with the corners from the model bench's block runs. The step is\
            of the opposite sign to the window's term, so the two partly cancel in the first period."
    }
    if {$far_built} {
        lappend text "The fast_settle_far bench repeats this with the input common mode at 0.3 V and at\
            vdd - 0.3 V. The plot shows its 0 to 15 change at 0.3 V, released on a zero crossing, beside the\
            same change with settle low from the gain_step bench."
    }
    if {[llength $text]} {
        lappend text "All are transistor figures of the whole circuit."
    } else {
        lappend text "The power-down and fast-settling benches are not built yet in this run, so their rows\
            are pending."
    }
    lappend doc [join $text] ""
    if {$far_built} {
        lappend doc "!\[Output level after a gain change from 0 to 15 with and without settle, input common mode\
            0.3 V, tt, gain_step and fast_settle_far benches\](datasheet_modes.png)" ""
    }

    set lines [list [row_line "supply current with pd high (uA)" {pd_current_typical pd_current_corners} 3] \
        [row_line "wake-up, level and gain (us)" {wake_up} 2]]
    foreach {label name} {
        "wake-up, output level (us)" wake_level_us
        "wake-up, gain (us)" wake_gain_us
        "wake-up, vbn (us)" wake_vbn_us
        "wake-up, vcn (us)" wake_vcn_us
    } {
        lappend lines [row_log_line $label wake_up post.log $name 2 wake_up]
    }
    lappend lines [row_line "fast settling, release on a zero crossing (us)" {fast_settle_corners} 3] \
        [row_log_line "fast settling, release on the peak (us)" fast_settle post.log settle_peak_us 3 \
            fast_settle_corners] \
        [row_log_line "capture at a peak release (mV)" fast_settle post.log capture_mv 2 fast_settle_corners] \
        [row_line "fast settling, tone removed (us)" {fast_settle_offset_corners} 3] \
        [row_log_line "tone at the output (mV)" fast_settle post.log tone_mv 1 fast_settle_corners] \
        [row_log_line "trailing window alone, perfect circuit (us)" fast_settle post.log window_us 2 \
            fast_settle_corners] \
        [tone_step_line "tone's own step at the release (mV)" $fast_period] \
        [row_line "far common modes, release on a zero crossing (us)" {fast_settle_far} 2] \
        [row_line "far common modes, release on the peak (us)" {fast_settle_far_peak} 2] \
        [row_log_line "far common modes, capture at a peak release (mV)" fast_settle_far post.log capture_mv 2 \
            fast_settle_far]
    lappend doc [table [corner_header] $lines] ""

    if {[dict exists $sample_figures fast_settle.samples]} {
        set count [llength [dict get $sample_figures fast_settle.samples]]
        lappend doc "At slow_cold the fast_settle bench runs $count mismatch samples with fixed seeds. Each\
            sample's figures are read from its own folder, transistors." "" \
            [table {Figure Bench Samples Mean Sigma Least Greatest Row Limit Status} [sample_lines $sample_figures {
                "fast settling, release on a zero crossing (us)" fast_settle.settle_us fast_settle 3
                "fast settling, release on the peak (us)" fast_settle.settle_peak_us {} 3
                "capture at a peak release (mV)" fast_settle.capture_mv {} 2
                "fast settling, tone removed (us)" fast_settle.offset_us fast_settle_offset 3
            }]] ""
    } elseif {$fast_built} {
        lappend doc "The fast_settle bench ran no mismatch samples in this run\
            (signoff/pending: [dict get $pending cerastep:spec:fast_settle])." ""
    } else {
        lappend doc "The fast_settle bench is not built yet, so this run has no fast-settling figures at vcm\
            (signoff/pending: [dict get $pending cerastep:spec:fast_settle])." ""
    }

    set text [list "When settle falls, the couplings keep the part of the input signal that the raised corner\
        had not yet passed, and that part then decays with the couplings' plain time constant. A slow signal\
        at the input therefore leaves a step at the output on release. A tone well above the raised corner\
        leaves little, and how much depends on its phase at the release."]
    set steps {}
    if {[llength $captures]} {
        lappend steps "up to [number [tcl::mathfunc::max {*}$captures] 1] mV with the input common mode at vcm\
            (fast_settle bench, every corner and sample)"
    }
    if {[llength $far_captures]} {
        lappend steps "up to [number [tcl::mathfunc::max {*}$far_captures] 1] mV at the ends of the input\
            common-mode range (fast_settle_far bench)"
    }
    if {[llength $steps]} {
        lappend text "Released on the peak of the 1 MHz tone, the one-period output level steps by\
            [join $steps ", and by "]."
    }
    lappend doc [join $text] ""

    # Start-up and DAC
    lappend doc "## Start-up and step DAC" ""
    lappend doc "The startup bench ramps the supply from 0 V in 1 us and in 100 us with the bias block's real\
        loads. The loop bench opens the step DAC's voltage-to-current loop with a probe after an operating\
        point that must show it regulating. The step_dac bench sweeps the supply from 1.62 to 1.98 V at step\
        words 0 and 7. All are schematic figures of bias_gm, step_dac and dac_amp." ""
    lappend doc [table [corner_header] [concat $block_lines [list \
        [row_line "bias settled after the supply ramp, worse ramp (us)" {bias_startup} 2] \
        [row_line "loop phase margin (deg)" {dac_loop_stability} 1] \
        [row_line "top of R_ref against vref (mV)" {dac_loop_regulation} 3] \
        [row_line "dac_amp output from the nearer rail (V)" {dac_amp_headroom} 3] \
        [row_line "dV change from 1.62 to 1.98 V (mV)" {dac_supply} 3] \
    ]]] ""

    # Drawn core
    lappend doc "## Drawn core" ""
    lappend doc "The four-cell section pga_group4 (one pga_couple, four pga_cell and one pga_mux) is drawn in\
        Magic and is used for S8a, S8b and S4. Its own sign-off run, `signoff run signoff/pga_group4.toml`\
        (folder $core_shown), ended in SIGNOFF $core_verdict and simulates its extracted netlist." ""
    set lines {}
    foreach entry $core_checks {
        lassign $entry check name state text
        set check [dict get {drc DRC lvs LVS pex extraction faults "planted fault"} $check]
        lappend lines [list $check $name [expr {$state eq "pass" ? "pass" : "fail"}] [lindex [split $text ";"] 0]]
    }
    lappend lines [list area pga_group4 "" "[format %.0f $core_area] um2"]
    lappend doc [table {Check Item Result Figure} $lines] ""
    set lines {}
    foreach where $core_places {
        set netlist [lindex [lsearch -inline -index 0 -exact [dict get $core_values section_gain] $where] 3]
        lappend lines [list $where [number [sheet::value $core_values section_gain $where] 3] $netlist]
    }
    lappend doc "The section bench measures the gain at 1 MHz, step word 7, with the real bias and step DAC\
        and the next section as its load. Row section_gain holds it to\
        [sheet::limit $core_entries section_gain] ([status_in $core_statuses section_gain])." ""
    lappend doc [table {Corner {Gain (dB)} Netlist} $lines] ""

    # Model
    lappend doc "## Model against transistors" ""
    if {$model_built} {
        lappend doc "The model bench simulates the blocks at each corner, writes the model's parameters,\
            runs the model in Icarus at every code and step word, and simulates the whole circuit at every\
            code at step words 0 and 7 at 1 MHz. Row model_agreement holds the worst difference of the 32\
            points." ""
        lappend doc "!\[Model and transistor gain against code, every corner, model bench\](datasheet_model.png)" ""
        lappend doc [table [corner_header] [list [row_line "worst model error (dB)" {model_agreement} 3]]] ""
        set lines {}
        dict for {corner sweep} $sweeps {
            set line [list $corner]
            foreach word {0 7} {
                set gains [dict get $sweep gains $word]
                set range [expr {[dict get $gains 15] - [dict get $gains 0]}]
                lappend line [number $range 2] [number [expr {$range / 15.0}] 3]
            }
            lassign [band_edges [dict get $sweep response]] low high
            lappend line [expr {$low eq "" ? "below the sweep" : [number [expr {$low / 1e3}] 1]}] \
                [expr {$high eq "" ? "above the sweep" : [number [expr {$high / 1e6}] 1]}]
            lappend lines $line
        }
        lappend doc "Range and mean step at both step ends, and the -3 dB points at code 15, step word 7,\
            from the model sweep (`make model-sweep`, $sweep_shown), model:" "" \
            [table {Corner {Range, word 0 (dB)} {Mean step, word 0 (dB)} {Range, word 7 (dB)}
                {Mean step, word 7 (dB)} {Lower -3 dB (kHz)} {Upper -3 dB (MHz)}} $lines] ""
        set keys {}
        dict for {corner set} $parameters {
            foreach key [dict keys $set] {
                if {$key ne "corner" && $key ni $keys} {
                    lappend keys $key
                }
            }
        }
        set lines {}
        foreach key $keys {
            set line [list $key]
            dict for {corner set} $parameters {
                if {[dict exists $set $key]} {
                    lappend line [format %.4g [dict get $set $key]]
                } else {
                    lappend line "-"
                }
            }
            lappend lines $line
        }
        lappend doc "Model parameters from the block runs (params.txt of each corner):" "" \
            [table [list Parameter {*}[dict keys $parameters]] $lines] ""
    } else {
        lappend doc "The model bench is not built yet, so this run has no model figures\
            (signoff/pending: [dict get $pending cerastep:spec:model_agreement])." ""
    }

    # Logic
    lappend doc "## Control logic" ""
    lappend doc "cerastep_ctrl holds both words in latches that are transparent while load is high and are\
        cleared by rst_n, decodes the step word to one-hot tap selects, and drives the section enables\
        with their complements. The whole-circuit benches simulate its netlist, mapped to\
        sky130_fd_sc_hd, from the kit's transistor models. The logic bench runs a self-checking Icarus\
        bench around the model and a reset test of the mapped netlist. The flow bench routes the logic\
        with the kit's stock OpenROAD flow and times it at the slow and fast corners with a 5% derate." ""
    set lines {}
    foreach {row label} {
        logic_bench "failed checks of the self-checking bench"
        logic_reset "outputs unknown after reset"
        flow_setup "worst setup slack (ns)"
        flow_hold "worst hold slack (ns)"
        flow_violations "routing and design-rule violations"
    } {
        if {[dict exists $values $row]} {
            set where [lindex [sheet::places $values $row] 0]
            set digits [expr {[string match *slack* $label] ? 3 : 0}]
            set figure [number [sheet::value $values $row $where] $digits]
        } elseif {[sheet::row_pending $pending cerastep $row]} {
            set figure "not built"
        } else {
            error "spec/values.csv has no row $row, and it is not pending"
        }
        lappend lines [list $label $row [sheet::limit $row_entries $row] $figure [status $row]]
    }
    lappend doc [table {Figure Row Limit Value Status} $lines] ""

    # Open items
    lappend doc "## Open items" ""
    set lines {}
    set listed {}
    foreach item [dict get $report checks spec items] {
        if {[dict get $item status] ne "pass"} {
            set name [dict get $item name]
            set reason [expr {[dict exists $item pending] ? [dict get $item pending] : [dict get $item text]}]
            lappend lines [list "row $name" [status $name] $reason]
            lappend listed cerastep:spec:$name
        }
    }
    dict for {key reason} $pending {
        if {[regexp {^cerastep:spec:(.*)$} $key -> name] && $key ni $listed} {
            lappend lines [list "row $name" pending $reason]
        } elseif {[string first : $key] < 0} {
            lappend lines [list $key pending $reason]
        }
    }
    if {[llength $lines]} {
        lappend doc "These rows and parts of $run_shown are not met or not built yet, as signoff/pending lists\
            them." "" [table {Item State Reason} $lines]
    } else {
        lappend doc "No row or part is open in $run_shown."
    }

    set handle [open [file join $staging datasheet.md] w]
    puts $handle [join $doc \n]
    close $handle

    # Draw the plots
    say "drawing plots"
    plot::run $staging gain [plot::gain $staging $gain_tables]
    plot::run $staging passband [plot::passband $staging $passbands]
    plot::run $staging settling [plot::settling $staging $settle_records $switch $period $tolerance]
    set pictures {datasheet_gain.png datasheet_passband.png datasheet_settling.png}
    if {$far_built} {
        plot::run $staging modes [plot::modes $staging $modes_records $switch $far_release $period $tolerance]
        lappend pictures datasheet_modes.png
    }
    if {$model_built} {
        plot::run $staging model [plot::model $staging $comparisons]
        lappend pictures datasheet_model.png
    }

    # Move the finished files into place
    set out [dict get $options -out]
    file mkdir $out
    foreach stale [glob -nocomplain -directory $out datasheet_*.png] {
        if {[file tail $stale] ni $pictures} {
            file delete $stale
        }
    }
    foreach name [concat $pictures datasheet.md] {
        file rename -force [file join $staging $name] [file join $out $name]
    }
    say "wrote [shown [file join $out datasheet.md]] and [llength $pictures] plots"
} message]} {
    puts stderr "datasheet: $message"
    exit 1
}
