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

# Share of the tail that a degenerated pair steers at input v, which solves
# steer = tanh((v - degeneration * tail * steer) / knee). The right side falls
# as steer rises, so the root is single and bisection finds it.
proc fit::steering {v degeneration tail knee} {
    set low -1.0
    set high 1.0
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle - tanh(($v - $degeneration * $tail * $middle) / $knee) > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Transconductor law from a sweep of the differential input against the two
# drain currents. A degenerated pair steers its tail current I, so
# v = degeneration * i + knee * atanh(i / I) with i the difference of the drain
# currents: the limit is the tail current itself, and the small-signal
# transconductance 1 / (degeneration + knee / I) ties the two voltages. The
# offset is the input that the model adds, so the transfer crosses zero at
# v = -offset.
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

    # tail current where the transfer crosses zero
    set tail [lindex $total 0]
    set best inf
    foreach v $drive t $total {
        if {abs($v - $zero) < $best} {
            set best [expr {abs($v - $zero)}]
            set tail $t
        }
    }
    if {$tail <= 0} {
        error "the pair carries no tail current ($tail A)"
    }

    # the knee alone is searched; the degeneration follows from the slope
    set span [expr {$tail / $gm}]
    set error [list apply {{drive difference zero tail span knee} {
        set degeneration [expr {($span - $knee) / $tail}]
        set sum 0.0
        foreach v $drive i $difference {
            set law [expr {$tail * [fit::steering [expr {$v - $zero}] $degeneration $tail $knee]}]
            set sum [expr {$sum + ($i - $law)**2}]
        }
        return $sum
    }} $drive $difference $zero $tail $span]
    set knee [golden $error [expr {1e-3 * $span}] $span 50]
    return [dict create tail_current $tail degeneration [expr {($span - $knee) / $tail}] \
        knee_voltage $knee input_offset [expr {-$zero}] transconductance $gm]
}

# Differential current of the transconductor law at input v
proc fit::law_current {law v} {
    dict with law {
        return [expr {$tail_current * [steering [expr {$v + $input_offset}] $degeneration $tail_current $knee_voltage]}]
    }
}

# Forward channel current of a saturated switch (EKV), as model/mixer.va has it
proc fit::channel {law gate source} {
    dict with law {
        set x [expr {(($gate - $switch_threshold) / $slope_factor - $source) / (2.0 * $thermal_voltage)}]
        set soft [expr {$x > 40 ? $x : log(1.0 + exp($x))}]
        return [expr {$switch_current * $soft * $soft}]
    }
}

# Switch law from one switch's current against its gate and source voltages,
# at two gate levels or more. For a trial specific current, every point gives
# its normalised overdrive u, and 2 Ut u + Vs = (Vg - threshold) / slope is a
# line in Vg; the specific current is searched for the least error in log
# current. Points below 1 uA are left out, where the tail's own leakage counts.
proc fit::switch_law {gate source current thermal} {
    set gates {}
    set sources {}
    set currents {}
    foreach g $gate s $source i $current {
        if {$i >= 1e-6} {
            lappend gates $g
            lappend sources $s
            lappend currents $i
        }
    }
    if {[llength $currents] < 20} {
        error "the switch sweep has [llength $currents] points above 1 uA, too few to fit"
    }
    set lowest inf
    set highest -inf
    foreach g $gates {
        set lowest [expr {min($lowest, $g)}]
        set highest [expr {max($highest, $g)}]
    }
    if {$highest - $lowest < 0.05} {
        error "the switch sweep holds one gate level, two or more are needed"
    }
    set largest 0.0
    foreach i $currents {
        set largest [expr {max($largest, $i)}]
    }

    set trial [list apply {{gates sources currents thermal logSpecific} {
        set specific [expr {exp($logSpecific)}]
        set overdrives {}
        foreach s $sources i $currents {
            set q [expr {sqrt($i / $specific)}]
            set u [expr {$q > 30 ? $q : log(exp($q) - 1.0)}]
            lappend overdrives [expr {2.0 * $thermal * $u + $s}]
        }
        lassign [fit::line $gates $overdrives] inverse intercept
        if {$inverse <= 0} {
            return [list inf 0 0]
        }
        set law [dict create switch_current $specific slope_factor [expr {1.0 / $inverse}] \
            switch_threshold [expr {-$intercept / $inverse}] thermal_voltage $thermal]
        set sum 0.0
        foreach g $gates s $sources i $currents {
            set sum [expr {$sum + log([fit::channel $law $g $s] / $i)**2}]
        }
        return [list $sum $law]
    }} $gates $sources $currents $thermal]
    set residual [list apply {{trial logSpecific} {
        return [lindex [{*}$trial $logSpecific] 0]
    }} $trial]
    set logSpecific [golden $residual [expr {log(1e-4 * $largest)}] [expr {log(10.0 * $largest)}] 60]
    lassign [{*}$trial $logSpecific] sum law
    if {$sum == inf} {
        error "the switch current does not grow with its gate voltage"
    }
    return $law
}

