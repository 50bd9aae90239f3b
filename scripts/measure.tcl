# Figures of the mixer benches, from ngspice wrdata files

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_columns {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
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

proc measure::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Command line
#   tclsh scripts/measure.tcl tran FILE
#   tclsh scripts/measure.tcl p1db FILE FILE ...  (one file a rising IF amplitude, named as p1db_0.250v.dat)
namespace eval measure {
    variable lo 2.4e9
    variable if 20e6
    variable window 50e-9
}

proc measure::main {arguments} {
    variable lo
    variable if
    variable window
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
        default {
            error "usage: measure.tcl tran FILE | p1db FILE FILE ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
}
