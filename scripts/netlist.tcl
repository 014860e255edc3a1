# Leaf netlist from xschem

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/netlist.tcl SCHEMATIC.sch OUTPUT.spice"
    exit 2
}
lassign $argv schematic output
set cell [file rootname [file tail $schematic]]
if {![file readable $schematic]} {
    puts stderr "netlist: cannot read $schematic"
    exit 1
}

# Give xschem a private settings folder, because batch runs without one can exit with no netlist.
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file normalize build/home]
}
file mkdir [file join $env(HOME) .xschem]

set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set outdir [file normalize [file dirname $output]]
file mkdir $outdir
file delete -force $output

# Write the top level as a subcircuit, keeping the kit's junction-area expressions
set status [catch {
    exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $outdir -N [file tail $output] $schematic 2>@1
} log]
if {$status || ![file exists $output]} {
    puts stderr "netlist: xschem failed on $schematic\n$log"
    file delete -force $output
    exit 1
}

# Refuse a netlist with a missing symbol or no subcircuit of the cell's name
set handle [open $output]
set text [read $handle]
close $handle
set problems {}
set header [format {^\.subckt %s( |$)} $cell]
if {![regexp -line $header $text]} {
    lappend problems "no .subckt $cell line"
}
if {[regexp -line {IS MISSING} $text]} {
    lappend problems "a symbol is missing"
}
if {[regexp -nocase {symbol not found|\?\?\?|error} $log]} {
    lappend problems "xschem reported: [string trim $log]"
}
if {[llength $problems]} {
    puts stderr "netlist: $schematic: [join $problems {; }]"
    file delete -force $output
    exit 1
}
# Keep the cell's own subcircuit only, because each child leaf comes from its own netlist
set first [string first "\n.ends" $text]
set handle [open $output w]
puts $handle [string range $text 0 [expr {$first + 5}]]
close $handle
puts "netlist: $cell -> $output"
