# Tests of the mixer measurements (scripts/measure.tcl)

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

source [file join $here harness.tcl]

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

# quad switch voltages
# Six quad nodes at 1.0 V on a 5 to 11 ps grid, with flat-topped pulses, and
# drive columns beside them
#   pulses: list of {node time height}, each with 0.1 ns edges and a 0.3 ns top
#   drives: each a column and its shape
#   lo_d {start REST}: rests at REST volts and starts as a cosine at 2 ns, so it
#     crosses zero a quarter period later, at 2.1042 ns
#   lo_d {stop CYCLES}: a 1.8 V cosine from t = 0 that rests at 1.8 V after
#     CYCLES periods, last crossing zero a quarter period before
#   en fall: falls from 1.8 V over 0.1 ns from 2 ns, through half at 2.05 ns
proc write_sequence {path stop drives pulses} {
    set pi [expr {acos(-1.0)}]
    set nodes {out_p out_n lo_gp lo_gn src_p src_n}
    set channel [open $path w]
    puts $channel " [join [concat time [dict keys $drives] $nodes] { }]"
    set time 0.0
    set step 0
    while {$time <= $stop} {
        set row [list [format %.9e $time]]
        dict for {column shape} $drives {
            lassign $shape kind setting
            switch -- $kind {
                start {
                    set drive [expr {$time < 2e-9 ? $setting : $setting * cos(2 * $pi * 2.4e9 * ($time - 2e-9))}]
                }
                stop {
                    set drive [expr {$time < $setting / 2.4e9 ? 1.8 * cos(2 * $pi * 2.4e9 * $time) : 1.8}]
                }
                fall {
                    set drive [expr {$time < 2e-9 ? 1.8 : max(0.0, 1.8 * (1 - ($time - 2e-9) / 0.1e-9))}]
                }
            }
            lappend row [format %.9e $drive]
        }
        foreach node $nodes {
            set value 1.0
            foreach pulse $pulses {
                lassign $pulse pulseNode at height
                set offset [expr {abs($time - $at)}]
                if {$pulseNode eq $node && $offset < 0.25e-9} {
                    set value [expr {$value + $height * min(1.0, (0.25e-9 - $offset) / 0.1e-9)}]
                }
            }
            lappend row [format %.9e $value]
        }
        puts $channel " [join $row { }]"
        if {$time == $stop} {
            break
        }
        set time [expr {min($stop, $time + (5.0 + 6.0 * (($step * 7) % 11) / 10.0) * 1e-12)}]
        incr step
    }
    close $channel
}

proc write_nodes {path stop pulses} {
    write_sequence $path $stop {} $pulses
}

proc quad_peak {path} {
    return [measure::switch_peak [measure::read_columns $path] 50e-9]
}

proc expect_peak {peak switch pair volts} {
    near [dict get $peak volts] $volts 1e-6 "peak"
    if {[dict get $peak switch] ne $switch || [dict get $peak pair] ne $pair} {
        error "peak is [dict get $peak switch] [dict get $peak pair], expected $switch $pair"
    }
}

# drain, gate and source of each switch, read here from the netlist itself
check quad_switches_match_netlist {
    set channel [open [file join $here .. netlist quad.sp]]
    set text [read $channel]
    close $channel
    set found {}
    foreach {- number drain gate source} [regexp -all -inline -line {^xm([0-9]+) (\S+) (\S+) (\S+) } $text] {
        lappend found M$number [list $drain $gate $source]
    }
    if {[dict create {*}$found] ne [dict create {*}$measure::switches]} {
        error "netlist has $found, measurement has $measure::switches"
    }
}

# Each pair in turn peaks at 1.9 V, every other pair stays at 0.95 V or less.
# The sign alternates, and the nodes sit at 1.0 V, so a sum in place of a
# difference reads 2 V or more.
set sign 1
foreach {switch pair plus minus} {
    M1 vgs lo_gp src_p   M1 vgd lo_gp out_p   M1 vds out_p src_p
    M2 vgs lo_gn src_p   M2 vgd lo_gn out_n   M2 vds out_n src_p
    M3 vgs lo_gn src_n   M3 vgd lo_gn out_p   M3 vds out_p src_n
    M4 vgs lo_gp src_n   M4 vgd lo_gp out_n   M4 vds out_n src_n
} {
    set path [file join $work quad_$switch$pair.dat]
    write_nodes $path 60e-9 [list [list $plus 35e-9 [expr {0.95 * $sign}]] [list $minus 35e-9 [expr {-0.95 * $sign}]]]
    check quad_peak_$switch$pair {
        set peak [quad_peak $path]
        expect_peak $peak $switch $pair 1.9
        near [dict get $peak value] [expr {1.9 * $sign}] 1e-6 "signed peak"
        near [dict get $peak time] 35e-9 0.15e-9 "time of the peak"
    }
    set sign [expr {-$sign}]
}

# two pairs at different times, larger first and larger last
foreach {order first second switch pair} {
    earlier_larger 0.9 0.8 M1 vgs
    later_larger 0.8 0.9 M4 vds
} {
    set path [file join $work quad_$order.dat]
    write_nodes $path 60e-9 [list \
        [list lo_gp 20e-9 $first] [list src_p 20e-9 -$first] \
        [list out_n 40e-9 $second] [list src_n 40e-9 -$second]]
    check quad_peak_$order {
        expect_peak [quad_peak $path] $switch $pair 1.8
    }
}

