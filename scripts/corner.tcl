# Model header for a block bench at one corner of signoff/mixer.limits.toml
#   tclsh scripts/corner.tcl CORNER[+KEY=VALUE...] > header.spice   (tt+cap=high moves one setting)

proc read_corners {path} {
    set corners {}
    set current {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {[dict size $current]} { lappend corners $current }
            set current [dict create res nom cap nom]
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $current]} { lappend corners $current }
            set current {}
            continue
        }
        if {[dict size $current] && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    close $channel
    if {[dict size $current]} { lappend corners $current }
    return $corners
}

proc corner_header {corner} {
    set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
    dict with corner {}
    set rescap [expr {$res eq "nom" && $cap eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    set lines [list "* $name: $process, $vdd V, $temp C, res $res, cap $cap"]
    foreach param {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $param"
    }
    lappend lines ".include $kit/continuous/parameters_fet_$process.spice"
    lappend lines ".include $kit/continuous/parameters_res_$res.spice"
    lappend lines ".include $kit/continuous/parameters_cap_$cap.spice"
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend lines ".include $kit/continuous/models_$part.spice"
    }
    lappend lines ".include $kit/corners/$process.spice"
    lappend lines ".include $kit/corners/$process/specialized_cells.spice"
    lappend lines ".include $kit/rescap/$rescap.spice"
    lappend lines ".include $kit/rescap/${rescap}__lin.spice"
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

set here [file dirname [file normalize [info script]]]
set changes [lassign [split [lindex $argv 0] +] wanted]
foreach corner [read_corners $here/../signoff/mixer.limits.toml] {
    if {[dict get $corner name] ne $wanted} {
        continue
    }
    foreach change $changes {
        if {![regexp {^(process|vdd|temp|res|cap)=([-\w.]+)$} $change -> key value]} {
            puts stderr "corner.tcl: cannot apply '$change'"
            exit 1
        }
        dict set corner $key $value
    }
    dict set corner name [lindex $argv 0]
    puts [corner_header $corner]
    exit 0
}
puts stderr "corner.tcl: no corner '$wanted' in signoff/mixer.limits.toml"
exit 1
