# Tests of the measurement scripts

source [file join [file dirname [info script]] .. scripts measure.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join [file dirname [info script]] harness.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc line {word {change {}}} {
    set gains {}
    for {set code 0} {$code < 16} {incr code} {
        set gain [expr {-4.0 + $code * (2.0 + $word / 7.0)}]
        if {[dict exists $change $code]} {
            set gain [expr {$gain + [dict get $change $code]}]
        }
        lappend gains $gain
    }
    return $gains
}

# Ideal steps give zero errors
set figures [measure::code_figures 7 [line 7]]
check "ideal 3 dB range is 45 dB" {[near [dict get $figures range] 45.0 1e-9]}
check "ideal range error is zero" {[near [dict get $figures range_error_pct] 0.0 1e-9]}
check "ideal linearity is zero" {[near [dict get $figures linearity_db] 0.0 1e-9]}
check "ideal sweep is monotonic" {[dict get $figures monotonic] == 1}

# One code 0.4 dB high
set figures [measure::code_figures 7 [line 7 {7 0.4}]]
check "linearity of a 0.4 dB bump" {[near [dict get $figures linearity_db] [expr {0.4 * (1 - 1/16.0 - 0.25/340.0)}] 1e-6]}
check "step error of a 0.4 dB bump" {[near [dict get $figures step_error_db] 0.4 1e-9]}
set doubled [measure::code_figures 7 [line 7 {7 0.8}]]
check "a doubled bump doubles the step error" {[near [dict get $doubled step_error_db] 0.8 1e-9]}

# Range errors of both ends, each end the worse in turn
set low [measure::code_figures 0 [lmap gain [line 0] {expr {$gain * 0.95}}]]
set high [measure::code_figures 7 [lmap gain [line 7] {expr {$gain * 1.0333333333}}]]
check "2 dB end 5% short" {[near [dict get $low range_error_pct] 5.0 1e-6]}
check "3 dB end 3.3% long" {[near [dict get $high range_error_pct] 3.33333 1e-3]}
check "range target follows the word" {[near [dict get $low target] 30.0 1e-9] && [near [dict get $high target] 45.0 1e-9]}

# A falling step breaks monotonicity
set figures [measure::code_figures 7 [line 7 {8 -3.5}]]
check "falling step is caught" {[dict get $figures monotonic] == 0}
set figures [measure::code_figures 7 [line 7 {8 -2.9}]]
check "a small step stays monotonic" {[dict get $figures monotonic] == 1}

# Step words at code 15
set words {}
for {set word 0} {$word < 8} {incr word} {
    lappend words [expr {30.0 + 15.0 * $word / 7.0}]
}
set figures [measure::word_figures $words]
check "equal step words give no error" {[near [dict get $figures word_error_db] 0.0 1e-9] && [dict get $figures word_monotonic]}
set swapped [lreplace $words 3 4 [lindex $words 4] [lindex $words 3]]
set figures [measure::word_figures $swapped]
check "swapped words 3 and 4 are not rising" {[dict get $figures word_monotonic] == 0}
check "swapped words err by one step" {[near [dict get $figures word_error_db] [expr {15.0 / 7.0}] 1e-9]}

# Two tones with known products, on an uneven time grid
proc two_tone_record {low_product high_product {low_tone 0.05} {high_tone 0.05} {span 3e-6}} {
    set rows {}
    set pi [expr {acos(-1.0)}]
    set t 0.0
    set k 0
    while {$t <= $span} {
        set value [expr {$low_tone * sin(2 * $pi * 10e6 * $t) + $high_tone * sin(2 * $pi * 11e6 * $t + 0.3)
            + $low_product * sin(2 * $pi * 9e6 * $t + 1.1) + $high_product * sin(2 * $pi * 12e6 * $t + 2.0)
            + 0.01}]
        lappend rows [list $t $value]
        set t [expr {$t + (0.3 + 0.2 * (($k * 7) % 5)) * 1e-9}]
        incr k
    }
    return $rows
}
set minus40 [expr {0.05 * pow(10, -40 / 20.0)}]
set minus50 [expr {0.05 * pow(10, -50 / 20.0)}]
set figures [measure::im3 [two_tone_record $minus40 $minus50] 10e6 11e6 2e-6]
check "lower product at -40 dBc" {[near [dict get $figures im3_low_dbc] -40.0 0.1]}
check "upper product at -50 dBc" {[near [dict get $figures im3_high_dbc] -50.0 0.1]}
check "worst side is the lower" {[near [dict get $figures im3_dbc] -40.0 0.1]}
check "tone amplitude is 50 mV" {[near [dict get $figures tone_low] 0.05 0.0005]}
set figures [measure::im3 [two_tone_record $minus50 $minus40] 10e6 11e6 2e-6]
check "worst side is the upper" {[near [dict get $figures im3_dbc] -40.0 0.1] && [near [dict get $figures im3_low_dbc] -50.0 0.1]}
set figures [measure::im3 [two_tone_record [expr {2 * $minus40}] $minus50] 10e6 11e6 2e-6]
check "a doubled product reads 6 dB higher" {[near [dict get $figures im3_dbc] -33.98 0.1]}

# Tone level against the 50 mV target, the farther tone in either order
set figures [measure::tone_level {0.0495 0.0502} 0.05]
check "a tone 1% low is the farther one" {[near [dict get $figures tone] 0.0495 1e-12] && [near [dict get $figures deviation_pct] 1.0 1e-9]}
set figures [measure::tone_level {0.0502 0.0495} 0.05]
check "the farther tone is found in either order" {[near [dict get $figures tone] 0.0495 1e-12]}
set figures [measure::tone_level {0.0499 0.0506} 0.05]
check "a tone 1.2% high is the farther one" {[near [dict get $figures tone] 0.0506 1e-12] && [near [dict get $figures deviation_pct] 1.2 1e-9]}
set figures [measure::tone_level {0.1 0.05} 0.05]
check "a doubled tone is 100% off" {[near [dict get $figures deviation_pct] 100.0 1e-9]}
check "no tone level fails" {[catch {measure::tone_level {} 0.05}]}
check "a garbled tone level fails" {[catch {measure::tone_level {0.05 abc} 0.05}]}
check "a negative tone level fails" {[catch {measure::tone_level {0.05 -0.05} 0.05}]}
check "a zero target fails" {[catch {measure::tone_level {0.05 0.05} 0}]}

# Settling of a decaying step under a tone
proc settle_record {amplitude tau offset} {
    set times {}; set values {}
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k <= 30000} {incr k} {
        set t [expr {$k * 2e-9}]
        set value [expr {$offset + 0.02 * sin(2 * $pi * 1e6 * $t)}]
        if {$t >= 2e-6} {
            set value [expr {$value + $amplitude * exp(-($t - 2e-6) / $tau)}]
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}
lassign [settle_record 0.5 4e-6 0.01] times values
set figures [measure::settle $times $values 2e-6 1e-6 0.005]
set expected [expr {4e-6 * log(0.5 / 0.005)}]
check "a 4 us decay settles to 5 mV in tau ln(100)" {abs([dict get $figures settle] - $expected) < 1.0e-6}
check "the final value is the offset" {[near [dict get $figures final] 0.01 0.001]}
lassign [settle_record 0.5 8e-6 0.01] times values
set slower [measure::settle $times $values 2e-6 1e-6 0.005]
check "a doubled time constant doubles the settling" {abs([dict get $slower settle] - 2 * $expected) < 2.0e-6}
lassign [settle_record -0.5 4e-6 0.01] times values
set negative [measure::settle $times $values 2e-6 1e-6 0.005]
check "a falling step settles as a rising one" {abs([dict get $negative settle] - $expected) < 1.0e-6}
lassign [settle_record 0.0 4e-6 0.01] times values
set quiet [measure::settle $times $values 2e-6 1e-6 0.005]
check "no step gives no settling time" {[dict get $quiet settle] < 1e-7}
check "a switch at the record's end fails" {[catch {measure::settle $times $values 59.5e-6 1e-6 0.005}]}
set figures [measure::excursion {0 1 2 3} {1.0 1.0 0.7 0.95} 1]
check "excursion finds a dip below the final value" {[near [dict get $figures excursion] 0.25 1e-12]}
set figures [measure::excursion {0 1 2 3} {1.0 1.0 1.4 0.95} 1]
check "excursion finds a rise above the final value" {[near [dict get $figures excursion] 0.45 1e-12]}

# Settling of a tone whose swing grows after a switch
proc growing_tone {tau} {
    set times {}; set values {}
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k <= 30000} {incr k} {
        set t [expr {$k * 2e-9}]
        set swing 0.002
        if {$t >= 2e-6} {
            set swing [expr {0.05 - 0.048 * exp(-($t - 2e-6) / $tau)}]
        }
        lappend times $t
        lappend values [expr {$swing * sin(2 * $pi * 1e6 * $t)}]
    }
    return [list $times $values]
}
lassign [growing_tone 3e-6] times values
set figures [measure::envelope_settle $times $values 2e-6 1e-6 0.005]
set expected [expr {3e-6 * log(0.048 / 0.005)}]
check "a growing swing settles in tau ln(48/5) plus at most a period" {[dict get $figures settle] > $expected && [dict get $figures settle] < $expected + 1.2e-6}
check "the final swing is 50 mV" {[near [dict get $figures final] 0.05 0.001]}
lassign [growing_tone 6e-6] times values
set slower [measure::envelope_settle $times $values 2e-6 1e-6 0.005]
check "a doubled time constant nearly doubles the swing settling" {[dict get $slower settle] > 1.8 * $expected}
set level [measure::settle $times $values 2e-6 1e-6 0.005]
check "the level alone misses a growing swing" {[dict get $level settle] < 1e-6}

# Bad input must fail
check "missing file fails" {[catch {measure::read_rows [file join $cases no_such_file.txt] 3}]}
check "nan in a table fails" {[catch {measure::read_rows [file join $cases gains_garbled.txt] 3}]}
check "short record fails" {[catch {measure::im3 {{0 0} {1e-6 0.1}} 10e6 11e6 2e-6}]}
check "repeated code fails" {[catch {measure::gain_table {{7 3 1.0} {7 3 2.0}}}]}
check "code out of range fails" {[catch {measure::gain_table {{7 16 1.0}}}]}

# Run the command-line scripts on the cases
proc run_script {script path} {
    set status [catch {exec tclsh $script $path 2>@1} output]
    return [list $status $output]
}
set sweep [file join $root scripts sweep_figures.tcl]
lassign [run_script $sweep [file join $cases gains_ideal.txt]] status output
check "sweep script passes ideal gains" {$status == 0 && [regexp {range_error_pct = 0\.0000} $output]
    && [regexp {monotonic = 1} $output]}
lassign [run_script $sweep [file join $cases gains_missing_code.txt]] status output
check "sweep script refuses a missing code" {$status != 0 && [regexp {lacks code 9} $output]}
lassign [run_script $sweep [file join $cases gains_garbled.txt]] status output
check "sweep script refuses a garbled table" {$status != 0}
lassign [run_script $sweep [file join $cases no_such_file.txt]] status output
check "sweep script refuses a missing table" {$status != 0}
set status [catch {exec tclsh [file join $root scripts im3_figures.tcl] 2e-6 [file join $cases no_such_file.txt] 2>@1} output]
check "two-tone script refuses a missing record" {$status != 0}

# Run the two-tone script on records at and off the 50 mV level
proc write_record {rows} {
    set handle [file tempfile path im3_record.txt]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}
proc printed {output name} {
    if {![regexp "$name = (\\S+)" $output -> value] || ![string is double -strict $value]} {
        return -1e300
    }
    return $value
}
proc run_im3 {path {window 2e-6}} {
    global root
    set errors [file tempfile error_path im3_errors.txt]
    close $errors
    set status [catch {exec tclsh [file join $root scripts im3_figures.tcl] $window $path 2> $error_path} output]
    set handle [open $error_path]
    set message [read $handle]
    close $handle
    file delete $error_path
    return [list $status $output $message]
}
set record [write_record [two_tone_record $minus40 $minus50]]
lassign [run_im3 $record] status output message
file delete $record
check "two-tone script passes tones at 50 mV" {$status == 0 && [near [printed $output tone_mv] 50.0 0.05]
    && [near [printed $output im3_dbc] -40.0 0.1]}
set record [write_record [two_tone_record $minus40 $minus50 0.0494 0.05]]
lassign [run_im3 $record] status output message
file delete $record
check "two-tone script refuses a tone 1.2% low" {$status != 0 && ![regexp {im3_dbc} $output]
    && [regexp {reached 49\.[34]\d+ mV} $message]}
set record [write_record [two_tone_record $minus40 $minus50 0.05 0.0506]]
lassign [run_im3 $record] status output message
file delete $record
check "two-tone script refuses a tone 1.2% high" {$status != 0 && ![regexp {im3_dbc} $output]}
set record [write_record [two_tone_record $minus40 $minus50 0.0496 0.0504]]
lassign [run_im3 $record] status output message
file delete $record
check "two-tone script passes tones 0.8% either side" {$status == 0 && [near [printed $output tone_mv] 49.6 0.05]}
set record [write_record [two_tone_record $minus40 $minus50 0.025 0.025]]
lassign [run_im3 $record] status output message
file delete $record
check "two-tone script refuses tones at half the level" {$status != 0 && ![regexp {im3_dbc} $output]}
set record [write_record [lrange [two_tone_record $minus40 $minus50] 0 999]]
lassign [run_im3 $record] status output message
file delete $record
check "two-tone script refuses a record shorter than the window" {$status != 0 && ![regexp {im3_dbc} $output]}
set record [write_record [lreplace [two_tone_record $minus40 $minus50] 500 500 {2.1e-7 abc}]]
lassign [run_im3 $record] status output message
file delete $record
check "two-tone script refuses a garbled record" {$status != 0 && ![regexp {im3_dbc} $output]}

# The window is the record's last part: products at -20 dBc until 1.9 us, then at -40 dBc
set loud [expr {0.05 * pow(10, -20 / 20.0)}]
set rows [lmap row [two_tone_record $minus40 $minus50 0.05 0.05 4e-6] {
    lassign $row t value
    if {$t < 1.9e-6} {
        set value [expr {$value + ($loud - $minus40) * sin(2 * acos(-1.0) * 9e6 * $t + 1.1)}]
    }
    list $t $value
}]
set record [write_record $rows]
lassign [run_im3 $record 2e-6] status output message
check "a 2 us window reads the last part's -40 dBc" {$status == 0 && [near [printed $output im3_dbc] -40.0 0.1]}
lassign [run_im3 $record 3e-6] status output message
check "a 3 us window reaches the louder start" {$status == 0 && [printed $output im3_dbc] > -36.0}
lassign [run_im3 $record 1e-6] status output message
check "two-tone script refuses a 1 us window, which cannot part tones 1 MHz apart" {$status != 0
    && ![regexp {im3_dbc} $output] && [regexp {cannot part} $message]}
lassign [run_im3 $record 2.5e-6] status output message
check "two-tone script refuses a 2.5 us window, which holds no whole number of tone spacings" {$status != 0
    && ![regexp {im3_dbc} $output] && [regexp {cannot part} $message]}
lassign [run_im3 $record 2u] status output message
check "two-tone script refuses a garbled window" {$status != 0 && ![regexp {im3_dbc} $output]}
set status [catch {exec tclsh [file join $root scripts im3_figures.tcl] 2>@1} output]
check "two-tone script refuses a missing window" {$status != 0}
file delete $record

# Run the two-tone script on block records named by node
proc run_split {folder nodes {window 2e-6}} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root scripts im3_figures.tcl] -split $window {*}$nodes 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $status $output]
}
proc write_split {folder node rows} {
    set handle [open [file join $folder split_$node.txt] w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}
close [file tempfile scratch]
file delete $scratch
set folder [file join [file dirname $scratch] im3_split_[pid]]
file mkdir $folder
write_split $folder cell_out [two_tone_record $minus40 $minus50]
write_split $folder cell_in [two_tone_record $minus50 $minus40 0.02 0.02]
lassign [run_split $folder {cell_in cell_out}] status output
check "split script reads an inner node at its own level" {$status == 0 && [near [printed $output cell_in_tone_mv] 20.0 0.05]
    && [near [printed $output cell_in_im3_dbc] -32.04 0.1]}
check "split script reads a levelled output" {$status == 0 && [near [printed $output cell_out_im3_dbc] -40.0 0.1]}
write_split $folder low_out [two_tone_record $minus40 $minus50 0.045 0.045]
lassign [run_split $folder {cell_in low_out}] status output
check "split script refuses an output 10% low" {$status != 0 && ![regexp {low_out_im3_dbc} $output]}
lassign [run_split $folder {cell_in missing_out}] status output
check "split script refuses a missing record" {$status != 0}
lassign [run_split $folder {}] status output
check "split script refuses an empty node list" {$status != 0}
lassign [run_split $folder {cell_in cell_out} 1e-6] status output
check "split script refuses a 1 us window" {$status != 0}
lassign [run_split $folder {cell_in cell_out} x] status output
check "split script refuses a garbled window" {$status != 0}
file delete -force $folder

set settle [file join $root scripts settle_figures.tcl]
set status [catch {exec tclsh $settle 2e-6 1e-6 0.005 [file join $cases no_such_file.txt] 2>@1} output]
check "settling script refuses a missing record" {$status != 0}
set status [catch {exec tclsh $settle 2e-6 1e-6 0.005 [file join $cases gains_ideal.txt] 2>@1} output]
check "settling script refuses a record without four columns" {$status != 0}

# Range figures of the range bench's table, codes 0 and 15 at both step ends
set figures [measure::range_figures 0 -1.6 28.4]
check "30 dB at the 2 dB end is on target" {abs([dict get $figures range_error_pct]) < 1e-9}
set figures [measure::range_figures 7 -2.0 88.0]
check "a doubled 3 dB range reads 100 %" {abs([dict get $figures range_error_pct] - 100.0) < 1e-9}
set figures [measure::range_figures 7 43.0 -2.0]
check "codes 0 and 15 swapped read 200 %" {abs([dict get $figures range_error_pct] - 200.0) < 1e-9}
set range_script [file join $root scripts range_figures.tcl]
lassign [run_script $range_script [file join $cases range_ideal.txt]] status output
check "range script passes ideal ends" {$status == 0 && abs([printed $output range_error_pct]) < 1e-6}
lassign [run_script $range_script [file join $cases range_worst_high.txt]] status output
check "range script takes the worse 3 dB end" {$status == 0 && abs([printed $output range_error_pct] - 5.0) < 1e-3}
lassign [run_script $range_script [file join $cases range_worst_low.txt]] status output
check "range script takes the worse 2 dB end" {$status == 0 && abs([printed $output range_error_pct] - 5.0) < 1e-3}
check "range script prints each end's range" {abs([printed $output range_w0_db] - 28.5) < 1e-3}
lassign [run_script $range_script [file join $cases range_swapped.txt]] status output
check "range script reads swapped codes as 200 %" {$status == 0 && abs([printed $output range_error_pct] - 200.0) < 1e-3}
lassign [run_script $range_script [file join $cases range_missing_code.txt]] status output
check "range script refuses a missing code" {$status != 0 && [string match *lacks* $output]}
lassign [run_script $range_script [file join $cases gains_garbled.txt]] status output
check "range script refuses a garbled table" {$status != 0}
lassign [run_script $range_script [file join $cases no_such_file.txt]] status output
check "range script refuses a missing table" {$status != 0}

finish
