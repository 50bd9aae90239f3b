# Tests of the model fits (scripts/model_fit.tcl) and of model_cg's failure exit

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_fit.tcl]
source [file join $here harness.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_fit_test_[pid]]
file mkdir $work
set pi [expr {acos(-1.0)}]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Sweep of the degenerated pair's law, as two drain currents about a tail
proc transfer {degeneration knee offset tail} {
    set drive {}
    set currentP {}
    set currentN {}
    for {set k -120} {$k <= 120} {incr k} {
        set v [expr {$k * 0.005}]
        set i [expr {$tail * [fit::steering [expr {$v + $offset}] $degeneration $tail $knee]}]
        lappend drive $v
        lappend currentP [expr {($tail + $i) / 2.0}]
        lappend currentN [expr {($tail - $i) / 2.0}]
    }
    return [list $drive $currentP $currentN]
}

# Trapezoid LO at the gates on an uneven grid: level, line peak to peak, 0-100 % edge
proc gate_lines {level linePeak edge periods} {
    set period [expr {1.0 / 2.4e9}]
    set times {}
    set lineP {}
    set lineN {}
    set time 0.0
    set step 0
    while {$time <= $periods * $period + 1e-15} {
        set phase [expr {fmod($time, $period)}]
        if {$phase < $edge} {
            set share [expr {$phase / $edge}]
        } elseif {$phase < $period / 2.0} {
            set share 1.0
        } elseif {$phase < $period / 2.0 + $edge} {
            set share [expr {1.0 - ($phase - $period / 2.0) / $edge}]
        } else {
            set share 0.0
        }
        lappend times $time
        lappend lineP [expr {$level + $linePeak * ($share - 0.5)}]
        lappend lineN [expr {$level - $linePeak * ($share - 0.5)}]
        set time [expr {$time + (0.5 + (($step * 7) % 11) / 10.0) * 1e-12}]
        incr step
    }
    return [list $times $lineP $lineN]
}

# figures printed by ngspice
check figures_read {
    set log [write_text [file join $work run.log] "Doing analysis\ngate_level_v = 1.33131\ntail_g_v = 7.15e-01\n"]
    set figures [fit::read_figures $log {gate_level_v tail_g_v}]
    near [dict get $figures gate_level_v] 1.33131 1e-9 gate_level_v
    near [dict get $figures tail_g_v] 0.715 1e-9 tail_g_v
}
check figures_missing_name {
    set log [write_text [file join $work run.log] "gate_level_v = 1.33131\n"]
    fails_with "*prints no tail_g_v*" { fit::read_figures $log {gate_level_v tail_g_v} }
}
check figures_failed_measure {
    set log [write_text [file join $work run.log] "gate_level_v = \ntail_g_v = 0.7\n"]
    fails_with "*not a number*" { fit::read_figures $log {gate_level_v tail_g_v} }
}
check figures_garbled_value {
    set log [write_text [file join $work run.log] "gate_level_v = nan\ntail_g_v = 0.7\n"]
    fails_with "*not a number*" { fit::read_figures $log {gate_level_v tail_g_v} }
}
check figures_missing_log {
    fails_with "*no log*" { fit::read_figures [file join $work absent.log] {gate_level_v} }
}

check line_known {
    lassign [fit::line {0 1 2 3} {-2 1 4 7}] slope intercept
    near $slope 3.0 1e-12 slope
    near $intercept -2.0 1e-12 intercept
}
check line_one_point {
    fails_with "*two points*" { fit::line {1} {2} }
}

# steering of the degenerated pair
check steering_root {
    set steer [fit::steering 0.2 122.0 2.8e-3 0.075]
    near $steer [expr {tanh((0.2 - 122.0 * 2.8e-3 * $steer) / 0.075)}] 1e-9 steer
    near [fit::steering -0.2 122.0 2.8e-3 0.075] [expr {-$steer}] 1e-12 "steer at -0.2 V"
}
check steering_undegenerated {
    near [fit::steering 0.05 0.0 2.8e-3 0.075] [expr {tanh(0.05 / 0.075)}] 1e-12 steer
}
check steering_full {
    near [fit::steering 2.0 122.0 2.8e-3 0.075] 1.0 1e-6 steer
}

