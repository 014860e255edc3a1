# Four-cell section pga_group4

if {![info exists ::layout_dir]} {set ::layout_dir build/layout}
set section_dir [file dirname [info script]]

# Draw the leaves
foreach leaf {pga_cell pga_couple pga_mux} {
    uplevel #0 [list source [file join $section_dir $leaf.tcl]]
}

namespace eval ::pga_group4 {

# Bypass lines on metal 3: section input to the mux's b pads, run as a pair under the
# cells' input straps so that both sides see the same neighbours
variable bypass_width 0.8
array set bypass_y {p 16.32 n 18.0}
array set couple_drop_x {p 0.9 n 2.7}
variable mux_pad_y 16.32

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Place a leaf with its lower left corner at x, and return its width from its abutment box
proc place {cell name x} {
    box values [snap $x]um 0um [snap $x]um 0um
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [expr {($x2 - $x1) / 200.0}]
}

# Metal 2 to metal 3 via with its landing pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Label a port on a small metal 2 patch over the leaf's own pin
proc label_port {name index x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c metal2
    port make $index
}

proc draw {} {
    variable bypass_width
    variable bypass_y
    variable couple_drop_x
    upvar #0 ::pga_mux::bypass_pad_x mux_pad_x
    variable mux_pad_y

    load pga_group4 -silent

    # Place the chain: coupling, four cells, mux, abutted
    set couple_width [place pga_couple couple 0]
    set x $couple_width
    foreach name {cell1 cell2 cell3 cell4} {
        set x [expr {$x + [place pga_cell $name $x]}]
    }
    set mux_x $x
    set width [expr {$mux_x + [place pga_mux mux $mux_x]}]

    # Run each bypass line from the coupling's input drop to the mux's b pad
    set half [expr {$bypass_width / 2}]
    foreach side {p n} {
        set y $bypass_y($side)
        set x1 [expr {$couple_drop_x($side) - $half}]
        set x2 [expr {$mux_x + $mux_pad_x($side) + $half}]
        rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        set pad_x [expr {$mux_x + $mux_pad_x($side)}]
        rect metal3 [expr {$pad_x - $half}] [expr {$mux_pad_y - $half}] [expr {$pad_x + $half}] [expr {$y + $half}]
        via2 $pad_x $mux_pad_y
    }
    # The n line starts below the coupling's an drop, so extend the drop down to it
    set drop_x $couple_drop_x(n)
    rect metal3 [expr {$drop_x - 0.5}] [expr {$bypass_y(n) - $half}] [expr {$drop_x + 0.5}] 21.7

    # Label the section's ports in the schematic's order. The cells carry en on their own
    # track only at the edges (a vss shield runs between), so en goes on the first cell's stub.
    set strap_x [expr {$couple_width + 2.0}]
    set index 0
    foreach {name x y} [list \
            vdd $strap_x $::row_y(vdd) \
            vss $strap_x $::row_y(vss) \
            vtop $strap_x $::row_y(vtop) \
            inp 0.1 $::row_y(inp) \
            inn 0.1 $::row_y(inn) \
            outp [expr {$width - 0.1}] $::row_y(outp) \
            outn [expr {$width - 0.1}] $::row_y(outn) \
            vcn $strap_x $::row_y(vcn) \
            vbn $strap_x $::row_y(vbn) \
            vcm [expr {$couple_width - 0.3}] 49.55 \
            en [expr {$couple_width + 0.2}] $::row_y(en) \
            en_n [expr {$width - 0.4}] [expr {$::row_y(en) + $::pga_mux::sel_n_offset}] \
            settle_n 0.1 $::pga_couple::pair_y] {
        label_port $name [incr index] $x $y
    }

    select clear
    cellname filepath pga_group4 $::layout_dir
    writeall force pga_group4
    puts [format "pga_group4: saved in %s, %.2f x %.2f um" $::layout_dir $width $::row(height)]
}

}

::pga_group4::draw

# Write the GDS for the picture, and leave Magic unless a caller keeps it open
gds write [file join $::layout_dir pga_group4.gds]
if {![info exists ::layout_keep_open]} {
    quit -noprompt
}
