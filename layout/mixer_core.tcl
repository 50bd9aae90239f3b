# Drawn mixer core, transconductor and switch quad, from the kit's Magic device generators
# (magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_core.tcl
# writes build/layout/mixer_core.gds). Units are um, x = 0 on the core's axis, y = 0 at the IF edge.

drc off
snap internal
cellname rename (UNNAMED) mixer_core

source [file join [file dirname [info script]] draw.tcl]

# floorplan, IF edge to LO edge

set if_x 74.0
set y_tail 20.0
set y_r2 55.3
set y_r1 89.12
set y_p2 120.0
set y_p1 141.0
set y_quad 159.0
set y_top 168.5

# generator geometry, from the kit's nfet_01v8 and res_high_po_5p73 cells
set pitch_input [expr {1.5 + 0.29}]
set pitch_tail [expr {0.5 + 0.29}]
set pitch_resistor 6.21
set unit_x {-46.2 -15.4 15.4 46.2}
set dummy_x 66.3

# tail, one array of 32 fingers with a dummy finger at each end
# Flipped so that the gate contacts face the IF edge. The array spans more
# than 30 um both ways, so the generator warns that its guard ring might sit
# too far from the middle for the tap distance rule. Both DRC decks pass it.

device xmt sky130_fd_pr__nfet_01v8 {w 30 l 0.5 nf 32 botc 0 viagl 100 viagr 100} 0 $y_tail flip \
    {"Warning: Fingers may need to be reduced to prevent tap distance violation"}
set tail_vss_y [expr {$y_tail - 8.0}]
set tail_drain_y [expr {$y_tail + 8.0}]
for {set k 0} {$k <= 32} {incr k} {
    set x [expr {($k - 16) * $pitch_tail}]
    if {$k % 2 == 0 && $k > 0 && $k < 32} {
        via via1 $x $tail_drain_y 0.26 0.9
    } else {
        via via1 $x $tail_vss_y 0.26 0.9
    }
}
rect metal2 -13.32 [expr {$tail_vss_y - 0.5}] 13.32 [expr {$tail_vss_y + 0.5}]
via via1 -13.21 $tail_vss_y 0.26 0.9 v
via via1 13.21 $tail_vss_y 0.26 0.9 v
rect metal2 -11.4 [expr {$tail_drain_y - 0.5}] 11.4 [expr {$tail_drain_y + 0.5}]

# gate bar over fingers 1 to 30; the end fingers join their outer strips to vss
set pad_low [expr {$y_tail - 15.235}]
set pad_high [expr {$y_tail - 15.005}]
rect metal1 -11.685 [expr {$pad_low - 0.2}] 11.685 $pad_high
foreach side {-1 1} {
    rect metal1 [expr {$side * 12.755}] $pad_low [expr {$side * 12.3}] [expr {$y_tail - 14.7}]
}

# IF edge: tail_g, vss and the IF lines
rect metal1 -1.0 0 1.0 $pad_high
foreach side {-1 1} {
    set x [expr {$side * 6.0}]
    rect metal2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$tail_vss_y + 0.5}]
}
rect metal2 -7.0 0 7.0 1.5
label_port tail_g metal1 -1.0 0 1.0 1.0
label_port vss metal2 2.0 0 4.0 1.5

# degeneration, two rows of 20 segments with a dummy at each end
# Row r1 runs A B A B ... and r2 B A B A ..., so the mirror about the axis
# swaps the legs (A is deg_p, B deg_n) and one strap drawing serves both.

proc resistor_x {j} {
    return [expr {($j - 10.5) * $::pitch_resistor}]
}

proc resistor_leg {row j} {
    set odd [expr {$j % 2}]
    if {$row eq "r1"} {
        return [expr {$odd ? "p" : "n"}]
    }
    return [expr {$odd ? "n" : "p"}]
}

# The deg_n strap is the deg_p strap mirrored about x = 0 and moved down by
# 1.15 um, so both legs see the same strap resistance. A capacitance-only
# extraction cannot see a difference here, so it is held by construction.
proc degeneration_row {row y} {
    device x$row sky130_fd_pr__res_high_po_5p73 {w 5.73 l 27 nx 22 viagl 100 viagr 100} 0 $y
    set foot [expr {$y - 14.5}]
    array set strap_y [list p [expr {$y + 15.1}] n [expr {$y + 13.95}]]
    for {set j 1} {$j <= 20} {incr j} {
        set x [resistor_x $j]
        via via1 $x $strap_y([resistor_leg $row $j]) 4.0 0.3
        via via1 $x $foot 4.0 0.3
    }
    set end [expr {[resistor_x 20] + 2.2}]
    foreach leg {p n} {
        rect metal2 -$end [expr {$strap_y($leg) - 0.3}] $end [expr {$strap_y($leg) + 0.3}]
    }
    rect metal2 -$end [expr {$foot - 0.5}] $end [expr {$foot + 0.5}]

    # dummies shorted and tied to the guard ring
    foreach j {0 21} side {-1 1} {
        set outer [expr {[resistor_x $j] + $side * 2.845}]
        rect metal1 $outer [expr {$y - 15.52}] [expr {$outer - $side * 1.0}] [expr {$y + 15.52}]
        rect metal1 [expr {$side * 68.75}] [expr {$y - 0.5}] $outer [expr {$y + 0.5}]
    }
}

