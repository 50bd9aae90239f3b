# Records of the whole mixer over LO duty, LO edge and IF common mode
#   tclsh scripts/conditions.tcl run OUT_DIR CORNER nominal
#   tclsh scripts/conditions.tcl run OUT_DIR CORNER NAME VALUE [NAME VALUE]...   (NAME is if_cm, lo_edge or lo_duty)
#   tclsh scripts/conditions.tcl collect CSV ROW_FILE...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

namespace eval conditions {
    variable figures {cg_db lsb_db usb_mv lo_leak_db lo_if_iso_db idd_ma mixes quad_vmax_v}
    variable header {corner condition setting if_cm_v lo_edge_ps lo_edge_10_90_ps lo_duty_pct
        status cg_db lsb_db usb_mv lo_leak_db lo_if_iso_db idd_ma mixes quad_vmax_v
        lo_gp_swing_v lo_gn_swing_v cg_from_nominal_db cg_within_1db
        rows_not_met reason command}
}

proc conditions::number {text} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scale [dict get {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $suffix]
    return [expr {$mantissa * $scale}]
}

# The fixture's own defaults stand for every condition that a run leaves alone.
proc conditions::nominal {} {
    set path [file join $::root benches mixer_fixture.sp]
    set text [measure::read_text $path "fixture"]
    foreach name {if_cm lo_edge lo_duty} {
        if {![regexp -line "^\\.param .*\\m$name=(\\S+)" $text -> value]} {
            error "$path sets no $name"
        }
        dict set values $name $value
    }
    return $values
}

# A point is nominal, or one or more conditions each with its value. Its
# record names them joined by '+', as lo_duty+lo_edge and 0.45+125p, and its
# files by every name and value joined by '-'.
proc conditions::run {outRoot corner point} {
    set values [nominal]
    set moved [dict create]
    if {$point eq "nominal"} {
        set condition nominal
        set setting {}
        set label nominal
    } else {
        if {![llength $point] || [llength $point] % 2} {
            error "a point is nominal or one or more of [join [dict keys $values] {, }], each with a value"
        }
        foreach {name value} $point {
            if {![dict exists $values $name] || [dict exists $moved $name]} {
                error "a point is nominal or one or more of [join [dict keys $values] {, }], each once with a value"
            }
            dict set values $name $value
            dict set moved $name $value
        }
        set condition [join [dict keys $moved] +]
        set setting [join [dict values $moved] +]
        set label [join $point -]
    }
    cd $::root
    set folder [file join $outRoot $corner $label]
    set rowFile $folder.row
    file mkdir [file dirname $folder]
    file delete $rowFile

    set command [list [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}] sim signoff/mixer.toml mixer_tran \
        --corner $corner --samples 0 -j 1]
    dict for {name value} $moved {
        lappend command --at $name=$value
    }
    lappend command --out $folder

    set cm [number [dict get $values if_cm]]
    set edge [number [dict get $values lo_edge]]
    set duty [number [dict get $values lo_duty]]
    set row [dict create corner $corner condition $condition setting $setting \
        if_cm_v [format %.6g $cm] lo_edge_ps [format %.6g [expr {1e12 * $edge}]] \
        lo_edge_10_90_ps [format %.6g [expr {0.8e12 * $edge}]] lo_duty_pct [format %.6g [expr {100 * $duty}]] \
        command $command]

    # ngspice takes a zero or negative pulse width as its default width, which
    # would run some other LO without a word, so such a point is refused
    set shorter [expr {min($duty, 1.0 - $duty) / $measure::lo}]
    if {$edge >= $shorter} {
        dict set row status failed
        dict set row reason [format "a %.1f ps edge leaves no flat top at %.1f %% duty" \
            [expr {1e12 * $edge}] [expr {100 * $duty}]]
        write_row $rowFile $row
        return
    }

    if {[catch {simulate $command $folder} outcome]} {
        dict set row status failed
        dict set row reason $outcome
    } else {
        dict set row status ran
        set row [dict merge $row $outcome]
    }
    write_row $rowFile $row
}

# Figures from the run's own post.log, the quad gates' swing from its waveform
# file, and the rows that signoff printed as not met; an error names what is
# missing
proc conditions::simulate {command folder} {
    variable figures
    catch {exec {*}$command > $folder.log 2>@1}
    set printed [measure::read_text $folder.log "signoff output"]
    if {[regexp -line {^mixer_tran [^:]*: (.*)$} $printed -> said] && ![string match "usb_mv=*" $said]} {
        error $said
    }
    if {![regexp -line {^row lo_leakage, (?!not measured)} $printed]} {
        error "signoff measured no lo_leakage; see $folder.log"
    }

    set posts [glob -nocomplain [file join $folder spec mixer_tran * post.log]]
    if {[llength $posts] != 1} {
        error "[llength $posts] post logs under $folder"
    }
    set post [measure::read_text [lindex $posts 0] "post log"]
    set found [dict create]
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)$" $post -> value] || ![string is double -strict $value]} {
            error "no value of $name in [lindex $posts 0]"
        }
        dict set found $name $value
    }
    set waveform [file join [file dirname [lindex $posts 0]] mixer_tran.dat]
    set swings [measure::gate_swing [measure::read_columns $waveform] $measure::window]
    dict for {name value} $swings {
        dict set found $name [format %.6g $value]
    }

    set notMet {}
    foreach {- name status} [regexp -all -inline -line {^row (\S+), ([^:]+):} $printed] {
        if {![string match "met*" $status]} {
            lappend notMet "$name ($status)"
        }
    }
    dict set found rows_not_met [join $notMet {; }]
    return $found
}

