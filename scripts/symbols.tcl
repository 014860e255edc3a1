# xschem symbols from subcircuit port lines

if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh scripts/symbols.tcl OUTPUT_DIR CELL NETLIST ?CELL NETLIST ...?"
    exit 2
}
set output_dir [lindex $argv 0]

# Ports drawn on the right as outputs; vdd and vss go on top and bottom, every other port on the left
set outputs {
    pga_cell {outp outn}
    pga_mux {yp yn}
    pga_couple {yp yn}
    pga_couple2 {yp yn}
    pga_couple1 {yp yn}
    out_couple {yp yn}
    bias_gm {vbn vcm vbuf iptat}
    step_dac {vcn}
    out_buffer {outp outn}
    cerastep {outp outn}
}

# The amplifier's symbol brings its subcircuit along, so that a user's schematic netlists on its own
set includes {
    cerastep spice/cerastep.spice
}

# Read the port names of a cell's .subckt line, continuation lines included
proc subckt_ports {cell path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            set ports {}
            foreach word [lrange $line 2 end] {
                if {[string first = $word] >= 0 || [string match -nocase params:* $word]} {
                    break
                }
                lappend ports $word
            }
            if {![llength $ports]} {
                error "$path: .subckt $cell has no ports"
            }
            return $ports
        }
    }
    error "$path holds no .subckt $cell"
}

# Write one symbol: a box with the pins at a 20 unit pitch in the order of the port line
proc write_symbol {path cell ports outputs include} {
    set left {}
    set right {}
    set top {}
    set bottom {}
    foreach port $ports {
        switch -- $port {
            vdd { lappend top $port }
            vss { lappend bottom $port }
            default {
                if {$port in $outputs} { lappend right $port } else { lappend left $port }
            }
        }
    }
    foreach output $outputs {
        if {$output ni $ports} {
            error "$cell has no port $output"
        }
    }
    set rows [expr {max([llength $left], [llength $right], 1)}]
    set half_height [expr {10 * $rows + 10}]
    set half_width 80

    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}"]
    if {$include eq ""} {
        lappend lines "K \{type=primitive" "format=\"@spiceprefix@name @pinlist $cell\""
    } else {
        lappend lines "K \{type=subcircuit" "format=\"@spiceprefix@name @pinlist @symname\"" \
            "spice_sym_def=\".include $include\""
    }
    lappend lines "template=\"name=x1 spiceprefix=X\"" "generated=\"by scripts/symbols.tcl from the .subckt line\"" "\}" \
        "V {}" "S {}" "E {}"

    # Outline
    set x1 -$half_width; set x2 $half_width; set y1 -$half_height; set y2 $half_height
    lappend lines "L 4 $x1 $y1 $x2 $y1 {}" "L 4 $x2 $y1 $x2 $y2 {}" "L 4 $x2 $y2 $x1 $y2 {}" "L 4 $x1 $y2 $x1 $y1 {}"

    # Pins with stubs and names, written in the order of the port line, which @pinlist follows
    foreach port $ports {
        foreach side {left right top bottom} {
            set index [lsearch -exact [set $side] $port]
            if {$index >= 0} { break }
        }
        switch -- $side {
            left {
                set y [expr {-$half_height + 20 + 20 * $index}]
                set px [expr {-$half_width - 20}]
                lappend lines "L 4 $px $y -$half_width $y {}"
                lappend lines "B 5 [expr {$px - 2.5}] [expr {$y - 2.5}] [expr {$px + 2.5}] [expr {$y + 2.5}] {name=$port dir=in}"
                lappend lines "T {$port} [expr {-$half_width + 5}] [expr {$y - 6}] 0 0 0.15 0.15 {}"
            }
            right {
                set y [expr {-$half_height + 20 + 20 * $index}]
                set px [expr {$half_width + 20}]
                lappend lines "L 4 $half_width $y $px $y {}"
                lappend lines "B 5 [expr {$px - 2.5}] [expr {$y - 2.5}] [expr {$px + 2.5}] [expr {$y + 2.5}] {name=$port dir=out}"
                lappend lines "T {$port} [expr {$half_width - 5}] [expr {$y - 6}] 0 1 0.15 0.15 {}"
            }
            default {
                set x [expr {-40 + 20 * $index}]
                set edge [expr {$side eq "top" ? -$half_height : $half_height}]
                set py [expr {$side eq "top" ? $edge - 20 : $edge + 20}]
                lappend lines "L 4 $x $py $x $edge {}"
                lappend lines "B 5 [expr {$x - 2.5}] [expr {$py - 2.5}] [expr {$x + 2.5}] [expr {$py + 2.5}] {name=$port dir=inout}"
                set ty [expr {$side eq "top" ? $edge + 4 : $edge - 16}]
                lappend lines "T {$port} [expr {$x + 4}] $ty 0 0 0.15 0.15 {}"
            }
        }
    }
    lappend lines "T {@name} [expr {-$half_width}] [expr {-$half_height - 36}] 0 0 0.2 0.2 {}" \
        "T {$cell} [expr {-$half_width}] [expr {$half_height + 24}] 0 0 0.2 0.2 {}"

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

if {[catch {
    file mkdir $output_dir
    foreach {cell netlist} [lrange $argv 1 end] {
        if {![dict exists $outputs $cell]} {
            error "no output ports are listed for $cell"
        }
        set include [expr {[dict exists $includes $cell] ? [dict get $includes $cell] : ""}]
        set ports [subckt_ports $cell $netlist]
        write_symbol [file join $output_dir $cell.sym] $cell $ports [dict get $outputs $cell] $include
        puts "symbols: $cell, [llength $ports] ports -> [file join $output_dir $cell.sym]"
    }
} message]} {
    puts stderr "symbols: $message"
    exit 1
}
