# Control netlist levels in ngspice
# Usage: tclsh tests/ctrl_netlist.tcl ?NETLIST.spice? ?SECTION VDD TEMP?

lassign $argv netlist section vdd temp
if {$netlist eq ""} {
    set netlist build/ctrl/cerastep_ctrl.spice
}
set netlist [file normalize $netlist]
if {$section eq ""} {
    lassign {tt 1.8 27} section vdd temp
}
if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
    puts stderr "usage: tclsh tests/ctrl_netlist.tcl ?NETLIST.spice? ?SECTION VDD TEMP?"
    puts "0 passed, 1 failed"
    exit 1
}
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set models [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
set cells [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set workdir [file normalize build/ctrl/test]
set rise 1e-9
set phase 40e-9

foreach path [list $netlist $models $cells] {
    if {![file readable $path]} {
        puts stderr "ctrl_netlist: cannot read $path"
        puts "0 passed, 1 failed"
        exit 1
    }
}

# Check the subcircuit ports and their order
set ports {vdd vss gain3 gain2 gain1 gain0 step2 step1 step0 load rst_n pd settle en3 en2 en1 en0 en_n3 en_n2 en_n1 en_n0
    sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0 pd_out pd_out_n settle_out settle_out_n}
set handle [open $netlist]
set header ""
regexp -line {^\.subckt\s+cerastep_ctrl\s+(.*)$} [read $handle] -> header
close $handle
set passed 0
set failed 0
if {[join [regexp -all -inline {\S+} $header]] eq [join $ports]} {
    incr passed
    puts "ok   ports: cerastep_ctrl has the expected port order"
} else {
    incr failed
    puts "FAIL ports: expected .subckt cerastep_ctrl [join $ports], found '$header'"
}

# Word sequence: gain, step, load, rst_n, pd, settle, then the latched gain and step
# The inputs never change in the phase where load falls, so no check depends on a hold race.
set sequence {
    {5 2 0 0 0 0    0 0 "reset clears the latches"}
    {5 2 0 1 0 0    0 0 "reset released with load low"}
    {15 7 1 1 0 0   15 7 "load passes gain 15 step 7"}
    {15 7 0 1 0 0   15 7 "load low"}
    {8 3 0 1 0 0    15 7 "load low holds 15/7 while the inputs change"}
    {8 3 1 1 0 0    8 3 "load passes gain 8 step 3"}
    {6 5 1 1 0 0    6 5 "transparent while load is high"}
    {6 5 0 1 0 0    6 5 "load low"}
    {9 1 0 1 0 0    6 5 "load low holds 6/5"}
    {9 1 0 0 0 0    0 0 "reset clears with load low"}
    {9 1 1 0 0 0    0 0 "reset wins over load"}
    {1 0 1 1 0 0    1 0 "load passes gain 1 step 0"}
    {2 1 1 1 0 0    2 1 "step 1"}
    {4 2 1 1 0 0    4 2 "step 2"}
    {3 4 1 1 0 0    3 4 "step 4"}
    {12 6 1 1 0 0   12 6 "step 6"}
    {12 6 0 1 0 0   12 6 "load low"}
    {10 7 0 1 0 0   12 6 "load low holds 12/6"}
    {10 7 0 1 1 0   12 6 "pd clears the enables and keeps the selects"}
    {3 1 0 1 1 0    12 6 "pd holds 12/6 while the inputs change"}
    {3 1 0 1 1 1    12 6 "settle raised in power-down"}
    {3 1 0 1 0 1    12 6 "pd falls and gain 12 returns"}
    {3 1 0 1 0 0    12 6 "settle released"}
    {5 3 1 1 0 1    5 3 "load passes gain 5 step 3 with settle high"}
    {5 3 0 1 0 1    5 3 "load low with settle high"}
    {5 3 0 1 1 1    5 3 "pd and settle high"}
    {5 3 0 0 1 1    0 0 "reset clears in power-down"}
    {5 3 0 1 1 0    0 0 "reset released in power-down"}
    {5 3 0 1 0 0    0 0 "wake-up after the reset"}
}

# Build piecewise-linear sources, each input through 1 kOhm with 1 ns edges
proc bit {word index} {
    expr {($word >> $index) & 1}
}
set inputs {}
foreach index {3 2 1 0} {
    lappend inputs gain$index [list gain $index]
}
foreach index {2 1 0} {
    lappend inputs step$index [list step $index]
}
lappend inputs load {load 0} rst_n {rst_n 0} pd {pd 0} settle {settle 0}

set sources {}
foreach {node field} $inputs {
    lassign $field kind index
    set points {}
    set level ""
    set time 0.0
    set position [lsearch {gain step load rst_n pd settle} $kind]
    foreach row $sequence {
        set value [lindex $row $position]
        set new [expr {$kind in {gain step} ? [bit $value $index] * $vdd : $value * $vdd}]
        if {$level eq ""} {
            lappend points 0 $new
        } elseif {$new != $level} {
            lappend points [format %.6g $time] $level [format %.6g [expr {$time + $rise}]] $new
        }
        set level $new
        set time [expr {$time + $phase}]
    }
    lappend sources "V$node drive_$node 0 pwl([join $points])" "R$node drive_$node $node 1k"
}
set stop [expr {[llength $sequence] * $phase}]

# Name the outputs and their expected levels at the end of each phase
set outputs {}
foreach index {3 2 1 0} {
    lappend outputs en$index en_n$index
}
for {set index 7} {$index >= 0} {incr index -1} {
    lappend outputs sel$index sel_n$index
}
lappend outputs pd_out pd_out_n settle_out settle_out_n
proc expected {output gain step pd settle} {
    if {[regexp {^en(_n)?([0-9])$} $output -> inverted index]} {
        set level [expr {[bit $gain $index] && !$pd}]
    } elseif {[regexp {^sel(_n)?([0-9])$} $output -> inverted index]} {
        set level [expr {$step == $index}]
    } elseif {[regexp {^(pd|settle)_out(_n)?$} $output -> mode inverted]} {
        set level [set $mode]
    }
    expr {$inverted eq "" ? $level : 1 - $level}
}

# Write the deck
file mkdir $workdir
set deck [file join $workdir ctrl_netlist.sp]
set handle [open $deck w]
puts $handle "* cerastep_ctrl netlist levels
.lib $models $section
.include $cells
.include $netlist
.temp $temp
Vdd vdd 0 $vdd
[join $sources \n]
Xctrl vdd 0 [join [lrange $ports 2 end]] cerastep_ctrl"
foreach output $outputs {
    puts $handle "C$output $output 0 100f"
}
puts $handle ".control
set num_threads=1
tran 0.1n $stop"
set check 0
foreach row $sequence {
    set time [expr {($check + 1) * $phase - 2e-9}]
    foreach output $outputs {
        puts $handle "meas tran p${check}_$output find v($output) at=$time"
    }
    incr check
}
puts $handle ".endc\n.end"
close $handle

# Run ngspice
puts "ctrl_netlist: simulating $netlist ($section, $vdd V, $temp C)"
set log [file join $workdir ctrl_netlist.log]
if {[catch {exec ngspice -b $deck >& $log} message]} {
    if {![file exists $log]} {
        puts stderr "ctrl_netlist: ngspice did not run: $message"
        puts "0 passed, 1 failed"
        exit 1
    }
}
set handle [open $log]
set text [read $handle]
close $handle
foreach {all check output value} [regexp -all -inline -line {^p([0-9]+)_(\w+)\s*=\s*(\S+)} $text] {
    set measured($check,$output) $value
}

# Compare every output with its rail
set check 0
foreach row $sequence {
    lassign $row gain_in step_in load rst_n pd settle gain step label
    set wrong {}
    foreach output $outputs {
        set level [expected $output $gain $step $pd $settle]
        if {![info exists measured($check,$output)] || ![string is double -strict $measured($check,$output)]} {
            lappend wrong "$output not measured"
            continue
        }
        set value $measured($check,$output)
        if {$level ? $value < 0.9 * $vdd : $value > 0.1 * $vdd} {
            lappend wrong [format "%s %.3f V, expected %s" $output $value [expr {$level ? "high" : "low"}]]
        }
    }
    if {[llength $wrong]} {
        incr failed
        puts "FAIL phase $check: $label (gain $gain step $step pd $pd settle $settle): [join $wrong {; }]"
    } else {
        incr passed
        puts "ok   phase $check: $label (gain $gain step $step pd $pd settle $settle)"
    }
    incr check
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