check quad_peak_before_window {
    set path [file join $work quad_before_window.dat]
    write_nodes $path 60e-9 {
        {lo_gn 5e-9 0.95} {out_n 5e-9 -0.95}
        {out_n 30e-9 0.6} {src_p 30e-9 -0.6}
    }
    expect_peak [quad_peak $path] M2 vds 1.2
}
check quad_missing_column {
    fails_with "*no column 'src_n'*" { quad_peak [file join $here cases quad_missing_column.dat] }
}
check quad_garbled_value {
    fails_with "*'0.8l3' is not a number*" { quad_peak [file join $here cases quad_garbled_value.dat] }
}

# the tran command line on a whole run's columns
set script [file join $here .. scripts measure.tcl]
set path [file join $work tran.dat]
write_waveform $path 0 60e-9 [dict create \
    out_d {2.42e9 0.25 0 2.38e9 0.2 1 2.4e9 0.005 2} if_d {20e6 0.1 0} \
    if_p {0 1.2 0 2.4e9 0.002 0} if_n {0 1.2 0 2.4e9 0.001 0} lo_d {2.4e9 1.5 0} idd {0 6e-3 0} \
    out_p {0 1.7 0} out_n {0 1.7 0} \
    lo_gp {0 1.3 0 2.4e9 0.8 0} lo_gn {0 1.3 0 2.4e9 0.7 3.14159265} \
    src_p {0 0.75 0} src_n {0 0.7 0}]
check command_line_tran {
    set output [exec [info nameofexecutable] $script tran $path]
    foreach {name expected tolerance} {cg_db 7.9588 0.1 lo_leak_db 33.979 0.1 idd_ma 6.0 0.01 mixes 1 0 quad_vmax_v 1.4 1e-3} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            error "no line '$name = ...' in:\n$output"
        }
        near $value $expected $tolerance $name
    }
    if {![regexp -line {^quad_vmax_v set by M4 vgs \(lo_gp minus src_n\), \+1\.4} $output]} {
        error "no M4 vgs line in:\n$output"
    }
}
check command_line_tran_needs_switch_nodes {
    fails_with "*no column 'out_p'*" { exec [info nameofexecutable] $script tran [file join $work mixer_p_larger.dat] }
}

# LO paths: gate levels, source-node and output LO bins
# Every figure has its own value, so a swapped gate, a swapped sign or a sum in
# place of a half-sum reads wrong. The 4.8 GHz terms stand for the source
# nodes' normal ripple and must not count.
set path [file join $work balance.dat]
write_waveform $path 0 60e-9 [dict create \
    lo_gp {0 1.3 0 2.4e9 0.8 0} lo_gn {0 1.25 0 2.4e9 0.6 3.14159265} \
    src_p {0 0.9 0 2.4e9 0.030 0.4 4.8e9 0.01 0} src_n {0 0.9 0 2.4e9 0.012 0.4 4.8e9 0.01 0} \
    out_p {0 1.8 0 2.42e9 0.3 0 2.4e9 0.004 1.0} out_n {0 1.8 0 2.42e9 0.3 3.14159265 2.4e9 0.001 4.14159265}]
set columns [measure::read_columns $path]
check balance_gate_levels {
    set figures [measure::balance $columns 2.4e9 50e-9]
    near [dict get $figures lo_gp_high_v] 2.1 1e-3 "lo_gp_high_v"
    near [dict get $figures lo_gp_low_v] 0.5 1e-3 "lo_gp_low_v"
    near [dict get $figures lo_gn_high_v] 1.85 1e-3 "lo_gn_high_v"
    near [dict get $figures lo_gn_low_v] 0.65 1e-3 "lo_gn_low_v"
}
check balance_source_nodes {
    set figures [measure::balance $columns 2.4e9 50e-9]
    near [dict get $figures src_cm_lo_mv] 21.0 0.2 "src_cm_lo_mv"
    near [dict get $figures src_diff_lo_mv] 18.0 0.2 "src_diff_lo_mv"
}
check balance_outputs {
    set figures [measure::balance $columns 2.4e9 50e-9]
    near [dict get $figures out_sum_lo_mv] 3.0 0.1 "out_sum_lo_mv"
    near [dict get $figures out_diff_lo_mv] 5.0 0.1 "out_diff_lo_mv"
}