# transconductor law, both signs of offset, both tails
check transconductor_positive_offset {
    set law [fit::transconductor {*}[transfer 122.0 0.075 6e-3 2.8e-3]]
    near [dict get $law input_offset] 6e-3 5e-5 input_offset
    near [dict get $law tail_current] 2.8e-3 1e-9 tail_current
    near [dict get $law degeneration] 122.0 1.0 degeneration
    near [dict get $law knee_voltage] 0.075 0.002 knee_voltage
    near [dict get $law transconductance] [expr {1.0 / (122.0 + 0.075 / 2.8e-3)}] 0.02e-3 transconductance
}
check transconductor_negative_offset {
    set law [fit::transconductor {*}[transfer 60.0 0.040 -6e-3 1.4e-3]]
    near [dict get $law input_offset] -6e-3 5e-5 input_offset
    near [dict get $law tail_current] 1.4e-3 1e-9 tail_current
    near [dict get $law degeneration] 60.0 1.0 degeneration
    near [dict get $law knee_voltage] 0.040 0.001 knee_voltage
}
check transconductor_law_current {
    set law [dict create tail_current 2.8e-3 degeneration 122.0 knee_voltage 0.075 input_offset 6e-3]
    near [fit::law_current $law 0.0] [expr {2.8e-3 * [fit::steering 6e-3 122.0 2.8e-3 0.075]}] 1e-12 current
    near [fit::law_current $law -6e-3] 0.0 1e-12 current
    near [fit::law_current $law 1.0] 2.8e-3 1e-8 "current at full steering"
}
check transconductor_swapped_drains {
    lassign [transfer 122.0 0.075 0.0 2.8e-3] drive currentP currentN
    fails_with "*falls*" { fit::transconductor $drive $currentN $currentP }
}
check transconductor_short_sweep {
    fails_with "*too few*" { fit::transconductor {-0.1 0 0.1} {1 2 3} {3 2 1} }
}
check transconductor_no_crossing {
    lassign [transfer 122.0 0.075 0.7 2.8e-3] drive currentP currentN
    fails_with "*never crosses*" { fit::transconductor $drive $currentP $currentN }
}

# switch law
proc switch_points {specific threshold slope thermal gates} {
    set law [dict create switch_current $specific switch_threshold $threshold slope_factor $slope thermal_voltage $thermal]
    set gate {}
    set source {}
    set current {}
    foreach g $gates {
        for {set s 0.6} {$s <= 1.6} {set s [expr {$s + 0.01}]} {
            lappend gate $g
            lappend source $s
            lappend current [fit::channel $law $g $s]
        }
    }
    return [list $gate $source $current $thermal]
}
check channel_known {
    set law [dict create switch_current 40e-6 switch_threshold 0.6 slope_factor 1.15 thermal_voltage 0.02585]
    set x [expr {((2.14 - 0.6) / 1.15 - 1.0) / (2 * 0.02585)}]
    near [fit::channel $law 2.14 1.0] [expr {40e-6 * log(1 + exp($x))**2}] 1e-12 current
    # past the switch to the linear form the current runs on
    set x [expr {((2.14 - 0.6) / 1.15 + 1.0) / (2 * 0.02585)}]
    near [fit::channel $law 2.14 -1.0] [expr {40e-6 * $x * $x}] 1e-9 current
}
check switch_law_known {
    set law [fit::switch_law {*}[switch_points 40e-6 0.6 1.15 0.02585 {2.14 1.94 1.74}]]
    near [dict get $law switch_current] 40e-6 0.4e-6 switch_current
    near [dict get $law switch_threshold] 0.6 0.005 switch_threshold
    near [dict get $law slope_factor] 1.15 0.005 slope_factor
}
check switch_law_other {
    set law [fit::switch_law {*}[switch_points 120e-6 0.45 1.4 0.0343 {2.3 2.0}]]
    near [dict get $law switch_current] 120e-6 1.2e-6 switch_current
    near [dict get $law switch_threshold] 0.45 0.005 switch_threshold
    near [dict get $law slope_factor] 1.4 0.007 slope_factor
}
check switch_law_one_level {
    fails_with "*one gate level*" { fit::switch_law {*}[switch_points 40e-6 0.6 1.15 0.02585 {2.14}] }
}
check switch_law_few_points {
    fails_with "*too few*" { fit::switch_law {2.1 2.1 1.9} {1.0 1.1 1.0} {1e-3 5e-4 4e-4} 0.02585 }
}
check switch_law_reversed {
    lassign [switch_points 40e-6 0.6 1.15 0.02585 {2.14 1.74}] gate source current thermal
    fails_with "*does not grow*" { fit::switch_law [lreverse $gate] $source $current $thermal }
}

