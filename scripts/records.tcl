# Compression and leakage records of the fitted model at each corner, in both modes
#   tclsh scripts/records.tcl NORMAL_FIT_DIR LP_FIT_DIR OUT_DIR CORNER...
# Each FIT_DIR holds one model_cg run a corner in that mode (header.spice,
# mixer.osdi, and model_parameters.spice in the mode's folder); OUT_DIR gets
# the runs and records.csv.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

namespace eval records {
    variable lo 2.4e9
    variable if 20e6
    variable window 50e-9
    # peak differential IF, well past the 1 dB point
    variable amplitudes {0.010 0.050 0.100 0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500 0.600 0.700 0.800}
    # input offset at 100 mV of IF, across the 30 dB point of 1.6 mV
    variable offsets {0.0 0.1 0.2 0.4 0.8 1.2 1.6 2.0 3.0 4.0 6.0}
    variable modes {normal lp}
}

proc records::deck {fit mode corner out} {
    variable amplitudes
    variable offsets
    set card [open [file join $fit $mode model_parameters.spice]]
    set parameters [read $card]
    close $card

    # the offset becomes a deck parameter so that alterparam can step it
    if {![regsub {input_offset=\S+} $parameters {input_offset={model_offset}} parameters]} {
        error "[file join $fit $mode model_parameters.spice] sets no input_offset"
    }
    set channel [open [file join $out records.sp] w]
    puts $channel "* Model records at $corner, $mode mode"
    puts $channel ".include [file join $fit header.spice]"
    puts $channel ".param model_offset=0"
    puts $channel $parameters
    puts $channel ".subckt mixer if_p if_n lo_p lo_n out_p out_n iref en lp vdd vss"
    puts $channel "nmixer if_p if_n lo_p lo_n out_p out_n iref vdd vss telquad"
    puts $channel ".ends"
    puts $channel ".include [file join $::root benches mixer_fixture.sp]"
    puts $channel "ven en 0 {vdd}\nvlp lp 0 0"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    foreach {name values parameter} [list amplitude $amplitudes if_amp offset $offsets model_offset] {
        puts $channel "alterparam if_amp = 0.1"
        puts $channel "alterparam model_offset = 0"
        puts $channel "foreach value [join $values { }]"
        if {$name eq "offset"} {
            puts $channel "  let volts = \$value * 1e-3"
            puts $channel "  alterparam $parameter = \$&volts"
        } else {
            puts $channel "  alterparam $parameter = \$value"
        }
        puts $channel "  reset"
        puts $channel "  tran 2p 110n 60n 2p"
        puts $channel "  let out_d = v(out_p) - v(out_n)"
        puts $channel "  let if_d = v(if_p) - v(if_n)"
        puts $channel "  let if_p = v(if_p)"
        puts $channel "  let if_n = v(if_n)"
        puts $channel "  let lo_d = v(lo_p) - v(lo_n)"
        puts $channel "  let idd = -i(vdd)"
        puts $channel "  wrdata ${name}_\{\$value\}.dat out_d if_d if_p if_n lo_d idd"
        puts $channel "  destroy all"
        puts $channel "end"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc records::run {fit mode corner out} {
    variable amplitudes
    variable offsets
    variable lo
    variable if
    variable window
    foreach name [list header.spice mixer.osdi [file join $mode model_parameters.spice]] {
        if {![file exists [file join $fit $name]]} {
            error "$corner: no $name in $fit; run model_cg at $corner first"
        }
    }
    file mkdir $out
    set channel [open [file join $out .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi [file join $fit mixer.osdi]"
    close $channel
    deck $fit $mode $corner $out
    set here [pwd]
    cd $out
    set status [catch {exec ngspice -b records.sp < /dev/null > records.log 2>@1} message]
    cd $here
    if {$status} {
        error "$corner, $mode: ngspice failed ($message); see [file join $out records.log]"
    }

    set rows {}
    set gains {}
    foreach amplitude $amplitudes {
        set figures [measure::mixer [file join $out amplitude_$amplitude.dat] $lo $if $window]
        lappend gains [dict get $figures cg_db]
        lappend rows [list $corner $mode amplitude_mv [expr {1e3 * $amplitude}] cg_db [dict get $figures cg_db]]
    }
    set millivolts {}
    foreach amplitude $amplitudes {
        lappend millivolts [expr {1e3 * $amplitude}]
    }
    if {[catch {measure::compression $millivolts $gains} p1db]} {
        lappend rows [list $corner $mode p1db_mv {} failed $p1db]
    } else {
        lappend rows [list $corner $mode p1db_mv {} value $p1db]
    }
    foreach offset $offsets {
        set figures [measure::mixer [file join $out offset_$offset.dat] $lo $if $window]
        lappend rows [list $corner $mode offset_mv $offset lo_leak_db [dict get $figures lo_leak_db]]
    }
    return $rows
}

proc records::main {arguments} {
    variable modes
    set corners [lassign $arguments normalRoot lpRoot outRoot]
    if {![llength $corners]} {
        error "usage: records.tcl NORMAL_FIT_DIR LP_FIT_DIR OUT_DIR CORNER..."
    }
    set fitRoots [dict create normal [file normalize $normalRoot] lp [file normalize $lpRoot]]
    set outRoot [file normalize $outRoot]
    set lines [list "corner,mode,sweep,point,figure,value"]
    set failures 0
    foreach corner $corners {
        foreach mode $modes {
            if {[catch {run [file join [dict get $fitRoots $mode] $corner] $mode $corner [file join $outRoot $corner $mode]} rows]} {
                puts stderr "records: $rows"
                lappend lines "$corner,$mode,run,,failed,\"$rows\""
                incr failures
                continue
            }
            foreach row $rows {
                lassign $row where which sweep point figure value
                lappend lines [join [list $where $which $sweep $point $figure \"$value\"] ,]
                puts [format "%-8s %-7s %-12s %8s %-10s %s" $where $which $sweep $point $figure $value]
            }
        }
    }
    set channel [open [file join $outRoot records.csv] w]
    puts $channel [join $lines \n]
    close $channel
    return $failures
}

if {[catch {records::main $argv} failures]} {
    puts stderr "records: $failures"
    exit 1
}
exit [expr {$failures > 0}]
