# Pass and fail counting shared by the project's tests

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# the summary line, and the exit status of the test
proc finish {work} {
    global passed failed
    file delete -force $work
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