# source node capacitance from its slew: 0.7 pF carrying 1.4 mA falls at 2 V/ns
proc slew_run {} {
    set times {}
    set source {}
    for {set k 0} {$k <= 250} {incr k} {
        set time [expr {$k * 1e-12}]
        lappend times $time
        if {$time < 130e-12} {
            # the falling gates kick the node before the window
            lappend source [expr {1.14 - 0.2 * $time / 130e-12}]
        } else {
            lappend source [expr {0.94 - 2e9 * ($time - 130e-12)}]
        }
    }
    return [list $times $source]
}
check source_capacitance_known {
    near [fit::source_capacitance {*}[slew_run] 1.4e-3 140e-12 180e-12] 0.7e-12 0.001e-12 capacitance
    near [fit::source_capacitance {*}[slew_run] 0.7e-3 140e-12 180e-12] 0.35e-12 0.001e-12 capacitance
}
check source_capacitance_rising {
    lassign [slew_run] times source
    set rising {}
    foreach value $source {
        lappend rising [expr {2.0 - $value}]
    }
    fails_with "*does not fall*" { fit::source_capacitance $times $rising 1.4e-3 140e-12 180e-12 }
}
check source_capacitance_short_window {
    fails_with "*five or more*" { fit::source_capacitance {*}[slew_run] 1.4e-3 140e-12 142e-12 }
}
check source_capacitance_no_current {
    fails_with "*no current*" { fit::source_capacitance {*}[slew_run] 0.0 140e-12 180e-12 }
}

# gate drive
check gate_drive_known {
    set drive [fit::gate_drive {*}[gate_lines 1.331 1.6346 74e-12 8]]
    near [dict get $drive gate_swing] 3.2692 1e-3 gate_swing
    near [dict get $drive gate_edge] [expr {0.8 * 74e-12}] 0.4e-12 gate_edge
    near [dict get $drive gate_level] 1.331 1e-3 gate_level
}
check gate_drive_slow_edges {
    set drive [fit::gate_drive {*}[gate_lines 1.2 1.5 148e-12 8]]
    near [dict get $drive gate_swing] 3.0 1e-3 gate_swing
    near [dict get $drive gate_edge] [expr {0.8 * 148e-12}] 0.4e-12 gate_edge
}
check gate_drive_still {
    fails_with "*do not swing*" { fit::gate_drive {0 1e-12 2e-12} {1.3 1.3 1.3} {1.3 1.3 1.3} }
}
check gate_drive_one_edge {
    lassign [gate_lines 1.331 1.6346 74e-12 1] times lineP lineN
    set cut [lsearch -real -bisect $times 1.5e-10]
    fails_with "*whole edges*" { fit::gate_drive [lrange $times 0 $cut] [lrange $lineP 0 $cut] [lrange $lineN 0 $cut] }
}

