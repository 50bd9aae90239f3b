# Drawn bias of the mixer, from the kit's Magic device generators. Units are um,
# x = 0 on the edge that faces the core, y = 0 on the IF edge.

drc off
snap internal
cellname rename (UNNAMED) bias

source [file join [file dirname [info script]] draw.tcl]

# floorplan: sensing resistors and the reference resistor along the core's
# side, replica, logic, NMOS array and PMOS pair in the middle, MIMs on the
# outer edge
set height 97.0
set unit 7.62

set sense_x 7.5
set sense_y 34.0
set ref_y 70.3
set deg_x 19.5
set deg_y 44.0
set follower_x 29.0
set follower_y 34.0
set switch_x 34.0
set switch_y 29.5
set switch_w 1.5
set array_x 31.3
set array_y 64.6
set pair_y 85.4
set nfet_row 56.0
set pfet_row 46.0

# vertical tracks in metal3
set track_riser 11.0
set track_sense 25.0
set track_en 32.0
set track_en_b 35.0
set track_iref 36.0
set track_lp 38.5
set track_ref2 39.5
set track_pmos_gate 42.2
set track_tail_g 43.2
set track_gate_cm 44.2
set vdd_spine {45.4 46.4}
set vss_spine {47.2 49.6}

proc hline {layer x1 x2 y {thick 0.3}} {
    rect $layer $x1 [expr {$y - $thick / 2.0}] $x2 [expr {$y + $thick / 2.0}]
}

proc vline {layer x y1 y2 {thick 0.6}} {
    rect $layer [expr {$x - $thick / 2.0}] $y1 [expr {$x + $thick / 2.0}] $y2
}

# via1 on a 0.23 um source or drain strip
proc strip_via {x y} {
    via via1 $x $y 0.26 0.26 v
}

# via2 onto a metal3 track
proc drop {x y} {
    via via2 $x $y 0.28 0.28
}

# The unused bottom gate contact is too small alone, so it is widened.
proc small {name type w x y} {
    device $name sky130_fd_pr__$type [list w $w l 0.15 nf 1] $x $y
    set inset [expr {$type eq "pfet_01v8" ? 0.205 : 0.16}]
    set pad [expr {$y - $w / 2.0 - $inset}]
    rect metal1 [expr {$x - 0.145}] [expr {$pad - 0.4}] [expr {$x + 0.145}] $pad
}

# sensing resistors, 4 segments a side interleaved A B A B B A B A
# Bars 1 to 8 run between two dummies. Both chains start and end on the
# bottom heads, so the IF pins and sense leave on one side.

device xrs sky130_fd_pr__res_high_po_0p69 {w 0.69 l 51.95 nx 10 viagl 100 viagr 100} $sense_x $sense_y

proc bar_x {j} {
    return [expr {$::sense_x - 5.265 + 1.17 * $j}]
}

set foot_y [dict create b1 6.3 b2 6.8 b3 7.3 b4 7.8]
set head_y [dict create t1 60.5 t2 61.3]

# heads: A 1-3 and 6-8, B 2-4 and 5-7
foreach {from to track} {1 3 t1 6 8 t1 2 4 t2 5 7 t2} {
    set y [dict get $head_y $track]
    via via1 [bar_x $from] $y
    via via1 [bar_x $to] $y
    hline metal2 [expr {[bar_x $from] - 0.13}] [expr {[bar_x $to] + 0.13}] $y
}

# feet: A 3-6, B 4-5, sense on 7 and 8
foreach {from to track} {3 6 b1 4 5 b2 7 8 b2} {
    set y [dict get $foot_y $track]
    via via1 [bar_x $from] $y
    via via1 [bar_x $to] $y
    hline metal2 [expr {[bar_x $from] - 0.13}] [expr {[bar_x $to] + 0.13}] $y
}

