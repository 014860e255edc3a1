# Section mux pga_mux

if {![info exists layout_dir]} { set layout_dir build/layout }
file mkdir $layout_dir

namespace eval pga_mux {
    variable dir [file dirname [info script]]

    # Device sizes, W in total over all fingers
    variable n_w 24.0           ;# nfet_01v8_lvt, low Vt because a standard nMOS is off near 0.8 V at slow_cold
    variable n_l 0.15
    variable p_w 48.0           ;# pfet_01v8_lvt, with the nMOS 440 Ohm a side near vcm at slow_cold, for the bypass chains
    variable p_l 0.35
    variable fingers 4

    # Columns and tracks
    variable spine_width 0.4
    variable spine_space 0.5    ;# spine to the nearest guard ring
    variable axis_gap 0.6       ;# half the space between the mirrored halves
    variable jog_x 0.8
    variable sel_n_offset -4.0  ;# sel_n runs three tracks under the signal tracks, clear of yp
}

# Take heights from the gain cell's row interface
source [file join $pga_mux::dir row.tcl]
namespace eval pga_mux {
    variable row_height $::row(height)
    variable y_vss $::row_y(vss)
    variable w_vss $::row_w(vss)
    variable y_vdd $::row_y(vdd)
    variable w_vdd $::row_w(vdd)
    variable y_en $::row_y(en)
    variable w_en $::row_w(en)
    variable y_outp $::row_y(outp)
    variable w_outp $::row_w(outp)
    variable y_outn $::row_y(outn)
    variable w_outn $::row_w(outn)
}

source [file join $pga_mux::dir leaf.tcl]

namespace eval pga_mux { namespace path ::leaf }

# Via 1 with its pads
proc pga_mux::via1 {x y} {
    paint_um metal1 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    paint_um metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place one transmission-gate device and wire it to its spines and gate strap
proc pga_mux::mos {cell instance cx cy orient channel gate_y outer_x center_x {avoid_x ""}} {
    lassign [bounds [rects $cell locali]] - by1 - by2
    set box [fixed_box $cell]
    place $cell $instance [expr {$cx + [lindex $box 0]}] [expr {$cy + [lindex $box 1]}] $orient

    # Find stripes and gate contacts
    set stripes {}
    foreach r [rects $cell viali] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 1.0 && $x2 - $x1 < 0.5} { lappend stripes [at_rect $instance $r] }
    }
    set stripes [lsort -real -index 0 $stripes]
    set half [expr {([lindex $stripes 0 3] - [lindex $stripes 0 1]) / 2}]
    set near {}
    set far {}
    foreach r [rects $cell polycont] {
        if {([lindex $r 1] > 0) == ($channel > 0)} { lappend near $r } else { lappend far $r }
    }
    set gates [concat [rects $cell nmoslvt] [rects $cell pmoslvt]]

    # Bridge the gates in poly at the far end when the contacts alternate
    # Short fingers get one contact each, at alternate ends, so every finger is joined at the far end to a neighbour with a near contact.
    if {[llength $near] < [llength $gates]} {
        lassign [bounds $far] fx1 fy1 fx2 fy2
        lassign [bounds $gates] gx1 gy1 gx2 gy2
        set x1 [expr {min($fx1 - 0.08, $gx1)}]
        set x2 [expr {max($fx2 + 0.08, $gx2)}]
        if {$channel > 0} {
            paint_um poly {*}[at_rect $instance [list $x1 [expr {$fy1 - 0.08}] $x2 [expr {$gy1 - 0.13}]]]
        } else {
            paint_um poly {*}[at_rect $instance [list $x1 [expr {$gy2 + 0.13}] $x2 [expr {$fy2 + 0.08}]]]
        }
    }

    # Widen the far gate pads to the metal 1 minimum area
    set pads {}
    foreach r $far {
        lassign $r x1 y1 x2 y2
        lappend pads [at_rect $instance [list [expr {$x1 - 0.16}] [expr {$y1 - 0.03}] [expr {$x2 + 0.16}] [expr {$y2 + 0.03}]]]
    }
    paint_um metal1 {*}[bounds $pads]

    # Join the near gate pads and run the gate to its strap
    set pads {}
    foreach r $near {
        lassign $r x1 y1 x2 y2
        lappend pads [at_rect $instance [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]]
    }
    lassign [bounds $pads] px1 py1 px2 py2
    paint_um metal1 $px1 $py1 $px2 $py2
    if {[llength $pads] == 1} {
        set gx [expr {($px1 + $px2) / 2}]
    } elseif {$avoid_x ne "" && $avoid_x > $cx} {
        set gx [expr {$cx - 0.35}]
    } else {
        set gx [expr {$cx + 0.35}]
    }
    if {$channel > 0} {
        paint_um metal1 [expr {$gx - 0.15}] $py1 [expr {$gx + 0.15}] [expr {$gate_y + 0.25}]
    } else {
        paint_um metal1 [expr {$gx - 0.15}] [expr {$gate_y - 0.25}] [expr {$gx + 0.15}] $py2
    }
    via1 $gx $gate_y

    # Take the outer stripes to one spine and the middle stripe to the other
    set offset [expr {0.4 * $half}]
    set y_outer [expr {$cy + $offset}]
    set y_center [expr {$cy - $offset}]
    set taps {}
    for {set index 0} {$index < [llength $stripes]} {incr index} {
        if {$index % 2} { lappend taps $index $y_center $center_x } else { lappend taps $index $y_outer $outer_x }
    }
    foreach {index y x} $taps {
        set sx [expr {([lindex $stripes $index 0] + [lindex $stripes $index 2]) / 2}]
        paint_um metal1 [expr {$sx - 0.16}] [expr {$y - 0.25}] [expr {$sx + 0.16}] [expr {$y + 0.25}]
        via1 $sx $y
        paint_um metal2 [expr {min($sx, $x) - 0.2}] [expr {$y - 0.25}] [expr {max($sx, $x) + 0.2}] [expr {$y + 0.25}]
        via1 $x $y
    }
    return [dict create outer $y_outer center $y_center bottom [expr {$cy + $by1}] top [expr {$cy + $by2}] gate $gx]
}