# harmonics of one recorded LO period of the gates
proc harmonic_sum {terms time} {
    set sum 0.0
    foreach term $terms {
        lassign $term order real imag
        set phase [expr {2 * $::pi * $order * 2.4e9 * $time}]
        set sum [expr {$sum + $real * cos($phase) - $imag * sin($phase)}]
    }
    return $sum
}
check gate_harmonics_known {
    lassign [gate_lines 1.331 1.6346 74e-12 8] times lineP lineN
    lassign [fit::gate_harmonics $times $lineP $lineN 2.4e9] termsP termsN
    if {[llength $termsP] != 25 || [llength $termsN] != 25} {
        error "[llength $termsP] and [llength $termsN] terms, expected 25 each"
    }
    near [lindex $termsP 0 1] 1.331 1e-3 "mean of lo_gp"
    near [lindex $termsN 0 1] 1.331 1e-3 "mean of lo_gn"
    # the sum follows the trapezoid: lo_gp high a quarter period in, low three quarters in
    set period [expr {1.0 / 2.4e9}]
    near [harmonic_sum $termsP [expr {0.3 * $period}]] [expr {1.331 + 1.6346 / 2}] 0.01 "lo_gp high"
    near [harmonic_sum $termsN [expr {0.3 * $period}]] [expr {1.331 - 1.6346 / 2}] 0.01 "lo_gn low"
    near [harmonic_sum $termsP [expr {0.8 * $period}]] [expr {1.331 - 1.6346 / 2}] 0.01 "lo_gp low"
    near [harmonic_sum $termsP [expr {37e-12}]] 1.331 0.01 "lo_gp half way up its edge"
}
# the behavioural gate sources that model_cg writes from those harmonics
check gate_sources_expression {
    source [file join $here .. scripts model_cg.tcl]
    lassign [gate_lines 1.331 1.6346 74e-12 8] times lineP lineN
    set harmonics [fit::gate_harmonics $times $lineP $lineN 2.4e9]
    set lines [split [model_cg::gate_sources $harmonics] \n]
    if {[llength $lines] != 2} {
        error "[llength $lines] source lines, expected 2"
    }
    foreach line $lines name {p n} terms $harmonics {
        if {![regexp "^bgate_$name lo_g$name 0 v = (.*)\$" $line -> expression]} {
            error "unexpected source line '$line'"
        }
        foreach time {0.0 37e-12 1.25e-10 3.3e-10} {
            set value [expr [string map [list time "($time)"] $expression]]
            near $value [harmonic_sum $terms $time] 1e-4 "bgate_$name at $time s"
        }
    }
}
check gate_harmonics_short {
    lassign [gate_lines 1.331 1.6346 74e-12 1] times lineP lineN
    set cut [lsearch -real -bisect $times 3e-10]
    fails_with "*no whole LO period*" { fit::gate_harmonics [lrange $times 0 $cut] [lrange $lineP 0 $cut] [lrange $lineN 0 $cut] 2.4e9 }
}

# ratio of two LO-rate currents, both sides of one
check current_ratio_below_one {
    near [fit::current_ratio {0.3e-3 0.4e-3} {-0.6e-3 -0.8e-3}] 0.5 1e-12 ratio
}
check current_ratio_above_one {
    near [fit::current_ratio {-0.6e-3 -0.8e-3} {0.3e-3 0.4e-3}] 2.0 1e-12 ratio
}
check current_ratio_zero {
    fails_with "*is zero*" { fit::current_ratio {0.3e-3 0.4e-3} {0.0 0.0} }
}

# impedance in operation: an IF sine at the pins, the LO-rate current per volt
# of DC IF, and the output at the upper sideband
proc operating_run {real imag periods} {
    set usb [expr {2 * $::pi * 2.42e9}]
    set lsb [expr {2 * $::pi * 2.38e9}]
    set slow [expr {2 * $::pi * 20e6}]
    # current 0.5 mA per 50 mV at the LO, phase -0.6 rad; IF 0.1 V at phase 0.3 rad
    set current [expr {0.5e-3 / 0.05}]
    set usbPhase [expr {-0.6 + 0.3}]
    set usbAmplitude [expr {0.5 * $current * 0.1}]
    set magnitude [expr {hypot($real, $imag)}]
    set angle [expr {atan2($imag, $real)}]
    set times {}
    set output {}
    set input {}
    set stop [expr {$periods / 20e6}]
    set time 0.0
    set step 0
    while {1} {
        lappend times $time
        lappend input [expr {1.2 + 0.1 * cos($slow * $time + 0.3)}]
        lappend output [expr {-$magnitude * $usbAmplitude * cos($usb * $time + $usbPhase + $angle)
            + 0.3 * cos($lsb * $time)}]
        if {$time == $stop} {
            break
        }
        set time [expr {min($stop, $time + (1.0 + (($step * 7) % 11) / 10.0) * 1e-12)}]
        incr step
    }
    return [list $times $output $input 2.4e9 20e6 [list [expr {0.5e-3 * cos(-0.6)}] [expr {0.5e-3 * sin(-0.6)}]] 0.05]
}
check impedance_inductive {
    lassign [fit::operating_impedance {*}[operating_run 144.0 277.0 1]] real imag
    near $real 144.0 0.5 real
    near $imag 277.0 0.5 imag
}
check impedance_capacitive {
    lassign [fit::operating_impedance {*}[operating_run 600.0 -120.0 1]] real imag
    near $real 600.0 1.0 real
    near $imag -120.0 1.0 imag
}
check impedance_short_run {
    lassign [operating_run 144.0 277.0 1] times output input
    set cut [lsearch -real -bisect $times 1e-9]
    fails_with "*whole periods*" { fit::operating_impedance [lrange $times 0 $cut] [lrange $output 0 $cut] [lrange $input 0 $cut] 2.4e9 20e6 {1e-4 0} 0.05 }
}
check impedance_no_current {
    set run [operating_run 144.0 277.0 1]
    fails_with "*no commutated current*" { fit::operating_impedance {*}[lreplace $run 5 5 {0.0 0.0}] }
}