degeneration_row r2 $y_r2
degeneration_row r1 $y_r1

# r2 feet to the tail drains
foreach x {-9.0 -3.0 3.0 9.0} {
    rect metal3 [expr {$x - 1.0}] $tail_drain_y [expr {$x + 1.0}] [expr {$y_r2 - 14.5}]
    via via2 $x $tail_drain_y 1.6 0.7
    via via2 $x [expr {$y_r2 - 14.5}] 1.6 0.7
}

# r1 feet to r2 feet, past r2's heads
foreach x {-58.0 -40.0 40.0 58.0} {
    rect metal3 [expr {$x - 1.0}] [expr {$y_r2 - 14.5}] [expr {$x + 1.0}] [expr {$y_r1 - 14.5}]
    via via2 $x [expr {$y_r2 - 14.5}] 1.6 0.7
    via via2 $x [expr {$y_r1 - 14.5}] 1.6 0.7
}

# input pair, two rows of four units of 16 fingers with a dummy at each row end
# Rows run A B A B over B A B A (A drives src_p from if_p), a common centroid
# whose mirror about the axis swaps the sides like the degeneration does.

set deg_y [dict create p 107.9 n 109.7]
set if_bus_y [dict create p 129.4 n 131.2]
set src_y [dict create p 151.3 n 153.1]

# one unit: sources strapped at source_y, drains at drain_y, gates in a bar
proc input_unit {name x y flip source_y drain_y} {
    device $name sky130_fd_pr__nfet_01v8 {w 14.06 l 1.5 nf 16 botc 0} $x $y $flip
    for {set k 0} {$k <= 16} {incr k} {
        set strip [expr {$x + ($k - 8) * $::pitch_input}]
        via via1 $strip [expr {$k % 2 ? $drain_y : $source_y}] 0.26 1.0
    }
    foreach bar [list $source_y $drain_y] {
        rect metal2 [expr {$x - 14.5}] [expr {$bar - 0.6}] [expr {$x + 14.5}] [expr {$bar + 0.6}]
    }
    set edge [expr {$flip eq {} ? 1 : -1}]
    rect metal1 [expr {$x - 14.155}] [expr {$y + $edge * 7.035}] [expr {$x + 14.155}] [expr {$y + $edge * 7.7}]
}

# a dummy of four fingers, every terminal on its own guard ring
proc input_dummy {name x y flip} {
    device $name sky130_fd_pr__nfet_01v8 {w 14.06 l 1.5 nf 4 botc 0 viagl 100 viagr 100} $x $y $flip
    set edge [expr {$flip eq {} ? 1 : -1}]
    rect metal1 [expr {$x - 4.25}] [expr {$y + $edge * 7.035}] [expr {$x + 4.25}] [expr {$y + $edge * 7.265}]
    rect metal1 [expr {$x - 4.25}] [expr {$y - $edge * 7.1}] [expr {$x + 4.25}] [expr {$y - $edge * 7.4}]
}

proc input_row {row y flip pattern source_offset drain_offset tap_offset} {
    set source_y [expr {$y - 3.5}]
    set drain_y [expr {$y + 3.5}]
    foreach x $::unit_x leg $pattern index {1 2 3 4} {
        set name [expr {$leg eq "p" ? "xmp" : "xmn"}]$row$index
        input_unit $name $x $y $flip $source_y $drain_y
        set side [sign $x]

        # source down to the degeneration strap, drain up to the quad strap
        set down [expr {$x - $side * $source_offset}]
        set bus [dict get $::deg_y $leg]
        rect metal3 [expr {$down - 1.0}] $bus [expr {$down + 1.0}] $source_y
        via via2 $down $source_y 1.6 0.9
        via via2 $down $bus 1.6 0.6
        set up [expr {$x + $side * $drain_offset}]
        set bus [dict get $::src_y $leg]
        rect metal3 [expr {$up - 1.0}] $drain_y [expr {$up + 1.0}] $bus
        via via2 $up $drain_y 1.6 0.9
        via via2 $up $bus 1.6 0.6

        # gate to its IF bus
        set tap [expr {$x + $side * $tap_offset}]
        set gate_edge [expr {$flip eq {} ? $y + 7.7 : $y - 7.7}]
        set bus [dict get $::if_bus_y $leg]
        rect metal1 [expr {$tap - 0.5}] $gate_edge [expr {$tap + 0.5}] $bus
        via via1 $tap $bus 0.8 0.6
    }
    foreach side {-1 1} index {1 2} {
        input_dummy xdummy$row$index [expr {$side * $::dummy_x}] $y $flip
    }
}

