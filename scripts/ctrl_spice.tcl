# Control logic netlist as kit cells
# Usage: tclsh scripts/ctrl_spice.tcl NETLIST.blif OUTPUT.spice [CELLS.spice]

proc fail {message} {
    puts stderr "ctrl_spice: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/ctrl_spice.tcl NETLIST.blif OUTPUT.spice \[CELLS.spice\]"
    exit 2
}
lassign $argv blif output cells
if {$cells eq ""} {
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set pdk_root $env(PDK_ROOT)
    } else {
        set pdk_root /opt/pdk
    }
    set cells [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}
foreach path [list $blif $cells] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# Join continuation lines of a netlist
proc logical_lines {path continuation} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trimright $line]
        if {$continuation eq "+" && [string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        if {$continuation eq "\\" && [llength $lines] && [string match {*\\} [lindex $lines end]]} {
            lset lines end "[string range [lindex $lines end] 0 end-1] $line"
            continue
        }
        lappend lines $line
    }
    close $handle
    return $lines
}

# Read the port order of every kit cell
puts "ctrl_spice: reading cell ports from $cells"
foreach line [logical_lines $cells +] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set cell_pins($name) [regexp -all -inline {\S+} $pins]
    }
}
if {![array size cell_pins]} {
    fail "no .subckt found in $cells"
}

# Accept only a buffer or a constant from a .names block
proc close_names {signals body} {
    global aliases blif
    if {[llength $signals] == 2 && $body eq {{1 1}}} {
        lappend aliases {*}$signals
        return
    }
    switch -- [join $signals] {
        {$false} - {$undef} {
            if {![llength $body]} return
        }
        {$true} {
            if {$body eq {1}} return
        }
    }
    fail "logic left unmapped in $blif: .names [join $signals] [join $body { / }]"
}

# Read the mapped design
puts "ctrl_spice: reading $blif"
set model ""
set inputs {}
set outputs {}
set instances {}
set aliases {}
set names {}
set names_body {}
foreach line [logical_lines $blif "\\"] {
    set line [string trim $line]
    if {$line eq "" || [string match #* $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set keyword [lindex $words 0]
    if {![string match .* $keyword]} {
        if {![llength $names]} {
            fail "unexpected line in $blif: $line"
        }
        lappend names_body [join $words]
        continue
    }
    if {[llength $names]} {
        close_names $names $names_body
        set names {}
        set names_body {}
    }
    switch -- $keyword {
        .model {
            if {$model ne ""} {
                fail "more than one model in $blif"
            }
            set model [lindex $words 1]
        }
        .inputs {
            lappend inputs {*}[lrange $words 1 end]
        }
        .outputs {
            lappend outputs {*}[lrange $words 1 end]
        }
        .names {
            set names [lrange $words 1 end]
        }
        .subckt - .gate {
            set connections {}
            foreach pair [lrange $words 2 end] {
                if {![regexp {^([^=]+)=(.+)$} $pair -> pin net]} {
                    fail "bad connection '$pair' in $blif"
                }
                lappend connections $pin $net
            }
            lappend instances [list [lindex $words 1] $connections]
        }
        .end {}
        default {
            fail "unsupported BLIF line in $blif: $line"
        }
    }
}
if {[llength $names]} {
    close_names $names $names_body
}
if {$model eq ""} {
    fail "no model in $blif"
}
if {![llength $instances]} {
    fail "no cell instances in $blif"
}

# Give every net one SPICE name
proc port_name {signal} {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $signal -> base index]} {
        return $base$index
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $signal]} {
        return $signal
    }
    fail "port '$signal' has no plain SPICE name"
}
foreach signal [concat $inputs $outputs] {
    set net_name($signal) [port_name $signal]
}
set net_name(\$false) vss
set net_name(\$true) vdd
foreach {driver signal} $aliases {
    if {[info exists net_name($driver)] && [info exists net_name($signal)]} {
        if {$net_name($driver) ne $net_name($signal)} {
            fail "ports $driver and $signal are the same net, which a subcircuit cannot show"
        }
    } elseif {[info exists net_name($signal)]} {
        set net_name($driver) $net_name($signal)
    } elseif {[info exists net_name($driver)]} {
        set net_name($signal) $net_name($driver)
    }
}
# Keep a readable internal name where it is free, or number the net
set internal 0
proc net_of {signal} {
    global net_name internal
    if {$signal eq {$undef}} {
        fail "an undefined net drives a cell pin"
    }
    if {[info exists net_name($signal)]} {
        return $net_name($signal)
    }
    set taken {}
    foreach {key value} [array get net_name] {
        lappend taken $value
    }
    set name ""
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(?:\[([0-9]+)\])?$} $signal -> base index]} {
        set name $base$index
    }
    while {$name eq "" || $name in $taken} {
        set name net[incr internal]
    }
    set net_name($signal) $name
    return $name
}
foreach {driver signal} $aliases {
    if {![info exists net_name($driver)] && ![info exists net_name($signal)]} {
        net_of $signal
        set net_name($driver) $net_name($signal)
    }
}

# Order the ports as buses, most significant bit first
proc bus_order {signals} {
    set bases {}
    foreach signal $signals {
        if {[regexp {^(.*)\[([0-9]+)\]$} $signal -> base index]} {
            lappend bits($base) $index
        } else {
            set base $signal
            set bits($base) {}
        }
        if {$base ni $bases} {
            lappend bases $base
        }
    }
    set ordered {}
    foreach base $bases {
        if {[llength $bits($base)]} {
            foreach index [lsort -integer -decreasing $bits($base)] {
                lappend ordered [port_name "$base\[$index\]"]
            }
        } else {
            lappend ordered $base
        }
    }
    return $ordered
}
set ports [concat vdd vss [bus_order $inputs] [bus_order $outputs]]
if {[llength [lsort -unique $ports]] != [llength $ports]} {
    fail "port names collide: $ports"
}

# Write one instance per cell in the kit's SPICE pin order
set body {}
set count 0
foreach instance $instances {
    lassign $instance cell connections
    if {![info exists cell_pins($cell)]} {
        fail "cell $cell is not in $cells"
    }
    array unset pin_net
    array set pin_net $connections
    set nodes {}
    foreach pin $cell_pins($cell) {
        switch -- $pin {
            VPWR - VPB {
                lappend nodes vdd
            }
            VGND - VNB {
                lappend nodes vss
            }
            default {
                if {![info exists pin_net($pin)]} {
                    fail "pin $pin of $cell has no connection in $blif"
                }
                lappend nodes [net_of $pin_net($pin)]
                unset pin_net($pin)
            }
        }
    }
    if {[array size pin_net]} {
        fail "$cell has no SPICE pin for [lsort [array names pin_net]]"
    }
    lappend body "X[incr count] [join $nodes] $cell"
}

# Every output port must be driven by a cell
set driven {}
foreach line $body {
    lappend driven {*}[lrange $line 1 end-1]
}
foreach port [lrange $ports 2 end] {
    if {$port ni $driven} {
        fail "port $port is connected to no cell"
    }
}

set handle [open $output w]
puts $handle "* $model from sky130_fd_sc_hd cells"
puts $handle ".subckt $model [join $ports]"
puts $handle [join $body \n]
puts $handle ".ends $model"
close $handle
puts "ctrl_spice: wrote $output ($count cells)"