# a spike on each gate before the window, high on lo_gp and low on lo_gn
check balance_levels_inside_window {
    set spiked $columns
    set times [dict get $spiked time]
    set index [lsearch -bisect -real $times 5e-9]
    dict set spiked lo_gp [lreplace [dict get $spiked lo_gp] $index $index 3.0]
    dict set spiked lo_gn [lreplace [dict get $spiked lo_gn] $index $index -1.0]
    set figures [measure::balance $spiked 2.4e9 50e-9]
    near [dict get $figures lo_gp_high_v] 2.1 1e-3 "lo_gp_high_v"
    near [dict get $figures lo_gn_low_v] 0.65 1e-3 "lo_gn_low_v"
}
check balance_missing_column {
    set partial $columns
    dict unset partial src_n
    fails_with "*no column 'src_n'*" { measure::balance $partial 2.4e9 50e-9 }
}
check command_line_balance {
    set output [exec [info nameofexecutable] $script balance $path]
    if {![regexp -line {^out_diff_lo_mv = (\S+)$} $output -> value]} {
        error "no line 'out_diff_lo_mv = ...' in:\n$output"
    }
    near $value 5.0 0.1 "out_diff_lo_mv"
}
check command_line_balance_garbled {
    fails_with "*not a number*" { exec [info nameofexecutable] $script balance [file join $here cases garbled_value.dat] }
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

# wake-up from power-down
# en rises through half its level at 2.05 ns. Each settling figure approaches
# its final value exponentially after a delay, so it enters the 1 % band at
# delay + tau * ln(excess / (0.01 * final)). The LO ripple on the tail current
# and the gate swing's own sine must not count.
proc write_wake {path stop tail level swing {quad 0}} {
    set pi [expr {acos(-1.0)}]
    lassign $tail tailDelay tailTau
    lassign $level levelDelay levelTau
    lassign $swing swingDelay swingTau
    set channel [open $path w]
    puts $channel " time en tail lo_gp lo_gn out_p out_n src_p src_n"
    set time 0.0
    set step 0
    while {$time <= $stop} {
        set en [expr {$time < 2e-9 ? 0.0 : min(1.8, 1.8 * ($time - 2e-9) / 0.1e-9)}]
        set current [expr {$time < $tailDelay ? 0.0 : 2.8e-3 * (1 - exp(-($time - $tailDelay) / $tailTau))}]
        set current [expr {$current + 0.5e-3 * sin(2 * $pi * 4.8e9 * $time)}]
        set gate [expr {$time < $levelDelay ? 1.8 : 1.33 + 0.47 * exp(-($time - $levelDelay) / $levelTau)}]
        set size [expr {$time < $swingDelay ? 0.0 : 3.3 * (1 - exp(-($time - $swingDelay) / $swingTau))}]
        set carrier [expr {0.25 * $size * sin(2 * $pi * 2.4e9 * $time)}]
        # an early overshoot on lo_gp, 1.6 V above src_n at 30 ns
        set bump [expr {$quad && abs($time - 30e-9) < 0.2e-9 ? 1.0 : 0.0}]
        set row [list $time $en $current [expr {$gate + $carrier + $bump}] [expr {$gate - $carrier}] 1.8 1.8 0.9 0.9]
        puts $channel " [join [lmap value $row {format %.9e $value}] { }]"
        if {$time == $stop} {
            break
        }
        set time [expr {min($stop, $time + (5.0 + 6.0 * (($step * 7) % 11) / 10.0) * 1e-12)}]
        incr step
    }
    close $channel
}
proc wake_figures {path} {
    return [lindex [measure::wake [measure::read_columns $path] 2.4e9] 0]
}

# the swing last, then the tail current last
foreach {order stop tail swing latest expected} {
    swing_last 150e-9 {20e-9 8e-9} {60e-9 5e-9} gate_swing 80.976
    tail_last 200e-9 {20e-9 20e-9} {60e-9 5e-9} tail 110.052
} {
    set path [file join $work wake_$order.dat]
    write_wake $path $stop $tail {20e-9 10e-9} $swing
    set figures [wake_figures $path]
    check wake_${order} {
        near [dict get $figures wake_up_ns] $expected 0.5 "wake_up_ns"
        near [dict get $figures ${latest}_settle_ns] $expected 0.5 "${latest}_settle_ns"
    }
    check wake_${order}_each {
        near [dict get $figures tail_settle_ns] [expr {1e9 * ([lindex $tail 0] + [lindex $tail 1] * log(100)) - 2.05}] 0.5 "tail_settle_ns"
        near [dict get $figures gate_level_settle_ns] [expr {20 + 10 * log(0.47 / 0.0133) - 2.05}] 0.5 "gate_level_settle_ns"
        near [dict get $figures gate_swing_settle_ns] [expr {1e9 * ([lindex $swing 0] + [lindex $swing 1] * log(100)) - 2.05}] 0.5 "gate_swing_settle_ns"
    }
    check wake_${order}_finals {
        near [dict get $figures tail_final_ma] 2.8 0.01 "tail_final_ma"
        near [dict get $figures gate_level_final_v] 1.33 0.005 "gate_level_final_v"
        near [dict get $figures gate_swing_final_v] 3.3 0.01 "gate_swing_final_v"
    }
}
check wake_quad_voltage_over_whole_run {
    set path [file join $work wake_quad.dat]
    write_wake $path 150e-9 {20e-9 8e-9} {20e-9 10e-9} {60e-9 5e-9} 1
    set figures [wake_figures $path]
    near [dict get $figures wake_quad_vmax_v] [expr {1.33 + 0.47 * exp(-1) + 1.0 - 0.9}] 0.02 "wake_quad_vmax_v"
}
check wake_still_settling {
    set path [file join $work wake_short.dat]
    write_wake $path 90e-9 {20e-9 8e-9} {20e-9 10e-9} {60e-9 5e-9}
    fails_with "*gate_swing: still settling*" { wake_figures $path }
}
check wake_enable_never_rises {
    set path [file join $work wake_swing_last.dat]
    set columns [measure::read_columns $path]
    dict set columns en [lrepeat [llength [dict get $columns en]] 0.0]
    fails_with "*never rises*" { measure::wake $columns 2.4e9 }
}
check wake_enable_starts_high {
    set columns [measure::read_columns [file join $work wake_swing_last.dat]]
    dict set columns en [lreverse [dict get $columns en]]
    fails_with "*does not start low*" { measure::wake $columns 2.4e9 }
}
check wake_missing_tail {
    set columns [measure::read_columns [file join $work wake_swing_last.dat]]
    dict unset columns tail
    fails_with "*no column 'tail'*" { measure::wake $columns 2.4e9 }
}
check periods_mean_and_spread {
    set times {}
    set values {}
    for {set index 0} {$index <= 400} {incr index} {
        lappend times [expr {$index * 1e-12}]
        lappend values [expr {0.5 + 0.2 * sin(2 * acos(-1.0) * $index / 100.0)}]
    }
    set found [measure::periods $times $values 100e-12]
    if {[llength $found] != 4} { error "[llength $found] periods, expected 4" }
    lassign [lindex $found 2] start mean spread
    near $start 200e-12 1e-18 "start"
    near $mean 0.5 1e-4 "mean"
    near $spread 0.4 1e-3 "spread"
}

# simulator logs: a converged operating point, a fallback, no transient
check log_converged {
    measure::operating_point [file join $here cases ngspice_converged.log]
}
check log_transient_operating_point {
    fails_with "*fell back to a transient one*" { measure::operating_point [file join $here cases ngspice_fallback.log] }
}
check log_without_transient {
    fails_with "*shows no operating point*" { measure::operating_point [file join $here cases ngspice_no_transient.log] }
}
check log_missing {
    fails_with "*no simulator log*" { measure::operating_point [file join $here cases absent.log] }
}
check command_line_wake {
    set output [exec [info nameofexecutable] $script wake [file join $work wake_swing_last.dat] [file join $here cases ngspice_converged.log]]
    if {![regexp -line {^wake_up_ns = (\S+)$} $output -> value]} {
        error "no line 'wake_up_ns = ...' in:\n$output"
    }
    near $value 80.976 0.5 "wake_up_ns"
}
check command_line_wake_checks_log {
    fails_with "*fell back*" { exec [info nameofexecutable] $script wake [file join $work wake_swing_last.dat] [file join $here cases ngspice_fallback.log] }
}

# LO start and en fall

proc lo_start_figures {path} {
    set columns [measure::read_columns $path]
    lassign [measure::lo_start_edge [measure::column $columns time] [measure::column $columns lo_d]] moment high
    lassign [measure::aftermath $columns $moment] figures peak
    return [list $moment $high $figures $peak]
}

# A pair at 3.0 V before the start must not count, nor the spike on lo_gn.
# M1 reaches 2.4 V at 5.85 ns, the start of its pulse's flat top, and stays
# above 1.98 V until 6.1675 ns; M4 reaches 1.6 V at 25 ns, inside the last 10 ns.
set path [file join $work lo_start.dat]
write_sequence $path 30e-9 {lo_d {start -1.8}} {
    {lo_gn 1e-9 1.5} {src_n 1e-9 -1.5}
    {lo_gp 6e-9 1.2} {out_p 6e-9 -1.2}
    {lo_gn 12e-9 -0.5}
    {out_n 25e-9 0.8} {src_n 25e-9 -0.8}
}
check lo_start_known_answer {
    lassign [lo_start_figures $path] moment high figures peak
    near $moment 2.1042e-9 2e-12 "start"
    if {$high} { error "lo_p read as resting high" }
    expect_peak $peak M1 vgd 2.4
    near [dict get $peak value] 2.4 1e-6 "signed peak"
    near [dict get $figures quad_vmax_v] 2.4 1e-6 "quad_vmax_v"
    near [dict get $figures peak_ns] 3.7458 0.015 "peak_ns"
    near [dict get $figures overstress_ns] 4.0633 0.015 "overstress_ns"
    near [dict get $figures late_quad_vmax_v] 1.6 1e-6 "late_quad_vmax_v"
}
check lo_start_gate_levels {
    set figures [lindex [lo_start_figures $path] 2]
    near [dict get $figures lo_gp_high_v] 2.2 1e-6 "lo_gp_high_v"
    near [dict get $figures lo_gp_low_v] 1.0 1e-6 "lo_gp_low_v"
    near [dict get $figures lo_gn_high_v] 1.0 1e-6 "lo_gn_high_v"
    near [dict get $figures lo_gn_low_v] 0.5 1e-6 "lo_gn_low_v"
}

# two pairs above the limit, the larger first and the larger last, from each
# resting state; the quad was last above 1.98 V after the later pulse either way
foreach {order rest first second switch pair at overstress} {
    earlier_larger -1.8 1.15 1.05 M1 vgd 6e-9 8.0515
    later_larger 1.8 1.05 1.15 M4 vds 10e-9 8.0597
} {
    set path [file join $work lo_start_$order.dat]
    write_sequence $path 30e-9 [list lo_d [list start $rest]] [list \
        [list lo_gp 6e-9 $first] [list out_p 6e-9 -$first] \
        [list out_n 10e-9 $second] [list src_n 10e-9 -$second]]
    check lo_start_$order {
        lassign [lo_start_figures $path] moment high figures peak
        near $moment 2.1042e-9 2e-12 "start"
        if {$high != ($rest > 0)} { error "lo_p read as resting [expr {$high ? "high" : "low"}]" }
        expect_peak $peak $switch $pair 2.3
        near [dict get $figures peak_ns] [expr {1e9 * $at - 0.15 - 2.1042}] 0.015 "peak_ns"
        near [dict get $figures overstress_ns] $overstress 0.015 "overstress_ns"
    }
}

check lo_start_below_limit {
    set path [file join $work lo_start_low.dat]
    write_sequence $path 30e-9 {lo_d {start 1.8}} {{lo_gn 8e-9 0.45} {src_p 8e-9 -0.45}}
    set figures [lindex [lo_start_figures $path] 2]
    near [dict get $figures quad_vmax_v] 0.9 1e-6 "quad_vmax_v"
    near [dict get $figures overstress_ns] 0.0 1e-9 "overstress_ns"
}
check lo_start_never_starts {
    set columns [measure::read_columns [file join $work lo_start.dat]]
    dict set columns lo_d [lrepeat [llength [dict get $columns lo_d]] -1.8]
    fails_with "*never starts*" { measure::lo_start_edge [dict get $columns time] [dict get $columns lo_d] }
}
check lo_start_not_resting {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        lappend times [expr {$index * 2e-12}]
        lappend values [expr {1.8 * sin(2 * acos(-1.0) * 2.4e9 * $index * 2e-12)}]
    }
    fails_with "*does not rest*" { measure::lo_start_edge $times $values }
}
check lo_start_run_too_short {
    set path [file join $work lo_start_short.dat]
    write_sequence $path 20e-9 {lo_d {start -1.8}} {{lo_gp 6e-9 1.2} {out_p 6e-9 -1.2}}
    fails_with "*too soon*" { lo_start_figures $path }
}
check lo_start_missing_column {
    set columns [measure::read_columns [file join $work lo_start.dat]]
    dict unset columns src_p
    fails_with "*no column 'src_p'*" { measure::aftermath $columns 2.1042e-9 }
}
check command_line_lo_start {
    set output [exec [info nameofexecutable] $script lo_start [file join $work lo_start.dat] [file join $here cases ngspice_converged.log]]
    foreach {name expected tolerance} {lo_start_quad_vmax_v 2.4 1e-4 lo_start_overstress_ns 4.0633 0.015 lo_start_lo_gp_high_v 2.2 1e-4} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            error "no line '$name = ...' in:\n$output"
        }
        near $value $expected $tolerance $name
    }
    if {![regexp -line {^LO started at 2\.104 ns from lo_p low$} $output]} {
        error "no line on the LO start in:\n$output"
    }
}
check command_line_lo_start_checks_log {
    fails_with "*fell back*" { exec [info nameofexecutable] $script lo_start [file join $work lo_start.dat] [file join $here cases ngspice_fallback.log] }
}
check command_line_lo_start_garbled {
    fails_with "*'1.0O' is not a number*" { exec [info nameofexecutable] $script lo_start [file join $here cases lo_start_garbled.dat] [file join $here cases ngspice_converged.log] }
}