input_row 2 $y_p2 {} {n p n p} 9.0 9.0 -1.5
input_row 1 $y_p1 flip {p n p n} 4.0 4.0 1.5

# degeneration straps to the input sources, through both resistor rows
foreach leg {p n} side {-1 1} {
    set x [expr {$side * 25.0}]
    set r2 [expr {$y_r2 + ($leg eq "p" ? 15.1 : 13.95)}]
    set r1 [expr {$y_r1 + ($leg eq "p" ? 15.1 : 13.95)}]
    set bus [dict get $deg_y $leg]
    rect metal3 [expr {$x - 1.5}] $r2 [expr {$x + 1.5}] $bus
    via via2 $x $r2 2.6 0.4
    via via2 $x $r1 2.6 0.4
    via via2 $x $bus 2.6 0.6
}
rect metal2 -43.5 [expr {[dict get $deg_y p] - 0.5}] 38.5 [expr {[dict get $deg_y p] + 0.5}]
rect metal2 -38.5 [expr {[dict get $deg_y n] - 0.5}] 43.5 [expr {[dict get $deg_y n] + 0.5}]

# IF lines along the sides into the gate buses
rect metal2 [expr {-$if_x - 1.0}] [expr {[dict get $if_bus_y p] - 0.4}] 45.5 [expr {[dict get $if_bus_y p] + 0.4}]
rect metal2 -45.5 [expr {[dict get $if_bus_y n] - 0.4}] [expr {$if_x + 1.0}] [expr {[dict get $if_bus_y n] + 0.4}]
foreach leg {p n} side {-1 1} {
    set x [expr {$side * $if_x}]
    set bus [dict get $if_bus_y $leg]
    rect metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$bus + 0.4}]
    via via2 $x $bus 1.6 0.6
    label_port if_$leg metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 1.5
}

# drain straps, up to the quad sources
rect metal2 -51.5 [expr {[dict get $src_y p] - 0.5}] 56.5 [expr {[dict get $src_y p] + 0.5}]
rect metal2 -56.5 [expr {[dict get $src_y n] - 0.5}] 51.5 [expr {[dict get $src_y n] + 0.5}]

# switch quad, M1 M2 M3 M4 in one row
# M1 (lo_gp) and M3 (lo_gn) drain to out_p, M2 (lo_gn) and M4 (lo_gp) to out_n;
# sources pair up below, src_p under M1 and M2, src_n under M3 and M4.

set switch_x {-10.5 -3.5 3.5 10.5}
set gate_bar [list [expr {$y_quad + 2.66}] [expr {$y_quad + 2.89}]]
set source_bar_y [expr {$y_quad - 1.2}]
set drain_bar_y [expr {$y_quad + 1.2}]

# crossing tracks above the switches: out_p strap (metal1), lo_gp link
# (metal1), out_n strap (metal3)
set out_p_gap 0.4
set lo_gp_gap 1.0
set out_p_y [expr {[lindex $gate_bar 1] + $out_p_gap + 0.15}]
set lo_gp_y [expr {$out_p_y + 0.15 + $lo_gp_gap + 0.15}]
set out_n_y [expr {$lo_gp_y + 1.0}]

# landing lengths, set from the extracted coupling of each LO line
# (signoff sim signoff/core.toml core_coupling)
set landing_lo_gp 1.02
set landing_lo_gn 3.555

proc switch_device {name x} {
    device $name sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 4} $x $::y_quad
    foreach k {0 1 2 3 4} {
        set strip [expr {$x + ($k - 2) * 0.48}]
        via via1 $strip [expr {$k % 2 ? $::drain_bar_y : $::source_bar_y}]
    }
    rect metal2 [expr {$x - 0.75}] [expr {$::drain_bar_y - 0.2}] [expr {$x + 0.75}] [expr {$::drain_bar_y + 0.2}]

    # The staggered gate contacts of a 0.15 um finger sit on both ends, so a
    # metal1 ring around the fingers joins them.
    lassign $::gate_bar low high
    set depth [expr {$high - $::y_quad}]
    rect metal1 [expr {$x - 1.55}] $low [expr {$x + 1.55}] $high
    rect metal1 [expr {$x - 1.55}] [expr {$::y_quad - $depth}] [expr {$x + 1.55}] [expr {2 * $::y_quad - $low}]
    rect metal1 [expr {$x - 1.55}] [expr {$::y_quad - $depth}] [expr {$x - 1.35}] $high
    rect metal1 [expr {$x + 1.35}] [expr {$::y_quad - $depth}] [expr {$x + 1.55}] $high
}

