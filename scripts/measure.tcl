# Figures of the mixer benches, from ngspice wrdata files

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# Whole text of a file, or an error naming what it should have been
proc measure::read_text {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_columns {path} {
    set text [read_text $path "waveform file"]
    set rows [split [string trim $text] \n]
    if {[llength $rows] < 3} {
        error "$path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    set width [llength $names]
    foreach name $names {
        dict set columns $name {}
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line 1
    foreach row [lrange $rows 1 end] {
        incr line
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != $width} {
            error "$path line $line: [llength $values] values for $width columns"
        }
        foreach name $names value $values {
            if {![regexp $number $value]} {
                error "$path line $line: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {columns name} {
    if {![dict exists $columns $name]} {
        error "no column '$name' (have [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# Samples of one vector inside [start, stop], interpolated at both ends
proc measure::clip {times values start stop} {
    if {[lindex $times 0] > $start + 1e-15 || [lindex $times end] < $stop - 1e-15} {
        error "waveform covers [lindex $times 0] to [lindex $times end] s, window is $start to $stop s"
    }
    set clippedTimes {}
    set clippedValues {}
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {$previousTime ne {} && $time <= $previousTime} {
            error "time does not increase at $time s"
        }
        foreach edge [list $start $stop] {
            if {$previousTime ne {} && $previousTime < $edge && $time > $edge} {
                set share [expr {($edge - $previousTime) / ($time - $previousTime)}]
                lappend clippedTimes $edge
                lappend clippedValues [expr {$previousValue + $share * ($value - $previousValue)}]
            }
        }
        if {$time >= $start && $time <= $stop} {
            lappend clippedTimes $time
            lappend clippedValues $value
        }
        set previousTime $time
        set previousValue $value
    }
    return [list $clippedTimes $clippedValues]
}

# Single-bin DFT by the trapezoidal rule: complex amplitude {real imag} of the
# tone at frequency over the window, for v(t) = real cos(wt) - imag sin(wt)
proc measure::phasor {times values frequency start stop} {
    variable pi
    lassign [clip $times $values $start $stop] times values
    set omega [expr {2.0 * $pi * $frequency}]
    set real 0.0
    set imaginary 0.0
    set previousTime {}
    foreach time $times value $values {
        set c [expr {$value * cos($omega * $time)}]
        set s [expr {-$value * sin($omega * $time)}]
        if {$previousTime ne {}} {
            set step [expr {$time - $previousTime}]
            set real [expr {$real + 0.5 * $step * ($c + $previousC)}]
            set imaginary [expr {$imaginary + 0.5 * $step * ($s + $previousS)}]
        }
        set previousTime $time
        set previousC $c
        set previousS $s
    }
    set span [expr {$stop - $start}]
    return [list [expr {2.0 * $real / $span}] [expr {2.0 * $imaginary / $span}]]
}

# Peak amplitude of the tone at frequency over the window, or the mean where
# frequency is 0
proc measure::tone {times values frequency start stop} {
    lassign [phasor $times $values $frequency $start $stop] real imaginary
    if {$frequency == 0} {
        return [expr {$real / 2.0}]
    }
    return [expr {hypot($real, $imaginary)}]
}

proc measure::db {ratio} {
    if {$ratio <= 0} {
        error "ratio $ratio has no decibel value"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Figures of one mixer run over the last window of the file
#   out_d: differential output, if_d: differential IF at the pins,
#   if_p and if_n: each IF pin, lo_d: differential LO at the quad gates,
#   idd: current into vdd
proc measure::mixer {path lo if window} {
    return [spectra [read_columns $path] $lo $if $window]
}

proc measure::spectra {columns lo if window} {
    foreach name {time out_d if_d if_p if_n lo_d idd} {
        set wave($name) [column $columns $name]
    }
    set times $wave(time)
    set stop [lindex $times end]
    set start [expr {$stop - $window}]
    set usb [expr {$lo + $if}]
    set lsb [expr {$lo - $if}]

    set ifIn [tone $times $wave(if_d) $if $start $stop]
    set upper [tone $times $wave(out_d) $usb $start $stop]
    set lower [tone $times $wave(out_d) $lsb $start $stop]
    set leak [tone $times $wave(out_d) $lo $start $stop]
    set gates [tone $times $wave(lo_d) $lo $start $stop]
    set atPinP [tone $times $wave(if_p) $lo $start $stop]
    set atPinN [tone $times $wave(if_n) $lo $start $stop]
    set idd [tone $times $wave(idd) 0 $start $stop]

    set figures [dict create]
    dict set figures usb_mv [expr {1e3 * $upper}]
    dict set figures cg_db [db [expr {$upper / $ifIn}]]
    dict set figures lsb_db [db [expr {$lower / $ifIn}]]
    dict set figures lo_leak_db [db [expr {$upper / $leak}]]
    dict set figures lo_if_iso_db [db [expr {$gates / max($atPinP, $atPinN)}]]
    dict set figures idd_ma [expr {1e3 * $idd}]
    set mixes [expr {[dict get $figures cg_db] > -10
        && abs([dict get $figures lsb_db] - [dict get $figures cg_db]) <= 3
        && [dict get $figures lo_leak_db] >= 10}]
    dict set figures mixes $mixes
    return $figures
}

# The LO on its way to the output, over the last window of the file: the
# highest and lowest value of each quad gate, and the LO bins of the source
# nodes' half-sum and difference and of the outputs' sum and difference
proc measure::balance {columns lo window} {
    set times [column $columns time]
    set stop [lindex $times end]
    set start [expr {$stop - $window}]
    set figures [dict create]

    foreach gate {lo_gp lo_gn} {
        lassign [clip $times [column $columns $gate] $start $stop] - values
        dict set figures ${gate}_high_v [tcl::mathfunc::max {*}$values]
        dict set figures ${gate}_low_v [tcl::mathfunc::min {*}$values]
    }

    foreach {pair plus minus sum sumScale} {src src_p src_n cm 0.5 out out_p out_n sum 1.0} {
        set together {}
        set apart {}
        foreach p [column $columns $plus] n [column $columns $minus] {
            lappend together [expr {$sumScale * ($p + $n)}]
            lappend apart [expr {$p - $n}]
        }
        dict set figures ${pair}_${sum}_lo_mv [expr {1e3 * [tone $times $together $lo $start $stop]}]
        dict set figures ${pair}_diff_lo_mv [expr {1e3 * [tone $times $apart $lo $start $stop]}]
    }
    return $figures
}

# Quad switches as drain, gate and source nodes (netlist/quad.sp)
namespace eval measure {
    variable switches {
        M1 {out_p lo_gp src_p}
        M2 {out_n lo_gn src_p}
        M3 {out_p lo_gn src_n}
        M4 {out_n lo_gp src_n}
    }
}

# Largest |Vgs|, |Vgd| or |Vds| of any quad switch over the last window of the
# file, with the switch, terminal pair, signed voltage and time that set it
proc measure::switch_peak {columns window} {
    variable switches
    set times [column $columns time]
    set stop [lindex $times end]
    set start [expr {$stop - $window}]
    set nodes {out_p out_n lo_gp lo_gn src_p src_n}
    foreach node $nodes {
        set wave($node) [column $columns $node]
    }
    foreach node $nodes {
        lassign [clip $times $wave($node) $start $stop] clipped wave($node)
    }

    set peak -1.0
    dict for {name terminals} $switches {
        lassign $terminals drain gate source
        foreach {pair plus minus} [list vgs $gate $source vgd $gate $drain vds $drain $source] {
            foreach time $clipped high $wave($plus) low $wave($minus) {
                set value [expr {$high - $low}]
                if {abs($value) > $peak} {
                    set peak [expr {abs($value)}]
                    set found [dict create volts $peak switch $name pair $pair \
                        plus $plus minus $minus value $value time $time]
                }
            }
        }
    }
    return $found
}

proc measure::describe_peak {peak} {
    dict with peak {
        return [format "quad_vmax_v set by %s %s (%s minus %s), %+.4f V at %.3f ns" \
            $switch $pair $plus $minus $value [expr {1e9 * $time}]]
    }
}

# Mean and spread (largest less smallest) of a waveform over each whole period
# from t = 0, as a list of {start mean spread}; a partial last period is dropped
proc measure::periods {times values period} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "a waveform needs two samples or more, and a value for each"
    }
    set result {}
    set boundary $period
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    set start [expr {$boundary - $period}]
    if {$previousTime > $start + 1e-15} {
        error "the waveform starts at $previousTime s, after its first period"
    }
    set integral 0.0
    set lowest $previousValue
    set highest $previousValue
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time <= $previousTime} {
            error "time does not increase at $time s"
        }
        while {$time >= $boundary} {
            set share [expr {($boundary - $previousTime) / ($time - $previousTime)}]
            set edge [expr {$previousValue + $share * ($value - $previousValue)}]
            set integral [expr {$integral + 0.5 * ($boundary - $previousTime) * ($previousValue + $edge)}]
            set lowest [expr {min($lowest, $edge)}]
            set highest [expr {max($highest, $edge)}]
            lappend result [list $start [expr {$integral / $period}] [expr {$highest - $lowest}]]
            set start $boundary
            set boundary [expr {$boundary + $period}]
            set previousTime $start
            set previousValue $edge
            set integral 0.0
            set lowest $edge
            set highest $edge
        }
        set integral [expr {$integral + 0.5 * ($time - $previousTime) * ($previousValue + $value)}]
        set lowest [expr {min($lowest, $value)}]
        set highest [expr {max($highest, $value)}]
        set previousTime $time
        set previousValue $value
    }
    return $result
}

# When a per-period figure last lay outside a band of share times its final
# value, the mean of its last periods; the end of that period, or the start of
# the first period where it never left the band
proc measure::settling {starts values period share {last 8} {held 20e-9}} {
    if {[llength $values] < $last + 1} {
        error "[llength $values] periods are too few to tell a final value"
    }
    set final 0.0
    foreach value [lrange $values end-[expr {$last - 1}] end] {
        set final [expr {$final + $value / $last}]
    }
    set band [expr {$share * abs($final)}]
    set settled [lindex $starts 0]
    foreach start $starts value $values {
        if {abs($value - $final) > $band} {
            set settled [expr {$start + $period}]
        }
    }
    set end [expr {[lindex $starts end] + $period}]
    if {$end - $settled < $held} {
        error [format "still settling %.1f ns before the end of the window" [expr {1e9 * ($end - $settled)}]]
    }
    return [list $settled $final]
}

# First rising crossing of half the highest level, for an enable that starts low
proc measure::rising_edge {times values} {
    set highest [tcl::mathfunc::max {*}$values]
    if {$highest <= 0} {
        error "the enable never rises"
    }
    set half [expr {$highest / 2.0}]
    if {[lindex $values 0] >= $half} {
        error "the enable does not start low"
    }
    foreach time $times value $values {
        if {[info exists previousTime] && $previousValue < $half && $value >= $half} {
            return [expr {$previousTime + ($half - $previousValue) * ($time - $previousTime) / ($value - $previousValue)}]
        }
        set previousTime $time
        set previousValue $value
    }
    error "the enable never rises"
}

# Wake-up from power-down: from en rising until the tail current, the quad gate
# level and the differential gate swing each stay within share of their final
# values, taken per LO period; and the largest quad switch voltage over the run
#   en, tail (current into the core), lo_gp, lo_gn, and the switch nodes
proc measure::wake {columns lo {share 0.01}} {
    set period [expr {1.0 / $lo}]
    set times [column $columns time]
    set gateP [column $columns lo_gp]
    set gateN [column $columns lo_gn]
    set level {}
    set difference {}
    foreach p $gateP n $gateN {
        lappend level [expr {0.5 * ($p + $n)}]
        lappend difference [expr {$p - $n}]
    }
    set enable [rising_edge $times [column $columns en]]

    set figures [dict create]
    set latest $enable
    foreach {name values statistic scale unit} [list \
        tail [column $columns tail] mean 1e3 ma \
        gate_level $level mean 1 v \
        gate_swing $difference spread 1 v] {
        set starts {}
        set series {}
        foreach entry [periods $times $values $period] {
            lassign $entry start mean spread
            lappend starts $start
            lappend series [set $statistic]
        }
        if {[catch {settling $starts $series $period $share} result]} {
            error "$name: $result"
        }
        lassign $result settled final
        dict set figures ${name}_settle_ns [expr {1e9 * ($settled - $enable)}]
        dict set figures ${name}_final_$unit [expr {$scale * $final}]
        set latest [expr {max($latest, $settled)}]
    }
    dict set figures wake_up_ns [expr {1e9 * ($latest - $enable)}]
    set peak [switch_peak $columns [expr {[lindex $times end] - [lindex $times 0]}]]
    dict set figures wake_quad_vmax_v [dict get $peak volts]
    return [list $figures $peak]
}

# First crossing of the differential LO at the pins through zero, for an LO
# that rests at a rail until it starts, as {time restedHigh}
proc measure::lo_start_edge {times values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    set first [lindex $values 0]
    if {$largest == 0 || abs($first) < 0.5 * $largest} {
        error "the LO does not rest at a rail when the run starts"
    }
    set high [expr {$first > 0}]
    foreach time $times value $values {
        if {[info exists previousTime] && ($value > 0) != $high} {
            set time [expr {$previousTime + $previousValue * ($time - $previousTime) / ($previousValue - $value)}]
            return [list $time $high]
        }
        set previousTime $time
        set previousValue $value
    }
    error "the LO never starts"
}

# Last crossing of the differential LO through zero, for an LO that stops and
# then rests at a rail for 1 ns or more before the run ends
proc measure::lo_stop_edge {times values} {
    foreach time $times value $values {
        if {[info exists previousTime] && ($value > 0) != ($previousValue > 0)} {
            set last [expr {$previousTime + $previousValue * ($time - $previousTime) / ($previousValue - $value)}]
        }
        set previousTime $time
        set previousValue $value
    }
    if {![info exists last]} {
        error "the LO never runs"
    }
    if {[lindex $times end] - $last < 1e-9} {
        error "the LO does not stop before the run ends"
    }
    return $last
}

# First falling crossing of half the highest level, for an enable that starts high
proc measure::falling_edge {times values} {
    set highest [tcl::mathfunc::max {*}$values]
    if {$highest <= 0} {
        error "the enable is never high"
    }
    set half [expr {$highest / 2.0}]
    if {[lindex $values 0] < $half} {
        error "the enable does not start high"
    }
    foreach time $times value $values {
        if {[info exists previousTime] && $previousValue >= $half && $value < $half} {
            return [expr {$previousTime + ($previousValue - $half) * ($time - $previousTime) / ($previousValue - $value)}]
        }
        set previousTime $time
        set previousValue $value
    }
    error "the enable never falls"
}

# The quad from a moment to the end of the run: its largest switch voltage and
# when that came, how long after the moment it was last above the quad rows'
# limit, its largest over the last part of the run, and each gate's highest
# and lowest. The run must go on long enough after the moment to show the
# ring-down, so a short one is refused.
proc measure::aftermath {columns moment {limit 1.98} {late 10e-9} {held 20e-9}} {
    variable switches
    set times [column $columns time]
    set stop [lindex $times end]
    if {$stop - $moment < $held} {
        error [format "the run ends %.1f ns after the moment it measures from, too soon to show the ring-down" \
            [expr {1e9 * ($stop - $moment)}]]
    }
    set peak [switch_peak $columns [expr {$stop - $moment}]]
    set figures [dict create]
    dict set figures quad_vmax_v [dict get $peak volts]
    dict set figures peak_ns [expr {1e9 * ([dict get $peak time] - $moment)}]

    foreach node {out_p out_n lo_gp lo_gn src_p src_n} {
        lassign [clip $times [column $columns $node] $moment $stop] clipped wave($node)
    }
    set above $moment
    dict for {name terminals} $switches {
        lassign $terminals drain gate source
        foreach {plus minus} [list $gate $source $gate $drain $drain $source] {
            foreach time $clipped high $wave($plus) low $wave($minus) {
                if {abs($high - $low) > $limit && $time > $above} {
                    set above $time
                }
            }
        }
    }
    dict set figures overstress_ns [expr {1e9 * ($above - $moment)}]
    dict set figures late_quad_vmax_v [dict get [switch_peak $columns $late] volts]

    foreach gate {lo_gp lo_gn} {
        dict set figures ${gate}_high_v [tcl::mathfunc::max {*}$wave($gate)]
        dict set figures ${gate}_low_v [tcl::mathfunc::min {*}$wave($gate)]
    }
    return [list $figures $peak]
}

# A run's log must show that the transient started from a converged operating
# point: ngspice otherwise falls back to a transient one, which leaves any
# latch to chance
proc measure::operating_point {path} {
    set text [read_text $path "simulator log"]
    if {[string first "Transient op started" $text] >= 0} {
        error "$path: the operating point did not converge and ngspice fell back to a transient one"
    }
    if {[string first "Initial Transient Solution" $text] < 0} {
        error "$path shows no operating point of a transient"
    }
}

# IF-referred 1 dB compression from gains at rising amplitudes; the first
# amplitude is the small-signal reference
proc measure::compression {amplitudes gains} {
    if {[llength $amplitudes] < 3 || [llength $amplitudes] != [llength $gains]} {
        error "compression needs a reference and two or more amplitudes with a gain each"
    }
    set reference [lindex $gains 0]
    set previousAmplitude {}
    foreach amplitude $amplitudes gain $gains {
        if {$previousAmplitude ne {} && $amplitude <= $previousAmplitude} {
            error "amplitudes must rise ($amplitudes)"
        }
        set drop [expr {$reference - $gain}]
        if {$previousAmplitude ne {} && $previousDrop < 1.0 && $drop >= 1.0} {
            set share [expr {(1.0 - $previousDrop) / ($drop - $previousDrop)}]
            return [expr {$previousAmplitude + $share * ($amplitude - $previousAmplitude)}]
        }
        set previousAmplitude $amplitude
        set previousDrop $drop
    }
    error "gain fell by [format %.2f $previousDrop] dB at most, so the sweep does not reach the 1 dB point"
}

# Highest less lowest value of a waveform over the window
proc measure::swing {times values start stop} {
    lassign [clip $times $values $start $stop] - values
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Peak-to-peak swing of each quad gate over the last window of the file
proc measure::gate_swing {columns window} {
    set times [column $columns time]
    set stop [lindex $times end]
    set start [expr {$stop - $window}]
    set figures [dict create]
    foreach gate {lo_gp lo_gn} {
        dict set figures ${gate}_swing_v [swing $times [column $columns $gate] $start $stop]
    }
    return $figures
}

# Share of the window that a waveform spends above half its swing, between
# its highest and lowest values there. The window holds whole periods, and
# each must cross half swing exactly once each way, so a glitch or a gate that
# never switches is refused rather than read as some duty.
proc measure::duty {times values period start stop} {
    lassign [clip $times $values $start $stop] times values
    set span [expr {$stop - $start}]
    set periods [expr {round($span / $period)}]
    if {$periods < 1 || abs($periods * $period - $span) > 1e-3 * $period} {
        error [format "a %.4g ns window is not a whole number of %.4g ns periods" [expr {1e9 * $span}] [expr {1e9 * $period}]]
    }
    set highest [tcl::mathfunc::max {*}$values]
    set lowest [tcl::mathfunc::min {*}$values]
    if {$highest - $lowest <= 0} {
        error "the waveform does not move in the window"
    }
    set half [expr {0.5 * ($highest + $lowest)}]

    set above 0.0
    set rises {}
    set falls {}
    foreach time $times value $values {
        if {[info exists previousTime]} {
            set wasHigh [expr {$previousValue >= $half}]
            set isHigh [expr {$value >= $half}]
            if {$wasHigh && $isHigh} {
                set above [expr {$above + $time - $previousTime}]
            } elseif {$wasHigh != $isHigh} {
                set crossing [expr {$previousTime + ($half - $previousValue) * ($time - $previousTime) / ($value - $previousValue)}]
                if {$isHigh} {
                    set above [expr {$above + $time - $crossing}]
                    lappend rises $crossing
                } else {
                    set above [expr {$above + $crossing - $previousTime}]
                    lappend falls $crossing
                }
            }
        }
        set previousTime $time
        set previousValue $value
    }

    # A crossing that falls on the window's start comes again at its end, one
    # window later, and counts twice; any other extra crossing is a glitch.
    set counted {}
    foreach crossings [list $rises $falls] {
        set count [llength $crossings]
        if {$count == $periods + 1
                && abs([lindex $crossings end] - [lindex $crossings 0] - $span) < 0.01 * $period
                && [lindex $crossings 0] - $start < 0.01 * $period} {
            incr count -1
        }
        lappend counted $count
    }
    lassign $counted risen fallen
    if {$risen != $periods || $fallen != $periods} {
        error "[llength $rises] rising and [llength $falls] falling half-swing crossings in $periods periods"
    }
    return [expr {$above / $span}]
}

# LO buffer at lo_duty against its reference at 50 %, over the last window of
# the file: the LO bin of the gate difference at lo_duty over the same at 50 %,
# each gate's and input's duty, each gate's swing, and the duty error that the
# reference's two chains share
#   lo_p, lo_gp, lo_gn: the buffer at lo_duty; ref_p, ref_gp, ref_gn: at 50 %
proc measure::buffer_duty {columns lo window} {
    set period [expr {1.0 / $lo}]
    set times [column $columns time]
    set stop [lindex $times end]
    set start [expr {$stop - $window}]
    set figures [dict create]

    foreach buffer {lo ref} {
        set difference {}
        foreach p [column $columns ${buffer}_gp] n [column $columns ${buffer}_gn] {
            lappend difference [expr {$p - $n}]
        }
        set bin($buffer) [tone $times $difference $lo $start $stop]
        foreach node {p gp gn} {
            set share [duty $times [column $columns ${buffer}_$node] $period $start $stop]
            dict set figures ${buffer}_${node}_duty_pct [expr {100.0 * $share}]
        }
        foreach node {gp gn} {
            dict set figures ${buffer}_${node}_swing_v [swing $times [column $columns ${buffer}_$node] $start $stop]
        }
    }
    if {$bin(ref) <= 0} {
        error "the reference gates carry no LO"
    }
    dict set figures duty_ratio [expr {$bin(lo) / $bin(ref)}]
    dict set figures shared_duty_error_pct [expr {0.5 * ([dict get $figures ref_gp_duty_pct]
        + [dict get $figures ref_gn_duty_pct]) - 50.0}]
    return $figures
}

proc measure::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Command line
#   tclsh scripts/measure.tcl tran FILE
#   tclsh scripts/measure.tcl p1db FILE FILE ...  (one file a rising IF amplitude, named as p1db_0.250v.dat)
#   tclsh scripts/measure.tcl wake FILE LOG
#   tclsh scripts/measure.tcl op LOG
#   tclsh scripts/measure.tcl balance FILE
#   tclsh scripts/measure.tcl lo_start FILE LOG
#   tclsh scripts/measure.tcl en_fall FILE LOG
#   tclsh scripts/measure.tcl duty FILE
namespace eval measure {
    variable lo 2.4e9
    variable if 20e6
    variable window 50e-9
    variable dutyWindow 10e-9
}

proc measure::main {arguments} {
    variable lo
    variable if
    variable window
    variable dutyWindow
    set files [lassign $arguments mode]
    switch -- $mode {
        tran {
            if {[llength $files] != 1} {
                error "usage: measure.tcl tran FILE"
            }
            set columns [read_columns [lindex $files 0]]
            set figures [spectra $columns $lo $if $window]
            set peak [switch_peak $columns $window]
            dict set figures quad_vmax_v [dict get $peak volts]
            print $figures
            puts [describe_peak $peak]
        }
        p1db {
            set amplitudes {}
            set gains {}
            foreach path $files {
                if {![regexp {_([0-9]+\.[0-9]+)v\.dat$} $path -> volts]} {
                    error "$path does not name its amplitude as _0.NNNv.dat"
                }
                lappend amplitudes [expr {1e3 * $volts}]
                lappend gains [dict get [mixer $path $lo $if $window] cg_db]
            }
            foreach amplitude $amplitudes gain $gains {
                puts [format "cg_db_%.0fmv = %.6g" $amplitude $gain]
            }
            puts [format "p1db_mv = %.6g" [compression $amplitudes $gains]]
        }
        wake {
            if {[llength $files] != 2} {
                error "usage: measure.tcl wake FILE LOG"
            }
            operating_point [lindex $files 1]
            lassign [wake [read_columns [lindex $files 0]] $lo] figures peak
            print $figures
            puts [describe_peak $peak]
        }
        op {
            if {[llength $files] != 1} {
                error "usage: measure.tcl op LOG"
            }
            operating_point [lindex $files 0]
            puts "operating_point = 1"
        }
        balance {
            if {[llength $files] != 1} {
                error "usage: measure.tcl balance FILE"
            }
            print [balance [read_columns [lindex $files 0]] $lo $window]
        }
        lo_start - en_fall {
            if {[llength $files] != 2} {
                error "usage: measure.tcl $mode FILE LOG"
            }
            operating_point [lindex $files 1]
            set columns [read_columns [lindex $files 0]]
            set times [column $columns time]
            if {$mode eq "lo_start"} {
                lassign [lo_start_edge $times [column $columns lo_d]] moment restedHigh
                set what [format "LO started at %.3f ns from lo_p %s" [expr {1e9 * $moment}] \
                    [expr {$restedHigh ? "high" : "low"}]]
            } else {
                set moment [falling_edge $times [column $columns en]]
                set stopped [lo_stop_edge $times [column $columns lo_d]]
                set what [format "en fell at %.3f ns and the LO stopped at %.3f ns, %s" \
                    [expr {1e9 * $moment}] [expr {1e9 * $stopped}] \
                    [expr {$stopped > $moment ? "in the datasheet's order" : "the LO first, outside the datasheet's order"}]]
            }
            lassign [aftermath $columns $moment] figures peak
            if {$mode eq "en_fall"} {
                set later [switch_peak $columns [expr {[lindex $times end] - $stopped}]]
                dict set figures lo_stopped_quad_vmax_v [dict get $later volts]
            }
            dict for {name value} $figures {
                dict set named ${mode}_$name $value
            }
            print $named
            puts $what
            puts [describe_peak $peak]
        }
        duty {
            if {[llength $files] != 1} {
                error "usage: measure.tcl duty FILE"
            }
            print [buffer_duty [read_columns [lindex $files 0]] $lo $dutyWindow]
        }
        default {
            error "usage: measure.tcl tran FILE | p1db FILE FILE ... | wake FILE LOG | op LOG | balance FILE\
                | lo_start FILE LOG | en_fall FILE LOG | duty FILE"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
}
