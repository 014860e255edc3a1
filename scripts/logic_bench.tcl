# Logic bench and reset test in Icarus

source [file join [file dirname [info script]] measure.tcl]

namespace eval logic {
    namespace import ::measure::read_text
}

# Read the one line "name = N" of a simulator log
proc logic::count {text name} {
    set pattern "^$name = (\\S+)\$"
    set found [regexp -all -line -inline $pattern $text]
    if {[llength $found] == 0} {
        error "simulator log has no '$name' line"
    }
    if {[llength $found] > 2} {
        error "simulator log repeats '$name'"
    }
    set value [lindex $found 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "simulator log has '$name = $value'"
    }
    return $value
}

# Count failures of the model testbench against its FAIL lines
proc logic::parse_bench {text} {
    set checks [count $text checks]
    set failures [count $text failures]
    if {$checks == 0} {
        error "the testbench made no check"
    }
    set lines [regexp -all -line {^FAIL: } $text]
    if {$lines != $failures} {
        error "the testbench counted $failures failures but printed $lines"
    }
    return [dict create checks $checks failures $failures]
}

# Count unknown outputs and wrong reset values of the mapped netlist
proc logic::parse_reset {text} {
    set samples [count $text {reset samples}]
    set unknowns [count $text unknowns]
    set failures [count $text {reset failures}]
    if {$samples == 0} {
        error "the reset test took no sample"
    }
    set lines [regexp -all -line {^FAIL: } $text]
    if {$lines != $failures} {
        error "the reset test counted $failures failures but printed $lines"
    }
    set listed [regexp -all -line {^unknown: } $text]
    if {($unknowns == 0) != ($listed == 0)} {
        error "the reset test counted $unknowns unknowns but listed $listed samples"
    }
    return [dict create samples $samples unknowns $unknowns failures $failures]
}

proc logic::simulate {name sources options plusargs out} {
    set image [file join $out $name.vvp]
    set log [file join $out $name.log]
    foreach source $sources {
        if {![file readable $source]} {
            error "missing source $source"
        }
    }
    if {[catch {exec iverilog -g2012 {*}$options -o $image {*}$sources >& [file join $out $name.compile.log]}]} {
        error "$name does not compile, see [file join $out $name.compile.log]"
    }
    if {[catch {exec vvp -n $image {*}$plusargs >& $log}]} {
        error "$name failed in the simulator, see $log"
    }
    return [read_text $log]
}

proc logic::run {root out model} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set params [file join $root tests cases model_params_known.txt]
    if {![file readable $params]} {
        error "missing parameter file $params"
    }

    # Check the RTL through the model
    puts "logic: model testbench on $model"
    set sources [list $model [file join $root rtl cerastep_ctrl.sv] [file join $root benches logic_tb.sv]]
    set bench [parse_bench [simulate logic $sources {} [list +params=$params] $out]]
    puts "logic: [dict get $bench checks] checks, [dict get $bench failures] failed"

    # Reset the mapped netlist on the kit's cell models
    puts "logic: reset test on the mapped netlist"
    set sources [list [file join $root benches reset_tb.sv] [file join $root build ctrl cerastep_ctrl.v] \
        [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
    set reset [parse_reset [simulate reset $sources {-DFUNCTIONAL -DUNIT_DELAY=#1} {} $out]]
    puts "logic: [dict get $reset samples] reset samples, [dict get $reset unknowns] unknown bits,\
        [dict get $reset failures] wrong"

    puts "failures = [expr {[dict get $bench failures] + [dict get $reset failures]}]"
    puts "unknowns = [dict get $reset unknowns]"
}

if {[info exists argv0] && [file tail $argv0] eq "logic_bench.tcl"} {
    set root [pwd]
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set out $env(SIGNOFF_DIR)
    } else {
        set out [file join $root build logic]
    }
    set model [file join $root model cerastep_model.sv]
    if {[llength $argv] > 0} {
        set model [file normalize [lindex $argv 0]]
    }
    file mkdir $out
    if {[catch {logic::run $root [file normalize $out] $model} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
