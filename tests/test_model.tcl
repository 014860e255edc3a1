# Tests of the model bench and the model's parameter reader

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_bench.tcl]
set cases [file join $root tests cases]
set work [file join $root build test_model]
file mkdir $work
source [file join [file dirname [info script]] harness.tcl]

proc fails {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [regexp -- $pattern $message]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name (got: $message)"
    }
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Single-bin DFT on known waves: a quarter and twice the input, with phase and an offset
set gains [model::wave_gains [file join $cases model_wave_known.txt] 1e6]
check "a quarter of the input reads -12.041 dB" {[near [dict get $gains {0 0}] [expr {20 * log10(0.25)}] 1e-6]}
check "twice the input reads +6.021 dB" {[near [dict get $gains {0 1}] [expr {20 * log10(2.0)}] 1e-6]}
fails "a window of 1.5 cycles fails" {model::wave_gains [file join $cases model_wave_partial.txt] 1e6} {whole cycles}
fails "a wave line with four fields fails" {model::wave_gains [file join $cases model_wave_garbled.txt] 1e6} {line 150}

# Amplitude of the bin itself
set times {}
set values {}
for {set index 0} {$index < 100} {incr index} {
    lappend times [expr {$index * 20e-9}]
    lappend values [expr {3e-3 * cos(2 * acos(-1.0) * 1e6 * $index * 20e-9) + 1.0}]
}
check "a 3 mV cosine on 1 V reads 3 mV" {[near [model::single_bin $times $values 1e6] 3e-3 1e-12]}

