# model_cg, the model against the transistors at one corner in both modes, or in those named (run by signoff from the project root)

set root [pwd]
source [file join $root scripts model_fit.tcl]

namespace eval model_cg {
    variable lo 2.4e9
    variable if 20e6
    variable window 50e-9
    variable ifTest 0.05
    variable load 200e-15
    # the source node's slew is read over 40 ps, from 10 ps after the gates settle
    variable slewStart 50e-12
    variable slewDelay 10e-12
    variable slewSpan 40e-12
    # each mode and the lp level that sets it; the low-current mode's figures carry its prefix
    variable modes {normal 0 lp 1}
}

proc model_cg::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set; model_cg runs under signoff"
    }
    return $::env($name)
}

# One ngspice run in the mode's folder, with the parameters fitted so far: a
# deck of benches/model on the sign-off cells, or the body given, and any more
# lines that the deck takes. A run under another name keeps its deck, log and
# waveform file under that name.
proc model_cg::simulate {step parameters {body {}} {lines {}} {run {}}} {
    variable directory
    variable header
    variable netlist
    variable lpMode
    if {$run eq {}} {
        set run $step
    }
    set deck [file join $directory $run.sp]
    set channel [open $deck w]
    puts $channel "* model_cg $step at $::env(SIGNOFF_CORNER), lp $lpMode"
    puts $channel ".include $header"
    if {$body eq {}} {
        puts $channel ".include $netlist"
    }
    puts $channel ".param lp_mode=$lpMode"
    dict for {name value} $parameters {
        puts $channel ".param $name=$value"
    }
    if {$lines ne {}} {
        puts $channel $lines
    }
    if {$body eq {}} {
        puts $channel ".include [file join $::root benches model $step.sp]"
    } else {
        puts $channel $body
    }
    puts $channel ".end"
    close $channel
    # the bench writes its own file name, so an earlier run's file is set aside
    set waveform [file join $directory $step.dat]
    set kept [file join $directory $step.kept.dat]
    if {$run ne $step && [file exists $waveform]} {
        file rename -force $waveform $kept
    }
    set log [file join $directory $run.log]
    if {[catch {exec ngspice -b $deck < /dev/null > $log 2>@1} message]} {
        error "ngspice failed on $run ($message); see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {{^Error} {[Ee]rror:} {simulation\(s\) aborted} {doAnalyses:}} {
        if {[regexp -line $pattern $text line]} {
            error "ngspice reports an error on $run: '$line'; see $log"
        }
    }
    if {$run ne $step} {
        file rename -force $waveform [file join $directory $run.dat]
        if {[file exists $kept]} {
            file rename -force $kept $waveform
        }
    }
    return $log
}

proc model_cg::data {name} {
    variable directory
    return [file join $directory $name]
}

# The top-level mixer subcircuit, without the includes of its blocks
proc model_cg::top_level {} {
    set channel [open [file join $::root netlist mixer.sp]]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {![string match -nocase {.include*} $line]} {
            lappend lines $line
        }
    }
    close $channel
    return [join $lines \n]
}

proc model_cg::model_card {parameters} {
    set card ".model telquad telquad_mixer"
    dict for {name value} $parameters {
        append card "\n+ $name=$value"
    }
    return $card
}

# Work in a folder of the run folder, one for each mode, with a .spiceinit
# that loads the compiled model where one is given
proc model_cg::prepare {mode lp {osdi {}}} {
    variable directory
    variable header
    variable netlist
    variable lpMode
    set directory [file join [environment SIGNOFF_DIR] $mode]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    environment SIGNOFF_CORNER
    environment SIGNOFF_VDD
    set lpMode $lp
    file mkdir $directory
    cd $directory
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    if {$osdi ne {}} {
        puts $channel "osdi $osdi"
    }
    close $channel
}

# kT/q at the corner's temperature, which the switches' law takes
proc model_cg::thermal_voltage {} {
    return [expr {1.380649e-23 * ([environment SIGNOFF_TEMP] + 273.15) / 1.602176634e-19}]
}

# Sources that repeat the recorded LO period on the quad gates, from its harmonics
proc model_cg::gate_sources {harmonics} {
    variable lo
    set lines {}
    foreach name {p n} terms $harmonics {
        set expression {}
        foreach term $terms {
            lassign $term order real imag
            if {$order == 0} {
                lappend expression [format %.6g $real]
            } else {
                set phase [format "%.6g * time" [expr {2.0 * acos(-1.0) * $order * $lo}]]
                lappend expression [format "%.6g * cos(%s)" $real $phase] [format "%.6g * sin(%s)" [expr {-$imag}] $phase]
            }
        }
        lappend lines "bgate_$name lo_g$name 0 v = [join $expression { + }]"
    }
    return [join $lines \n]
}

