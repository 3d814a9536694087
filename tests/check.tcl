# Test helpers shared by the script tests: a condition that must hold, a script that must fail
set cases [file join [file dirname [info script]] cases]
set failures 0

proc check {name condition} {
    global failures
    if {[uplevel 1 [list expr $condition]]} {
        puts "pass $name"
    } else {
        puts "FAIL $name"
        incr failures
    }
}

proc fails {name script} {
    global failures
    if {[catch {uplevel 1 $script} message]} {
        puts "pass $name ($message)"
    } else {
        puts "FAIL $name: no error"
        incr failures
    }
}
