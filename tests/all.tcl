# Tests of the mixer measurements (scripts/measure.tcl)

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

set passed 0
set failed 0
set missed {}
# Cases that fail today and stay listed until the measurement is mended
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

# Synthetic waveform file on an uneven time grid
#   tones: column -> list of {frequency amplitude phase} (frequency 0 is an offset)
proc write_waveform {path start stop tones} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set time $start
    set step 0
    while {$time < $stop} {
        lappend times $time
        # 1.0 to 2.2 ps steps, as a variable-step simulator leaves them
        set time [expr {$time + (1.0 + 1.2 * (($step * 7) % 11) / 10.0) * 1e-12}]
        incr step
    }
    lappend times $stop
    set channel [open $path w]
    puts $channel " [join [concat time [dict keys $tones]] { }]"
    foreach time $times {
        set row [list [format %.9e $time]]
        dict for {column parts} $tones {
            set value 0.0
            foreach {frequency amplitude phase} $parts {
                set value [expr {$value + $amplitude * cos(2 * $pi * $frequency * $time + $phase)}]
            }
            lappend row [format %.9e $value]
        }
        puts $channel " [join $row { }]"
    }
    close $channel
}

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_test_[pid]]
file mkdir $work

# tones of a known waveform
set path [file join $work tones.dat]
write_waveform $path 0 60e-9 [dict create out_d {0 0.5 0 2.42e9 0.3 0.4 2.4e9 0.01 1.1 2.38e9 0.15 2.0}]
set columns [measure::read_columns $path]
set times [measure::column $columns time]
set values [measure::column $columns out_d]

check tone_upper_sideband {
    near [measure::db [measure::tone $times $values 2.42e9 10e-9 60e-9]] [measure::db 0.3] 0.1 "2.42 GHz tone (dB)"
}
check tone_lower_sideband {
    near [measure::db [measure::tone $times $values 2.38e9 10e-9 60e-9]] [measure::db 0.15] 0.1 "2.38 GHz tone (dB)"
}
check tone_small_leak_beside_large_tones {
    near [measure::db [measure::tone $times $values 2.4e9 10e-9 60e-9]] [measure::db 0.01] 0.1 "2.40 GHz tone (dB)"
}
check tone_empty_bin {
    if {[measure::tone $times $values 2.44e9 10e-9 60e-9] > 1e-4} {
        error "an empty bin reads [measure::tone $times $values 2.44e9 10e-9 60e-9]"
    }
}
check tone_mean {
    near [measure::tone $times $values 0 10e-9 60e-9] 0.5 1e-3 "mean"
}
check tone_window_not_covered {
    fails_with "*window*" { measure::tone $times $values 2.42e9 20e-9 70e-9 }
}
check tone_time_must_rise {
    fails_with "*does not increase*" { measure::tone {0 1e-9 1e-9 2e-9} {0 1 2 3} 1e9 0 2e-9 }
}