# en falling, then the LO stopping after 24 periods, at 10 ns (last crossing
# zero at 9.8958 ns); a pulse on M3 before the fall must not count, one on M3
# at 6 ns counts only from the fall, one on M2 at 14 ns from the LO stop too
set path [file join $work en_fall.dat]
write_sequence $path 30e-9 {en fall lo_d {stop 24}} {
    {lo_gn 1.5e-9 0.9} {out_p 1.5e-9 -0.9}
    {lo_gn 6e-9 0.4} {src_n 6e-9 -0.4}
    {out_n 14e-9 0.3} {src_p 14e-9 -0.3}
}
check en_fall_known_answer {
    set columns [measure::read_columns $path]
    set moment [measure::falling_edge [dict get $columns time] [dict get $columns en]]
    near $moment 2.05e-9 2e-12 "en falling"
    lassign [measure::aftermath $columns $moment] figures peak
    expect_peak $peak M3 vgs 0.8
    near [dict get $figures peak_ns] 3.8 0.015 "peak_ns"
    near [dict get $figures overstress_ns] 0.0 1e-9 "overstress_ns"
    near [dict get $figures lo_gn_high_v] 1.4 1e-6 "lo_gn_high_v"
}
check lo_stop_known_answer {
    set columns [measure::read_columns $path]
    near [measure::lo_stop_edge [dict get $columns time] [dict get $columns lo_d]] 9.8958e-9 2e-12 "LO stop"
}
check en_fall_never_falls {
    set columns [measure::read_columns [file join $work en_fall.dat]]
    set high [lrepeat [llength [dict get $columns en]] 1.8]
    fails_with "*never falls*" { measure::falling_edge [dict get $columns time] $high }
}
check en_fall_starts_low {
    set columns [measure::read_columns [file join $work en_fall.dat]]
    fails_with "*does not start high*" { measure::falling_edge [dict get $columns time] [lreverse [dict get $columns en]] }
}
check lo_stop_never_stops {
    set columns [measure::read_columns [file join $work lo_start.dat]]
    fails_with "*does not stop*" { measure::lo_stop_edge [dict get $columns time] [dict get $columns lo_d] }
}
check lo_stop_never_runs {
    set columns [measure::read_columns [file join $work en_fall.dat]]
    set still [lrepeat [llength [dict get $columns lo_d]] 1.8]
    fails_with "*never runs*" { measure::lo_stop_edge [dict get $columns time] $still }
}
check command_line_en_fall {
    set output [exec [info nameofexecutable] $script en_fall [file join $work en_fall.dat] [file join $here cases ngspice_converged.log]]
    foreach {name expected} {en_fall_quad_vmax_v 0.8 en_fall_lo_stopped_quad_vmax_v 0.6} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            error "no line '$name = ...' in:\n$output"
        }
        near $value $expected 1e-4 $name
    }
}

