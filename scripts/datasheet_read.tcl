# Readers of sign-off run folders for the datasheet

package require csv
package require json
source [file join [file dirname [info script]] measure.tcl]

namespace eval sheet {
    namespace import ::measure::read_text ::measure::is_number
}

# Rows of spec/values.csv as a dict of row name to {where value unit netlist} lists
proc sheet::read_values {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path line $number: expected 5 fields, got '$line'"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w[\w.+-]*$} $row] || $where eq "" || ![is_number $value]} {
            error "$path line $number: garbled row '$line'"
        }
        dict lappend values $row [list $where [expr {double($value)}] $unit $netlist]
    }
    return $values
}

# Value of a row at one corner or sample, or an error naming what is missing
proc sheet::value {values row where} {
    if {![dict exists $values $row]} {
        error "spec/values.csv has no row $row"
    }
    foreach entry [dict get $values $row] {
        if {[lindex $entry 0] eq $where} {
            return [lindex $entry 1]
        }
    }
    error "spec/values.csv has no value of $row at $where"
}

proc sheet::places {values row} {
    if {![dict exists $values $row]} {
        error "spec/values.csv has no row $row"
    }
    return [lmap entry [dict get $values $row] {lindex $entry 0}]
}

# One "name = number" figure of a log, which must be printed with one value
proc sheet::figure {path name} {
    set found {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S*)" $line -> text]} {
            if {![is_number $text]} {
                error "$path line $number: '[string trim $line]' has no number"
            }
            lappend found [expr {double($text)}]
        }
    }
    if {![llength $found]} {
        error "$path prints no '$name = number'"
    }
    if {[llength [lsort -unique -real $found]] > 1} {
        error "$path prints $name with [llength $found] different values"
    }
    return [lindex $found 0]
}

proc sheet::figures {path names} {
    set result [dict create]
    foreach name $names {
        dict set result $name [figure $path $name]
    }
    return $result
}

proc sheet::read_json {path} {
    if {[catch {json::json2dict [read_text $path]} data]} {
        error "$path is not readable JSON: $data"
    }
    return $data
}

# Pending items as a dict of key to reason
proc sheet::read_pending {path} {
    set pending [dict create]
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            error "$path: '$line' has no reason"
        }
        dict set pending $key $reason
    }
    return $pending
}

proc sheet::row_pending {pending configuration row} {
    return [dict exists $pending $configuration:spec:$row]
}

# Conditions of one corner from the title line that signoff writes into each deck
proc sheet::corner_conditions {deck} {
    set title [lindex [split [read_text $deck] \n] 0]
    if {![regexp {^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C(, res (\w+), cap (\w+))?} \
            $title -> process vdd temp -> res cap]} {
        error "$deck does not begin with the corner's conditions: '$title'"
    }
    if {$res eq ""} {
        set res typical
        set cap typical
    }
    return [dict create process $process vdd $vdd temp $temp res $res cap $cap]
}

# Key and value lines of a model parameter file
proc sheet::read_parameters {path} {
    set parameters [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || [dict exists $parameters [lindex $fields 0]]} {
            error "$path line $number: garbled or repeated '$line'"
        }
        lassign $fields key value
        if {$key ne "corner" && ![is_number $value]} {
            error "$path line $number: '$value' is not a number"
        }
        dict set parameters $key $value
    }
    if {![dict size $parameters]} {
        error "$path holds no parameters"
    }
    return $parameters
}

# Gains of "word code gain" rows, refusing a garbled table or a missing point
proc sheet::gain_table {path words} {
    set table [measure::gain_table [measure::read_rows $path 3]]
    foreach word $words {
        for {set code 0} {$code < 16} {incr code} {
            if {![dict exists $table $word $code]} {
                error "$path lacks step word $word at code $code"
            }
        }
    }
    return $table
}

# Model sweep of "word code freq gain" rows: gains at one frequency, and the response at one setting
proc sheet::model_sweep {path frequency} {
    set at [dict create]
    set response {}
    foreach row [measure::read_rows $path 4] {
        lassign $row word code freq gain
        if {$word != round($word) || $code != round($code) || $word < 0 || $word > 7
                || $code < 0 || $code > 15 || $freq <= 0} {
            error "$path: row '$row' is out of range"
        }
        set word [expr {int($word)}]
        set code [expr {int($code)}]
        if {abs($freq / $frequency - 1.0) < 1e-6} {
            dict set at $word $code $gain
        }
        if {$word == 7 && $code == 15} {
            lappend response [list $freq $gain]
        }
    }
    for {set word 0} {$word < 8} {incr word} {
        for {set code 0} {$code < 16} {incr code} {
            if {![dict exists $at $word $code]} {
                error "$path has no gain at [format %g $frequency] Hz for step word $word, code $code"
            }
        }
    }
    return [dict create gains $at response [lsort -real -index 0 $response]]
}

# Specification rows of a configuration and the files it includes
proc sheet::read_rows {path} {
    set rows [dict create]
    set text [read_text $path]
    set directory [file dirname [file dirname $path]]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set rows [read_rows [file join $directory $included]]
    }
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set current [expr {$line eq {[[spec]]} ? {} : "-"}]
            continue
        }
        if {$current eq "-" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set value [string trim [regsub {\s+#.*$} $value {}]]
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        }
        if {$key eq "name"} {
            set current $value
            dict set rows $current [dict create name $value unit "" stretch false]
        } elseif {$current ne ""} {
            dict set rows $current $key $value
        }
    }
    return $rows
}

# Limit of a row in words, with its unit
proc sheet::limit {rows row} {
    if {![dict exists $rows $row]} {
        error "no \[\[spec\]\] row is named $row"
    }
    set entry [dict get $rows $row]
    set unit [dict get $entry unit]
    set parts {}
    if {[dict exists $entry min]} {
        lappend parts "at least [dict get $entry min]"
    }
    if {[dict exists $entry max]} {
        lappend parts "at most [dict get $entry max]"
    }
    set text [join $parts ", "]
    if {$unit ne "" && $text ne ""} {
        append text " $unit"
    }
    if {[dict get $entry stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# Verdict of each specification row in a run's report: met, missed, pending or not measured
proc sheet::statuses {report} {
    set statuses [dict create]
    if {![dict exists $report checks spec]} {
        error "the report has no spec check"
    }
    set spec [dict get $report checks spec]
    foreach item [dict get $spec items] {
        set name [dict get $item name]
        if {[dict exists $item pending]} {
            dict set statuses $name pending
        } elseif {[dict get $item status] eq "pass"} {
            dict set statuses $name met
        } else {
            dict set statuses $name missed
        }
    }
    foreach note [dict get $spec notes] {
        if {[regexp {^stretch row ([\w.+-]+), (met|missed|not measured|measured)} $note -> name word]} {
            dict set statuses $name "$word, stretch"
        }
    }
    return $statuses
}