# Capacitance of a source node from its slew with both switches off: the
# node's current over its falling slope, by least squares over [start, stop]
proc fit::source_capacitance {times source current start stop} {
    set xs {}
    set ys {}
    foreach time $times value $source {
        if {$time >= $start && $time <= $stop} {
            lappend xs $time
            lappend ys $value
        }
    }
    if {[llength $xs] < 5} {
        error "the slew window holds [llength $xs] points, five or more are needed"
    }
    set slope [lindex [line $xs $ys] 0]
    if {$slope >= 0} {
        error "the source node does not fall with its switches off (slope $slope V/s)"
    }
    if {$current <= 0} {
        error "the source node carries no current ($current A)"
    }
    return [expr {-$current / $slope}]
}

# Gate levels, differential swing and 10 to 90 % edge time of the LO at the quad gates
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
        gate_edge [expr {$sum / [llength $edges]}] \
        gate_level [expr {($highP + $lowP + $highN + $lowN) / 4.0}]]
}

# Harmonics of the gate lines over their last whole LO period, as two lists
# (lo_gp, lo_gn) of {order real imaginary}, the mean first as order 0. The
# line is the sum of real cos(order w t) - imaginary sin(order w t).
proc fit::gate_harmonics {times lineP lineN lo {orders 24}} {
    set period [expr {1.0 / $lo}]
    set stop [lindex $times end]
    if {$stop - [lindex $times 0] < $period} {
        error "the gate lines hold no whole LO period"
    }
    set start [expr {$stop - $period}]
    set result {}
    foreach line [list $lineP $lineN] {
        set terms [list [list 0 [measure::tone $times $line 0 $start $stop] 0.0]]
        for {set order 1} {$order <= $orders} {incr order} {
            lassign [measure::phasor $times $line [expr {$order * $lo}] $start $stop] real imag
            lappend terms [list $order $real $imag]
        }
        lappend result $terms
    }
    return $result
}

# One LO-rate current phasor's magnitude over another's, for the switching
# efficiency and the edge factor
proc fit::current_ratio {numerator denominator} {
    set magnitude [expr {hypot([lindex $denominator 0], [lindex $denominator 1])}]
    if {$magnitude == 0} {
        error "the LO-rate current to compare with is zero"
    }
    return [expr {hypot([lindex $numerator 0], [lindex $numerator 1]) / $magnitude}]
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
    # The node's conductance is the commutating core's loading, which the
    # sidebands returning through the quad can make slightly negative; the
    # tank as a whole must still lose power at the high frequency.
    if {$inductance <= 0 || $capacitance <= 0 || $resistance < 0 || $conductance + $coilReal <= 0} {
        error "no passive tank fits: L = $inductance H, C = $capacitance F, R = $resistance ohm, G = $conductance S"
    }
    return [dict create inductance $inductance series_resistance $resistance \
        node_capacitance $capacitance node_conductance $conductance]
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
