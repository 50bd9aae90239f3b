# Parameters of model/mixer.va from block simulations

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

# "name = value" figures printed by an ngspice run
proc fit::read_figures {path names} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S*)\s*$} $line -> name value] && $name in $names} {
            if {![regexp $number $value]} {
                error "$path: $name reads '$value', not a number"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path prints no $name"
        }
    }
    return $figures
}

proc fit::columns {path names} {
    set columns [measure::read_columns $path]
    set result {}
    foreach name $names {
        lappend result [measure::column $columns $name]
    }
    return $result
}

# Least-squares line through points, as {slope intercept}
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2} {
        error "a line needs two points or more, got $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "the points share one abscissa"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# Where a sampled curve first crosses zero, by linear interpolation
proc fit::zero_crossing {xs ys} {
    foreach x $xs y $ys {
        if {[info exists previousY] && ($previousY < 0) != ($y < 0)} {
            return [expr {$previousX - $previousY * ($x - $previousX) / ($y - $previousY)}]
        }
        if {$y == 0} {
            return $x
        }
        set previousX $x
        set previousY $y
    }
    error "the curve never crosses zero"
}

# Minimum of a function of one variable on [low, high], by golden section
proc fit::golden {function low high {steps 80}} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$function $c]
    set fd [{*}$function $d]
    for {set step 0} {$step < $steps} {incr step} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$function $c]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$function $d]
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# Transconductor law i = limit * tanh(gm * (v + offset) / limit) from a sweep of
# the differential input against the two drain currents. The offset is the
# input that the model adds, so the transfer crosses zero at v = -offset.
proc fit::transconductor {drive currentP currentN} {
    if {[llength $drive] < 20} {
        error "the transfer sweep has [llength $drive] points, too few to fit"
    }
    set difference {}
    set total {}
    foreach v $drive p $currentP n $currentN {
        lappend difference [expr {$p - $n}]
        lappend total [expr {$p + $n}]
    }
    set zero [zero_crossing $drive $difference]

    # slope over the points within 20 mV of the crossing
    set near {}
    set nearCurrent {}
    foreach v $drive i $difference {
        if {abs($v - $zero) <= 0.02} {
            lappend near $v
            lappend nearCurrent $i
        }
    }
    set gm [lindex [line $near $nearCurrent] 0]
    if {$gm <= 0} {
        error "the transfer falls with the input (slope $gm S)"
    }

    set largest 0.0
    foreach i $difference {
        set largest [expr {max($largest, abs($i))}]
    }
    set error [list apply {{drive difference gm zero limit} {
        set sum 0.0
        foreach v $drive i $difference {
            set sum [expr {$sum + ($i - $limit * tanh($gm * ($v - $zero) / $limit))**2}]
        }
        return $sum
    }} $drive $difference $gm $zero]
    set limit [golden $error [expr {0.5 * $largest}] [expr {4.0 * $largest}]]

    # tail current where the transfer crosses zero
    set tail [lindex $total 0]
    set best inf
    foreach v $drive t $total {
        if {abs($v - $zero) < $best} {
            set best [expr {abs($v - $zero)}]
            set tail $t
        }
    }
    return [dict create transconductance $gm current_limit $limit \
        input_offset [expr {-$zero}] tail_current $tail]
}

# Differential current of the transconductor law at input v
proc fit::law_current {law v} {
    dict with law {
        return [expr {$current_limit * tanh($transconductance * ($v + $input_offset) / $current_limit)}]
    }
}

