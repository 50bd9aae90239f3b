# Tests of the time-step comparison (scripts/step_compare.tcl)

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts step_compare.tcl]
source [file join $here harness.tcl]

set cases [file join $here cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] step_compare_test_[pid]]
file mkdir $work

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One point folder of a signoff sim run, from the recorded 5p and 40n point.
# The tran line is rewritten to what the point asks for, unless given.
proc write_point {run corner step settle sample changes {tran {}} {cpu step_cpu.time}} {
    global cases
    set name ${corner}_tran_settle_${settle}_tran_step_$step[expr {$sample ne "" ? "_sample_$sample" : ""}]
    set folder [file join $run spec mixer_tran $name]
    set post [step::read_text [file join $cases step_post.log] post]
    dict for {figure value} $changes {
        regsub -line "^$figure = .*$" $post "$figure = $value" post
    }
    write_file [file join $folder post.log] $post
    if {$tran eq ""} {
        set stop [expr {[step::number $settle] + 50e-9}]
        set tran [format "tran %g %g %g %g" [step::number $step] $stop [expr {[step::number $settle] - 0.1e-9}] [step::number $step]]
    }
    set log [step::read_text [file join $cases step_run.log] log]
    regsub -line {^tran .*$} $log $tran log
    write_file [file join $folder run.log] $log
    file copy -force [file join $cases $cpu] [file join $folder ngspice.time]
    return $folder
}

set rows [step::read_limits [list [file join $cases step_limits.toml]]]

# margins and their tenths
check judge_min_row {
    set judged [step::judge min 30 61.6 62.0]
    near [dict get $judged margin] 31.6 1e-9 "margin"
    near [dict get $judged tenth] 3.16 1e-9 "tenth"
    near [dict get $judged ratio] [expr {0.4 / 3.16}] 1e-9 "ratio"
    if {![dict get $judged within]} {
        error "0.4 dB against 3.16 dB is not within"
    }
}
check judge_counts_a_move_either_way {
    near [dict get [step::judge min 30 61.6 61.2] ratio] [expr {0.4 / 3.16}] 1e-9 "ratio of a fall"
    near [dict get [step::judge min 30 61.6 61.2] delta] -0.4 1e-9 "delta of a fall"
}
check judge_max_row {
    set judged [step::judge max 1.98 1.931 1.937]
    near [dict get $judged margin] 0.049 1e-9 "margin"
    near [dict get $judged ratio] [expr {0.006 / 0.0049}] 1e-6 "ratio"
    if {[dict get $judged within]} {
        error "6 mV against a tenth of 4.9 mV is within"
    }
}
check judge_no_margin {
    if {![dict get [step::judge min 1 1 1] within]} {
        error "an unchanged figure on its limit is not within"
    }
    if {[dict get [step::judge min 1 1 0] within]} {
        error "a figure that leaves its limit is within"
    }
}
check judge_unknown_bound {
    fails_with "*neither min nor max*" { step::judge above 30 61.6 62.0 }
}

check three_sigma_known {
    near [step::three_sigma {1 2 3 4 5}] [expr {3 - 3 * sqrt(2.5)}] 1e-9 "mean less 3 sigma"
}
check three_sigma_too_few {
    fails_with "*too few*" { step::three_sigma {1 2} }
}

