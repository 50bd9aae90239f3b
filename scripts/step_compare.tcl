# Figures of the mixer's transient window at other time steps and settling times, against the baseline
#   tclsh scripts/step_compare.tcl collect CSV LIMITS_TOML... -- RUN_DIR...
# A RUN_DIR is the --out folder of one `signoff sim` with --at tran_step and --at tran_settle.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval step {
    variable baseline 2p-60n
    variable window 50e-9
    # benches/mixer_window.sp starts saving this long before the window
    variable early 0.1e-9
    variable figures {usb_mv cg_db lsb_db lo_leak_db lo_if_iso_db idd_ma mixes quad_vmax_v}
    variable header {bench corner sample candidate step settle figure row bound limit
        baseline value delta margin tenth ratio within points baseline_points cpu_s baseline_cpu_s status reason}
}

interp alias {} step::read_text {} measure::read_text

proc step::number {text} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    return [expr {$mantissa * [dict get {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $suffix]}]
}

# TOML values of the kinds that the limits use: a string, a number, a boolean
# or a one-line list of strings
proc step::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inside]} {
        set items {}
        foreach item [split $inside ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {![regexp {^"([^"]*)"$} $item -> string]} {
                error "list item $item is not a string"
            }
            lappend items $string
        }
        return $items
    }
    error "'$text' is not a value"
}