# the other order: the LO stops after 2 periods, before en falls at 2.05 ns;
# the 1.8 V pulse on M3 at 1.5 ns counts only from the LO stop
check command_line_lo_stop_before_fall {
    set path [file join $work lo_stop_early.dat]
    write_sequence $path 30e-9 {en fall lo_d {stop 2}} {
        {lo_gn 1.5e-9 0.9} {out_p 1.5e-9 -0.9}
        {lo_gn 6e-9 0.4} {src_n 6e-9 -0.4}
    }
    set output [exec [info nameofexecutable] $script en_fall $path [file join $here cases ngspice_converged.log]]
    foreach {name expected} {en_fall_quad_vmax_v 0.8 en_fall_lo_stopped_quad_vmax_v 1.8} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            error "no line '$name = ...' in:\n$output"
        }
        near $value $expected 1e-4 $name
    }
    if {![string match "*the LO first*" $output]} {
        error "the order is not reported in:\n$output"
    }
}
check command_line_en_fall_needs_enable {
    fails_with "*no column 'en'*" { exec [info nameofexecutable] $script en_fall [file join $work lo_start.dat] [file join $here cases ngspice_converged.log] }
}

# LO buffer duty
# Trapezoids on a 1.0 to 2.2 ps grid. Each column is {from to rise fall width
# delay}: from the level `from` it moves to `to` once a period, and width is
# the time spent past half swing, as in the deck's pulse sources.
proc write_pulses {path stop columns {period {}}} {
    if {$period eq {}} {
        set period [expr {1 / 2.4e9}]
    }
    set channel [open $path w]
    puts $channel " [join [concat time [dict keys $columns]] { }]"
    set time 0.0
    set step 0
    while {1} {
        set row [list [format %.9e $time]]
        dict for {column shape} $columns {
            lassign $shape from to rise fall width delay
            set top [expr {$width - 0.5 * ($rise + $fall)}]
            set phase [expr {fmod($time - $delay + 10 * $period, $period)}]
            if {$phase < $rise} {
                set share [expr {$phase / $rise}]
            } elseif {$phase < $rise + $top} {
                set share 1.0
            } elseif {$phase < $rise + $top + $fall} {
                set share [expr {1.0 - ($phase - $rise - $top) / $fall}]
            } else {
                set share 0.0
            }
            lappend row [format %.9e [expr {$from + $share * ($to - $from)}]]
        }
        puts $channel " [join $row { }]"
        if {$time >= $stop} {
            break
        }
        set time [expr {min($stop, $time + (1.0 + 1.2 * (($step * 7) % 11) / 10.0) * 1e-12)}]
        incr step
    }
    close $channel
}