# Commutated current of cores a and b (opposite IF) against the differential
# gate voltage: the full-switched value from the ends of the sweep, and the width
# of the tanh law through it by least squares
proc fit::switching {gate currentA currentB} {
    set count [llength $gate]
    if {$count < 20} {
        error "the switching sweep has $count points, too few to fit"
    }
    set commutated {}
    foreach a $currentA b $currentB {
        lappend commutated [expr {($a - $b) / 2.0}]
    }
    set full [expr {([lindex $commutated end] - [lindex $commutated 0]) / 2.0}]
    if {$full <= 0} {
        error "the current does not follow the gates"
    }

    # the last tenth of the sweep on each side must be flat within 2 %
    set tenth [expr {max(1, $count / 10)}]
    foreach near [list [lindex $commutated 0] [lindex $commutated end]] \
            far [list [lindex $commutated $tenth] [lindex $commutated end-$tenth]] {
        if {abs($near - $far) > 0.02 * $full} {
            error "the sweep does not reach full switching ([format %.3g [expr {abs($near - $far) / $full}]] of the full current moves in its last tenth)"
        }
    }

    set span [expr {max(abs([lindex $gate 0]), abs([lindex $gate end]))}]
    set residual [list apply {{gate commutated full width} {
        set sum 0.0
        foreach v $gate i $commutated {
            set sum [expr {$sum + ($i - $full * tanh($v / $width))**2}]
        }
        return $sum
    }} $gate $commutated $full]
    set width [golden $residual [expr {$span / 500.0}] $span]
    return [dict create switching_voltage $width if_current $full]
}

# Gate levels, differential swing and 0-100 % edge time of the LO at the quad gates
proc fit::gate_drive {times lineP lineN} {
    set highP -inf; set lowP inf; set highN -inf; set lowN inf
    set gate {}
    foreach p $lineP n $lineN {
        set highP [expr {max($highP, $p)}]
        set lowP [expr {min($lowP, $p)}]
        set highN [expr {max($highN, $n)}]
        set lowN [expr {min($lowN, $n)}]
        lappend gate [expr {$p - $n}]
    }
    set swing [expr {$highP - $lowP + $highN - $lowN}]
    if {$swing <= 0} {
        error "the gates do not swing"
    }
    set low [expr {-$swing / 2.0}]
    set levels [list [expr {$low + 0.1 * $swing}] [expr {$low + 0.9 * $swing}]]

    # 10 to 90 % times of every whole edge, both ways
    set edges {}
    set start {}
    set direction 0
    foreach time $times value $gate {
        if {[info exists previousValue]} {
            foreach level $levels mark {10 90} {
                if {($previousValue - $level) * ($value - $level) < 0 || ($value == $level && $previousValue != $level)} {
                    set at [expr {$previousTime + ($level - $previousValue) * ($time - $previousTime) / ($value - $previousValue)}]
                    set rising [expr {$value > $previousValue}]
                    if {($rising && $mark == 10) || (!$rising && $mark == 90)} {
                        set start $at
                        set direction [expr {$rising ? 1 : -1}]
                    } elseif {$start ne {} && $direction == ($rising ? 1 : -1)} {
                        lappend edges [expr {$at - $start}]
                        set start {}
                    }
                }
            }
        }
        set previousTime $time
        set previousValue $value
    }
    if {[llength $edges] < 2} {
        error "the gate waveform holds [llength $edges] whole edges, two or more are needed"
    }
    set sum 0.0
    foreach edge $edges {
        set sum [expr {$sum + $edge}]
    }
    return [dict create gate_swing $swing \
        gate_edge [expr {$sum / [llength $edges] / 0.8}] \
        gate_level [expr {($highP + $lowP + $highN + $lowN) / 4.0}]]
}

# Switching efficiency: the LO-rate fundamental of the commutated current against
# the static tanh law on the same gate waveform, over the whole LO periods at the
# end. ifCurrent is the transconductor law's current at the run's IF.
proc fit::efficiency {times gate currentA currentB lo switchingVoltage ifCurrent} {
    set stop [lindex $times end]
    set periods [expr {int(($stop - [lindex $times 0]) * $lo * (1.0 - 1e-9))}]
    if {$periods < 4} {
        error "the LO-rate run holds $periods whole periods, four or more are needed"
    }
    set start [expr {$stop - $periods / $lo}]
    set commutated {}
    set law {}
    foreach v $gate a $currentA b $currentB {
        lappend commutated [expr {($a - $b) / 2.0}]
        lappend law [expr {$ifCurrent * tanh($v / $switchingVoltage)}]
    }
    set measured [measure::tone $times $commutated $lo $start $stop]
    set predicted [measure::tone $times $law $lo $start $stop]
    if {$predicted <= 0} {
        error "the static law gives no LO-rate current"
    }
    return [expr {$measured / $predicted}]
}