# mixer figures on a file with known tones
proc mixer_case {path pinP pinN} {
    write_waveform $path 0 60e-9 [dict create \
        out_d {2.42e9 0.25 0 2.38e9 0.2 1 2.4e9 0.005 2} \
        if_d {20e6 0.1 0} \
        if_p [list 0 1.2 0 20e6 0.05 0 2.4e9 $pinP 0.3] \
        if_n [list 0 1.2 0 20e6 0.05 3.14159 2.4e9 $pinN 0.7] \
        lo_d {2.4e9 1.5 0 7.2e9 0.4 0} \
        idd {0 6e-3 0 4.8e9 1e-3 0}]
    return [measure::mixer $path 2.4e9 20e6 50e-9]
}
foreach {order pinP pinN} {p_larger 0.002 0.001 n_larger 0.001 0.002} {
    set figures [mixer_case [file join $work mixer_$order.dat] $pinP $pinN]
    check mixer_gain_$order {
        near [dict get $figures cg_db] [measure::db 2.5] 0.1 "cg_db"
        near [dict get $figures lsb_db] [measure::db 2.0] 0.1 "lsb_db"
        near [dict get $figures usb_mv] 250 3 "usb_mv"
    }
    check mixer_leak_$order {
        near [dict get $figures lo_leak_db] [measure::db 50] 0.1 "lo_leak_db"
    }
    check mixer_isolation_worse_pin_$order {
        near [dict get $figures lo_if_iso_db] [measure::db 750] 0.1 "lo_if_iso_db"
    }
    check mixer_supply_$order {
        near [dict get $figures idd_ma] 6.0 0.01 "idd_ma"
    }
    check mixer_mixes_$order {
        if {[dict get $figures mixes] != 1} { error "mixes is [dict get $figures mixes]" }
    }
}
check mixer_no_mixing {
    set path [file join $work silent.dat]
    write_waveform $path 0 60e-9 [dict create \
        out_d {2.42e9 0.001 0 2.38e9 0.001 0 2.4e9 0.3 0} if_d {20e6 0.1 0} \
        if_p {0 1.2 0} if_n {0 1.2 0} lo_d {2.4e9 1.5 0} idd {0 6e-3 0}]
    set figures [measure::mixer $path 2.4e9 20e6 50e-9]
    if {[dict get $figures mixes] != 0} { error "mixes is [dict get $figures mixes] for LO above both sidebands" }
    near [dict get $figures lo_leak_db] [measure::db [expr {1/300.0}]] 0.1 "lo_leak_db"
}
check mixer_one_sideband {
    set path [file join $work one_sideband.dat]
    write_waveform $path 0 60e-9 [dict create \
        out_d {2.42e9 0.25 0 2.38e9 0.05 0 2.4e9 0.001 0} if_d {20e6 0.1 0} \
        if_p {0 1.2 0} if_n {0 1.2 0} lo_d {2.4e9 1.5 0} idd {0 6e-3 0}]
    if {[dict get [measure::mixer $path 2.4e9 20e6 50e-9] mixes] != 0} { error "mixes with the lower sideband 14 dB down" }
}

# malformed input
foreach {name pattern} {
    garbled_value "*not a number*"
    nan_value "*not a number*"
    short_row "*values for 7 columns*"
    empty "*no waveform*"
    absent "*no waveform file*"
} {
    check input_$name [list fails_with $pattern [list measure::mixer [file join $here cases $name.dat] 2.4e9 20e6 50e-9]]
}
check input_missing_column {
    fails_with "*no column 'lo_d'*" { measure::mixer [file join $here cases missing_column.dat] 2.4e9 20e6 50e-9 }
}
check input_window_longer_than_run {
    fails_with "*window*" { measure::mixer [file join $work mixer_p_larger.dat] 2.4e9 20e6 80e-9 }
}

# compression point
check compression_interpolates {
    near [measure::compression {50 200 300 400} {10.0 9.8 9.2 8.6}] 333.33 0.1 "p1db_mv"
}
check compression_first_crossing {
    near [measure::compression {50 200 300 400} {10.0 8.9 9.5 8.0}] [expr {50 + 150 * 1.0 / 1.1}] 0.1 "p1db_mv"
}
check compression_not_reached {
    fails_with "*does not reach*" { measure::compression {50 200 300} {10.0 9.9 9.5} }
}
check compression_amplitudes_must_rise {
    fails_with "*must rise*" { measure::compression {50 300 200} {10.0 9.5 8.0} }
}
check compression_needs_three_points {
    fails_with "*needs*" { measure::compression {50 300} {10.0 8.0} }
}
check command_line_names_amplitude {
    fails_with "*does not name its amplitude*" { measure::main [list p1db [file join $work tones.dat] [file join $work tones.dat] [file join $work tones.dat]] }
}

file delete -force $work
puts ""
if {[llength $missed]} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
