# Section coupling pga_couple

if {![info exists layout_dir]} { set layout_dir build/layout }
file mkdir $layout_dir

namespace eval pga_couple {
    variable dir [file dirname [info script]]

    # Device sizes
    variable cap_w 27.0         ;# four units a side, 5.8 pF, RC of 4 us or more with the string
    variable cap_l 27.0
    variable cap_order {p p n n n n p p}   ;# common centroid, two boundaries between the sides
    variable res_w 0.35         ;# narrowest res_high_po, least area for the resistance
    variable res_l 220.0        ;# four straight segments a string, 884 kOhm at tt
    variable settle_l 1.0       ;# RSP and RSN, 1.9 kOhm each, a full differential shunt with the switch
    variable switch_w 20.0      ;# R_on near 1 kOhm at slow_cold, little junction load on the cell input
    variable switch_l 0.35

    # Routing
    variable bus_width 2.0
    variable drop_width 1.0
    variable cap_gap 1.2
    variable yn_trim 20.5       ;# yn drop extension below its pin, for the vss capacitance of the longer yp drop
    variable yn_trim_width 7.0
    variable pair_y 38.5        ;# settle pair centre line, clear of the section's bypass lines
    variable well_gap 1.2       ;# switch n-well to the pair's substrate ring
}

# Take heights from the gain cell's row interface
source [file join $pga_couple::dir row.tcl]
namespace eval pga_couple {
    variable row_height $::row(height)
    variable vss_y [list [expr {$::row_y(vss) - $::row_w(vss) / 2}] [expr {$::row_y(vss) + $::row_w(vss) / 2}]]
    variable vss_layers {metal2}
    variable sig_p_y $::row_y(inp)
    variable sig_n_y $::row_y(inn)
    variable sig_width $::row_w(inp)
}

source [file join $pga_couple::dir leaf.tcl]

namespace eval pga_couple { namespace path ::leaf }