# limits
check limits_rows {
    if {[llength $rows] != 5} {
        error "[llength $rows] rows, expected 5"
    }
    set quad [lsearch -inline -index 1 $rows quad_voltage]
    if {[dict get $quad bound] ne "max" || [dict get $quad limit] != 1.98 || [dict get $quad corners] ne {tt ff_cold}} {
        error "quad_voltage read as $quad"
    }
    set stretch [lsearch -inline -index 1 $rows lo_leakage_stretch]
    if {![dict get $stretch stretch] || [dict get $stretch corners] ne {tt}} {
        error "lo_leakage_stretch read as $stretch"
    }
}
check limits_garbled {
    fails_with "*line 37*no key and value*" { step::read_limits [list [file join $cases step_limits_garbled.toml]] }
}
check limits_missing {
    fails_with "*no limits file*" { step::read_limits [list [file join $cases no_such_limits.toml]] }
}
check rows_for_sample_leave_stretch_and_statistic {
    set names [lmap row [step::rows_for $rows mixer_tran lo_leak_db tt 3] {dict get $row name}]
    if {$names ne {lo_leakage}} {
        error "a sample is judged by $names"
    }
    set names [lmap row [step::rows_for $rows mixer_tran lo_leak_db tt ""] {dict get $row name}]
    if {$names ne {lo_leakage lo_leakage_stretch}} {
        error "the tt point is judged by $names"
    }
}

# points
check point_as_recorded {
    set folder [write_point [file join $work recorded] tt 5p 40n "" {}]
    set record [step::read_point $folder]
    if {[dict get $record corner] ne "tt" || [dict get $record candidate] ne "5p-40n" || [dict get $record sample] ne ""} {
        error "read as $record"
    }
    near [dict get $record figures lo_leak_db] 61.9579 1e-9 "lo_leak_db"
    near [dict get $record cpu_s] 96.83 1e-9 "user and system seconds"
    if {[dict get $record points] != 11281} {
        error "[dict get $record points] data rows"
    }
}
check point_sample_of_a_corner_with_underscore {
    set record [step::read_point [write_point [file join $work sample] ss_hot 3p 30n 4 {}]]
    if {[dict get $record corner] ne "ss_hot" || [dict get $record sample] ne "4"} {
        error "read as corner [dict get $record corner], sample [dict get $record sample]"
    }
}
check point_window_not_one_period {
    set folder [write_point [file join $work window] tt 2p 60n "" {} "tran 2E-12 1.05E-07 5.99E-08 2E-12"]
    fails_with "*window of 4.5e-08 s, not 5e-08 s*" { step::read_point $folder }
}
check point_default_step_ran {
    set folder [write_point [file join $work default] tt 5p 60n "" {} "tran 2E-12 1.1E-07 5.99E-08 2E-12"]
    fails_with "*time step of 2e-12 s, not 5e-12 s*" { step::read_point $folder }
}
check point_settling_not_moved {
    set folder [write_point [file join $work settle] tt 2p 40n "" {} "tran 2E-12 1.1E-07 5.99E-08 2E-12"]
    fails_with "*settling of 6e-08 s, not 4e-08 s*" { step::read_point $folder }
}
check point_killed_run {
    set folder [write_point [file join $work killed] tt 2p 60n "" {} {} step_killed.time]
    fails_with "*no user and system seconds*" { step::read_point $folder }
}
check point_without_time {
    set folder [write_point [file join $work untimed] tt 2p 60n "" {}]
    file delete [file join $folder ngspice.time]
    fails_with "*no processor time*" { step::read_point $folder }
}
check point_missing_figure {
    set folder [write_point [file join $work figure] tt 2p 60n "" {}]
    write_file [file join $folder post.log] "usb_mv = 355.678\ncg_db = 11.0324\n"
    fails_with "*no value of lsb_db*" { step::read_point $folder }
}
check point_garbled_figure {
    set folder [write_point [file join $work garbled] tt 2p 60n "" {lo_leak_db 6l.9}]
    fails_with "*no value of lo_leak_db*" { step::read_point $folder }
}
check point_without_at {
    set folder [file join $work bare spec mixer_tran tt]
    file mkdir $folder
    fails_with "*not named as a point*" { step::read_point $folder }
}

# comparison
proc records_of {points} {
    global work
    set records {}
    foreach {label corner step settle sample changes} $points {
        set record [step::read_point [write_point [file join $work compare $label] $corner $step $settle $sample $changes]]
        dict set record bench mixer_tran
        lappend records $record
    }
    return $records
}

