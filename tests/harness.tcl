# Shared checks of the script tests

set passed 0
set failed 0

# Count one check, its condition evaluated in the caller
proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
}

# Whole files as text
proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Print the totals and exit non-zero when a check failed
proc finish {{label ""}} {
    global passed failed
    puts "$label$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
