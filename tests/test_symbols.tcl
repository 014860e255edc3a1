# Tests of the symbol generator and of the cerastep symbol in a user's schematic

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] harness.tcl]
set scratch [file join $root build test_symbols]
file delete -force $scratch
file mkdir $scratch
cd $root

# Ports of a .subckt line, continuation lines included
proc ports_of {text cell} {
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    return {}
}

# Pin names and centres of a symbol, in file order
proc symbol_pins {text} {
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) } $line -> x1 y1 x2 y2 name]} {
            lappend pins $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
    }
    return $pins
}

proc run_generator {args} {
    global root
    return [catch {exec tclsh [file join $root scripts symbols.tcl] {*}$args 2>@1} output]
}

puts "symbols: generator on a known port line"
set netlist [file join $scratch sample.spice]
write_file $netlist ".subckt pga_mux vdd vss ap an\n+ bp bn yp yn sel sel_n\nM1 a b c d nfet\n.ends\n"
check "generator runs" {[run_generator $scratch pga_mux $netlist] == 0}
set pins [lmap {name x y} [symbol_pins [read_file [file join $scratch pga_mux.sym]]] {set name}]
check "pins in the order of the port line" {$pins eq {vdd vss ap an bp bn yp yn sel sel_n}}
set text [read_file [file join $scratch pga_mux.sym]]
check "outputs on the right" {[regexp {B 5 97.5 \S+ \S+ \S+ \{name=yp dir=out\}} $text]}
check "inputs on the left" {[regexp {B 5 -102.5 \S+ \S+ \S+ \{name=ap dir=in\}} $text]}
check "leaf names its own subcircuit" {[string match "*format=\"@spiceprefix@name @pinlist pga_mux\"*" $text]}

puts "symbols: bad inputs fail"
check "missing netlist fails" {[run_generator $scratch pga_mux [file join $scratch none.spice]] != 0}
write_file [file join $scratch other.spice] ".subckt pga_cell vdd vss\n.ends\n"
check "netlist without the cell fails" {[run_generator $scratch pga_mux [file join $scratch other.spice]] != 0}
check "unknown cell fails" {[run_generator $scratch nokit_cell $netlist] != 0}
write_file [file join $scratch short.spice] ".subckt pga_mux vdd vss ap an\n.ends\n"
check "a listed output that is no port fails" {[run_generator $scratch pga_mux [file join $scratch short.spice]] != 0}
check "odd argument count fails" {[run_generator $scratch pga_mux] != 0}

puts "symbols: committed symbols match the generator"
set fresh [file join $scratch fresh]
check "cerastep symbol regenerates" {[run_generator $fresh cerastep spice/cerastep.spice] == 0}
check "committed cerastep symbol is current" \
    {[read_file xschem/cerastep.sym] eq [read_file [file join $fresh cerastep.sym]]}
foreach cell {pga_cell pga_mux pga_couple pga_couple2 pga_couple1 out_couple bias_gm step_dac out_buffer} {
    set status [run_generator $fresh $cell [file join build netlist $cell.spice]]
    check "committed $cell symbol is current" {$status == 0
        && [read_file xschem/$cell.sym] eq [read_file [file join $fresh $cell.sym]]}
}

puts "symbols: cerastep placed in a user's schematic"
set symbol_text [read_file xschem/cerastep.sym]
set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
lappend lines "C {xschem/cerastep.sym} 0 0 0 0 {name=amp}"
set index 0
foreach {name x y} [symbol_pins $symbol_text] {
    lappend lines "C {iopin.sym} $x $y 0 0 {name=p[incr index] lab=user_$name}"
}
set schematic [file join $scratch user_deck.sch]
write_file $schematic "[join $lines \n]\n"
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file join $scratch home]
}
file mkdir [file join $env(HOME) .xschem]
# Netlist the deck as a subcircuit of its own ports, because xschem exits with 1 after a plain
# top-level netlist or on an undriven net
set status [catch {
    exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $scratch -N user_deck.spice $schematic 2>@1
} log]
set deck [file join $scratch user_deck.spice]
check "xschem netlists the deck" {$status == 0 && [file exists $deck]}
if {$status} { puts "  xschem: $log" }
set text [expr {[file exists $deck] ? [read_file $deck] : ""}]
regsub -all {\n\+} $text { } flat
set instance {}
foreach line [split $flat \n] {
    if {[lindex $line 0] eq "Xamp"} { set instance $line }
}
set expected [ports_of [read_file spice/cerastep.spice] cerastep]
set nets [lmap port $expected { string cat user_ $port }]
check "instance line names cerastep" {[lindex $instance end] eq "cerastep"}
check "ports in the order of the subcircuit" {[lrange $instance 1 end-1] eq $nets}
check "deck includes the subcircuit" {[regexp -line {^\.include .*spice/cerastep\.spice} $text]}
if {[lrange $instance 1 end-1] ne $nets} {
    puts "  expected: $nets"
    puts "  netlisted: [lrange $instance 1 end-1]"
}

finish "symbol tests: "