# IF ends to the core's edge
foreach bar {1 2} track {b3 b4} pin {if_p if_n} {
    set y [dict get $foot_y $track]
    via via1 [bar_x $bar] $y
    hline metal2 0 [expr {[bar_x $bar] + 0.13}] $y
    label_port $pin metal2 0 [expr {$y - 0.15}] 0.8 [expr {$y + 0.15}]
}

# dummies tied to the guard ring at both heads
foreach bar {0 9} side {-1 1} {
    set inner [expr {$sense_x + $side * 6.09}]
    foreach y [list [expr {$sense_y - 27.0}] [expr {$sense_y + 27.0}]] {
        rect locali [expr {$inner + $side * 0.06}] [expr {$y - 0.5}] [expr {[bar_x $bar] - $side * 0.1}] [expr {$y + 0.5}]
    }
}

# guard ring down to the vss rail
set guard_x [expr {$sense_x + 6.175}]
rect metal1 [expr {$guard_x - 0.115}] 1.2 [expr {$guard_x + 0.115}] [expr {$sense_y - 28.0}]
via via1 $guard_x 1.5 0.26 0.26 v
rect metal2 1.2 1.0 [lindex $vss_spine 1] 2.0

# sense to the follower's gate and its MIM
set sense_end [expr {$track_gate_cm + 0.6}]
hline metal2 [bar_x 7] $sense_end 6.8
drop $track_sense 6.8
via via2 $sense_end 6.8 0.4 0.4
via via3 $sense_end 6.8 0.4 0.4
rect metal3 [expr {$sense_end - 0.35}] 6.45 [expr {$sense_end + 0.35}] 7.15
label_port sense metal2 26.0 6.65 27.0 6.95 0

# reference resistor, iref at its foot and tail_g at its head

device xrref sky130_fd_pr__res_high_po_2p85 {w 2.85 l 7.63 nx 1 viagl 100 viagr 100} $sense_x $ref_y

# its guard ring joins the sensing resistors' ring below it
rect locali [expr {$sense_x - 1.9}] [expr {$sense_y + 28.6}] [expr {$sense_x - 1.5}] [expr {$ref_y - 6.45}]

set tail_g_pin_y 75.1
via via1 $sense_x 64.9 0.8 0.26
via via1 $sense_x $tail_g_pin_y 0.8 0.26
hline metal2 0 10.4 $tail_g_pin_y 0.5
label_port tail_g metal2 0 [expr {$tail_g_pin_y - 0.25}] 1.0 [expr {$tail_g_pin_y + 0.25}]

# replica: degeneration segment, follower and switch on replica_src

set replica_src_y 29.1
set vss_tie_y 37.0
set vdd_tie_y 38.0

device xrdeg sky130_fd_pr__res_high_po_5p73 {w 5.73 l 27 nx 1 viagl 100 viagr 100} $deg_x $deg_y
via via1 $deg_x $replica_src_y 2.0 0.26
stack metal3 $deg_x 58.5 0.28 0.28
via via1 $deg_x 58.5 0.28 0.28

# follower, two fingers on a shared drain
device xmf sky130_fd_pr__nfet_01v8 {w 11.25 l 1.5 nf 2 botc 0 viagl 100 viagr 100} $follower_x $follower_y
foreach dx {-1.79 1.79} {
    strip_via [expr {$follower_x + $dx}] $replica_src_y
}
strip_via $follower_x $vdd_tie_y
hline metal2 $follower_x [lindex $vdd_spine 1] $vdd_tie_y
rect metal1 [expr {$follower_x - 1.625}] [expr {$follower_y + 5.63}] [expr {$follower_x + 1.625}] [expr {$follower_y + 5.86}]
rect metal1 [expr {$follower_x - 1.2}] [expr {$follower_y + 5.63}] [expr {$follower_x - 0.8}] [expr {$follower_y + 7.2}]
via via1 [expr {$follower_x - 1.0}] [expr {$follower_y + 7.0}]
hline metal2 [expr {$track_sense - 0.3}] [expr {$follower_x - 0.87}] [expr {$follower_y + 7.0}]
vline metal3 $track_sense 6.8 [expr {$follower_y + 7.15}]
via via2 $track_sense [expr {$follower_y + 7.0}] 0.28 0.28