# a buffer at lo_duty and its 50 % reference, gates from 0.5 V to 2.1 V
proc buffer_columns {duty {referenceP 0.5} {referenceN 0.5} {edge 125e-12}} {
    set period [expr {1 / 2.4e9}]
    return [dict create \
        lo_p [list 0 1.8 $edge $edge [expr {$duty * $period}] 0] \
        lo_gp [list 0.5 2.1 $edge $edge [expr {$duty * $period}] 30e-12] \
        lo_gn [list 2.1 0.5 $edge $edge [expr {$duty * $period}] 30e-12] \
        ref_p [list 0 1.8 $edge $edge [expr {0.5 * $period}] 0] \
        ref_gp [list 0.5 2.1 $edge $edge [expr {$referenceP * $period}] 30e-12] \
        ref_gn [list 2.1 0.5 $edge $edge [expr {(1 - $referenceN) * $period}] 30e-12]]
}

proc duty_figures {path} {
    return [measure::buffer_duty [measure::read_columns $path] 2.4e9 10e-9]
}

# An ideal 45 % square wave's LO bin is sin(0.45 pi) of a 50 % one's, whatever
# the edges, so long as both have the same.
foreach {name edge} {short_edges 5e-12 slow_edges 125e-12} {
    set path [file join $work duty_$name.dat]
    write_pulses $path 12e-9 [buffer_columns 0.45 0.5 0.5 $edge]
    check duty_ratio_$name {
        set figures [duty_figures $path]
        near [dict get $figures duty_ratio] [expr {sin(0.45 * acos(-1.0))}] 1e-3 "duty_ratio"
    }
    check duty_gates_$name {
        set figures [duty_figures $path]
        foreach {figure expected} {lo_p_duty_pct 45 lo_gp_duty_pct 45 lo_gn_duty_pct 55
            ref_p_duty_pct 50 ref_gp_duty_pct 50 ref_gn_duty_pct 50 shared_duty_error_pct 0} {
            near [dict get $figures $figure] $expected 0.05 $figure
        }
        foreach figure {lo_gp_swing_v lo_gn_swing_v ref_gp_swing_v ref_gn_swing_v} {
            near [dict get $figures $figure] 1.6 1e-3 $figure
        }
    }
}

check duty_ratio_at_55 {
    set path [file join $work duty_55.dat]
    write_pulses $path 12e-9 [buffer_columns 0.55]
    set figures [duty_figures $path]
    near [dict get $figures duty_ratio] [expr {sin(0.55 * acos(-1.0))}] 1e-3 "duty_ratio"
    near [dict get $figures lo_gp_duty_pct] 55 0.05 "lo_gp_duty_pct"
    near [dict get $figures lo_gn_duty_pct] 45 0.05 "lo_gn_duty_pct"
}