set points {
    base_tt tt 2p 60n "" {lo_leak_db 61.6}
    base_ff ff_cold 2p 60n "" {lo_leak_db 62.2 quad_vmax_v 1.931}
    fast_tt tt 5p 40n "" {lo_leak_db 61.1}
    fast_ff ff_cold 5p 40n "" {lo_leak_db 63.2 quad_vmax_v 1.932}
}
check compare_worst_in_either_order {
    foreach order {forward reverse} {
        set records [records_of $points]
        if {$order eq "reverse"} {
            set records [lreverse $records]
        }
        lassign [step::compare $rows $records] lines failures
        if {[llength $failures]} {
            error "$order: failures $failures"
        }
        lassign [dict get [step::worst $lines] {{mixer_tran corners} 5p-40n lo_leakage}] ratio delta tenth where
        near $ratio [expr {1.0 / 3.22}] 1e-6 "$order: lo_leakage ratio"
        if {$where ne "ff_cold"} {
            error "$order: worst lo_leakage at $where"
        }
        lassign [dict get [step::worst $lines] {{mixer_tran corners} 5p-40n lo_leakage_stretch}] ratio
        near $ratio [expr {0.5 / 2.16}] 1e-6 "$order: stretch ratio"
        lassign [dict get [step::worst $lines] {{mixer_tran corners} 5p-40n quad_voltage}] ratio delta tenth where
        near $ratio [expr {0.001 / 0.0049}] 1e-6 "$order: quad_voltage ratio"
    }
}
check compare_missing_candidate_point {
    set records [records_of [lrange $points 0 end-6]]
    lassign [step::compare $rows $records] lines failures
    if {$failures ne {{5p-40n: no run of mixer_tran at ff_cold}}} {
        error "failures: $failures"
    }
}
check compare_candidate_without_baseline {
    set records [records_of [concat [lrange $points 6 end] {fast_ss ss_hot 5p 40n "" {}}]]
    lassign [step::compare $rows $records] lines failures
    if {![string match "*mixer_tran at ss_hot has no baseline*" $failures]} {
        error "failures: $failures"
    }
}
check compare_needs_a_baseline {
    fails_with "*no baseline run*" { step::compare $rows [records_of [lrange $points 12 end]] }
}
check compare_statistic_of_samples {
    set records [records_of {
        s1 tt 2p 60n 1 {lo_leak_db 50} s2 tt 2p 60n 2 {lo_leak_db 45} s3 tt 2p 60n 3 {lo_leak_db 55}
        c1 tt 3p 60n 1 {lo_leak_db 50} c2 tt 3p 60n 2 {lo_leak_db 44} c3 tt 3p 60n 3 {lo_leak_db 56}
    }]
    lassign [step::compare $rows $records] lines failures
    set statistic [lsearch -inline -all -regexp $lines {row lo_leakage_mismatch}]
    set line [lsearch -inline -regexp $statistic {candidate 3p-60n}]
    near [dict get $line baseline] [step::three_sigma {50 45 55}] 1e-9 "baseline statistic"
    near [dict get $line value] [step::three_sigma {50 44 56}] 1e-9 "candidate statistic"
    near [dict get $line margin] [expr {[step::three_sigma {50 45 55}] - 20}] 1e-9 "margin"
    if {[dict get $line sample] ne "3sigma of 1+2+3"} {
        error "statistic over [dict get $line sample]"
    }
}

# whole collection, with one run that left nothing
check collect_counts_a_missing_run {
    set run [file join $work runs base]
    write_point $run tt 2p 60n "" {}
    set csv [file join $work step.csv]
    set failures [step::collect $csv [list [file join $cases step_limits.toml]] [list $run [file join $work runs never]]]
    if {$failures != 1} {
        error "$failures failures, expected 1"
    }
    if {![string match "*,failed,*never holds 0 bench folders*" [step::read_text $csv csv]]} {
        error "the CSV does not list the missing run"
    }
}

file delete -force $work
finish