# guard rings of the segment and the follower to vss
foreach x [list [expr {$deg_x + 3.43}] [expr {$follower_x - 2.36}] [expr {$follower_x + 2.36}]] {
    via via1 $x $vss_tie_y 0.26 0.26 v
}
hline metal2 [expr {$deg_x + 3.3}] [lindex $vss_spine 1] $vss_tie_y

# replica switch: drain and gate on gate_cm, source on replica_src
small xmrs nfet_01v8 $switch_w $switch_x $switch_y
set switch_drain_y [expr {$switch_y + $switch_w / 2.0 - 0.2}]
strip_via [expr {$switch_x - 0.22}] [expr {$switch_y - $switch_w / 2.0 + 0.2}]
strip_via [expr {$switch_x + 0.22}] $switch_drain_y
hline metal2 $deg_x [expr {$switch_x - 0.22}] $replica_src_y
rect metal1 [expr {$switch_x - 0.145}] [expr {$switch_y + $switch_w / 2.0 + 0.16}] [expr {$switch_x + 0.145}] [expr {$switch_y + 2.2}]
via via1 $switch_x [expr {$switch_y + 2.0}]
rect metal2 [expr {$switch_x + 0.04}] [expr {$switch_drain_y - 0.13}] [expr {$switch_x + 0.4}] [expr {$switch_y + 2.18}]
hline metal2 $switch_x [expr {$track_gate_cm + 0.3}] [expr {$switch_y + 2.0}]
rect locali [expr {$follower_x + 2.3}] 28.2 [expr {$switch_x - 0.8}] 28.4
label_port replica_src metal2 23.5 [expr {$replica_src_y - 0.15}] 24.5 [expr {$replica_src_y + 0.15}] 0

# NMOS array: diode, second diode, replica tail and mirror leg in one row
# Pairs of fingers share a drain strip, in the order below (A xmd, B xmd2,
# C xmrt), so both diodes are centred on the array. The odd fingers end the
# row: the mirror leg's only finger (2) and the replica tail's third (17).
# The dummies beyond them (1 and 18) have both strips on those drains.

device xn sky130_fd_pr__nfet_01v8 [list w $unit l 0.5 nf 18 botc 0 viagl 100 viagr 100] $array_x $array_y

set array_bus [dict create vss 64.15 iref 64.9 ref2 65.65 replica_tail 66.4 pmos_gate 67.15]
set pair_net [dict create A iref B ref2 C replica_tail]
set pair_order {B A B C B A B}

proc array_strip {k} {
    return [expr {$::array_x - 7.11 + 0.79 * $k}]
}

set strip_net [list pmos_gate pmos_gate]
foreach pair $pair_order {
    lappend strip_net vss [dict get $pair_net $pair]
}
lappend strip_net vss replica_tail replica_tail
for {set k 0} {$k <= 18} {incr k} {
    strip_via [array_strip $k] [dict get $array_bus [lindex $strip_net $k]]
}

set array_ring 7.68
hline metal2 [expr {$array_x - $array_ring - 0.2}] [lindex $vss_spine 1] [dict get $array_bus vss]
hline metal2 $sense_x [expr {$track_iref + 0.3}] [dict get $array_bus iref]
hline metal2 [expr {[array_strip [lsearch $strip_net ref2]] - 0.2}] [expr {$track_ref2 + 0.3}] [dict get $array_bus ref2]
hline metal2 [expr {$deg_x - 0.3}] [expr {[array_strip 18] + 0.2}] [dict get $array_bus replica_tail]
hline metal2 [expr {$track_riser - 0.3}] [expr {$track_pmos_gate + 0.3}] [dict get $array_bus pmos_gate]
foreach side {-1 1} {
    via via1 [expr {$array_x + $side * $array_ring}] [dict get $array_bus vss] 0.26 0.26 v
}
vline metal3 $deg_x 58.2 [expr {[dict get $array_bus replica_tail] + 0.3}]
drop $deg_x [dict get $array_bus replica_tail]
drop $track_iref [dict get $array_bus iref]
drop $track_ref2 [dict get $array_bus ref2]
drop $track_pmos_gate [dict get $array_bus pmos_gate]
drop $track_riser [dict get $array_bus pmos_gate]
drop [lindex $vss_spine 0] [dict get $array_bus vss]
label_port replica_tail metal3 [expr {$deg_x - 0.3}] 61.5 [expr {$deg_x + 0.3}] 62.5 0