# Bias point and gate drive, then the transconductor's transfer through the
# core with the quad held, as {bias drive levels gm}
proc model_cg::transconductor {} {
    variable ifTest
    variable lo
    set log [simulate bias_point {}]
    set bias [fit::read_figures $log {gate_level_v tail_g_v}]
    simulate gate_drive {}
    set lines [fit::columns [data gate_drive.dat] {time lo_gp lo_gn}]
    set drive [dict merge [fit::gate_drive {*}$lines] [dict create harmonics [fit::gate_harmonics {*}$lines $lo]]]
    set levels [dict create gate_level [dict get $bias gate_level_v] tail_g_v [dict get $bias tail_g_v] \
        gate_swing [dict get $drive gate_swing] gate_edge [dict get $drive gate_edge] if_test $ifTest]
    simulate gm_transfer $levels
    set gm [fit::transconductor {*}[fit::columns [data gm_transfer.dat] {drive current_p current_n}]]
    return [list $bias $drive $levels $gm]
}

# Every parameter of the model from block runs in the present mode, as
# {parameters figures}
proc model_cg::fit_mode {} {
    variable lo
    variable if
    variable ifTest
    variable load
    variable slewStart
    variable slewDelay
    variable slewSpan

    lassign [transconductor] bias drive levels gm
    set gates [gate_sources [dict get $drive harmonics]]

    # the switch in place, and the source node's capacitance from its slew
    simulate switch_iv $levels
    set switch [fit::switch_law {*}[fit::columns [data switch_iv.dat] {gate source current}] [thermal_voltage]]
    simulate source_slew $levels
    lassign [fit::columns [data source_slew.dat] {time source current}] times source current
    set settled [expr {$slewStart + [dict get $drive gate_edge] / 0.8 + $slewDelay}]
    # both switches of each side share the side's current before the gates fall
    set capacitance [fit::source_capacitance $times $source [expr {[lindex $current 0] / 2.0}] \
        $settled [expr {$settled + $slewSpan}]]

    # the transistors at the LO rate
    simulate core_lo_rate $levels {} $gates
    lassign [fit::columns [data core_lo_rate.dat] {time gate current_a current_b}] times gate currentA currentB
    set loCurrent [fit::lo_current $times $currentA $currentB $lo]

    # output compliance, against the same current with the outputs at the supply
    simulate compliance $levels {} $gates
    lassign [fit::columns [data compliance.dat] {time held current_a current_b}] times held currentA currentB
    set knee [fit::compliance $::env(SIGNOFF_VDD) {*}[fit::compliance_sweep $times $held $currentA $currentB $lo $loCurrent]]

    # coupling imbalance and tanks
    set log [simulate coupling $levels]
    set coupling [fit::read_figures $log {coupling_lo_gp_ff coupling_lo_gn_ff}]
    set log [simulate tank_impedance $levels]
    set impedance [fit::read_figures $log {z_low_real z_low_imag}]

    # the tank's node carries the next-stage load in that run, which the bench adds again
    simulate tank_operating [dict merge $levels [dict create load_capacitance $load]] {} $gates
    lassign [fit::columns [data tank_operating.dat] {time output input}] times output input
    lassign [fit::operating_impedance $times $output $input $lo $if $loCurrent $ifTest] highReal highImag
    set tank [fit::tank 0.3e9 [dict get $impedance z_low_real] [dict get $impedance z_low_imag] \
        [expr {$lo + $if}] $highReal $highImag]
    dict set tank node_capacitance [expr {[dict get $tank node_capacitance] - $load}]

    set parameters [dict merge [dict remove $gm transconductance] $knee $switch $tank [dict create \
        gate_level [dict get $bias gate_level_v] \
        gate_swing [dict get $drive gate_swing] gate_edge [dict get $drive gate_edge] \
        source_capacitance $capacitance switching_efficiency 1 edge_factor 1 \
        coupling_lo_gp [expr {1e-15 * [dict get $coupling coupling_lo_gp_ff]}] \
        coupling_lo_gn [expr {1e-15 * [dict get $coupling coupling_lo_gn_ff]}]]]

    # The model at the LO rate with no loss, and the transistors on the
    # model's own gate waveform: what they lack on the same drive is the
    # switching efficiency, and what the buffer's edge adds to them over the
    # model's tanh edge of the same 10 to 90 % time is the edge factor.
    simulate lo_rate_model {} [join [list [model_card $parameters] ".param if_test=$ifTest" \
        ".include [file join $::root benches model lo_rate_model.sp]"] \n]
    lassign [fit::columns [data lo_rate_model.dat] {time gate current_a current_b}] times gate currentA currentB
    set modelled [fit::lo_current $times $currentA $currentB $lo]
    set level [dict get $bias gate_level_v]
    set lineP {}
    set lineN {}
    foreach value $gate {
        lappend lineP [expr {$level + 0.5 * $value}]
        lappend lineN [expr {$level - 0.5 * $value}]
    }
    simulate core_lo_rate $levels {} [gate_sources [fit::gate_harmonics $times $lineP $lineN $lo]] core_model_edge
    lassign [fit::columns [data core_model_edge.dat] {time current_a current_b}] times currentA currentB
    set sameDrive [fit::lo_current $times $currentA $currentB $lo]
    set efficiency [fit::current_ratio $sameDrive $modelled]
    set edgeFactor [fit::current_ratio $loCurrent $sameDrive]
    dict set parameters switching_efficiency $efficiency
    dict set parameters edge_factor $edgeFactor

    set figures [list \
        offset_mv [expr {1e3 * abs([dict get $gm input_offset])}] \
        input_offset_mv [expr {1e3 * [dict get $gm input_offset]}] \
        transconductance_ms [expr {1e3 * [dict get $gm transconductance]}] \
        tail_current_ma [expr {1e3 * [dict get $gm tail_current]}] \
        current_limit_ma [expr {1e3 * [dict get $gm tail_current]}] \
        degeneration_ohm [dict get $gm degeneration] \
        knee_voltage_mv [expr {1e3 * [dict get $gm knee_voltage]}] \
        gate_level_v [dict get $bias gate_level_v] \
        gate_swing_v [dict get $drive gate_swing] \
        gate_edge_ps [expr {1e12 * [dict get $drive gate_edge]}] \
        switch_current_ua [expr {1e6 * [dict get $switch switch_current]}] \
        switch_threshold_v [dict get $switch switch_threshold] \
        slope_factor [dict get $switch slope_factor] \
        source_capacitance_ff [expr {1e15 * $capacitance}] \
        switching_efficiency $efficiency \
        edge_factor $edgeFactor \
        compliance_level_v [dict get $knee compliance_level] \
        compliance_width_mv [expr {1e3 * [dict get $knee compliance_width]}] \
        compliance_droop_per_v [dict get $knee compliance_droop] \
        coupling_lo_gp_ff [dict get $coupling coupling_lo_gp_ff] \
        coupling_lo_gn_ff [dict get $coupling coupling_lo_gn_ff] \
        inductance_nh [expr {1e9 * [dict get $tank inductance]}] \
        series_resistance_ohm [dict get $tank series_resistance] \
        node_capacitance_ff [expr {1e15 * [dict get $tank node_capacitance]}] \
        node_conductance_us [expr {1e6 * [dict get $tank node_conductance]}]]
    return [list $parameters $figures]
}