# The reference's chains high for 53 % and 49 % in each order share +1 %; a
# difference would read 2 % and a swapped sign -1 %.
foreach {order referenceP referenceN} {gp_longer 0.53 0.49 gn_longer 0.49 0.53} {
    set path [file join $work duty_shared_$order.dat]
    write_pulses $path 12e-9 [buffer_columns 0.45 $referenceP $referenceN]
    check duty_shared_error_$order {
        set figures [duty_figures $path]
        near [dict get $figures ref_gp_duty_pct] [expr {100 * $referenceP}] 0.05 "ref_gp_duty_pct"
        near [dict get $figures ref_gn_duty_pct] [expr {100 * $referenceN}] 0.05 "ref_gn_duty_pct"
        near [dict get $figures shared_duty_error_pct] 1.0 0.05 "shared_duty_error_pct"
    }
}

# the gate column's duty in % over the 24 LO periods from 2 ns
proc window_duty {path} {
    set columns [measure::read_columns $path]
    return [expr {100 * [measure::duty [dict get $columns time] [dict get $columns gate] [expr {1 / 2.4e9}] 2e-9 12e-9]}]
}

# A fast rise and a slow fall between 0.8 V and 1.9 V: only a threshold at half
# swing reads 45 %, one at 0.9 V would read 69 %.
check duty_half_swing {
    set path [file join $work duty_uneven.dat]
    set period [expr {1 / 2.4e9}]
    write_pulses $path 12e-9 [dict create gate [list 0.8 1.9 50e-12 200e-12 [expr {0.45 * $period}] 100e-12]]
    near [window_duty $path] 45 0.05 "duty"
}

# a gate held high before the window must not count
check duty_reads_last_window {
    set columns [measure::read_columns [file join $work duty_slow_edges.dat]]
    set times [dict get $columns time]
    set early [lsearch -bisect -real $times 1.5e-9]
    set held [lreplace [dict get $columns lo_gp] 0 $early {*}[lrepeat [expr {$early + 1}] 2.1]]
    dict set columns lo_gp $held
    near [dict get [measure::buffer_duty $columns 2.4e9 10e-9] lo_gp_duty_pct] 45 0.05 "lo_gp_duty_pct"
}

check duty_glitch {
    set columns [measure::read_columns [file join $work duty_slow_edges.dat]]
    set times [dict get $columns time]
    set index [lsearch -bisect -real $times 6.6e-9]
    dict set columns ref_gn [lreplace [dict get $columns ref_gn] $index $index 0.0]
    fails_with "*25 rising and 25 falling half-swing crossings in 24 periods*" { measure::buffer_duty $columns 2.4e9 10e-9 }
}

# A gate whose period is 1e-4 short of the LO's drifts 1 ps over the window,
# so an edge 0.5 ps after the window's start comes again 0.5 ps before its
# end. That is one edge seen twice, not a glitch, and the duty reads 45 %.
check duty_crossing_on_window_start {
    set path [file join $work duty_on_start.dat]
    set period [expr {1 / 2.4e9}]
    set drifting [expr {(1 - 1e-4) * $period}]
    write_pulses $path 12e-9 [dict create gate [list 0.5 2.1 125e-12 125e-12 [expr {0.45 * $drifting}] [expr {2e-9 + 0.5e-12 - 62.5e-12}]]] $drifting
    near [window_duty $path] 45 0.05 "duty"
}

# the same edge with a glitch elsewhere in the window is still refused
check duty_crossing_on_window_start_with_glitch {
    set columns [measure::read_columns [file join $work duty_on_start.dat]]
    set times [dict get $columns time]
    set index [lsearch -bisect -real $times 6.6e-9]
    set values [dict get $columns gate]
    set value [lindex $values $index]
    dict set columns gate [lreplace $values $index $index [expr {$value > 1.3 ? 0.0 : 2.1}]]
    fails_with "*half-swing crossings in 24 periods*" {
        measure::duty [dict get $columns time] [dict get $columns gate] [expr {1 / 2.4e9}] 2e-9 12e-9
    }
}

check duty_flat_gate {
    set columns [measure::read_columns [file join $work duty_slow_edges.dat]]
    dict set columns lo_gp [lrepeat [llength [dict get $columns lo_gp]] 1.33]
    fails_with "*does not move*" { measure::buffer_duty $columns 2.4e9 10e-9 }
}
check duty_window_not_whole_periods {
    set columns [measure::read_columns [file join $work duty_slow_edges.dat]]
    fails_with "*not a whole number*" { measure::buffer_duty $columns 2.4e9 10.1e-9 }
}
check duty_missing_column {
    set columns [measure::read_columns [file join $work duty_slow_edges.dat]]
    dict unset columns ref_gn
    fails_with "*no column 'ref_gn'*" { measure::buffer_duty $columns 2.4e9 10e-9 }
}

check command_line_duty {
    set output [exec [info nameofexecutable] $script duty [file join $work duty_slow_edges.dat]]
    foreach {name expected tolerance} {duty_ratio 0.98769 1e-3 lo_gp_duty_pct 45 0.05 lo_gn_duty_pct 55 0.05 shared_duty_error_pct 0 0.05} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            error "no line '$name = ...' in:\n$output"
        }
        near $value $expected $tolerance $name
    }
}
check command_line_duty_short_run {
    set path [file join $work duty_short.dat]
    write_pulses $path 6e-9 [buffer_columns 0.45]
    fails_with "*window is*" { exec [info nameofexecutable] $script duty $path }
}
foreach {name pattern} {
    garbled_value "*not a number*"
    empty "*no waveform*"
    absent "*no waveform file*"
} {
    check command_line_duty_$name [list fails_with $pattern \
        [list exec [info nameofexecutable] $script duty [file join $here cases $name.dat]]]
}
check command_line_duty_usage {
    fails_with "*usage: measure.tcl duty FILE*" { exec [info nameofexecutable] $script duty }
}