# gates: one bar over fingers 2 to 17, the dummies' gates to the guard ring
set pad_low [expr {$array_y + $unit / 2.0 + 0.005}]
set pad_high [expr {$pad_low + 0.23}]
proc array_finger {f} {
    return [expr {$::array_x - 7.11 + 0.79 * ($f - 0.5)}]
}
rect metal1 [expr {[array_finger 2] - 0.23}] $pad_low [expr {[array_finger 17] + 0.23}] $pad_high
foreach f {1 18} {
    rect locali [expr {[array_finger $f] - 0.25}] [expr {$pad_low + 0.02}] [expr {[array_finger $f] + 0.25}] [expr {$pad_low + 0.62}]
}

# tail_g leaves at both ends: to the reference resistor and the core's edge,
# and to the tail MIM
set tail_g_y 69.85
set tail_g_left [expr {[array_finger 2] + 0.48}]
set tail_g_right [expr {[array_finger 17] - 0.48}]
foreach x [list $tail_g_left $tail_g_right] {
    rect metal1 [expr {$x - 0.2}] $pad_low [expr {$x + 0.2}] [expr {$tail_g_y + 0.2}]
    via via1 $x $tail_g_y
}
hline metal2 10.2 [expr {$tail_g_left + 0.13}] $tail_g_y
vline metal2 10.2 [expr {$tail_g_y - 0.15}] [expr {$tail_g_pin_y + 0.25}] 0.4
hline metal2 [expr {$tail_g_right - 0.13}] [expr {$track_tail_g + 0.3}] $tail_g_y
vline metal3 $track_tail_g 30.9 [expr {$tail_g_y + 0.15}]
drop $track_tail_g $tail_g_y

# PMOS pair, xmpd (A) and xmps (B) in pairs of fingers, common centroid
# The pair lies on its side, fingers running east-west, so that 30 um
# fingers fit between the NMOS array and the top edge. Its gates face the
# core's edge, where pmos_gate rises to them.
# The generator's tap-distance estimate takes 1.5 um a finger and warns on
# this row. Drawn at 0.79 um, the 22 fingers are 17.4 um across, so every
# point of the diffusion lies within 9.3 um of the ring.

set pair_x 27.27
set pair_w 30
device xp sky130_fd_pr__pfet_01v8 [list w $pair_w l 0.5 nf 22 botc 0 viagl 100 viagr 100] $pair_x $pair_y {} \
    {{*tap distance violation*}}
select cell xp
clockwise 270
lassign [box values] x1 y1 x2 y2
set scale [expr {[cif scale out] * 1.0}]
move [grid [expr {$pair_x - ($x1 + $x2) / 2.0 * $scale}]]um [grid [expr {$pair_y - ($y1 + $y2) / 2.0 * $scale}]]um
select clear

# buses in metal2 across the strips, and the ring's metal1 above and below
set pair_bus [dict create pmos_gate [expr {$pair_x - 13.5}] gate_cm 31.0 vdd [expr {$pair_x + 14.3}]]
set pair_drain [dict create A pmos_gate B gate_cm]
set pair_ring 9.26

proc pair_strip {k} {
    return [expr {$::pair_y - 8.69 + 0.79 * $k}]
}
proc pair_finger {f} {
    return [expr {$::pair_y - 8.69 + 0.79 * ($f - 0.5)}]
}