# LO-rate current phasor of cores a and b
check lo_current_known {
    set times {}
    set currentA {}
    set currentB {}
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 1e-12 * 5 / 2.4}]
        set wave [expr {0.4e-3 * cos(2 * $::pi * 2.4e9 * $time + 1.1)}]
        lappend times $time
        lappend currentA [expr {$wave + 2e-3}]
        lappend currentB [expr {-$wave + 2e-3}]
    }
    lassign [fit::lo_current $times $currentA $currentB 2.4e9] real imag
    near $real [expr {0.4e-3 * cos(1.1)}] 1e-6 real
    near $imag [expr {0.4e-3 * sin(1.1)}] 1e-6 imag
}

# output compliance
proc compliance_points {supply level width droop} {
    set levels {}
    set ratios {}
    set atSupply [expr {1.0 / (1.0 + exp(-($supply - $level) / $width))}]
    for {set v $supply} {$v >= 0.4} {set v [expr {$v - 0.03}]} {
        lappend levels $v
        lappend ratios [expr {(1.0 + $droop * ($v - $supply)) / (1.0 + exp(-($v - $level) / $width)) / $atSupply}]
    }
    return [list $levels $ratios]
}
check compliance_known {
    set knee [fit::compliance 1.62 {*}[compliance_points 1.62 0.72 0.05 0.04]]
    near [dict get $knee compliance_level] 0.72 0.002 compliance_level
    near [dict get $knee compliance_width] 0.05 0.001 compliance_width
    near [dict get $knee compliance_droop] 0.04 0.002 compliance_droop
}
check compliance_wider {
    set knee [fit::compliance 1.98 {*}[compliance_points 1.98 0.6 0.1 0.0]]
    near [dict get $knee compliance_level] 0.6 0.002 compliance_level
    near [dict get $knee compliance_width] 0.1 0.002 compliance_width
    near [dict get $knee compliance_droop] 0.0 0.002 compliance_droop
}
check compliance_no_knee {
    fails_with "*does not reach the knee*" { fit::compliance 1.8 {*}[compliance_points 1.8 0.2 0.05 0.0] }
}
check compliance_short_sweep {
    fails_with "*too few*" { fit::compliance 1.8 {1.0 0.8 0.6} {0.98 0.9 0.3} }
}
check compliance_sweep_windows {
    # 0.5 mA at the LO that halves once the held level falls below 1.0 V
    set lo 2.4e9
    set times {}
    set held {}
    set currentA {}
    set currentB {}
    set stop [expr {40 / $lo}]
    for {set k 0} {$k <= 40 * 200} {incr k} {
        set time [expr {$k * $stop / (40 * 200)}]
        set level [expr {$time < 20 / $lo ? 1.5 : 0.8}]
        set amplitude [expr {$level > 1.0 ? 0.5e-3 : 0.25e-3}]
        set wave [expr {$amplitude * cos(2 * $::pi * $lo * $time)}]
        lappend times $time
        lappend held $level
        lappend currentA [expr {$wave + 1e-3}]
        lappend currentB [expr {-$wave + 1e-3}]
    }
    lassign [fit::compliance_sweep $times $held $currentA $currentB $lo {0.5e-3 0.0}] levels ratios
    if {[llength $levels] != 37} {
        error "[llength $levels] windows, expected 37"
    }
    near [lindex $levels 0] 1.5 1e-6 "first level"
    near [lindex $ratios 0] 1.0 1e-3 "first ratio"
    near [lindex $levels end] 0.8 1e-6 "last level"
    near [lindex $ratios end] 0.5 1e-3 "last ratio"
}