# quad gate swing, on the LO paths' file above; the spike before the window
# must not count
check gate_swing_known_answer {
    set figures [measure::gate_swing [measure::read_columns [file join $work balance.dat]] 50e-9]
    near [dict get $figures lo_gp_swing_v] 1.6 1e-3 "lo_gp_swing_v"
    near [dict get $figures lo_gn_swing_v] 1.2 1e-3 "lo_gn_swing_v"
}
check gate_swing_inside_window {
    set columns [measure::read_columns [file join $work balance.dat]]
    set index [lsearch -bisect -real [dict get $columns time] 5e-9]
    dict set columns lo_gn [lreplace [dict get $columns lo_gn] $index $index 4.0]
    near [dict get [measure::gate_swing $columns 50e-9] lo_gn_swing_v] 1.2 1e-3 "lo_gn_swing_v"
}
check gate_swing_missing_column {
    set columns [measure::read_columns [file join $work balance.dat]]
    dict unset columns lo_gn
    fails_with "*no column 'lo_gn'*" { measure::gate_swing $columns 50e-9 }
}

# condition records: each gain against its own corner's nominal run
set conditions [file join $here .. scripts conditions.tcl]
proc write_record {folder corner label fields} {
    file mkdir [file join $folder $corner]
    set channel [open [file join $folder $corner $label.row] w]
    puts $channel [dict merge [dict create corner $corner status ran] $fields]
    close $channel
    return [file join $folder $corner $label.row]
}
proc read_csv {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach name $names value [split $line ,] {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}
set records [file join $work conditions]
set recordFiles [list \
    [write_record $records ss_hot nominal {condition nominal setting {} cg_db 7.0}] \
    [write_record $records ss_hot lo_duty-0.45 {condition lo_duty setting 0.45 cg_db 6.2}] \
    [write_record $records ss_hot lo_duty-0.55 {condition lo_duty setting 0.55 cg_db 5.9}] \
    [write_record $records ss_hot lo_duty-0.45-lo_edge-125p {condition lo_duty+lo_edge setting 0.45+125p cg_db 8.05}] \
    [write_record $records tt lo_duty-0.45 {condition lo_duty setting 0.45 cg_db 10.5}] \
    [write_record $records tt nominal {condition nominal setting {} cg_db 11.0}]]
check conditions_gain_against_nominal {
    set csv [file join $work conditions.csv]
    set output [exec [info nameofexecutable] $conditions collect $csv {*}$recordFiles]
    set expected {{0 1} {-0.8 1} {-1.1 0} {1.05 0} {-0.5 1} {0 1}}
    foreach row [read_csv $csv] answer $expected {
        lassign $answer change within
        near [dict get $row cg_from_nominal_db] $change 1e-6 "[dict get $row corner] [dict get $row setting] cg_from_nominal_db"
        if {[dict get $row cg_within_1db] != $within} {
            error "[dict get $row corner] [dict get $row setting] cg_within_1db is [dict get $row cg_within_1db]"
        }
    }
    if {![string match "*ss_hot: gain within 1 dB of the nominal 7.0 dB at 2 of 4 runs, not at lo_duty 0.55 (-1.1 dB), lo_duty+lo_edge 0.45+125p (1.05 dB)*" $output]} {
        error "no ss_hot summary in:\n$output"
    }
}
check conditions_missing_joint_record {
    set csv [file join $work conditions_missing.csv]
    set missing [file join $records ss_hot lo_duty-0.55-lo_edge-125p.row]
    fails_with "*6 runs, 1 failed*" { exec [info nameofexecutable] $conditions collect $csv {*}[lrange $recordFiles 0 4] $missing }
    set row [lindex [read_csv $csv] end]
    foreach {name value} {condition lo_duty+lo_edge setting 0.55+125p status failed} {
        if {[dict get $row $name] ne $value} {
            error "$name is '[dict get $row $name]', expected '$value'"
        }
    }
}
check conditions_corner_without_nominal {
    fails_with "*tt: no nominal run*" { exec [info nameofexecutable] $conditions collect [file join $work conditions_tt.csv] {*}[lrange $recordFiles 0 4] }
}

# a joint point without a flat top is refused with both settings, before any run
check conditions_joint_refused {
    set label lo_duty-0.45-lo_edge-250p
    exec [info nameofexecutable] $conditions run $records ss_cold lo_duty 0.45 lo_edge 250p
    set row [measure::read_text [file join $records ss_cold $label.row] "record"]
    foreach {name value} {condition lo_duty+lo_edge setting 0.45+250p lo_duty_pct 45 lo_edge_ps 250 status failed} {
        if {[dict get $row $name] ne $value} {
            error "$name is '[dict get $row $name]', expected '$value'"
        }
    }
    if {![string match "*no flat top*" [dict get $row reason]] || ![string match "*--at lo_duty=0.45 --at lo_edge=250p *" [dict get $row command]]} {
        error "record is $row"
    }
}
check conditions_point_twice {
    fails_with "*each once with a value*" { exec [info nameofexecutable] $conditions run $records ss_cold lo_duty 0.45 lo_duty 0.5 }
}
check conditions_point_without_value {
    fails_with "*each with a value*" { exec [info nameofexecutable] $conditions run $records ss_cold lo_duty 0.45 lo_edge }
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
finish