set strip_net [list vdd]
foreach pair {A B B A B B A B B A} {
    lappend strip_net vdd [dict get $pair_drain $pair]
}
lappend strip_net vdd vdd
for {set k 0} {$k <= 22} {incr k} {
    via via1 [dict get $pair_bus [lindex $strip_net $k]] [pair_strip $k] 0.26 0.26 h
}
foreach net {pmos_gate gate_cm} {
    set strips [lsearch -all $strip_net $net]
    vline metal2 [dict get $pair_bus $net] [expr {[pair_strip [lindex $strips 0]] - 0.2}] \
        [expr {[pair_strip [lindex $strips end]] + 0.2}] 0.4
}
set vdd_x [dict get $pair_bus vdd]
vline metal2 $vdd_x [expr {$pair_y - $pair_ring - 0.2}] [expr {$pair_y + $pair_ring + 0.2}] 0.4
foreach side {-1 1} {
    via via1 $vdd_x [expr {$pair_y + $side * $pair_ring}] 0.26 0.26 h
}
hline metal2 $vdd_x [lindex $vdd_spine 1] $pair_y 0.4
drop [expr {([lindex $vdd_spine 0] + [lindex $vdd_spine 1]) / 2.0}] $pair_y

# gates on pmos_gate, dummies to the ring
set pad_right [expr {$pair_x - $pair_w / 2.0 - 0.025}]
set pad_left [expr {$pair_x - $pair_w / 2.0 - 0.255}]
rect metal1 $pad_left [expr {[pair_finger 2] - 0.23}] $pad_right [expr {[pair_finger 21] + 0.23}]
foreach f {1 22} {
    rect locali [expr {$pair_x - $pair_w / 2.0 - 0.65}] [expr {[pair_finger $f] - 0.25}] \
        [expr {$pair_x - $pair_w / 2.0 - 0.05}] [expr {[pair_finger $f] + 0.25}]
}

# pmos_gate: gates and drains to a riser beside the pair, down to the NMOS leg
set riser_y [pair_finger 12]
rect metal1 [expr {$track_riser - 0.2}] [expr {$riser_y - 0.15}] [expr {$pad_left + 0.05}] [expr {$riser_y + 0.15}]
hline metal2 $track_riser [dict get $pair_bus pmos_gate] $riser_y
stack metal3 $track_riser $riser_y
vline metal3 $track_riser [expr {[dict get $array_bus pmos_gate] - 0.15}] [expr {$riser_y + 0.15}]
label_port pmos_gate metal3 [expr {$track_riser - 0.3}] 70.5 [expr {$track_riser + 0.3}] 71.5 0

# gate_cm leaves the mirror's drains straight up, and over to its track
set gate_cm_x [dict get $pair_bus gate_cm]
set gate_cm_y 80.3
vline metal3 $gate_cm_x $gate_cm_y $height
hline metal3 [expr {$gate_cm_x - 0.3}] [expr {$track_gate_cm + 0.3}] $gate_cm_y
drop $gate_cm_x $gate_cm_y
label_port gate_cm metal3 [expr {$gate_cm_x - 0.3}] [expr {$height - 1.0}] [expr {$gate_cm_x + 0.3}] $height
vline metal3 $track_gate_cm 31.35 $gate_cm_y
drop $track_gate_cm [expr {$switch_y + 2.0}]

# enable logic and mode switch
# Every source that sits on a rail is tied to its own guard ring in local
# interconnect, and the rings of each row are joined the same way.

proc tie_source {x y} {
    rect locali [expr {$x - 0.8}] [expr {$y - 0.085}] [expr {$x - 0.2}] [expr {$y + 0.085}]
}

# gate contact up through the ring to a via1 at height top
proc gate_up {x y w top} {
    rect metal1 [expr {$x - 0.145}] [expr {$y + $w / 2.0 + 0.16}] [expr {$x + 0.145}] [expr {$top + 0.18}]
    via via1 $x $top
}