proc pga_mux::draw {} {
    foreach name [info vars [namespace current]::*] { variable [namespace tail $name] }
    variable ::layout_dir
    puts "pga_mux: generating devices"

    new_cell pga_mux

    set nmos [device sky130::sky130_fd_pr__nfet_01v8_lvt w [expr {$n_w / $fingers}] l $n_l nf $fingers viagb 100]
    set pmos [device sky130::sky130_fd_pr__pfet_01v8_lvt w [expr {$p_w / $fingers}] l $p_l nf $fingers viagt 100]

    # Set the rows between the supply straps
    set vss_top [expr {$y_vss + $w_vss / 2}]
    set vdd_bottom [expr {$y_vdd - $w_vdd / 2}]
    lassign [bounds [rects $nmos locali]] nx1 ny1 nx2 ny2
    lassign [bounds [rects $pmos locali]] px1 - px2 -
    lassign [bounds [rects $pmos nwell]] - py1 - py2
    set cy_n [expr {$vss_top + 0.7 - $ny1}]
    set cy_p [expr {$vdd_bottom - 0.5 - $py2}]
    set y_sel $y_en
    set y_sel_n [expr {$y_en + $sel_n_offset}]
    set y_an_low [expr {$cy_n + $ny2 + 2.5}]
    set y_b [expr {($y_an_low + min($y_outp, $y_outn)) / 2}]
    if {$cy_p + $py1 < $y_sel + $w_en / 2 + 0.6 || $y_b + 1.0 > $y_sel_n - $w_en / 2} {
        error "pga_mux: the devices no longer fit between the straps of row.tcl"
    }

    # Set the columns of the p half; the n half is its mirror image
    set pitch [expr {max($nx2 - $nx1, $px2 - $px1) / 2 + $spine_space + $spine_width / 2}]
    set spine_a [expr {$jog_x + 1.4}]
    set col_a [expr {$spine_a + $pitch}]
    set spine_y [expr {$col_a + $pitch}]
    set col_b [expr {$spine_y + $pitch}]
    set spine_b [expr {$col_b + $pitch}]
    set axis [expr {$spine_b + $axis_gap}]
    set width [grid [expr {2 * $axis}]]

    # Landing points of the section's bypass lines, one on each b pad, 2.4 um apart
    variable bypass_pad_x
    array set bypass_pad_x [list p $spine_b n [expr {$spine_b + 2.4}]]

    puts "pga_mux: placing devices"
    foreach {half mirror orient} {p 1 0 n -1 h} {
        set xs {}
        foreach x [list $spine_a $col_a $spine_y $col_b $spine_b] {
            lappend xs [expr {$mirror > 0 ? $x : 2 * $axis - $x}]
        }
        lassign $xs sa ca sy cb sb
        set na [mos $nmos mna$half $ca $cy_n $orient 1 $y_sel $sa $sy]
        set pa [mos $pmos mpa$half $ca $cy_p $orient -1 $y_sel_n $sa $sy [dict get $na gate]]
        set nb [mos $nmos mnb$half $cb $cy_n $orient 1 $y_sel_n $sb $sy]
        set pb [mos $pmos mpb$half $cb $cy_p $orient -1 $y_sel $sb $sy [dict get $nb gate]]
        set spines($half) [list $sa $sy $sb]

        # Draw the spines
        foreach {x lo hi} [list \
                $sa [dict get $na outer] [dict get $pa outer] \
                $sy [dict get $na center] [dict get $pa center] \
                $sb [dict get $nb outer] [dict get $pb outer]] {
            paint_um metal1 [expr {$x - $spine_width / 2}] [expr {$lo - 0.25}] [expr {$x + $spine_width / 2}] [expr {$hi + 0.25}]
        }

        # Tie the guard rings to the supply straps
        foreach c [list $ca $cb] {
            paint_um metal1 [expr {$c - 0.6}] [expr {$y_vss - 0.3}] [expr {$c + 0.6}] [expr {[dict get $na bottom] + 0.15}]
            paint_um metal1 [expr {$c - 0.6}] [expr {[dict get $pa top] - 0.15}] [expr {$c + 0.6}] [expr {$y_vdd + 0.3}]
            foreach dx {-0.25 0.25} {
                via1 [expr {$c + $dx}] $y_vss
                via1 [expr {$c + $dx}] $y_vdd
            }
        }
    }

    # Draw one well over every pMOS
    set wells {}
    foreach instance {mpap mpbp mpan mpbn} {
        foreach r [rects $pmos nwell] { lappend wells [at_rect $instance $r] }
    }
    paint_um nwell {*}[bounds $wells]

    puts "pga_mux: routing"

    # Draw the supply and select straps
    paint_um metal2 0 [expr {$y_vss - $w_vss / 2}] $width [expr {$y_vss + $w_vss / 2}]
    paint_um metal2 0 [expr {$y_vdd - $w_vdd / 2}] $width [expr {$y_vdd + $w_vdd / 2}]
    paint_um metal2 0 [expr {$y_sel - $w_en / 2}] [expr {$width - 0.3}] [expr {$y_sel + $w_en / 2}]
    paint_um metal2 1.0 [expr {$y_sel_n - $w_en / 2}] [expr {$width - 0.3}] [expr {$y_sel_n + $w_en / 2}]

    # Run ap straight along its track, yp out along the same track
    lassign $spines(p) sa sy sb
    paint_um metal2 0 [expr {$y_outp - $w_outp / 2}] $sa [expr {$y_outp + $w_outp / 2}]
    via1 $sa $y_outp
    via1 $sy $y_outp
    paint_um metal2 $sy [expr {$y_outp - $w_outp / 2}] $width [expr {$y_outp + $w_outp / 2}]
    set bp_pad [list [expr {$sb - 1.4}] [expr {$y_b - 0.5}] [expr {$sb + 0.2}] [expr {$y_b + 0.5}]]
    paint_um metal2 {*}$bp_pad
    via1 $sb $y_b

    # Drop an to a low track to reach the far spine, yn out along the an track
    lassign $spines(n) sa sy sb
    paint_um metal2 0 [expr {$y_outn - $w_outn / 2}] $jog_x [expr {$y_outn + $w_outn / 2}]
    via1 $jog_x $y_outn
    paint_um metal1 [expr {$jog_x - 0.15}] $y_an_low [expr {$jog_x + 0.15}] $y_outn
    via1 $jog_x $y_an_low
    paint_um metal2 $jog_x [expr {$y_an_low - 0.2}] $sa [expr {$y_an_low + 0.2}]
    via1 $sa $y_an_low
    via1 $sy $y_outn
    paint_um metal2 $sy [expr {$y_outn - $w_outn / 2}] $width [expr {$y_outn + $w_outn / 2}]
    set bn_pad [list [expr {$sb - 0.2}] [expr {$y_b - 0.5}] [expr {$sb + 1.4}] [expr {$y_b + 0.5}]]
    paint_um metal2 {*}$bn_pad
    via1 $sb $y_b

    # Label the ports in schematic order
    set right [expr {$width - 0.3}]
    port_um vdd 1 metal2 0 [expr {$y_vdd - $w_vdd / 2}] 0.3 [expr {$y_vdd + $w_vdd / 2}]
    port_um vss 2 metal2 0 [expr {$y_vss - $w_vss / 2}] 0.3 [expr {$y_vss + $w_vss / 2}]
    port_um ap 3 metal2 0 [expr {$y_outp - $w_outp / 2}] 0.3 [expr {$y_outp + $w_outp / 2}]
    port_um an 4 metal2 0 [expr {$y_outn - $w_outn / 2}] 0.3 [expr {$y_outn + $w_outn / 2}]
    port_um bp 5 metal2 {*}$bp_pad
    port_um bn 6 metal2 {*}$bn_pad
    port_um yp 7 metal2 $right [expr {$y_outp - $w_outp / 2}] $width [expr {$y_outp + $w_outp / 2}]
    port_um yn 8 metal2 $right [expr {$y_outn - $w_outn / 2}] $width [expr {$y_outn + $w_outn / 2}]
    port_um sel 9 metal2 0 [expr {$y_sel - $w_en / 2}] 0.3 [expr {$y_sel + $w_en / 2}]
    port_um sel_n 10 metal2 [expr {$right - 0.3}] [expr {$y_sel_n - $w_en / 2}] $right [expr {$y_sel_n + $w_en / 2}]

    # Fix the abutment box
    box values 0um 0um ${width}um ${row_height}um
    property FIXED_BBOX [box values]

    select clear
    cellname filepath pga_mux $layout_dir
    save
    puts "pga_mux: saved [file join $layout_dir pga_mux.mag], $width x $row_height um"
}

pga_mux::draw