# Phasor at frequency over the whole periods that end a run
proc fit::last_periods {times values frequency {least 4}} {
    set stop [lindex $times end]
    set periods [expr {int(($stop - [lindex $times 0]) * $frequency * (1.0 + 1e-9))}]
    if {$periods < $least} {
        error "the run holds $periods whole periods at [format %.4g $frequency] Hz, $least or more are needed"
    }
    return [measure::phasor $times $values $frequency [expr {$stop - $periods / $frequency}] $stop]
}

# One side's impedance at the upper sideband in operation. The core drives its
# tanks with an IF sine; its commutated current there is the quasi-static one,
# half the LO-rate current per volt of DC IF (from the held-output run) times
# the IF phasor at the pins. The core draws that current from the tank, so
# v = -Z i. Both phasors are taken over the whole IF periods that end the run.
proc fit::operating_impedance {times output input lo if loCurrent ifTest} {
    lassign [last_periods $times $output [expr {$lo + $if}]] vReal vImag
    lassign [last_periods $times $input $if 1] aReal aImag
    lassign $loCurrent gReal gImag
    set iReal [expr {0.5 * ($gReal * $aReal - $gImag * $aImag) / $ifTest}]
    set iImag [expr {0.5 * ($gReal * $aImag + $gImag * $aReal) / $ifTest}]
    set magnitude [expr {$iReal * $iReal + $iImag * $iImag}]
    if {$magnitude == 0} {
        error "no commutated current reaches the upper sideband"
    }
    return [list [expr {-($vReal * $iReal + $vImag * $iImag) / $magnitude}] \
        [expr {-($vImag * $iReal - $vReal * $iImag) / $magnitude}]]
}

# Commutated current at the LO rate of cores a and b (opposite IF), as a phasor
proc fit::lo_current {times currentA currentB lo} {
    set current {}
    foreach a $currentA b $currentB {
        lappend current [expr {($a - $b) / 2.0}]
    }
    return [last_periods $times $current $lo]
}

# Output compliance g(v) = (1 + droop (v - supply)) L(v) / L(supply), with the
# logistic knee L(v) = 1 / (1 + exp(-(v - level) / width)), fitted by least
# squares to the LO-rate current at held output levels v, each as a ratio to
# the current with the outputs at the supply
proc fit::compliance {supply levels ratios} {
    if {[llength $levels] < 8} {
        error "the compliance sweep has [llength $levels] points, too few to fit"
    }
    set lowest inf
    foreach ratio $ratios {
        set lowest [expr {min($lowest, $ratio)}]
    }
    if {$lowest > 0.5} {
        error "the compliance sweep does not reach the knee (lowest ratio [format %.3g $lowest])"
    }
    set bottom inf
    foreach level $levels {
        set bottom [expr {min($bottom, $level)}]
    }

    # for a trial knee the droop is linear, so only the knee is searched
    set byWidth [list apply {{supply levels ratios level width} {
        lassign [fit::compliance_droop $supply $levels $ratios $level $width] droop residual
        return $residual
    }} $supply $levels $ratios]
    set byLevel [list apply {{supply levels ratios byWidth level} {
        set width [fit::golden [concat $byWidth $level] 0.005 0.5 40]
        return [{*}$byWidth $level $width]
    }} $supply $levels $ratios $byWidth]
    set level [golden $byLevel [expr {$bottom - 0.3}] $supply 40]
    set width [golden [concat $byWidth $level] 0.005 0.5 40]
    lassign [compliance_droop $supply $levels $ratios $level $width] droop residual
    return [dict create compliance_level $level compliance_width $width compliance_droop $droop]
}