# nfets: inverter and tail pull-down
small xinv_n nfet_01v8 0.42 33.5 $nfet_row
small xoff_tail nfet_01v8 2 40.5 $nfet_row
tie_source 33.5 $nfet_row
tie_source 40.5 $nfet_row
rect locali 34.3 [expr {$nfet_row - 0.1}] 39.7 [expr {$nfet_row + 0.1}]

# pfets: inverter, mirror and gate-level pulls
small xinv_p pfet_01v8 0.84 33.5 $pfet_row
small xoff_mirror pfet_01v8 1 37.0 $pfet_row
small xoff_gate pfet_01v8 1 40.5 $pfet_row
foreach x {33.5 37.0 40.5} {
    tie_source $x $pfet_row
}
foreach x1 {34.3 37.8} x2 {36.2 39.7} {
    rect locali $x1 [expr {$pfet_row - 0.1}] $x2 [expr {$pfet_row + 0.1}]
}

# en to every gate but the pull-down's
set en_pfet_y 47.95
set en_nfet_y 57.5
gate_up 33.5 $pfet_row 0.84 $en_pfet_y
gate_up 37.0 $pfet_row 1 $en_pfet_y
gate_up 40.5 $pfet_row 1 $en_pfet_y
hline metal2 $track_en 40.63 $en_pfet_y
gate_up 33.5 $nfet_row 0.42 $en_nfet_y
hline metal2 $track_en 33.63 $en_nfet_y
vline metal3 $track_en 0 [expr {$en_nfet_y + 0.15}]
drop $track_en $en_pfet_y
drop $track_en $en_nfet_y
label_port en metal3 [expr {$track_en - 0.3}] 0 [expr {$track_en + 0.3}] 1.0

# en_b from both inverter drains to the pull-down's gate
set en_b_y 58.3
strip_via 33.72 $pfet_row
strip_via 33.72 $nfet_row
hline metal2 33.72 [expr {$track_en_b + 0.3}] $pfet_row
hline metal2 33.72 [expr {$track_en_b + 0.3}] $nfet_row
vline metal3 $track_en_b [expr {$pfet_row - 0.15}] [expr {$en_b_y + 0.15}]
drop $track_en_b $pfet_row
drop $track_en_b $nfet_row
drop $track_en_b $en_b_y
gate_up 40.5 $nfet_row 2 $en_b_y
hline metal2 $track_en_b 40.63 $en_b_y

# mode switch between the follower and the NMOS array: iref on the odd
# strips, ref2 on the even ones, lp on the gates
# The generator puts the gate contacts of alternate fingers at the top and
# the bottom, so two bars take them to one joint beside the ring.
set mode_x 28.0
set mode_y 50.0
device xlp sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 8 botc 0} $mode_x $mode_y

proc mode_strip {k} {
    return [expr {$::mode_x - 1.92 + 0.48 * $k}]
}

set mode_bus [dict create ref2 [expr {$mode_y - 0.9}] iref [expr {$mode_y + 0.9}]]
for {set k 0} {$k <= 8} {incr k} {
    strip_via [mode_strip $k] [dict get $mode_bus [expr {$k % 2 ? "iref" : "ref2"}]]
}
hline metal2 [expr {[mode_strip 1] - 0.2}] [expr {$track_iref + 0.3}] [dict get $mode_bus iref]
hline metal2 [expr {[mode_strip 0] - 0.2}] [expr {$track_ref2 + 0.3}] [dict get $mode_bus ref2]
drop $track_iref [dict get $mode_bus iref]
drop $track_ref2 [dict get $mode_bus ref2]

