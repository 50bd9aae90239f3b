# Tests of the core coupling bench (benches/core_coupling.sp) on stand-in cores

set here [file dirname [file normalize [info script]]]
set bench [file join $here .. benches core_coupling.sp]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] coupling_test_[pid]]
file mkdir $work

set passed 0
set failed 0

# Runs the bench on a stand-in netlist (or none) and returns its figures
proc run_bench {standin} {
    global bench work
    set channel [open $bench]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set deck [file join $work run.sp]
    set channel [open $deck w]
    puts $channel "* core coupling bench on a stand-in"
    puts $channel ".param vdd=1.8"
    if {$standin ne {}} {
        puts $channel ".include [file join $::here cases $standin]"
    }
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed: [string range $output 0 200]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$name is '$value'"
            }
            dict set figures $name $value
        }
    }
    foreach name {c_net_lo_gp_ff c_net_lo_gn_ff lo_coupling_ff} {
        if {![dict exists $figures $name]} {
            error "the bench printed no $name"
        }
    }
    return $figures
}

proc check {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc near {figures name expected} {
    set value [dict get $figures $name]
    if {abs($value - $expected) > 0.002} {
        error "$name is $value, expected $expected"
    }
}

proc fails {script} {
    if {![catch {uplevel 1 $script}]} {
        error "no error"
    }
}

# each line's net coupling, signed toward out_p, and the larger magnitude
check first_line_larger {
    set figures [run_bench coupling_lo_gp_larger.sp]
    near $figures c_net_lo_gp_ff -0.20
    near $figures c_net_lo_gn_ff 0.40
    near $figures lo_coupling_ff 0.40
}
check second_line_larger {
    set figures [run_bench coupling_lo_gn_larger.sp]
    near $figures c_net_lo_gp_ff -0.10
    near $figures c_net_lo_gn_ff -0.30
    near $figures lo_coupling_ff 0.30
}
check garbled_port_list_fails {
    fails {run_bench coupling_garbled.sp}
}
check missing_core_fails {
    fails {run_bench {}}
}

file delete -force $work
puts "\n$passed passed, $failed failed"
exit [expr {$failed > 0}]