# Block-run result files: every step word present, every field a number
set path [file join $cases model_cell_missing.txt]
fails "a missing step word fails" {model::word_rows [model::labelled_rows [model::read_text $path] $path] cell 2 $path} {no cell line for step word 7}
set path [file join $cases model_cell_garbled.txt]
fails "a garbled block result fails" {model::labelled_rows [model::read_text $path] $path} {2.3218.5' is not a number}

# First-order fits recover the gain, pole and corner they were built from
set pole_db [expr {2.5 - 10 * log10(1 + (50e6 / 2e8) ** 2)}]
set near_db [expr {2.5 - 10 * log10(1 + (1e6 / 2e8) ** 2)}]
lassign [model::fit_low_pass 1e6 $near_db 50e6 $pole_db] gain pole
check "low-pass fit gives 2.5 dB" {[near $gain 2.5 1e-9]}
check "low-pass fit gives 200 MHz" {[near $pole 2e8 1]}
set corner_db [expr {-0.5 - 10 * log10(1 + (3e4 / 2e4) ** 2)}]
set pass_db [expr {-0.5 - 10 * log10(1 + (3e4 / 1e6) ** 2)}]
lassign [model::fit_high_pass 2e4 $corner_db 1e6 $pass_db] gain corner
check "high-pass fit gives -0.5 dB" {[near $gain -0.5 1e-9]}
check "high-pass fit gives 30 kHz" {[near $corner 3e4 1e-3]}
fails "a rising low-pass fails" {model::fit_low_pass 1e6 2.0 50e6 2.1} {no low-pass}

# Settle ratio of couple4 from -0.5 dB with corners of 29 and 31 kHz open, 580 and 620 kHz closed
set path [file join $cases model_couple_settle.txt]
set rows [model::labelled_rows [model::read_text $path] $path]
lassign [model::coupling_fit $rows couple4 $path] gain plain
lassign [model::coupling_fit $rows couple4_settle $path] settled_gain settled
check "open coupling fits -0.5 dB and 30 kHz" {[near $gain -0.5 1e-4] && [near $plain 3e4 1]}
check "closed coupling fits 600 kHz" {[near $settled_gain -0.5 1e-4] && [near $settled 6e5 20]}
check "settle raises the corner 20 times" {[near [model::settle_ratio couple4 $plain $settled] 20.0 1e-3]}
fails "a corner that settle lowers fails" {model::settle_ratio couple4 $settled $plain} {did not raise the corner of couple4}
set path [file join $cases model_couple_settle_missing.txt]
fails "a missing settle line fails" {
    model::coupling_fit [model::labelled_rows [model::read_text $path] $path] couple4_settle $path
} {no couple4_settle line for step word 3}

# Worst gap, with the model low at the worst point and then high, in both orders
set transistor [model::read_gains [file join $cases model_gains_transistor.txt] {0 7}]
set low [model::read_gains [file join $cases model_gains_worst_low.txt] {0 1 2 3 4 5 6 7}]
set high [model::read_gains [file join $cases model_gains_worst_high.txt] {0 1 2 3 4 5 6 7}]
lassign [model::worst_gap $low $transistor] gap word code
check "model 0.4 dB low is the worst gap" {[near $gap 0.4 1e-6] && $word == 7 && $code == 12}
lassign [model::worst_gap $high $transistor] gap word code
check "model 0.4 dB high is the worst gap" {[near $gap 0.4 1e-6] && $word == 0 && $code == 3}
lassign [model::worst_gap [dict filter $low script {key value} {expr {[lindex $key 0] in {0 7}}}] $transistor] swapped
lassign [model::worst_gap $transistor [dict filter $low script {key value} {expr {[lindex $key 0] in {0 7}}}]] gap
check "the gap is the same in both orders" {[near $gap $swapped 1e-12]}
check "a word that is not compared is left out" {![near $gap 1.0 1e-6]}

# Missing and garbled gain tables fail
fails "a missing point fails" {model::read_gains [file join $cases model_gains_missing.txt] {0 7}} {no gain for word 7 code 9}
fails "a garbled gain fails" {model::read_gains [file join $cases model_gains_garbled.txt] {0 7}} {not a number}
fails "a model without a compared point fails" {
    model::worst_gap [model::read_gains [file join $cases model_gains_missing.txt] {0}] $transistor
} {no gain for word 7 code 9}

# Known-answer parameter file through the model in Icarus
set binary [file join $work model_sweep.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $root model cerastep_model.sv] \
                [file join $root rtl cerastep_ctrl.sv] [file join $root model model_sweep_tb.sv]} message]} {
    incr failed
    puts "FAIL  the model compiles (got: $message)"
} else {
    incr passed
    puts "pass  the model compiles"
    set sweep [file join $work known_sweep.txt]
    file delete -force $sweep
    catch {exec vvp -n $binary +params=[file join $cases model_params_known.txt] +sweep=$sweep} message
    set worst 0.0
    set count 0
    if {[file exists $sweep]} {
        set handle [open $sweep]
        foreach line [split [string trim [read $handle]] \n] {
            lassign $line word code freq level
            if {$freq == 1e6} {
                incr count
                set worst [expr {max($worst, abs($level - $code * (2.0 + 0.125 * $word)))}]
            }
        }
        close $handle
    }
    check "known answer: gain is code x (2 + 0.125 word) at 1 MHz" {$count == 128 && $worst <= 1e-6}

    # Parameter files that must end the run
    foreach {name pattern} {
        model_params_missing.txt  {has no key buffer_pole_hz}
        model_params_garbled.txt  {0.0.1 is not a number}
        model_params_unknown.txt  {unknown key mux_gain_db}
        model_params_repeated.txt {key cell_gain_db_4 repeated}
        model_params_settle_missing.txt  {has no key couple1_settle_ratio}
        model_params_settle_garbled.txt  {2S is not a number}
        model_params_settle_negative.txt {settle ratio -40 is not positive}
    } {
        set status [catch {exec vvp -n $binary +params=[file join $cases $name] +sweep=[file join $work bad.txt]} message]
        check "$name ends the run with \$fatal" {$status && [string match *FATAL* $message] && [regexp -- $pattern $message]}
    }
    set status [catch {exec vvp -n $binary +sweep=[file join $work bad.txt]} message]
    check "no +params ends the run with \$fatal" {$status && [string match {*no +params*} $message]}
    set status [catch {exec vvp -n $binary +params=[file join $work absent.txt] +sweep=[file join $work bad.txt]} message]
    check "an unreadable file ends the run with \$fatal" {$status && [string match {*cannot read*} $message]}
}

finish
