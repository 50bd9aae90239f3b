# Checks shared by the measurement tests

set passed 0
set failed 0
set missed {}
# Cases that fail today and stay listed until the code is mended
set knownMisses {}

proc check {name script} {
    global passed failed missed knownMisses
    if {[catch {uplevel 1 $script} message]} {
        if {$name in $knownMisses} {
            lappend missed $name
            puts "MISS $name (listed): $message"
        } else {
            incr failed
            puts "FAIL $name: $message"
        }
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc near {value expected tolerance what} {
    if {abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

proc fails_with {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected one matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc finish {} {
    global passed failed missed
    puts ""
    if {[llength $missed]} {
        puts "listed misses: [join $missed {, }]"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