# Corner names and [[spec]] rows of the configuration files; a row without
# corners holds at every corner
proc step::read_limits {paths} {
    set corners {}
    set rows {}
    foreach path $paths {
        set table {}
        set entry {}
        set line 0
        foreach text [split [read_text $path "limits file"] \n] {
            incr line
            set text [string trim $text]
            if {$text eq "" || [string index $text 0] eq "#"} {
                continue
            }
            if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $text -> name]} {
                if {$table in {spec corner}} {
                    lappend done($table) $entry
                }
                set table $name
                set entry {}
                continue
            }
            if {$table ni {spec corner}} {
                continue
            }
            if {![regexp {^([a-z_]+)\s*=\s*(.*?)\s*(#[^"]*)?$} $text -> key value]} {
                error "$path line $line: '$text' is no key and value"
            }
            if {[catch {toml_value $value} parsed]} {
                error "$path line $line: $parsed"
            }
            dict set entry $key $parsed
        }
        if {$table in {spec corner}} {
            lappend done($table) $entry
        }
    }
    if {![info exists done(corner)] || ![info exists done(spec)]} {
        error "the limits hold no corners or no rows"
    }
    set corners [lmap entry $done(corner) {dict get $entry name}]
    foreach entry $done(spec) {
        foreach key {name figure} {
            if {![dict exists $entry $key]} {
                error "a row has no $key"
            }
        }
        if {[dict exists $entry min] == [dict exists $entry max]} {
            error "row [dict get $entry name] needs exactly one of min and max"
        }
        set bound [expr {[dict exists $entry min] ? "min" : "max"}]
        lappend rows [dict create name [dict get $entry name] figure [dict get $entry figure] \
            bound $bound limit [dict get $entry $bound] \
            corners [expr {[dict exists $entry corners] ? [dict get $entry corners] : $corners}] \
            samples [expr {[dict exists $entry samples] ? [dict get $entry samples] : 0}] \
            statistic [expr {[dict exists $entry statistic] ? [dict get $entry statistic] : ""}] \
            stretch [expr {[dict exists $entry stretch] ? [dict get $entry stretch] : 0}]]
    }
    return $rows
}

# One record a simulated point: its figures from post.log, the transient that
# ngspice ran from run.log, and the processor seconds from ngspice.time. The
# transient must be the one that the folder's name asks for, with exactly one
# window after the settling.
proc step::read_point {folder} {
    variable figures
    variable window
    variable early
    set name [file tail $folder]
    if {![regexp {^(.+)_tran_settle_([^_]+)_tran_step_([^_]+)(?:_sample_([0-9]+))?$} $name -> corner settle step sample]} {
        error "$folder is not named as a point with tran_step and tran_settle"
    }
    set record [dict create corner $corner sample $sample step $step settle $settle candidate $step-$settle]

    set post [read_text [file join $folder post.log] "post log"]
    foreach figure $figures {
        if {![regexp -line "^$figure = (\\S+)$" $post -> value] || ![string is double -strict $value]} {
            error "no value of $figure in $folder/post.log"
        }
        dict set record figures $figure $value
    }

    set log [read_text [file join $folder run.log] "simulator log"]
    if {![regexp -line {^tran (\S+) (\S+) (\S+) (\S+)$} $log -> printStep stop start maximumStep]} {
        error "$folder/run.log shows no tran line"
    }
    set wantedStep [number $step]
    set wantedSettle [number $settle]
    set settled [expr {[number $start] + $early}]
    foreach {what ran wanted} [list "time step" [number $printStep] $wantedStep \
            "largest step" [number $maximumStep] $wantedStep "settling" $settled $wantedSettle \
            "window" [expr {[number $stop] - $settled}] $window] {
        if {abs($ran - $wanted) > 1e-6 * $wanted} {
            error [format "%s ran a %s of %.4g s, not %.4g s" $folder $what $ran $wanted]
        }
    }
    if {![regexp -line {^No\. of Data Rows : ([0-9]+)} $log -> points]} {
        error "$folder/run.log shows no data rows"
    }
    dict set record points $points

    set times [regexp -all -inline {\S+} [read_text [file join $folder ngspice.time] "processor time"]]
    if {[llength $times] != 3 || ![string is double -strict [lindex $times 0]] || ![string is double -strict [lindex $times 1]]} {
        error "$folder/ngspice.time holds no user and system seconds"
    }
    dict set record cpu_s [expr {[lindex $times 0] + [lindex $times 1]}]
    return $record
}

# Every point of one signoff sim folder; the bench is the only one under spec/
proc step::read_run {folder} {
    set benches [glob -nocomplain -types d -directory [file join $folder spec] *]
    if {[llength $benches] != 1} {
        error "$folder holds [llength $benches] bench folders, not one"
    }
    set bench [file tail [lindex $benches 0]]
    set records {}
    foreach point [lsort [glob -nocomplain -types d -directory [lindex $benches 0] *]] {
        set record [read_point $point]
        dict set record bench $bench
        lappend records $record
    }
    if {![llength $records]} {
        error "$folder holds no simulated point"
    }
    return $records
}

# Distance of a value from its row's limit, positive where the row is met
proc step::margin {bound limit value} {
    switch -- $bound {
        min {return [expr {$value - $limit}]}
        max {return [expr {$limit - $value}]}
        default {error "bound $bound is neither min nor max"}
    }
}

# A move against the tenth of the baseline's margin; ratio 1 is the edge
proc step::judge {bound limit base value} {
    set margin [margin $bound $limit $base]
    set delta [expr {$value - $base}]
    set tenth [expr {$margin / 10.0}]
    if {$tenth > 0} {
        set ratio [expr {abs($delta) / $tenth}]
    } elseif {$delta == 0} {
        set ratio 0.0
    } else {
        set ratio Inf
    }
    return [dict create margin $margin tenth $tenth delta $delta ratio $ratio within [expr {$ratio <= 1.0}]]
}

# Mean less three sample standard deviations
proc step::three_sigma {values} {
    set count [llength $values]
    if {$count < 3} {
        error "$count samples are too few for a spread"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {$mean - 3.0 * sqrt($sum / ($count - 1))}]
}

# Rows that judge a figure of one point. A mismatch sample is held to the
# rows of its corner that take no samples, apart from stretch goals, which
# speak of the typical die; rows with samples are judged on their statistic.
proc step::rows_for {rows bench figure corner sample} {
    lmap row $rows {
        if {[dict get $row figure] ne "$bench.$figure" || [dict get $row samples] > 0
            || $corner ni [dict get $row corners] || ($sample ne "" && [dict get $row stretch])} {
            continue
        }
        set row
    }
}

proc step::key {record} {
    return [list [dict get $record bench] [dict get $record corner] [dict get $record sample]]
}

proc step::label {key} {
    lassign $key bench corner sample
    return "$bench at $corner[expr {$sample ne "" ? ", sample $sample" : ""}]"
}

proc step::format_value {value} {
    if {$value eq "" || ![string is double -strict $value]} {
        return $value
    }
    return [format %.6g $value]
}

# Lines of the comparison, one a point, figure and row, and the statistic
# rows; every point of a candidate needs the baseline's same point
proc step::compare {rows records} {
    variable baseline
    variable figures
    set base [dict create]
    foreach record $records {
        if {[dict get $record candidate] eq $baseline} {
            dict set base [key $record] $record
        }
    }
    if {![dict size $base]} {
        error "no baseline run ($baseline)"
    }

    set lines {}
    set failures {}
    set candidates {}
    foreach record $records {
        set candidate [dict get $record candidate]
        if {$candidate ni $candidates} {
            lappend candidates $candidate
        }
        set found([list $candidate {*}[key $record]]) 1
        if {![dict exists $base [key $record]]} {
            lappend failures "$candidate: [label [key $record]] has no baseline run"
            continue
        }
        set reference [dict get $base [key $record]]
        lassign [key $record] bench corner sample
        set common [dict create bench $bench corner $corner sample $sample candidate $candidate \
            step [dict get $record step] settle [dict get $record settle] \
            points [dict get $record points] baseline_points [dict get $reference points] \
            cpu_s [dict get $record cpu_s] baseline_cpu_s [dict get $reference cpu_s] status ran]
        foreach figure $figures {
            set value [dict get $record figures $figure]
            set before [dict get $reference figures $figure]
            set judged [rows_for $rows $bench $figure $corner $sample]
            if {![llength $judged]} {
                lappend lines [dict merge $common [dict create figure $figure baseline $before value $value \
                    delta [expr {$value - $before}]]]
            }
            foreach row $judged {
                lappend lines [dict merge $common [dict create figure $figure row [dict get $row name] \
                    bound [dict get $row bound] limit [dict get $row limit] baseline $before value $value] \
                    [judge [dict get $row bound] [dict get $row limit] $before $value]]
            }
        }
    }
    foreach {key reference} $base {
        foreach candidate $candidates {
            if {![info exists found([list $candidate {*}$key])]} {
                lappend failures "$candidate: no run of [label $key]"
            }
        }
    }

    foreach row $rows {
        if {[dict get $row samples] == 0} {
            continue
        }
        if {[dict get $row statistic] ne "3sigma"} {
            error "row [dict get $row name]: statistic '[dict get $row statistic]' is not compared"
        }
        lassign [split [dict get $row figure] .] bench figure
        foreach corner [dict get $row corners] {
            set seeds [lsort -integer [lmap {key reference} $base {
                lassign $key b c sample
                if {$b ne $bench || $c ne $corner || $sample eq ""} continue
                set sample
            }]]
            if {![llength $seeds]} {
                continue
            }
            foreach candidate $candidates {
                set before {}
                set after {}
                foreach seed $seeds {
                    set values [lmap record $records {
                        if {[dict get $record candidate] ne $candidate || [key $record] ne [list $bench $corner $seed]} continue
                        dict get $record figures $figure
                    }]
                    if {[llength $values] != 1} {
                        set before {}
                        break
                    }
                    lappend after [lindex $values 0]
                    lappend before [dict get $base [list $bench $corner $seed] figures $figure]
                }
                if {![llength $before]} {
                    continue
                }
                lassign [split $candidate -] step settle
                lappend lines [dict merge [dict create bench $bench corner $corner \
                    sample "3sigma of [join $seeds +]" candidate $candidate step $step settle $settle \
                    figure $figure row [dict get $row name] bound [dict get $row bound] limit [dict get $row limit] \
                    baseline [three_sigma $before] value [three_sigma $after] status ran] \
                    [judge [dict get $row bound] [dict get $row limit] [three_sigma $before] [three_sigma $after]]]
            }
        }
    }
    return [list $lines $failures]
}

proc step::csv_field {value} {
    set value [format_value $value]
    if {[regexp {[",\n]} $value]} {
        return "\"[string map {\" \"\"} $value]\""
    }
    return $value
}

proc step::write_csv {path lines} {
    variable header
    set text [list [join $header ,]]
    foreach line $lines {
        lappend text [join [lmap name $header {
            csv_field [expr {[dict exists $line $name] ? [dict get $line $name] : ""}]
        }] ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $text \n]
    close $channel
}

proc step::group {line} {
    return [list [dict get $line bench] [expr {[dict get $line sample] eq "" ? "corners" : "samples"}]]
}

proc step::where {line} {
    return [string trim "[dict get $line corner] [string map {"3sigma of " "3sigma "} [dict get $line sample]]"]
}

# Worst move against its tenth for each bench group, candidate and row:
# {ratio delta tenth where}
proc step::worst {lines} {
    set worst [dict create]
    foreach line $lines {
        if {[dict get $line status] ne "ran" || ![dict exists $line row] || [dict get $line row] eq ""} {
            continue
        }
        set slot [list [group $line] [dict get $line candidate] [dict get $line row]]
        set ratio [dict get $line ratio]
        if {![dict exists $worst $slot] || $ratio > [lindex [dict get $worst $slot] 0]} {
            dict set worst $slot [list $ratio [dict get $line delta] [dict get $line tenth] [where $line]]
        }
    }
    return $worst
}

# Summary: for each candidate and bench group, the worst move of each row, the
# largest move of each figure, and the processor time and the window's time
# points against the baseline's
proc step::summary {lines} {
    variable baseline
    set worst [worst $lines]
    set groups {}
    foreach line $lines {
        if {[dict get $line status] ne "ran" || [string match "3sigma*" [dict get $line sample]]} {
            continue
        }
        set group [group $line]
        set candidate [dict get $line candidate]
        if {$group ni $groups} {
            lappend groups $group
        }
        lappend candidates($group) $candidate
        set slot [list $group $candidate [dict get $line figure]]
        set delta [dict get $line delta]
        if {![info exists largest($slot)] || abs($delta) > abs([lindex $largest($slot) 0])} {
            set largest($slot) [list $delta [where $line]]
        }
        lappend figureNames($group) [dict get $line figure]
        set run [list $group $candidate [dict get $line corner] [dict get $line sample]]
        set cpu($run) [list [dict get $line cpu_s] [dict get $line baseline_cpu_s] \
            [dict get $line points] [dict get $line baseline_points]]
    }

    set output {}
    foreach group $groups {
        set rowNames [lsort -unique [lmap slot [dict keys $worst] {
            if {[lindex $slot 0] ne $group} continue
            lindex $slot 2
        }]]
        lappend output "" "== [join $group { }]: worst move of each row as a share of the tenth of its margin (1 is the edge)"
        set widths [lmap name $rowNames {expr {max([string length $name], 5) + 1}}]
        lappend output [format "%-8s %-4s %-7s %-8s %-11s %s verdict" candidate runs cpu_s cpu/base points/base \
            [join [lmap name $rowNames width $widths {format %-${width}s $name}] ""]]
        foreach candidate [lsort -unique -command step::by_candidate $candidates($group)] {
            lassign {0.0 0.0 0 0 0} own theirs points basePoints runs
            foreach run [array names cpu] {
                if {[lindex $run 0] eq $group && [lindex $run 1] eq $candidate} {
                    lassign $cpu($run) runSeconds baseSeconds runPoints runBasePoints
                    set own [expr {$own + $runSeconds}]
                    set theirs [expr {$theirs + $baseSeconds}]
                    incr points $runPoints
                    incr basePoints $runBasePoints
                    incr runs
                }
            }
            set cells {}
            set verdict within
            set highest -1
            foreach rowName $rowNames width $widths {
                set slot [list $group $candidate $rowName]
                if {![dict exists $worst $slot]} {
                    lappend cells [format %-${width}s -]
                    continue
                }
                lassign [dict get $worst $slot] ratio delta tenth where
                lappend cells [format %-${width}.2f $ratio]
                if {$ratio > $highest && $ratio > 0} {
                    set highest $ratio
                    set verdict "[expr {$ratio > 1.0 ? "MOVES" : "within"}] ($rowName at $where)"
                }
            }
            lappend output [format "%-8s %-4d %-7.0f %-8.2f %-11.2f %s %s" $candidate $runs $own \
                [expr {$own / max($theirs, 1e-9)}] [expr {double($points) / max($basePoints, 1)}] \
                [join $cells ""] $verdict]
        }
        set names [lsort -unique $figureNames($group)]
        lappend output "" "   largest move of each figure against $baseline"
        lappend output [format "%-8s %s" candidate [join [lmap name $names {format %-19s $name}] ""]]
        foreach candidate [lsort -unique -command step::by_candidate $candidates($group)] {
            set cells [lmap name $names {
                set slot [list $group $candidate $name]
                if {[info exists largest($slot)]} {
                    lassign $largest($slot) delta where
                    format %-19s [format "%+.4g %s" $delta $where]
                } else {
                    format %-19s -
                }
            }]
            lappend output [format "%-8s %s" $candidate [join $cells ""]]
        }
    }
    return [join $output \n]
}

# Candidates in order of step, then of settling from the longest
proc step::by_candidate {first second} {
    lassign [split $first -] firstStep firstSettle
    lassign [split $second -] secondStep secondSettle
    set order [expr {[number $firstStep] < [number $secondStep] ? -1 : [number $firstStep] > [number $secondStep]}]
    if {$order == 0} {
        set order [expr {[number $firstSettle] > [number $secondSettle] ? -1 : [number $firstSettle] < [number $secondSettle]}]
    }
    return $order
}

proc step::collect {csv limitFiles folders} {
    set rows [read_limits $limitFiles]
    set records {}
    set failures {}
    foreach folder $folders {
        if {[catch {read_run $folder} found]} {
            lappend failures $found
        } else {
            lappend records {*}$found
        }
    }
    lassign [compare $rows $records] lines missing
    lappend failures {*}$missing
    foreach failure $failures {
        lappend lines [dict create status failed reason $failure]
    }
    write_csv $csv $lines
    puts [summary $lines]
    puts ""
    foreach failure $failures {
        puts "failed: $failure"
    }
    puts "[llength $records] points from [llength $folders] runs, [llength $failures] failed, in $csv"
    return [llength $failures]
}

proc step::main {arguments} {
    set rest [lassign $arguments mode csv]
    set split [lsearch -exact $rest --]
    if {$mode ne "collect" || $csv eq "" || $split < 1 || $split == [llength $rest] - 1} {
        error "usage: step_compare.tcl collect CSV LIMITS_TOML... -- RUN_DIR..."
    }
    return [collect $csv [lrange $rest 0 $split-1] [lrange $rest $split+1 end]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {step::main $argv} failures]} {
        puts stderr "step_compare: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
