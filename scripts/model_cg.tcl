# model_cg, the model against the transistors at one corner (run by signoff from the project root)

set root [pwd]
source [file join $root scripts model_fit.tcl]

namespace eval model_cg {
    variable lo 2.4e9
    variable if 20e6
    variable window 50e-9
    variable ifTest 0.05
    variable load 200e-15
}

proc model_cg::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set; model_cg runs under signoff"
    }
    return $::env($name)
}

# One ngspice run, with the parameters fitted so far: a deck of benches/model on
# the sign-off cells, or the body given
proc model_cg::simulate {step parameters {body {}}} {
    variable directory
    variable header
    variable netlist
    set deck [file join $directory $step.sp]
    set channel [open $deck w]
    puts $channel "* model_cg $step at $::env(SIGNOFF_CORNER)"
    puts $channel ".include $header"
    if {$body eq {}} {
        puts $channel ".include $netlist"
    }
    dict for {name value} $parameters {
        puts $channel ".param $name=$value"
    }
    if {$body eq {}} {
        puts $channel ".include [file join $::root benches model $step.sp]"
    } else {
        puts $channel $body
    }
    puts $channel ".end"
    close $channel
    set log [file join $directory $step.log]
    if {[catch {exec ngspice -b $deck < /dev/null > $log 2>@1} message]} {
        error "ngspice failed on $step ($message); see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {{^Error} {[Ee]rror:} {simulation\(s\) aborted} {doAnalyses:}} {
        if {[regexp -line $pattern $text line]} {
            error "ngspice reports an error on $step: '$line'; see $log"
        }
    }
    return $log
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

# Work in the run folder, with a .spiceinit that loads the compiled model
# where one is given
proc model_cg::prepare {{osdi {}}} {
    variable directory
    variable header
    variable netlist
    set directory [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    environment SIGNOFF_CORNER
    environment SIGNOFF_VDD
    cd $directory
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    if {$osdi ne {}} {
        puts $channel "osdi $osdi"
    }
    close $channel
}

# Bias point and gate drive, then the transconductor's transfer through the
# core with the quad held, as {bias drive levels gm}
proc model_cg::transconductor {} {
    variable directory
    variable ifTest
    set log [simulate bias_point {}]
    set bias [fit::read_figures $log {gate_level_v tail_g_v}]
    simulate gate_drive {}
    set drive [fit::gate_drive {*}[fit::columns [file join $directory gate_drive.dat] {time lo_gp lo_gn}]]
    set levels [dict create gate_level [dict get $bias gate_level_v] tail_g_v [dict get $bias tail_g_v] \
        gate_swing [dict get $drive gate_swing] gate_edge [dict get $drive gate_edge] if_test $ifTest]
    simulate gm_transfer $levels
    set gm [fit::transconductor {*}[fit::columns [file join $directory gm_transfer.dat] {drive current_p current_n}]]
    return [list $bias $drive $levels $gm]
}

proc model_cg::main {} {
    variable directory
    variable header
    variable netlist
    variable lo
    variable if
    variable window
    variable ifTest
    variable load

    # compile the model beside the runs
    set directory [environment SIGNOFF_DIR]
    set osdi [file join $directory mixer.osdi]
    if {[catch {exec openvaf [file join $::root model mixer.va] -o $osdi 2>@1} message]} {
        error "OpenVAF failed on model/mixer.va: $message"
    }
    if {![file exists $osdi]} {
        error "OpenVAF wrote no $osdi"
    }
    prepare $osdi

    lassign [transconductor] bias drive levels gm

    # switching law, static, then the efficiency at the LO rate
    simulate switch_sweep $levels
    set switching [fit::switching {*}[fit::columns [file join $directory switch_sweep.dat] {gate current_a current_b}]]
    simulate core_lo_rate $levels
    lassign [fit::columns [file join $directory core_lo_rate.dat] {time gate current_a current_b}] times gate currentA currentB

    # the model's own IF current, as cores a and b see it
    set ifCurrent [expr {([fit::law_current $gm $ifTest] - [fit::law_current $gm -$ifTest]) / 2.0}]
    set efficiency [fit::efficiency $times $gate $currentA $currentB $lo \
        [dict get $switching switching_voltage] $ifCurrent]
    set loCurrent [fit::lo_current $times $currentA $currentB $lo]

    # output compliance, against the same current with the outputs at the supply
    simulate compliance $levels
    lassign [fit::columns [file join $directory compliance.dat] {time held current_a current_b}] times held currentA currentB
    set knee [fit::compliance $::env(SIGNOFF_VDD) {*}[fit::compliance_sweep $times $held $currentA $currentB $lo $loCurrent]]

    # coupling imbalance and tanks
    set log [simulate coupling $levels]
    set coupling [fit::read_figures $log {coupling_lo_gp_ff coupling_lo_gn_ff}]
    set log [simulate tank_impedance $levels]
    set impedance [fit::read_figures $log {z_low_real z_low_imag}]

    # the tank's node carries the next-stage load in that run, which the bench adds again
    simulate tank_operating [dict merge $levels [dict create load_capacitance $load]]
    lassign [fit::columns [file join $directory tank_operating.dat] {time output input}] times output input
    lassign [fit::operating_impedance $times $output $input $lo $if $loCurrent $ifTest] highReal highImag
    set tank [fit::tank 0.3e9 [dict get $impedance z_low_real] [dict get $impedance z_low_imag] \
        [expr {$lo + $if}] $highReal $highImag]
    dict set tank node_capacitance [expr {[dict get $tank node_capacitance] - $load}]

    set parameters [dict merge $gm $knee [dict create \
        gate_swing [dict get $drive gate_swing] gate_edge [dict get $drive gate_edge] \
        switching_voltage [dict get $switching switching_voltage] switching_efficiency $efficiency \
        coupling_lo_gp [expr {1e-15 * [dict get $coupling coupling_lo_gp_ff]}] \
        coupling_lo_gn [expr {1e-15 * [dict get $coupling coupling_lo_gn_ff]}]] $tank]
    set card [model_card $parameters]
    set channel [open [file join $directory model_parameters.spice] w]
    puts $channel "* model/mixer.va fitted at $::env(SIGNOFF_CORNER) by scripts/model_cg.tcl\n$card"
    close $channel

    # the model at the mixer_tran drive
    set fixture [file join $::root benches mixer_fixture.sp]
    set run [file join $::root benches model mixer_run.sp]
    simulate model_tran {} [join [list $card \
        ".subckt mixer if_p if_n lo_p lo_n out_p out_n iref en lp vdd vss" \
        "nmixer if_p if_n lo_p lo_n out_p out_n iref vdd vss telquad" \
        ".ends" ".include $fixture" ".include $run"] \n]
    file rename -force [file join $directory mixer.dat] [file join $directory model_tran.dat]
    set model [measure::mixer [file join $directory model_tran.dat] $lo $if $window]

    # the transistors, every block, at the same drive
    simulate mixer_tran {} [join [list ".include $netlist" [top_level] ".include $fixture" ".include $run"] \n]
    file rename -force [file join $directory mixer.dat] [file join $directory mixer_tran.dat]
    set transistors [measure::mixer [file join $directory mixer_tran.dat] $lo $if $window]

    # figures
    set modelGain [dict get $model cg_db]
    set transistorGain [dict get $transistors cg_db]
    foreach {name value} [list \
        model_cg_db $modelGain \
        transistor_cg_db $transistorGain \
        cg_error_db [fit::gain_error $modelGain $transistorGain] \
        model_lo_leak_db [dict get $model lo_leak_db] \
        offset_mv [expr {1e3 * abs([dict get $gm input_offset])}] \
        input_offset_mv [expr {1e3 * [dict get $gm input_offset]}] \
        transconductance_ms [expr {1e3 * [dict get $gm transconductance]}] \
        current_limit_ma [expr {1e3 * [dict get $gm current_limit]}] \
        tail_current_ma [expr {1e3 * [dict get $gm tail_current]}] \
        gate_level_v [dict get $bias gate_level_v] \
        gate_swing_v [dict get $drive gate_swing] \
        gate_edge_ps [expr {1e12 * [dict get $drive gate_edge]}] \
        switching_voltage_mv [expr {1e3 * [dict get $switching switching_voltage]}] \
        switching_efficiency $efficiency \
        compliance_level_v [dict get $knee compliance_level] \
        compliance_width_mv [expr {1e3 * [dict get $knee compliance_width]}] \
        compliance_droop_per_v [dict get $knee compliance_droop] \
        coupling_lo_gp_ff [dict get $coupling coupling_lo_gp_ff] \
        coupling_lo_gn_ff [dict get $coupling coupling_lo_gn_ff] \
        inductance_nh [expr {1e9 * [dict get $tank inductance]}] \
        series_resistance_ohm [dict get $tank series_resistance] \
        node_capacitance_ff [expr {1e15 * [dict get $tank node_capacitance]}] \
        node_conductance_us [expr {1e6 * [dict get $tank node_conductance]}]] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_cg::main} message]} {
        puts stderr "model_cg: $message"
        exit 1
    }
}