# tank from two impedances
proc tank_impedance {resistance inductance capacitance conductance frequency} {
    set omega [expr {2 * $::pi * $frequency}]
    lassign [fit::admittance $resistance [expr {$omega * $inductance}]] real imag
    return [fit::admittance [expr {$real + $conductance}] [expr {$imag + $omega * $capacitance}]]
}
check tank_known {
    set tank [fit::tank 0.3e9 {*}[tank_impedance 11.4 6e-9 0.52e-12 0.13e-3 0.3e9] \
        2.42e9 {*}[tank_impedance 11.4 6e-9 0.52e-12 0.13e-3 2.42e9]]
    near [dict get $tank series_resistance] 11.4 0.01 series_resistance
    near [dict get $tank inductance] 6e-9 0.005e-9 inductance
    near [dict get $tank node_capacitance] 0.52e-12 0.001e-12 node_capacitance
    near [dict get $tank node_conductance] 0.13e-3 0.001e-3 node_conductance
}
check tank_larger_coil {
    set tank [fit::tank 0.3e9 {*}[tank_impedance 22.8 12e-9 0.26e-12 0.0 0.3e9] \
        2.42e9 {*}[tank_impedance 22.8 12e-9 0.26e-12 0.0 2.42e9]]
    near [dict get $tank series_resistance] 22.8 0.02 series_resistance
    near [dict get $tank inductance] 12e-9 0.01e-9 inductance
    near [dict get $tank node_capacitance] 0.26e-12 0.001e-12 node_capacitance
    near [dict get $tank node_conductance] 0.0 0.001e-3 node_conductance
}
check tank_slightly_negative_node {
    # a core that gives back 10 uS still leaves the coil's loss of about 1.4 mS
    set tank [fit::tank 0.3e9 {*}[tank_impedance 11.4 6e-9 0.52e-12 -10e-6 0.3e9] \
        2.42e9 {*}[tank_impedance 11.4 6e-9 0.52e-12 -10e-6 2.42e9]]
    near [dict get $tank node_conductance] -10e-6 0.1e-6 node_conductance
}
check tank_not_passive {
    fails_with "*no passive tank*" { fit::tank 0.3e9 11.4 11.3 2.42e9 -150.0 -270.0 }
}

# gain error, either order
check gain_error_orders {
    near [fit::gain_error 10.8 10.97] 0.17 1e-9 cg_error_db
    near [fit::gain_error 10.97 10.8] 0.17 1e-9 cg_error_db
}

# model_cg in a run folder of its own, with no header or netlist behind it, as {status output}
proc run_model_cg {folder args} {
    global work here
    set directory [file join $work $folder]
    file mkdir $directory
    set script [file join $here .. scripts model_cg.tcl]
    set status [catch {
        exec env SIGNOFF_DIR=$directory SIGNOFF_HEADER=[file join $work absent.spice] \
            SIGNOFF_NETLIST=[file join $work absent_cells.spice] SIGNOFF_CORNER=tt \
            tclsh $script {*}$args 2>@1
    } output]
    return [list $status $output]
}

# model_cg must fail when a simulation fails, here on a missing header
check model_cg_failed_simulation {
    lassign [run_model_cg run] status output
    if {!$status} {
        error "model_cg exited 0: $output"
    }
    if {![string match "*model_cg: *" $output]} {
        error "model_cg failed without saying why: $output"
    }
}
check model_cg_unknown_mode {
    lassign [run_model_cg mode_run lp fast] status output
    if {!$status || ![string match "*no mode 'fast'*" $output]} {
        error "model_cg took an unknown mode: $output"
    }
}
check model_cg_outside_signoff {
    set script [file join $here .. scripts model_cg.tcl]
    set status [catch { exec env -u SIGNOFF_DIR tclsh $script 2>@1 } output]
    if {!$status || ![string match "*SIGNOFF_DIR is not set*" $output]} {
        error "model_cg did not refuse to run: $output"
    }
}


# model_offset, the same way
check model_offset_failed_simulation {
    set directory [file join $work offset_run]
    file mkdir $directory
    set script [file join $here .. scripts model_offset.tcl]
    set status [catch {
        exec env SIGNOFF_DIR=$directory SIGNOFF_HEADER=[file join $work absent.spice] \
            SIGNOFF_NETLIST=[file join $work absent_cells.spice] SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
            tclsh $script 2>@1
    } output]
    if {!$status} {
        error "model_offset exited 0: $output"
    }
    if {![string match "*model_offset: ngspice*" $output]} {
        error "model_offset failed without naming the simulation: $output"
    }
}
check model_offset_outside_signoff {
    set script [file join $here .. scripts model_offset.tcl]
    set status [catch { exec env -u SIGNOFF_DIR tclsh $script 2>@1 } output]
    if {!$status || ![string match "*SIGNOFF_DIR is not set*" $output]} {
        error "model_offset did not refuse to run: $output"
    }
}

file delete -force $work
finish