proc fit::compliance_droop {supply levels ratios level width} {
    set atSupply [expr {1.0 / (1.0 + exp(-($supply - $level) / $width))}]
    set top 0.0
    set bottom 0.0
    set knees {}
    foreach v $levels ratio $ratios {
        set knee [expr {1.0 / (1.0 + exp(-($v - $level) / $width)) / $atSupply}]
        lappend knees $knee
        set x [expr {($v - $supply) * $knee}]
        set top [expr {$top + ($ratio - $knee) * $x}]
        set bottom [expr {$bottom + $x * $x}]
    }
    set droop [expr {$bottom > 0 ? $top / $bottom : 0.0}]
    set residual 0.0
    foreach v $levels ratio $ratios knee $knees {
        set residual [expr {$residual + ($ratio - (1.0 + $droop * ($v - $supply)) * $knee)**2}]
    }
    return [list $droop $residual]
}

# Ratios of the LO-rate current over sliding windows of four LO periods, one
# period apart, while the held outputs ramp, with each window's mean level
proc fit::compliance_sweep {times held currentA currentB lo reference} {
    set period [expr {1.0 / $lo}]
    set current {}
    foreach a $currentA b $currentB {
        lappend current [expr {($a - $b) / 2.0}]
    }
    set referenceMagnitude [expr {hypot([lindex $reference 0], [lindex $reference 1])}]
    if {$referenceMagnitude == 0} {
        error "the reference current is zero"
    }
    set levels {}
    set ratios {}
    set start [lindex $times 0]
    set stop [lindex $times end]
    for {set from $start} {$from + 4 * $period <= $stop * (1.0 + 1e-9)} {set from [expr {$from + $period}]} {
        set to [expr {min($from + 4 * $period, $stop)}]
        lassign [measure::phasor $times $current $lo $from $to] real imag
        lappend levels [measure::tone $times $held 0 $from $to]
        lappend ratios [expr {hypot($real, $imag) / $referenceMagnitude}]
    }
    return [list $levels $ratios]
}

# Tank from one side's impedance at a low and a high frequency: an inductor with
# series loss, across a node capacitance and conductance
proc fit::tank {lowFrequency lowReal lowImag highFrequency highReal highImag} {
    variable pi
    set omegaLow [expr {2.0 * $pi * $lowFrequency}]
    set omegaHigh [expr {2.0 * $pi * $highFrequency}]
    lassign [admittance $lowReal $lowImag] yLowReal yLowImag
    lassign [admittance $highReal $highImag] yHighReal yHighImag
    set conductance 0.0
    set capacitance 0.0
    for {set step 0} {$step < 50} {incr step} {
        # coil from the low frequency, less the node
        lassign [admittance [expr {$yLowReal - $conductance}] [expr {$yLowImag - $omegaLow * $capacitance}]] resistance reactance
        set inductance [expr {$reactance / $omegaLow}]

        # node from the high frequency, less the coil
        lassign [admittance $resistance [expr {$omegaHigh * $inductance}]] coilReal coilImag
        set conductance [expr {$yHighReal - $coilReal}]
        set capacitance [expr {($yHighImag - $coilImag) / $omegaHigh}]
    }
    # a conductance below -1 uS is no rounding error
    if {$inductance <= 0 || $capacitance <= 0 || $resistance < 0 || $conductance < -1e-6} {
        error "no passive tank fits: L = $inductance H, C = $capacitance F, R = $resistance ohm, G = $conductance S"
    }
    return [dict create inductance $inductance series_resistance $resistance \
        node_capacitance $capacitance node_conductance [expr {max($conductance, 0.0)}]]
}

proc fit::admittance {real imag} {
    set magnitude [expr {$real * $real + $imag * $imag}]
    if {$magnitude == 0} {
        error "zero impedance has no admittance"
    }
    return [list [expr {$real / $magnitude}] [expr {-$imag / $magnitude}]]
}

proc fit::gain_error {model transistors} {
    return [expr {abs($model - $transistors)}]
}