proc conditions::write_row {path row} {
    set channel [open $path w]
    puts $channel $row
    close $channel

    dict with row {
        if {$status eq "ran"} {
            set summary "cg_db=$cg_db lo_leak_db=$lo_leak_db lo_if_iso_db=$lo_if_iso_db lo_gp_swing_v=$lo_gp_swing_v $rows_not_met"
        } else {
            set summary "failed: $reason"
        }
        puts [format "%-7s %-8s %-7s %s" $corner $condition $setting $summary]
    }
}

proc conditions::csv_field {value} {
    if {[regexp {[",\n]} $value]} {
        return "\"[string map {\" \"\"} $value]\""
    }
    return $value
}

# A record's condition and setting from its file name, for a run that left none
proc conditions::point_of {path} {
    set parts [split [file rootname [file tail $path]] -]
    if {$parts eq "nominal"} {
        return [list nominal {}]
    }
    set names {}
    set settings {}
    foreach {name setting} $parts {
        lappend names $name
        lappend settings $setting
    }
    return [list [join $names +] [join $settings +]]
}

# Every record a line of the CSV, with each run's gain against the nominal run
# of its corner. A failed or missing record, or a corner with no nominal gain
# to compare with, makes the collection fail.
proc conditions::collect {csv rowFiles} {
    variable header
    set rows {}
    set corners {}
    set failures 0
    foreach path $rowFiles {
        if {[file readable $path]} {
            set row [measure::read_text $path "record"]
        } else {
            lassign [point_of $path] condition setting
            set row [dict create corner [file tail [file dirname $path]] condition $condition setting $setting \
                status failed reason "no record, so the run did not finish"]
        }
        if {[dict get $row status] ne "ran"} {
            incr failures
        }
        set corner [dict get $row corner]
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {[dict get $row condition] eq "nominal" && [dict get $row status] eq "ran"} {
            dict set nominalGain $corner [dict get $row cg_db]
        }
        lappend rows $row
    }

    set compared {}
    foreach row $rows {
        set corner [dict get $row corner]
        if {[dict get $row status] eq "ran" && [info exists nominalGain] && [dict exists $nominalGain $corner]} {
            set change [expr {[dict get $row cg_db] - [dict get $nominalGain $corner]}]
            dict set row cg_from_nominal_db [format %.4g $change]
            dict set row cg_within_1db [expr {abs($change) <= 1.0}]
        }
        lappend compared $row
    }

    set lines [list [join $header ,]]
    foreach row $compared {
        lappend lines [join [lmap name $header {
            csv_field [expr {[dict exists $row $name] ? [dict get $row $name] : ""}]
        }] ,]
    }
    file mkdir [file dirname $csv]
    set channel [open $csv w]
    puts $channel [join $lines \n]
    close $channel

    set uncompared 0
    foreach corner $corners {
        if {![info exists nominalGain] || ![dict exists $nominalGain $corner]} {
            puts "$corner: no nominal run, so no gain is compared with it"
            incr uncompared
            continue
        }
        set runs 0
        set outside {}
        foreach row $compared {
            if {[dict get $row corner] ne $corner || ![dict exists $row cg_within_1db]} {
                continue
            }
            incr runs
            if {![dict get $row cg_within_1db]} {
                lappend outside "[dict get $row condition] [dict get $row setting] ([dict get $row cg_from_nominal_db] dB)"
            }
        }
        set summary [format "%s: gain within 1 dB of the nominal %s dB at %d of %d runs" \
            $corner [dict get $nominalGain $corner] [expr {$runs - [llength $outside]}] $runs]
        if {[llength $outside]} {
            append summary ", not at [join $outside {, }]"
        }
        puts $summary
    }
    puts "[llength $rowFiles] runs, $failures failed, in $csv"
    return [expr {$failures + $uncompared}]
}

proc conditions::main {arguments} {
    set rest [lassign $arguments mode]
    switch -- $mode {
        run {
            set point [lassign $rest outRoot corner]
            if {![llength $point]} {
                error "usage: conditions.tcl run OUT_DIR CORNER nominal | NAME VALUE \[NAME VALUE\]..."
            }
            run $outRoot $corner $point
            return 0
        }
        collect {
            set rowFiles [lassign $rest csv]
            if {![llength $rowFiles]} {
                error "usage: conditions.tcl collect CSV ROW_FILE..."
            }
            return [collect $csv $rowFiles]
        }
        default {
            error "usage: conditions.tcl run OUT_DIR CORNER nominal | run OUT_DIR CORNER NAME VALUE \[NAME VALUE\]...\
                | collect CSV ROW_FILE..."
        }
    }
}

if {[catch {conditions::main $argv} failures]} {
    puts stderr "conditions: $failures"
    exit 1
}
exit [expr {$failures > 0}]