# The model and the transistors, every block, at the mixer_tran drive in the
# present mode, as {model transistors}
proc model_cg::compare {parameters} {
    variable directory
    variable netlist
    variable lo
    variable if
    variable window
    variable lpMode
    set card [model_card $parameters]
    set channel [open [file join $directory model_parameters.spice] w]
    puts $channel "* model/mixer.va fitted at $::env(SIGNOFF_CORNER), lp $lpMode, by scripts/model_cg.tcl\n$card"
    close $channel

    set fixture [file join $::root benches mixer_fixture.sp]
    set run [file join $::root benches model mixer_run.sp]
    simulate model_tran {} [join [list $card \
        ".subckt mixer if_p if_n lo_p lo_n out_p out_n iref en lp vdd vss" \
        "nmixer if_p if_n lo_p lo_n out_p out_n iref vdd vss telquad" \
        ".ends" ".include $fixture" ".include $run"] \n]
    file rename -force [data mixer.dat] [data model_tran.dat]
    set model [measure::mixer [data model_tran.dat] $lo $if $window]

    simulate mixer_tran {} [join [list ".include $netlist" [top_level] ".include $fixture" ".include $run"] \n]
    file rename -force [data mixer.dat] [data mixer_tran.dat]
    set transistors [measure::mixer [data mixer_tran.dat] $lo $if $window]
    return [list $model $transistors]
}

proc model_cg::main {{only {}}} {
    variable modes
    foreach mode $only {
        if {![dict exists $modes $mode]} {
            error "no mode '$mode'; the modes are [dict keys $modes]"
        }
    }

    # compile the model beside the runs
    set osdi [file join [environment SIGNOFF_DIR] mixer.osdi]
    if {[catch {exec openvaf [file join $::root model mixer.va] -o $osdi 2>@1} message]} {
        error "OpenVAF failed on model/mixer.va: $message"
    }
    if {![file exists $osdi]} {
        error "OpenVAF wrote no $osdi"
    }

    foreach {mode lp} $modes {
        if {[llength $only] && $mode ni $only} {
            continue
        }
        prepare $mode $lp $osdi
        lassign [fit_mode] parameters figures
        lassign [compare $parameters] model transistors
        set modelGain [dict get $model cg_db]
        set transistorGain [dict get $transistors cg_db]
        set prefix [expr {$mode eq "normal" ? "" : "${mode}_"}]
        foreach {name value} [concat [list \
            model_cg_db $modelGain \
            transistor_cg_db $transistorGain \
            cg_error_db [fit::gain_error $modelGain $transistorGain] \
            model_lo_leak_db [dict get $model lo_leak_db]] $figures] {
            puts [format "%s%s = %.6g" $prefix $name $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_cg::main $argv} message]} {
        puts stderr "model_cg: $message"
        exit 1
    }
}
