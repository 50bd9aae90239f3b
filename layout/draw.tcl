# Drawing primitives shared by the layout scripts, on the 5 nm grid, in um

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc setbox {x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box [grid $left]um [grid $bottom]um [grid $right]um [grid $top]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# A via centred on (x, y), at least its minimum size, with the kit's metal
# enclosures. Each metal grows {along across} the direction dir (h is east-west).
proc via {kind x y {width 0} {height 0} {dir h}} {
    array set minimum {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    array set metals {
        mcon {locali {0 0} metal1 {0.06 0.03}}
        via1 {metal1 {0.05 0} metal2 {0 0.05}}
        via2 {metal2 {0 0.05} metal3 {0.05 0.025}}
        via3 {metal3 {0.05 0} metal4 {0.005 0.005}}
    }
    set width [expr {max($width, $minimum($kind))}]
    set height [expr {max($height, $minimum($kind))}]
    set x1 [expr {$x - $width / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    rect $kind $x1 $y1 $x2 $y2
    foreach {layer grow} $metals($kind) {
        lassign $grow along across
        if {$dir eq "h"} {
            set gx $along
            set gy $across
        } else {
            set gx $across
            set gy $along
        }
        rect $layer [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    }
}

# via stack from metal1 up to the named metal
proc stack {top x y {width 0} {height 0}} {
    foreach kind {via1 via2 via3} layer {metal2 metal3 metal4} {
        via $kind $x $y $width $height
        if {$layer eq $top} {
            return
        }
    }
}

# One generator device, centred on (x, y); upsidedown mirrors it in y.
# The generators print a warning and go on when they change or doubt a
# size (a MIM over 30 um is drawn at 30 um), so any warning that the call
# does not name in allowed stops the build.
proc device {name type parameters x y {flip {}} {allowed {}}} {
    box 0 0 0 0
    set ::generator_warnings {}
    rename ::puts ::generator_puts
    proc ::puts {args} {
        if {[llength $args] > 1 && [lindex $args end-1] eq "stderr"} {
            lappend ::generator_warnings [lindex $args end]
        }
        ::generator_puts {*}$args
    }
    set failed [catch {
        magic::gencell sky130::$type $name {*}[dict merge [sky130::${type}_defaults] $parameters]
    } message]
    rename ::puts {}
    rename ::generator_puts ::puts
    if {$failed} {
        error "$name: the generator failed: $message"
    }
    foreach warning $::generator_warnings {
        set expected 0
        foreach pattern $allowed {
            if {[string match $pattern $warning]} {
                set expected 1
            }
        }
        if {!$expected} {
            error "$name: generator warning: [string trim $warning]"
        }
    }
    select cell $name
    if {$flip ne {}} {
        upsidedown
    }
    lassign [box values] x1 y1 x2 y2
    set scale [expr {[cif scale out] * 1.0}]
    set dx [expr {$x - ($x1 + $x2) / 2.0 * $scale}]
    set dy [expr {$y - ($y1 + $y2) / 2.0 * $scale}]
    move [grid $dx]um [grid $dy]um
    select clear
}

proc label_port {name layer x1 y1 x2 y2 {port 1}} {
    setbox $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
    if {$port} {
        port make
    }
}

proc sign {value} {
    return [expr {$value < 0 ? -1 : 1}]
}

# The GDS goes to build/layout beside the scripts' folder.
proc write_layout {cell} {
    set build [file normalize [file join [file dirname [info script]] .. build layout]]
    file mkdir $build
    select top cell
    gds write [file join $build $cell.gds]
    if {![info exists ::keep_open]} {
        quit -noprompt
    }
}
