# Gain cell pga_cell

if {![info exists ::layout_dir]} {set ::layout_dir build/layout}
uplevel #0 [list source [file join [file dirname [info script]] row.tcl]]

namespace eval ::pga_cell {

# Finger units of two fingers: A is M1 or a load on outn, B is M2 or a load on outp, D a dummy on vss
set pair_pattern {D A B B A A B B A D}
set sub_pattern  {A B B A A B B A}
set sat_pattern  {{A B B A} {B A A B}}

# Device sizes as in xschem/pga_cell.sch: model, total W, L, fingers
set size(M1) {nfet_01v8_lvt 96    0.5  8} ;# input pair, inp
set size(M2) {nfet_01v8_lvt 96    0.5  8} ;# input pair, inn
set size(M3) {nfet_01v8     72    1    16} ;# tail source on vbn
set size(M4) {nfet_01v8_lvt 56.56 1.25 8} ;# sub-threshold load on outn
set size(M5) {nfet_01v8_lvt 56.56 1.25 8} ;# sub-threshold load on outp
set size(M6) {nfet_01v8_lvt 30.4  3.3  8} ;# saturated load on outn
set size(M7) {nfet_01v8_lvt 30.4  3.3  8} ;# saturated load on outp
set size(M8) {nfet_01v8     40    0.15 4} ;# tail switch on en

array set gate_net {A inp B inn}
array set out_net  {A outn B outp}

# Generator geometry: stripe centre from the diffusion edge, diffusion edge from the
# outer edge of a gate contact, and poly end beyond the diffusion
set stripe_inset 0.145
set contact_reach 0.44
set poly_end 0.13

set gap 0.3
set tap_width 0.5
set track 0.4
set column 0.5

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc hwire {y x1 x2 {width 0.4}} {
    rect m2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {x y1 y2 {width 0.23}} {
    rect m1 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc sizes {device} {
    variable size
    lassign $size($device) model width length fingers
    return [list $model [expr {double($width) / $fingers}] $length $fingers]
}

# Generate a device at the origin, then move it so that its lower left corner is at x y
proc device {name model w l nf args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 guard 0 {*}$args
    return [place $name 0 0]
}

proc place {name x y} {
    variable stripe_inset
    select cell $name
    move to [snap $x] [snap $y]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set nf [dict get [cellname list property [instance list celldef $name] parameters] nf]
    set pitch [expr {($x2 - $x1 - 2 * $stripe_inset) / $nf}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [snap [expr {$x1 + $stripe_inset + $k * $pitch}]]
    }
    select clear
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 stripes $stripes]
}

proc extent {dev} {
    return [list [expr {[dict get $dev x2] - [dict get $dev x1]}] [expr {[dict get $dev y2] - [dict get $dev y1]}]]
}

# Diffusion span of a device with gate contacts on one side
proc diffusion {dev side} {
    variable contact_reach
    variable poly_end
    set y1 [dict get $dev y1]
    set y2 [dict get $dev y2]
    if {$side eq "top"} {
        return [list [expr {$y1 + $poly_end}] [expr {$y2 - $contact_reach}]]
    }
    return [list [expr {$y1 + $contact_reach}] [expr {$y2 - $poly_end}]]
}

# Join the gate contacts of stripes first..last with a metal 1 bar
proc gate_bar {dev side x1 x2} {
    if {$side eq "top"} {
        set y2 [dict get $dev y2]
        rect m1 [expr {$x1 - 0.1}] [expr {$y2 - 0.28}] [expr {$x2 + 0.1}] $y2
        return [expr {$y2 - 0.14}]
    }
    set y1 [dict get $dev y1]
    rect m1 [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] [expr {$y1 + 0.28}]
    return [expr {$y1 + 0.14}]
}

proc finger_centres {dev} {
    set stripes [dict get $dev stripes]
    set centres {}
    foreach a [lrange $stripes 0 end-1] b [lrange $stripes 1 end] {
        lappend centres [snap [expr {($a + $b) / 2}]]
    }
    return $centres
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} {
        set xm [expr {($x1 + $x2) / 2}]
        rect psc [expr {$xm - 0.085}] [expr {$y1 + 0.15}] [expr {$xm + 0.085}] [expr {$y2 - 0.15}]
    } else {
        set ym [expr {($y1 + $y2) / 2}]
        rect psc [expr {$x1 + 0.15}] [expr {$ym - 0.085}] [expr {$x2 - 0.15}] [expr {$ym + 0.085}]
    }
}

proc draw {} {
    variable pair_pattern
    variable sub_pattern
    variable sat_pattern
    variable gate_net
    variable out_net
    variable gap
    variable tap_width
    variable track
    variable column
    upvar #0 row row row_y row_y row_w row_w

    set width $row(width)
    set height $row(height)
    set ring $row(ring)
    set centre [expr {$width / 2}]

    # Start a new cell
    if {[cellname list exists pga_cell] ne "0"} {cellname delete pga_cell}
    cellname create pga_cell
    load pga_cell
    select clear

    # Tie the substrate all round, and to the vss strap along the bottom
    ptap 0 0 $width $ring
    ptap 0 [expr {$height - $ring}] $width $height
    ptap 0 0 $ring $height
    ptap [expr {$width - $ring}] 0 $width $height
    set vss_top [expr {$row_y(vss) + $row_w(vss) / 2}]
    rect m1 0 0 $width $vss_top
    rect mcon [expr {$ring}] [expr {$ring / 2 - 0.085}] [expr {$width - $ring}] [expr {$ring / 2 + 0.085}]
    rect via1 $ring [expr {$row_y(vss) - 0.13}] [expr {$width - $ring}] [expr {$row_y(vss) + 0.13}]

    # Straps from edge to edge
    foreach net {vss vbn vcn vtop vdd} {
        hwire $row_y($net) 0 $width $row_w($net)
    }

    # Side columns, vdd on the left, outn and outp on the right
    set vdd_x [expr {$ring + 0.5 + $column / 2}]
    set outp_x [expr {$width - $ring - 0.3 - $column / 2}]
    set outn_x [expr {$outp_x - 0.3 - $column}]
    set column_x [dict create vdd $vdd_x outn $outn_x outp $outp_x]
    set column_span [dict create vdd {} outn {} outp {}]

    # Tail source M3 with its gate contacts under the vbn strap
    lassign [sizes M3] model w l nf
    set bar_top [expr {$row_y(vbn) + 0.14}]
    lassign [extent [device m3 $model $w $l $nf topc 1 botc 0]] m3_width m3_height
    set m3 [place m3 [expr {$centre - $m3_width / 2}] [expr {$bar_top - $m3_height}]]
    lassign [diffusion $m3 top] m3_bottom m3_top
    if {$m3_bottom < $vss_top + 0.4} {error "pga_cell: M3 reaches the vss strap"}
    set stripes [dict get $m3 stripes]
    gate_bar $m3 top [lindex $stripes 0] [lindex $stripes end]
    foreach x [finger_centres $m3] {via $x $row_y(vbn)}
    set sink_y [snap [expr {$m3_bottom + 0.4 * ($m3_top - $m3_bottom)}]]
    set k 0
    foreach x $stripes {
        if {$k % 2 == 0} {
            vwire $x [expr {$vss_top - 0.1}] $m3_top
        } else {
            via $x $sink_y
        }
        incr k
    }

    # Input pair units between two taps, half of the tail switch at each end
    lassign [sizes M1] model w l nf
    if {[sizes M2] ne [sizes M1]} {error "pga_cell: M1 and M2 differ"}
    set top [expr {$row_y(inp) - $track / 2 - 0.4}]
    lassign [extent [device pair_0 $model $w $l 2 topc 1 botc 0]] unit_width unit_height
    set bottom [expr {$top - $unit_height}]
    set count [llength $pair_pattern]
    set span [expr {$count * $unit_width + ($count - 1) * $gap}]
    set x0 [snap [expr {$centre - $span / 2}]]
    set units {}
    set k 0
    foreach letter $pair_pattern {
        set x [expr {$x0 + $k * ($unit_width + $gap)}]
        if {$k > 0} {device pair_$k $model $w $l 2 topc 1 botc 0}
        lappend units $letter [place pair_$k $x $bottom]
        incr k
    }
    lassign [diffusion [lindex $units 1] top] pair_bottom pair_top
    if {$bottom < $row_y(vbn) + $row_w(vbn) / 2 + 0.3} {error "pga_cell: input pair reaches the vbn strap"}

    # Taps beside the dummies
    set left_tap [list [expr {$x0 - $gap - $tap_width}] [expr {$x0 - $gap}]]
    set right_tap [list [expr {$x0 + $span + $gap}] [expr {$x0 + $span + $gap + $tap_width}]]
    foreach tap [list $left_tap $right_tap] {
        lassign $tap tx1 tx2
        ptap $tx1 $pair_bottom $tx2 $pair_top
        set tm [expr {($tx1 + $tx2) / 2}]
        rect mcon [expr {$tm - 0.085}] [expr {$pair_bottom + 0.2}] [expr {$tm + 0.085}] [expr {$pair_top - 0.2}]
    }

    # Tail switch M8 as single fingers
    lassign [sizes M8] model8 w8 l8 nf8
    lassign [extent [device m8_0 $model8 $w8 $l8 1 topc 1 botc 0]] m8_width
    set halves [list \
        [expr {[lindex $left_tap 0] - $gap - $m8_width}] -1 \
        [expr {[lindex $right_tap 1] + $gap}] 1]
    set switches {}
    set k 0
    foreach {start direction} $halves {
        set group {}
        for {set j 0} {$j < $nf8 / 2} {incr j} {
            set x [expr {$start + $direction * $j * ($m8_width + $gap)}]
            if {$k > 0} {device m8_$k $model8 $w8 $l8 1 topc 1 botc 0}
            set dev [place m8_$k $x $bottom]
            lappend group $dev
            incr k
        }
        lappend switches $direction $group
    }
    lassign [diffusion [lindex $switches 1 0] top] switch_bottom switch_top

    # Enable strap and input shields
    # en swings the full supply at a gain change. It leaves its edge track beside inn at
    # once and crosses the cell on the tail switch gate bars, below the pair, where each
    # M1 finger sees the same as an M2 finger. Vss shields hold the tracks above inn and
    # below inp, so both input tracks have the same neighbours.
    set en_y [expr {[dict get [lindex $switches 1 0] y2] - 0.14}]
    set en_left 0.45
    set en_right [expr {$width - 0.25}]
    hwire $row_y(en) 0 [expr {$en_left + 0.16}] $row_w(en)
    hwire $row_y(en) [expr {$en_right - 0.16}] $width $row_w(en)
    foreach x [list $en_left $en_right] {
        vwire $x [expr {$en_y - 0.16}] [expr {$row_y(en) + 0.16}] 0.3
        via $x $en_y
        via $x $row_y(en)
    }
    hwire $en_y [expr {$en_left - 0.16}] [expr {$en_right + 0.16}]
    set shield_y [list [expr {$row_y(inp) - 0.8}] $row_y(en)]
    foreach y $shield_y {
        hwire $y [expr {$en_left + 0.45}] [expr {$en_right - 0.45}] $row_w(en)
    }

    # Keep the output tracks low, so that the en strap sees outp and outn alike
    set tail_y [snap [expr {$switch_bottom + 0.08 * ($switch_top - $switch_bottom)}]]
    set out_y [dict create \
        outn [snap [expr {$pair_bottom + 0.5 * ($pair_top - $pair_bottom)}]] \
        outp [snap [expr {$pair_bottom + 0.4 * ($pair_top - $pair_bottom)}]]]

    # Wire the pair units by letter
    set last [dict create A 0 B 0]
    foreach {letter dev} $units {
        lassign [dict get $dev stripes] s0 s1 s2
        set y2 [dict get $dev y2]
        if {$letter eq "D"} {
            # Dummies keep every terminal on vss through the tap beside them
            if {$s0 < $centre} {
                rect m1 [lindex $left_tap 0] $pair_bottom [expr {$s2 + 0.115}] $y2
            } else {
                rect m1 [expr {$s0 - 0.115}] $pair_bottom [lindex $right_tap 1] $y2
            }
            vwire $s1 [expr {$y2 - 0.1}] [expr {[lindex $shield_y end] + 0.16}] 0.32
            foreach y $shield_y {via $s1 $y}
            continue
        }
        gate_bar $dev top $s0 $s2
        set net $gate_net($letter)
        vwire $s1 [expr {$y2 - 0.28}] [expr {$row_y($net) + $track / 2}] 0.32
        via $s1 $row_y($net)
        dict set last $letter [expr {$s1 + 0.3}]
        via $s0 $tail_y
        via $s2 $tail_y
        via $s1 [dict get $out_y $out_net($letter)]
    }
    hwire $row_y(inp) 0 [dict get $last A]
    hwire $row_y(inn) 0 [dict get $last B]

    # Tail switch drains to tail, sources down to sink, gates up to en
    set switch_x {}
    foreach {direction group} $switches {
        set xs {}
        foreach dev $group {
            lassign [dict get $dev stripes] s0 s1
            if {$direction < 0} {
                set sink $s0
                set drain $s1
            } else {
                set sink $s1
                set drain $s0
            }
            via $drain $tail_y
            vwire $sink [expr {$sink_y - 0.2}] $switch_top
            via $sink $sink_y
            lappend xs $s0 $s1
            lappend switch_x $s0 $s1
        }
        set xs [lsort -real $xs]
        set dev [lindex $group 0]
        gate_bar $dev top [lindex $xs 0] [lindex $xs end]
        set xm [snap [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]]
        via $xm $en_y
    }
    set switch_x [lsort -real $switch_x]
    hwire $tail_y [expr {[lindex $switch_x 0] - 0.2}] [expr {[lindex $switch_x end] + 0.2}] 0.5
    hwire $sink_y [expr {[lindex $switch_x 0] - 0.2}] [expr {[lindex $switch_x end] + 0.2}]
    foreach {net y} [list tail $tail_y sink $sink_y] {
        set x [expr {[lindex $switch_x 0] - 0.1}]
        box values [snap $x] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.2}]] [snap [expr {$y + 0.1}]]
        label $net c metal2
    }
    foreach net {outn outp} {
        set y [dict get $out_y $net]
        hwire $y [expr {$x0 - 0.2}] [expr {[dict get $column_x $net] + $column / 2}]
        dict lappend column_span $net $y
    }

    # Loads with vdd on the even stripes and each unit's middle stripe on its output
    lassign [sizes M4] model w l nf
    if {[sizes M5] ne [sizes M4]} {error "pga_cell: M4 and M5 differ"}
    set fingers [expr {2 * $nf}]
    lassign [extent [device m45 $model $w $l $fingers topc 0 botc 1]] load_width
    set subthreshold [place m45 [expr {$centre - $load_width / 2}] [expr {$row_y(vcn) - 0.14}]]
    set load_rows [list $subthreshold $sub_pattern {vdd 0.15 outn 0.5 outp 0.8} bottom]

    lassign [sizes M6] model w l nf
    if {[sizes M7] ne [sizes M6]} {error "pga_cell: M6 and M7 differ"}
    lassign [extent [device m67_0 $model $w $l $nf topc 1 botc 0]] load_width sat_height
    device m67_1 $model $w $l $nf topc 0 botc 1
    set lower [place m67_0 [expr {$centre - $load_width / 2}] [expr {$row_y(vtop) - 0.18 - $sat_height}]]
    set upper [place m67_1 [expr {$centre - $load_width / 2}] [expr {$row_y(vtop) + 0.18}]]
    if {[dict get $lower y1] < [dict get $subthreshold y2] + 0.3} {error "pga_cell: M4/M5 and M6/M7 rows overlap"}
    lassign [diffusion $upper bottom] upper_bottom upper_top
    if {$row_y(vdd) + $row_w(vdd) / 2 > $upper_top || $row_y(vdd) - $row_w(vdd) / 2 < $upper_bottom + 1.2} {
        error "pga_cell: vdd strap misses the upper M6/M7 row"
    }
    set height_upper [expr {$upper_top - $upper_bottom}]
    lappend load_rows $lower [lindex $sat_pattern 0] {vdd 0.15 outn 0.5 outp 0.85} top
    lappend load_rows $upper [lindex $sat_pattern 1] \
        [list outn 0.12 outp 0.4 vdd [expr {($row_y(vdd) - $upper_bottom) / $height_upper}]] bottom

    foreach {dev pattern tracks side} $load_rows {
        lassign [diffusion $dev $side] d1 d2
        set stripes [dict get $dev stripes]
        set ys {}
        foreach {net fraction} $tracks {
            dict set ys $net [snap [expr {$d1 + $fraction * ($d2 - $d1)}]]
        }
        set k 0
        foreach x $stripes {
            if {$k % 2 == 0} {
                set net vdd
            } else {
                set net $out_net([lindex $pattern [expr {$k / 2}]])
            }
            via $x [dict get $ys $net]
            incr k
        }
        foreach net {vdd outn outp} {
            set y [dict get $ys $net]
            dict lappend column_span $net $y
            if {$net eq "vdd"} {
                if {abs($y - $row_y(vdd)) > 0.01} {
                    hwire $y [expr {$vdd_x - $column / 2}] [expr {[lindex $stripes end] + 0.2}]
                }
            } else {
                hwire $y [expr {[lindex $stripes 0] - 0.2}] [expr {[dict get $column_x $net] + $column / 2}]
            }
        }
    }

    # Load gates under the vcn and vtop straps
    set stripes [dict get $subthreshold stripes]
    gate_bar $subthreshold bottom [lindex $stripes 0] [lindex $stripes end]
    foreach x [finger_centres $subthreshold] {via $x $row_y(vcn)}
    set stripes [dict get $lower stripes]
    rect m1 [expr {[lindex $stripes 0] - 0.1}] [expr {[dict get $lower y2] - 0.28}] \
        [expr {[lindex $stripes end] + 0.1}] [expr {[dict get $upper y1] + 0.28}]
    foreach x [finger_centres $lower] {via $x $row_y(vtop)}

    # Output pins at the right edge, at the heights of the next cell's inputs
    foreach net {outp outn} {
        set x [dict get $column_x $net]
        hwire $row_y($net) [expr {$x - $column / 2}] $width $row_w($net)
        via $x $row_y($net)
        dict lappend column_span $net $row_y($net)
    }

    # Columns
    dict lappend column_span vdd $row_y(vdd)
    dict for {net ys} $column_span {
        set ys [lsort -real $ys]
        set x [dict get $column_x $net]
        vwire $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] $column
        foreach y $ys {via $x $y}
    }

    # Label the ports in the schematic's order
    set index 1
    foreach net {vdd vss vtop inp inn outp outn vcn vbn en} {
        set y $row_y($net)
        set half [expr {$row_w($net) / 2}]
        if {$net in {outp outn}} {
            box values [snap [expr {$width - 0.4}]] [snap [expr {$y - $half}]] $width [snap [expr {$y + $half}]]
        } else {
            box values 0 [snap [expr {$y - $half}]] 0.4 [snap [expr {$y + $half}]]
        }
        label $net c metal2
        port make $index
        incr index
    }
    select clear
}

}

# Draw and save the cell beside its generated devices
set pga_cell_units [units]
units microns
drc off
pga_cell::draw
file mkdir $::layout_dir
set pga_cell_files [concat [cellname list children pga_cell] pga_cell]
foreach cell $pga_cell_files {
    cellname filepath $cell $::layout_dir
}
writeall force {*}$pga_cell_files
units {*}$pga_cell_units
puts "pga_cell: saved in $::layout_dir"
