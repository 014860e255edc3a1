# Leaf drawing helpers shared by pga_couple and pga_mux

namespace eval leaf {
    variable placed

    # Start the named cell afresh and make it the edit cell
    proc new_cell {name} {
        if {[cellname list exists $name] ne "0"} { cellname delete $name }
        cellname create $name
        load $name
    }

    # Snap microns to the 5 nm grid
    proc grid {x} { return [format %.3f [expr {round($x * 200.0) / 200.0}]] }

    proc paint_um {layer x1 y1 x2 y2} {
        box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
        paint $layer
    }

    # Draw a via stack centred at x y, from one metal up to another
    proc stack {x y from to} {
        set metals {metal1 metal2 metal3 metal4}
        set vias {via1 via2 via3}
        set lo [lsearch $metals $from]
        set hi [lsearch $metals $to]
        for {set i $lo} {$i <= $hi} {incr i} {
            paint_um [lindex $metals $i] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
        for {set i $lo} {$i < $hi} {incr i} {
            paint_um [lindex $vias $i] [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }

    proc port_um {name index layer x1 y1 x2 y2} {
        box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
        label $name c $layer
        port make $index
    }

    # Generate a kit device once and save it beside the layout
    proc device {gencell args} {
        variable ::layout_dir
        set library [namespace qualifiers $gencell]
        set base [namespace tail $gencell]
        set parameters [magic::gencell_defaults $base $library [dict create {*}$args]]
        set name ${base}_[magic::get_gencell_hash $parameters]
        if {[cellname list exists $name] eq "0"} {
            set name [magic::gencell_makecell $gencell {*}$args]
        }
        set here [cellname list self]
        cellname filepath $name $layout_dir
        load $name
        save
        load $here
        return $name
    }

    # Rectangles of one layer in a saved cell, in microns
    proc rects {name layer} {
        variable ::layout_dir
        set file [open [file join $layout_dir $name.mag]]
        set scale 0.01
        set current ""
        set found {}
        foreach line [split [read $file] \n] {
            if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
            if {[regexp {^<< (\S+) >>} $line -> current]} { continue }
            if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
                lappend found [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            }
        }
        close $file
        return $found
    }

    proc bounds {rectangles} {
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        foreach r $rectangles {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
        return [list $x1 $y1 $x2 $y2]
    }

    # Place a cell with its fixed box's lower left at x y (90 turns it clockwise)
    proc place {name instance x y {orient 0}} {
        variable placed
        box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        getcell $name $orient
        identify $instance
        lassign [bounds [list [fixed_box $name]]] a b c d
        set placed($instance) [list $orient $a $b $c $d $x $y]
    }

    proc fixed_box {name} {
        set scale 0.01
        set file [open [file join $::layout_dir $name.mag]]
        set text [read $file]
        close $file
        regexp {magscale (\d+) (\d+)} $text -> a b
        if {[info exists a]} { set scale [expr {0.01 * $a / $b}] }
        regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> x1 y1 x2 y2
        return [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
    }

    # Map a point of an instance's cell into the parent
    proc at {instance px py} {
        variable placed
        lassign $placed($instance) orient a b c d x y
        switch $orient {
            0   { set map {1 0 0 1} }
            90  { set map {0 1 -1 0} }
            180 { set map {-1 0 0 -1} }
            270 { set map {0 -1 1 0} }
            v   { set map {1 0 0 -1} }
            h   { set map {-1 0 0 1} }
        }
        lassign $map m11 m12 m21 m22
        set xs {}; set ys {}
        foreach {cx cy} [list $a $b $a $d $c $b $c $d] {
            lappend xs [expr {$m11 * $cx + $m12 * $cy}]
            lappend ys [expr {$m21 * $cx + $m22 * $cy}]
        }
        set dx [expr {$x - [tcl::mathfunc::min {*}$xs]}]
        set dy [expr {$y - [tcl::mathfunc::min {*}$ys]}]
        return [list [expr {$m11 * $px + $m12 * $py + $dx}] [expr {$m21 * $px + $m22 * $py + $dy}]]
    }

    proc at_rect {instance r} {
        lassign $r a b c d
        lassign [at $instance $a $b] x1 y1
        lassign [at $instance $c $d] x2 y2
        return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }
}