proc pga_couple::draw {} {
    foreach name [info vars [namespace current]::*] { variable [namespace tail $name] }
    variable ::layout_dir
    puts "pga_couple: generating devices"

    new_cell pga_couple

    set cap [device sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
    set res [device sky130::sky130_fd_pr__res_high_po_0p35 w $res_w l $res_l nx 8 viagl 100 viagr 100]

    # Measure one MIM unit
    set plate [bounds [rects $cap metal3]]
    set top [bounds [rects $cap mimcapcontact]]
    set cap_box [fixed_box $cap]
    lassign $plate px1 py1 px2 py2
    set plate_w [expr {$px2 - $px1}]
    set plate_h [expr {$py2 - $py1}]
    set pitch [expr {$plate_w + $cap_gap}]

    # Set the columns
    set x_ap 0.4
    set x_an [expr {$x_ap + $drop_width + 0.8}]
    set x_left [expr {$x_an + $drop_width + 1.5}]
    set x_right [expr {$x_left + 8 * $plate_w + 7 * $cap_gap}]
    set x_yn [expr {$x_right + 1.5}]
    set x_yp [expr {$x_yn + $drop_width + 2.0}]
    set width [grid [expr {$x_yp + $drop_width + 0.4}]]

    # Place both strings in one block above the row band, side by side and in the same orientation
    puts "pga_couple: placing resistors"
    set res_y [expr {$row_height + 1.5}]
    place $res rstrings $x_left $res_y 90
    set ends {}
    foreach r [rects $res viali] {
        lassign [at_rect rstrings $r] x1 y1 x2 y2
        if {$x2 - $x1 > 1.0 && $x2 - $x1 < 5.0} { lappend ends [list $x1 $y1 $x2 $y2] }
    }
    set ends [lsort -real -index 1 $ends]
    set left_ends {}
    set right_ends {}
    foreach e $ends {
        if {[lindex $e 0] < $x_left + 10} { lappend left_ends $e } else { lappend right_ends $e }
    }
    set guard [bounds [lmap r [rects $res metal1] {at_rect rstrings $r}]]
    lassign $guard gx1 gy1 gx2 gy2

    # Wire each string in series, with links alternating between the ends
    foreach first {0 4} {
        foreach {k side} {0 left 1 right 2 left} {
            set i [expr {$first + $k}]
            set pair [list [lindex [set ${side}_ends] $i] [lindex [set ${side}_ends] [expr {$i + 1}]]]
            lassign [bounds $pair] x1 y1 x2 y2
            paint_um metal1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
        }
    }

    # Join the last segments of both strings at vb
    set x_vb [expr {$gx2 + 0.8}]
    foreach i {3 7} {
        lassign [lindex $right_ends $i] x1 y1 x2 y2
        set ym [expr {($y1 + $y2) / 2}]
        paint_um metal1 [expr {$x2 - 0.3}] [expr {$ym - 0.15}] [expr {$x_vb + 0.3}] [expr {$ym + 0.15}]
        stack $x_vb $ym metal1 metal2
    }
    lassign [lindex $right_ends 3] - y3a - y3b
    lassign [lindex $right_ends 7] - y7a - y7b
    set vb_lo [expr {($y3a + $y3b) / 2}]
    set vb_hi [expr {($y7a + $y7b) / 2}]
    paint_um metal2 [expr {$x_vb - 0.3}] [expr {$vb_lo - 0.3}] [expr {$x_vb + 0.3}] [expr {$vb_hi + 0.3}]
    paint_um metal2 [expr {$x_vb - 0.3}] [expr {$vb_hi - 0.3}] $width [expr {$vb_hi + 0.3}]
    port_um vb 6 metal2 [expr {$width - 0.6}] [expr {$vb_hi - 0.3}] $width [expr {$vb_hi + 0.3}]

    # Tie the guard ring to vss
    foreach xg [list [expr {$gx1 + 1.0}] [expr {($gx1 + $gx2) / 2}] [expr {$gx2 - 1.0}]] {
        paint_um metal1 [expr {$xg - 0.5}] [lindex $vss_y 0] [expr {$xg + 0.5}] [expr {$gy1 + 0.2}]
        stack $xg [expr {([lindex $vss_y 0] + [lindex $vss_y 1]) / 2}] metal1 metal2
    }

    # Place the settle pair under the strings, both halves in one device, the switch at their left ends
    puts "pga_couple: placing the settle pair"
    set pair [device sky130::sky130_fd_pr__res_high_po_0p35 w $res_w l $settle_l nx 2 viagl 100 viagr 100]
    set switch [device sky130::sky130_fd_pr__pfet_01v8_lvt w $switch_w l $switch_l nf 1 topc 0 botc 1 viagl 100]
    lassign [fixed_box $pair] bx1 by1 bx2 by2
    set pair_x [expr {$gx2 - 3.0 - ($by2 - $by1)}]
    place $pair settle_pair $pair_x [expr {$pair_y - ($bx2 - $bx1) / 2}] 90
    lassign [bounds [lmap r [rects $pair psubdiff] {at_rect settle_pair $r}]] rx1 ry1 rx2 ry2

    # Keep the switch well clear of the pair's substrate ring
    lassign [fixed_box $switch] sx1 sy1 sx2 sy2
    lassign [bounds [rects $switch nwell]] - - - wy2
    set switch_x [expr {$rx1 - $well_gap - ($wy2 - $sy1)}]
    place $switch settle_switch $switch_x [expr {$pair_y - ($sx2 - $sx1) / 2}] 90
    set well [bounds [lmap r [rects $switch nwell] {at_rect settle_switch $r}]]

    # Sort the resistor ends and the switch terminals
    set pair_ends {}
    foreach r [rects $pair viali] {
        lassign [at_rect settle_pair $r] x1 y1 x2 y2
        if {$x2 - $x1 > 1.0 && $x2 - $x1 < 5.0} { lappend pair_ends [list $x1 $y1 $x2 $y2] }
    }
    set pair_ends [lsort -real -index 1 [lsort -real -index 0 $pair_ends]]
    set channel {}
    set ring {}
    foreach r [rects $switch viali] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 < 1.0} { continue }
        if {abs($x1 + $x2) / 2 < 0.5} {
            lappend channel [at_rect settle_switch $r]
        } else {
            lappend ring [at_rect settle_switch $r]
        }
    }
    set channel [lsort -real -index 1 $channel]
    set gate [at_rect settle_switch [lindex [rects $switch polycont] 0]]

    # Join each left end to its switch terminal, sn below and sp above
    foreach side {0 1} {
        set ends [lsort -real -index 0 [lrange $pair_ends [expr {2 * $side}] [expr {2 * $side + 1}]]]
        lassign [lindex $ends 0] ex1 ey1 ex2 ey2
        lassign [lindex $channel $side] cx1 cy1 cx2 cy2
        paint_um metal1 [expr {$cx2 - 0.5}] [expr {min($ey1 - 0.03, $cy1 - 0.03)}] \
            [expr {$ex1 + 1.0}] [expr {max($ey2 + 0.03, $cy2 + 0.03)}]
        set right_end($side) [lindex $ends 1]
    }

    # Run the right ends to the output drops on metal 2, yn below and yp above
    set x_via [expr {$rx2 + 0.7}]
    foreach {side x} [list 0 $x_yn 1 $x_yp] {
        lassign $right_end($side) ex1 ey1 ex2 ey2
        set ym [expr {($ey1 + $ey2) / 2}]
        set xc [expr {$x + $drop_width / 2}]
        paint_um metal1 [expr {$ex2 - 0.3}] [expr {$ey1 - 0.03}] $x_via [expr {$ey2 + 0.03}]
        stack $x_via $ym metal1 metal2
        paint_um metal2 $x_via [expr {$ym - 0.15}] $xc [expr {$ym + 0.15}]
        stack $xc $ym metal2 metal4
    }

    # Take the gate out to the settle_n port at the left edge
    lassign $gate - contact_y1 contact_x2 contact_y2
    set gate_y [expr {($contact_y1 + $contact_y2) / 2}]
    set x_gate [expr {[lindex $well 0] - 0.5}]
    paint_um metal1 [expr {$x_gate - 0.3}] [expr {$gate_y - 0.15}] [expr {$contact_x2 + 0.03}] [expr {$gate_y + 0.15}]
    stack $x_gate $gate_y metal1 metal2
    paint_um metal2 0 [expr {$gate_y - 0.2}] $x_gate [expr {$gate_y + 0.2}]
    port_um settle_n 7 metal2 0 [expr {$gate_y - 0.2}] 0.3 [expr {$gate_y + 0.2}]

    # Tie the switch well to vb over the pair, and the pair's ring to vss
    lassign [bounds $ring] - ring_y1
    set x_tap [expr {$switch_x + ($sy2 - $sy1) / 2}]
    set y_vb [expr {[lindex $well 3] + 1.2}]
    paint_um metal1 [expr {$x_tap - 0.3}] $ring_y1 [expr {$x_tap + 0.3}] $y_vb
    stack $x_tap $y_vb metal1 metal2
    paint_um metal2 $x_tap [expr {$y_vb - 0.2}] [expr {$x_vb + 0.3}] [expr {$y_vb + 0.2}]
    paint_um metal2 [expr {$x_vb - 0.3}] [expr {$y_vb - 0.2}] [expr {$x_vb + 0.3}] $vb_lo
    foreach xg [list [expr {$rx1 + 2.0}] [expr {$rx2 - 2.0}]] {
        paint_um metal1 [expr {$xg - 0.5}] [lindex $vss_y 0] [expr {$xg + 0.5}] [expr {$ry1 + 0.2}]
        stack $xg [expr {([lindex $vss_y 0] + [lindex $vss_y 1]) / 2}] metal1 metal2
    }

    # Place the MIM row above the resistors
    puts "pga_couple: placing capacitors"
    set chan_y [expr {$gy2 + 1.5}]
    # Run each output bus over its input bus, so that its capacitance adds to the coupling capacitor and not to the cell input
    set an_bus [list $chan_y [expr {$chan_y + $bus_width}]]
    set yn_bus [list [expr {$chan_y + 0.5}] [expr {$chan_y + $bus_width - 0.5}]]
    set row_y [expr {[lindex $an_bus 1] + 1.6}]
    set row_top [expr {$row_y + $plate_h}]
    set ap_bus [list [expr {$row_top + 1.6}] [expr {$row_top + 1.6 + $bus_width}]]
    set yp_bus [list [expr {[lindex $ap_bus 0] + 0.5}] [expr {[lindex $ap_bus 1] - 0.5}]]

    # Take top plates to the outputs and bottom plates to the driven inputs
    set i 0
    foreach side $cap_order {
        set x [expr {$x_left + $i * $pitch + ([lindex $cap_box 0] - $px1)}]
        set y [expr {$row_y + ([lindex $cap_box 1] - $py1)}]
        place $cap c$i $x $y
        lassign [at_rect c$i $top] tx1 ty1 tx2 ty2
        lassign [at_rect c$i $plate] bx1 by1 bx2 by2
        set xm [expr {($tx1 + $tx2) / 2}]
        if {$side eq "p"} {
            paint_um metal4 [expr {$xm - 2.0}] $ty2 [expr {$xm + 2.0}] [lindex $yp_bus 1]
            paint_um metal3 [expr {$xm - 2.0}] $by2 [expr {$xm + 2.0}] [lindex $ap_bus 1]
        } else {
            paint_um metal4 [expr {$xm - 2.0}] [lindex $yn_bus 0] [expr {$xm + 2.0}] $ty1
            paint_um metal3 [expr {$xm - 2.0}] [lindex $an_bus 0] [expr {$xm + 2.0}] $by1
        }
        incr i
    }

    # Draw the buses and the drops to the row band
    paint_um metal3 $x_ap [lindex $ap_bus 0] $x_right [lindex $ap_bus 1]
    paint_um metal3 $x_an [lindex $an_bus 0] $x_right [lindex $an_bus 1]
    paint_um metal4 $x_left [lindex $yn_bus 0] [expr {$x_yn + $drop_width}] [lindex $yn_bus 1]
    paint_um metal4 $x_left [lindex $yp_bus 0] [expr {$x_yp + $drop_width}] [lindex $yp_bus 1]

    # Take the ap drop down to the bottom of the row band, so that a bypass line can leave it below the an drop
    paint_um metal3 $x_ap [expr {[lindex $vss_y 1] + 1.0}] [expr {$x_ap + $drop_width}] [lindex $ap_bus 1]
    paint_um metal3 $x_an [expr {$sig_n_y - 0.3}] [expr {$x_an + $drop_width}] [lindex $an_bus 1]
    paint_um metal4 $x_yn [expr {$sig_n_y - 0.3}] [expr {$x_yn + $drop_width}] [lindex $yn_bus 1]

    # Widen and extend the yn drop below its pin, because the yp drop is longer and
    # unequal capacitance to vss turns an input common-mode step into a differential one
    paint_um metal4 [expr {$x_yn + $drop_width - $yn_trim_width}] [expr {$sig_n_y - 0.3 - $yn_trim}] \
        [expr {$x_yn + $drop_width}] [expr {$sig_n_y - 0.3}]
    paint_um metal4 $x_yp [expr {$sig_p_y - 0.3}] [expr {$x_yp + $drop_width}] [lindex $yp_bus 1]

    # Bring the signal ports to metal 2 at the cell's signal heights
    set half [expr {$sig_width / 2}]
    foreach {name index x y} [list ap 2 $x_ap $sig_p_y an 3 $x_an $sig_n_y] {
        set xc [expr {$x + $drop_width / 2}]
        stack $xc $y metal2 metal3
        paint_um metal2 0 [expr {$y - $half}] [expr {$xc + 0.3}] [expr {$y + $half}]
        port_um $name $index metal2 0 [expr {$y - $half}] 0.3 [expr {$y + $half}]
    }
    foreach {name index x y} [list yp 4 $x_yp $sig_p_y yn 5 $x_yn $sig_n_y] {
        set xc [expr {$x + $drop_width / 2}]
        stack $xc $y metal2 metal4
        paint_um metal2 [expr {$xc - 0.3}] [expr {$y - $half}] $width [expr {$y + $half}]
        port_um $name $index metal2 [expr {$width - 0.3}] [expr {$y - $half}] $width [expr {$y + $half}]
    }

    # Connect the first segments to the outputs
    foreach {i x} [list 0 $x_yp 4 $x_yn] {
        lassign [lindex $right_ends $i] x1 y1 x2 y2
        set ym [expr {($y1 + $y2) / 2}]
        set xc [expr {$x + $drop_width / 2}]
        paint_um metal1 [expr {$x2 - 0.3}] [expr {$ym - 0.15}] [expr {$xc + 0.3}] [expr {$ym + 0.15}]
        stack $xc $ym metal1 metal4
    }

    # Draw the ground strap
    foreach layer $vss_layers {
        paint_um $layer 0 [lindex $vss_y 0] $width [lindex $vss_y 1]
    }
    port_um vss 1 [lindex $vss_layers 0] 0 [lindex $vss_y 0] 0.3 [lindex $vss_y 1]

    # Fix the abutment box
    box values 0um 0um [grid $width]um [grid [lindex $ap_bus 1]]um
    property FIXED_BBOX [box values]

    select clear
    cellname filepath pga_couple $layout_dir
    save
    puts "pga_couple: saved [file join $layout_dir pga_couple.mag], [grid $width] x [grid [lindex $ap_bus 1]] um"
}

pga_couple::draw