foreach name {xm1 xm2 xm3 xm4} x $switch_x {
    switch_device $name $x
}

# sources, fed from the drain straps of the input pair
foreach leg {p n} side {-1 1} {
    set x [expr {$side * 7.0}]
    rect metal2 [expr {$side * 2.3}] [expr {$source_bar_y - 0.2}] [expr {$side * 11.7}] [expr {$source_bar_y + 0.2}]
    rect metal3 [expr {$x - 1.0}] [dict get $src_y $leg] [expr {$x + 1.0}] $source_bar_y
    via via2 $x [dict get $src_y $leg] 1.6 0.6
    via via2 $x $source_bar_y 1.6 0.28
    label_port src_$leg metal3 [expr {$x - 1.0}] [expr {$y_quad - 5.0}] [expr {$x + 1.0}] [expr {$y_quad - 4.0}] 0
}

# gates: lo_gn joins M2 and M3 along their top bars, lo_gp runs above the
# out_p strap and drops to M1 and M4 outside it
lassign $gate_bar low high
rect metal1 -2.0 $low 2.0 $high
rect metal1 -11.9 [expr {$lo_gp_y - 0.15}] 11.9 [expr {$lo_gp_y + 0.15}]
foreach side {-1 1} {
    rect metal1 [expr {$side * 11.3}] $low [expr {$side * 11.9}] [expr {$lo_gp_y + 0.15}]
}

# drains: risers from each switch, M3 ends on the out_p strap
foreach x $switch_x top [list $out_n_y $out_n_y $out_p_y $out_n_y] {
    rect metal2 [expr {$x - 0.25}] $drain_bar_y [expr {$x + 0.25}] [expr {$top + 0.2}]
}

# the crossing: out_p runs in metal1 between the LO lines from M1 to M3
rect metal1 -10.8 [expr {$out_p_y - 0.15}] 3.8 [expr {$out_p_y + 0.15}]
via via1 -10.5 $out_p_y
via via1 3.5 $out_p_y

# out_n in metal3 over the LO lines, out_p joins it at the same height
rect metal3 -3.75 [expr {$out_n_y - 0.25}] 16.0 [expr {$out_n_y + 0.25}]
rect metal3 -16.0 [expr {$out_n_y - 0.25}] -10.25 [expr {$out_n_y + 0.25}]
foreach x {-10.5 -3.5 10.5} {
    via via2 $x $out_n_y
}

# outputs leave in mirror image toward the tanks
foreach leg {p n} side {-1 1} {
    set x [expr {$side * 15.0}]
    rect metal3 [expr {$x - 1.0}] [expr {$out_n_y - 0.25}] [expr {$x + 1.0}] $y_top
    label_port out_$leg metal3 [expr {$x - 1.0}] [expr {$y_top - 1.0}] [expr {$x + 1.0}] $y_top
}

# landings: out_n stubs beside the gate ring of the switch on the same LO
# line, M4 for lo_gp and M2 for lo_gn
foreach x {-3.5 10.5} side {-1 1} length [list $landing_lo_gn $landing_lo_gp] {
    set stub [expr {$x + $side * 1.82}]
    rect metal2 $x [expr {$drain_bar_y - 0.2}] [expr {$stub + $side * 0.13}] [expr {$drain_bar_y + 0.2}]
    via via1 $stub $drain_bar_y 0.26 0.26 v
    rect metal1 [expr {$stub - 0.13}] [expr {$drain_bar_y + 0.18 - $length}] [expr {$stub + 0.13}] [expr {$drain_bar_y + 0.18}]
}

# LO lines in from the LO edge in metal4, lo_gp to its link, lo_gn to the M2-M3 bar
foreach leg {p n} side {-1 1} target [list $lo_gp_y [expr {($low + $high) / 2.0}]] {
    set x [expr {$side * 1.1}]
    rect metal4 [expr {$x - 0.4}] $target [expr {$x + 0.4}] $y_top
    stack metal4 $x $target 0.5 0.5
    label_port lo_g$leg metal4 [expr {$x - 0.4}] [expr {$y_top - 1.0}] [expr {$x + 0.4}] $y_top
}

write_layout mixer_core
