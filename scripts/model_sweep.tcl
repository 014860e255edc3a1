# Cerastep model sweep over codes, step words and frequency
# Usage: tclsh scripts/model_sweep.tcl ?SIGNOFF_RUN_FOLDER? ?OUTPUT_FOLDER?

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv run output
if {$run eq ""} {
    set run build/signoff/cerastep
}
if {$output eq ""} {
    set output build/model_sweep
}
if {[llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/model_sweep.tcl ?SIGNOFF_RUN_FOLDER? ?OUTPUT_FOLDER?"
    exit 1
}

# Find the corners that the model bench ran
set corners {}
foreach folder [lsort [glob -nocomplain -type d [file join $run spec model *]]] {
    if {[file readable [file join $folder params.txt]]} {
        lappend corners [file tail $folder]
    }
}
if {![llength $corners]} {
    puts stderr "model_sweep: no params.txt under [file join $run spec model]; run the model bench first"
    exit 1
}

# Compile the model with its bench
file mkdir $output
set binary [file join $output model_sweep.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $root model cerastep_model.sv] \
                [file join $root rtl cerastep_ctrl.sv] [file join $root model model_sweep_tb.sv]} message]} {
    puts stderr "model_sweep: iverilog failed: $message"
    exit 1
}

# Sweep each corner from its parameter file
foreach corner $corners {
    set params [file join $run spec model $corner params.txt]
    set table [file join $output $corner.txt]
    file delete -force $table
    puts "model_sweep: $corner from $params"
    if {[catch {exec vvp -n $binary +params=$params +sweep=$table} message]
            || [regexp -line {^(FATAL|ERROR)} $message]} {
        puts stderr "model_sweep: the model run failed at $corner: $message"
        exit 1
    }
    set handle [open $table]
    set lines [llength [regexp -all -inline -line {^\d+ \d+ \S+ \S+$} [read $handle]]]
    close $handle
    if {$lines != 8 * 16 * 61} {
        puts stderr "model_sweep: $table has $lines lines, expected [expr {8 * 16 * 61}]"
        exit 1
    }
    puts "model_sweep: wrote $table"
}