set mode_joint [expr {$mode_x + 3.1}]
rect metal1 [expr {$mode_x - 1.825}] [expr {$mode_y - 2.39}] [expr {$mode_joint + 0.2}] [expr {$mode_y - 2.16}]
rect metal1 [expr {$mode_x - 1.345}] [expr {$mode_y + 2.16}] [expr {$mode_joint + 0.2}] [expr {$mode_y + 2.39}]
rect metal1 [expr {$mode_joint - 0.2}] [expr {$mode_y - 2.39}] [expr {$mode_joint + 0.2}] [expr {$mode_y + 2.39}]
via via1 $mode_joint $mode_y
hline metal2 $mode_joint [expr {$track_lp + 0.3}] $mode_y
drop $track_lp $mode_y

# its ring to the follower's, which is tied to vss
rect locali 29.4 40.3 29.8 [expr {$mode_y - 2.7}]

vline metal3 $track_lp 0 [expr {$mode_y + 0.15}]
label_port lp metal3 [expr {$track_lp - 0.3}] 0 [expr {$track_lp + 0.3}] 1.0
vline metal3 $track_iref 0 [expr {[dict get $array_bus iref] + 0.15}]
label_port iref metal3 [expr {$track_iref - 0.3}] 0 [expr {$track_iref + 0.3}] 1.0
vline metal3 $track_ref2 [expr {[dict get $mode_bus ref2] - 0.15}] [expr {[dict get $array_bus ref2] + 0.15}]

# pull-down: tail_g at its drain, vss at its source
strip_via 40.72 55.5
hline metal2 40.72 [expr {$track_tail_g + 0.3}] 55.5
drop $track_tail_g 55.5
strip_via 40.28 56.5
hline metal2 40.28 [lindex $vss_spine 1] 56.5

# pulls: pmos_gate and gate_cm at the drains, vdd at the sources
strip_via 37.22 45.7
rect metal2 37.04 44.15 37.4 45.83
hline metal2 37.04 [expr {$track_pmos_gate + 0.3}] 44.3
vline metal3 $track_pmos_gate 44.15 [expr {[dict get $array_bus pmos_gate] + 0.15}]
drop $track_pmos_gate 44.3
strip_via 40.72 45.7
hline metal2 40.72 [expr {$track_gate_cm + 0.3}] 45.7
drop $track_gate_cm 45.7
strip_via 36.78 46.3
hline metal2 36.78 [lindex $vdd_spine 1] 46.3

# rails, with vdd and vss pins at the ends of their spines

rect metal3 [lindex $vdd_spine 0] [expr {$vdd_tie_y - 0.3}] [lindex $vdd_spine 1] $height
foreach y [list $vdd_tie_y 46.3] {
    drop [expr {([lindex $vdd_spine 0] + [lindex $vdd_spine 1]) / 2.0}] $y
}
label_port vdd metal3 [lindex $vdd_spine 0] [expr {$height - 1.0}] [lindex $vdd_spine 1] $height

rect metal3 [lindex $vss_spine 0] 0 [lindex $vss_spine 1] [expr {$height - 1.0}]
foreach y [list 1.5 $vss_tie_y 56.5] {
    drop [expr {([lindex $vss_spine 0] + [lindex $vss_spine 1]) / 2.0}] $y
}
label_port vss metal3 [lindex $vss_spine 0] 0 [lindex $vss_spine 1] 1.0

# MIMs on the outer edge, bottom plates on the vss spine

set mim_left 49.5
proc mim {name side y} {
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] [expr {$::mim_left + $side / 2.0 + 0.93}] $y
}
mim xc_sense 15.7 10.05
mim xc_tail 22.2 31.3
mim xc_gate1 22.2 55.8
mim xc_gate2 22.2 80.3

# top plates in metal4 from their nets' tracks
foreach y {6.8 31.3 80.3} x [list $sense_end $track_tail_g $track_gate_cm] {
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.4}] 56.0 [expr {$y + 0.4}]
}
via via3 $track_tail_g 31.3 0.4 0.4
via via3 $track_gate_cm 80.3 0.4 0.4
rect metal4 54.0 66.0 58.0 70.0

write_layout bias
