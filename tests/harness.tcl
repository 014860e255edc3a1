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

# Print the totals and exit non-zero when a check failed
proc finish {{label ""}} {
    global passed failed
    puts "$label$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
