# Drawn LO buffer, from the kit's Magic device generators (make layout writes
# build/layout/lo_buffer.gds). Units are um, x = 0 on the buffer's axis, y = 0 at
# the edge that faces the core.

drc off
snap internal
cellname rename (UNNAMED) lo_buffer

source [file join [file dirname [info script]] draw.tcl]

# The two chains are mirror images: u is the distance from the axis and s the
# side (-1 for the lo_gp chain, 1 for lo_gn). Each stage is an inverter whose
# nfet and pfet face each other across the outer well edge, with stage 3 at the
# bottom over the coupling capacitors. Every device of a row has one end of its
# diffusion on a common line and its gate contact just beyond it. The drains
# meet a metal2 bar, the node, beside the contacts, and the sources run in
# metal1 to the row's tap strip and supply rail on the far side.

proc at {s u} {
    return [expr {$s * $u}]
}

# One finger, gate contacted at one end only: above the diffusion when dir
# is 1, below it (the device upside down) when dir is -1. edge is the
# diffusion's end on the contact side.
proc fet {name type w x edge {dir 1} {contacts {}}} {
    device $name $type [concat [list w $w l 0.15 nf 1 guard 0 botc 0] $contacts] $x [expr {$edge - $dir * $w / 2.0}] [expr {$dir < 0 ? "flip" : ""}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set scale [expr {[cif scale out] * 1.0}]
    set beyond [expr {[string match *pfet* $type] ? 0.505 : 0.46}]
    set dx [expr {$x - ($x1 + $x2) / 2.0 * $scale}]
    if {$dir > 0} {
        set dy [expr {$edge + $beyond - $y2 * $scale}]
    } else {
        set dy [expr {$edge - $beyond - $y1 * $scale}]
    }
    move [grid $dx]um [grid $dy]um
    select clear
}

proc hbar {layer y x1 x2 {half 0.14}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vbar {layer x y1 y2 {half 0.14}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# horizontal substrate tap strip with its metal1, from the kit's own procedure
proc ptap {y x1 x2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    setbox [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    sky130::subconn_draw
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# vertical n-well tap, its li alone or with metal1 over it
proc ntap {x y1 y2 {metal 1}} {
    rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect nsd [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    if {$metal} {
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
        vbar metal1 $x $y1 $y2 0.15
    }
}

# floorplan, core edge upward

set y_cap 11.0
set y_gate_res 35.0
set u_gate_res 11.2

# columns, distance from the axis: the pair pfets in a well shared by both
# chains on the axis, the nfets in a band outside it, the stage pfets in an
# outer well
set u_pair_p 1.1
set u_pair_n 2.4
set u_pull 3.4
set u_stage_n 4.4
set u_stage_p 5.75
set u_gap [expr {($u_stage_n + $u_stage_p) / 2.0}]
set u_lo_in 6.5
set u_link 0.5
set u_plate 2.9
set u_vddl 8.6
set u_vdd 9.2
array set u_tie [list vddl $u_vddl vdd $u_vdd]
array set u_spine {vss 16.3 vdd 17.3 vddl 18.3}
set u_mim 20.0
set band_in 2.0
set band_out 4.8
set tap_out 4.5
set inner_well 1.645
set outer_well 5.205

# rows, with the widths of netlist/lo_buffer.sp
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
array set width {
    pull 0.42
    n1 2.56 p1 4.64 na1 0.47 pa1 1.61
    n2 2.01 p2 4.68
    n3 7.48 p3 10.29 na3 1.84 pa3 1.82
}
set p3_fingers 2

# Rows 2 and 3 have their gate contacts above the devices and their sources
# run down to the rail below; row 1 is upside down, so that the gp1 and gn1
# bars sit just above row 2's gates.
array set dir {1 -1 2 1 3 1}
set rail(3) 23.0
set edge(3) [expr {$rail(3) + 0.8 + max($width(n3), $width(p3), $width(na3), $width(pa3))}]
set rail(2) [expr {$edge(3) + 1.0}]
set edge(2) [expr {$rail(2) + 0.8 + max($width(n2), $width(p2))}]
set edge(1) [expr {$edge(2) + 1.5}]
set rail(1) [expr {$edge(1) + 0.8 + max($width(n1), $width(p1), $width(na1), $width(pa1))}]

# above the chains: gate_cm, the LO inputs' turn toward stage 1, and the
# header with the enable logic over it
set y_gcm [expr {$rail(1) + 1.2}]
set y_lo [expr {$y_gcm + 2.5}]
set y_header [expr {$y_lo + 28.5}]
set header_vddl [expr {$y_header - 24}]
set header_vdd [expr {$y_header + 24}]
set y_logic [expr {$y_header + 27.5}]

# The node bar crosses every drain strip of its row near the contact side,
# and the gate contacts and their straps lie just beyond it.
proc bar_y {row} {
    return [expr {$::edge($row) - $::dir($row) * 0.21}]
}
proc pad_y {row} {
    return [expr {$::edge($row) + $::dir($row) * 0.3}]
}
proc gate_strap {s u1 u2 row} {
    set e $::edge($row)
    set d $::dir($row)
    rect metal1 [at $s [expr {$u1 - 0.145}]] [expr {$e + $d * 0.16}] [at $s [expr {$u2 + 0.145}]] [expr {$e + $d * 0.435}]
}

# drain: via1 on the strip at the bar; source: the strip on to the rail
proc drain {s u row} {
    via via1 [at $s $u] [bar_y $row] 0 0 v
}
proc source {s u row w} {
    set x [at $s $u]
    set far [expr {$::edge($row) - $::dir($row) * ($w - 0.05)}]
    rect metal1 [expr {$x - 0.115}] $::rail($row) [expr {$x + 0.115}] $far
}

# Rows 1 and 2 keep their source metal off the node: each source's metal1
# stops 0.5 um short of the bar (a short device's source is led out on li
# past its far end). The drains keep metal1 over their whole strip, because a
# drain contacted only at the bar would carry its current along the li strip,
# about 110 ohm in effect on the 4.7 um stage PMOS, which the
# capacitance-only extraction would not see.
proc trimmed_source {s u row w} {
    set x [at $s $u]
    set e $::edge($row)
    set d $::dir($row)
    if {$w > 1.0} {
        rect mcon [expr {$x - 0.085}] [expr {$e - $d * ($w - 0.12)}] [expr {$x + 0.085}] [expr {$e - $d * 0.56}]
        rect metal1 [expr {$x - 0.115}] $::rail($row) [expr {$x + 0.115}] [expr {$e - $d * 0.5}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$e - $d * 0.2}] [expr {$x + 0.085}] [expr {$e - $d * ($w + 0.5)}]
        rect mcon [expr {$x - 0.085}] [expr {$e - $d * ($w + 0.25)}] [expr {$x + 0.085}] [expr {$e - $d * ($w + 0.42)}]
        rect metal1 [expr {$x - 0.115}] $::rail($row) [expr {$x + 0.115}] [expr {$e - $d * ($w + 0.19)}]
    }
}

# One device of a chain row at u, its drain on the strip toward side d of
# its centre (-1 inward, 1 outward) and its source on the other. The
# generator draws its drain on the left strip.
proc chain_fet {name type w s u row d} {
    set contacts {}
    if {$row < 3} {
        if {$s * $d > 0} {
            set contacts {viasrc 100 viadrn 0}
        } else {
            set contacts {viadrn 100 viasrc 0}
        }
    }
    fet $name $type $w [at $s $u] $::edge($row) $::dir($row) $contacts
    drain $s [expr {$u + $d * 0.22}] $row
    if {$row < 3} {
        trimmed_source $s [expr {$u - $d * 0.22}] $row $w
    } else {
        source $s [expr {$u - $d * 0.22}] $row $w
    }
}

proc chain {s leg input supply} {
    global nfet pfet width u_pair_p u_pair_n u_pull u_stage_n u_stage_p u_gap
    global u_link u_plate u_vddl u_vdd u_lo_in rail band_in band_out tap_out p3_fingers header_vddl u_tie

    # row 1: stage 1, its pull and its half of the first pair
    chain_fet xpa1$leg $pfet $width(pa1) $s $u_pair_p 1 -1
    chain_fet xna1$leg $nfet $width(na1) $s $u_pair_n 1 -1
    chain_fet xoff_1$leg $nfet $width(pull) $s $u_pull 1 1
    chain_fet xn1$leg $nfet $width(n1) $s $u_stage_n 1 1
    chain_fet xp1$leg $pfet $width(p1) $s $u_stage_p 1 -1

    # row 2: stage 2 and its pull
    chain_fet xoff_2$leg $nfet $width(pull) $s $u_pull 2 1
    chain_fet xn2$leg $nfet $width(n2) $s $u_stage_n 2 1
    chain_fet xp2$leg $pfet $width(p2) $s $u_stage_p 2 -1

    # row 3: stage 3 (the pfet in fingers of one width bin), its pull and the
    # second pair
    chain_fet xpa$leg $pfet $width(pa3) $s $u_pair_p 3 -1
    chain_fet xna$leg $nfet $width(na3) $s $u_pair_n 3 -1
    chain_fet xoff_3$leg $nfet $width(pull) $s $u_pull 3 1
    chain_fet xn3$leg $nfet $width(n3) $s $u_stage_n 3 1
    for {set finger 0} {$finger < $p3_fingers} {incr finger} {
        chain_fet xp3$leg$finger $pfet $width(p3) $s [expr {$u_stage_p + $finger}] 3 -1
    }

    # node bars
    set last [expr {$u_stage_p - 0.22}]
    foreach row {1 2 3} far [list $last $last [expr {$last + $p3_fingers - 1}]] near [list $u_link [expr {$u_pull + 0.22}] $u_link] {
        hbar metal2 [bar_y $row] [at $s [expr {$near - 0.18}]] [at $s [expr {$far + 0.18}]]
    }

    # stage gates: stage 1's from its LO input beside the stage, the others
    # from the bar of the stage before
    gate_strap $s $u_stage_n [expr {$u_lo_in + 0.035}] 1
    gate_strap $s $u_stage_n $u_stage_p 2
    gate_strap $s $u_stage_n [expr {$u_stage_p + $p3_fingers - 1}] 3
    via via1 [at $s $u_lo_in] [pad_y 1]
    foreach row {2 3} {
        via via1 [at $s $u_gap] [pad_y $row]
    }
    foreach from {1 2} to {2 3} {
        vbar metal2 [at $s $u_gap] [pad_y $to] [bar_y $from]
    }

    # pair gates, strapped across the inner well edge
    gate_strap $s $u_pair_p $u_pair_n 1
    gate_strap $s $u_pair_p $u_pair_n 3

    # rails: the tap strip and vss under the nfets, and the stage pfets' supply
    # rail out to its tie, the vddl collector
    foreach row {1 2 3} {
        ptap $rail($row) [at $s $band_in] [at $s $tap_out]
        hbar metal1 $rail($row) [at $s $band_in] [at $s $band_out] 0.15
        hbar metal1 $rail($row) [at $s [expr {$u_stage_p + 0.1}]] [at $s [expr {$u_tie($supply) + 0.18}]] 0.15
        via via1 [at $s $u_tie($supply)] $rail($row) 0 0 v
    }
    vbar metal2 [at $s $u_vddl] [expr {$rail(3) - 0.18}] [expr {$header_vddl + 0.14}]
}

chain -1 p lo_n vddl
chain 1 n lo_p vddl

# cross-coupling at stage 3: the lo_gp side reaches the lo_gn pair on metal2
# and the lo_gn side reaches the lo_gp pair on metal3, so the two cross
# without touching
set u_strap [expr {($u_pair_p + $u_pair_n) / 2.0}]
set low [expr {min([bar_y 3], [pad_y 3])}]
set high [expr {max([bar_y 3], [pad_y 3])}]
vbar metal2 -$u_link [expr {$low - 0.14}] [expr {$high + 0.14}]
hbar metal2 [pad_y 3] -[expr {$u_link + 0.14}] $u_strap
via via1 $u_strap [pad_y 3]
via via2 $u_link [bar_y 3]
vbar metal3 $u_link [expr {$low - 0.2}] [expr {$high + 0.2}] 0.2
hbar metal3 [pad_y 3] [expr {$u_link + 0.2}] -$u_strap 0.2
via via1 -$u_strap [pad_y 3]
via via2 -$u_strap [pad_y 3]

# Stage 1's pair crosses once, at right angles: gp1 runs across the axis on
# the lo_gn pair's gate strap, and gn1 passes under it on metal2 below the row.
set y_cross [expr {[pad_y 1] - 0.5}]
vbar metal2 -$u_link [expr {[pad_y 1] - 0.14}] [expr {[bar_y 1] + 0.14}]
via via1 -$u_link [pad_y 1]
rect metal1 -[expr {$u_link + 0.145}] [expr {$edge(1) - 0.435}] $u_pair_p [expr {$edge(1) - 0.16}]
vbar metal2 $u_link [expr {$y_cross - 0.14}] [expr {[bar_y 1] + 0.14}]
hbar metal2 $y_cross -[expr {$u_strap + 0.14}] [expr {$u_link + 0.14}]
vbar metal2 -$u_strap [expr {$y_cross - 0.14}] [pad_y 1]
via via1 -$u_strap [pad_y 1]

# wells and their taps; the axis well is tapped at its foot
set well_low [expr {$rail(3) - 0.5}]
set well_high [expr {$rail(1) + 0.5}]
set y_tie 21.9
rect nwell -$inner_well $well_low $inner_well $well_high
ntap 0 [expr {$well_low + 0.3}] [expr {$well_high - 0.3}] 0
rect li -0.085 [expr {$y_tie - 0.2}] 0.085 [expr {$well_low + 0.4}]
via mcon 0 $y_tie
via via1 0 $y_tie
hbar metal2 $y_tie -$u_vdd $u_vdd
foreach s {-1 1} {
    rect nwell [at $s $outer_well] $well_low [at $s [expr {$u_vdd + 0.4}]] $well_high
    ntap [at $s $u_vdd] [expr {$well_low + 0.3}] [expr {$well_high - 0.3}]
    vbar metal1 [at $s $u_vdd] [expr {$y_tie - 0.2}] [expr {$well_low + 0.4}] 0.15
    via via1 [at $s $u_vdd] $y_tie
}

# pair pfets' vddl rails on the axis, fed down the axis on metal4
foreach row {1 3} {
    hbar metal1 $rail($row) -[expr {$u_pair_p + 0.35}] [expr {$u_pair_p + 0.35}] 0.15
    stack metal4 0 $rail($row)
    rect metal3 -0.25 [expr {$rail($row) - 0.25}] 0.25 [expr {$rail($row) + 0.25}]
}

# gp3 and gn3 down to the bottom plates
set y_drop 22.55
foreach s {-1 1} {
    set x [at $s $u_plate]
    vbar metal2 $x $y_drop [bar_y 3]
    via via2 $x $y_drop
    vbar metal3 $x 20.5 [expr {$y_drop + 0.165}] 0.3
}

# pull gates on en_b, one metal4 line a side up to the enable logic
# Rows 1 and 2 share one via stack halfway between their gates, which keeps
# its landings away from the node bars.
set ct_en_b $y_logic
set y_pulls [expr {([pad_y 1] + [pad_y 2]) / 2.0}]
foreach s {-1 1} {
    set x [at $s $u_pull]
    foreach y [list [pad_y 3] $y_pulls] {
        stack metal4 $x $y
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    vbar metal1 $x [pad_y 2] [pad_y 1] 0.115
    vbar metal4 $x [expr {[pad_y 3] - 0.3}] [expr {$ct_en_b + 0.3}] 0.3
    via via3 $x $ct_en_b
}

# vss: every tap strip out to the spine and on to the vddl capacitors' bottom plates
set u_vss_tie 4.6
foreach s {-1 1} {
    foreach row {1 2 3} {
        via via1 [at $s $u_vss_tie] $rail($row)
        via via2 [at $s $u_vss_tie] $rail($row)
        hbar metal3 $rail($row) [at $s [expr {$u_vss_tie - 0.2}]] [at $s 20.6] 0.2
    }
}

# vdd: the outer well taps out to the spine
set y_vdd_ties [list [expr {($rail(3) + $edge(3)) / 2.0}] [expr {($edge(1) + $rail(1)) / 2.0}]]
foreach s {-1 1} {
    foreach y $y_vdd_ties {
        via via1 [at $s $u_vdd] $y
        via via2 [at $s $u_vdd] $y
        hbar metal3 $y [at $s [expr {$u_vdd - 0.2}]] [at $s [expr {$u_spine(vdd) + 0.3}]] 0.2
    }
}

# vddl: the outer collectors out to the vddl spines
set y_vddl_tie [expr {($rail(2) + $edge(2)) / 2.0}]
foreach s {-1 1} {
    via via2 [at $s $u_vddl] $y_vddl_tie
    hbar metal3 $y_vddl_tie [at $s [expr {$u_vddl - 0.2}]] [at $s [expr {$u_spine(vddl) + 0.3}]] 0.2
}

# chain node labels, on their bars
foreach s {-1 1} chain {p n} {
    foreach row {1 2 3} {
        set x [at $s [expr {$u_stage_n + 0.22}]]
        label_port g$chain$row metal2 [expr {$x - 0.1}] [expr {[bar_y $row] - 0.1}] [expr {$x + 0.1}] [expr {[bar_y $row] + 0.1}] 0
    }
}

# coupling capacitors at the core edge, top plates on the LO pins, and the
# gate resistors outside the chains, joined above them by gate_cm
foreach side {-1 1} cap {xcp xcn} res {xrgp xrgn} pin {lo_gp lo_gn} {
    device $cap sky130_fd_pr__cap_mim_m3_1 {w 10 l 19.6} [at $side 6.53] $y_cap
    if {$side < 0} {
        select cell $cap
        sideways
        select clear
    }
    set x [at $side 1.1]
    rect metal4 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 1.6
    label_port $pin metal4 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 1.0

    set x [at $side $u_gate_res]
    device $res sky130_fd_pr__res_high_po_0p69 {w 0.69 l 20 nx 1} $x $y_gate_res
    # the foot reaches the top plate inside its edge, clear of the bottom
    # plate's contact strip on the outer side
    set foot [expr {$y_gate_res - 11.0}]
    set landing [at $side 10.1]
    stack metal4 $x $foot
    rect metal3 [expr {$x - 0.25}] [expr {$foot - 0.25}] [expr {$x + 0.25}] [expr {$foot + 0.25}]
    rect metal4 [expr {$x + $side * 0.35}] [expr {$foot - 0.35}] [expr {$landing - $side * 0.35}] [expr {$foot + 0.35}]
    rect metal4 [expr {$landing - 0.35}] 20.0 [expr {$landing + 0.35}] [expr {$foot + 0.35}]
}
set head [expr {$y_gate_res + 11.0}]
foreach side {-1 1} {
    vbar metal1 [at $side $u_gate_res] [expr {$head - 0.5}] [expr {$y_gcm + 0.5}] 0.3
}
hbar metal1 $y_gcm -$u_gate_res $u_gate_res 0.5
label_port gate_cm metal1 -0.5 [expr {$y_gcm - 0.5}] 0.5 [expr {$y_gcm + 0.5}]

# LO inputs from the top edge on metal4, turned in above gate_cm and dropped on
# metal2 to stage 1
set y_pads [expr {$y_logic + 11.0}]
foreach s {-1 1} pin {lo_n lo_p} {
    set x [at $s 12.0]
    rect metal4 [expr {$x - 0.4}] [expr {$y_lo - 0.4}] [expr {$x + 0.4}] $y_pads
    rect metal4 $x [expr {$y_lo - 0.4}] [at $s [expr {$u_lo_in - 0.3}]] [expr {$y_lo + 0.4}]
    via via3 [at $s $u_lo_in] $y_lo
    via via2 [at $s $u_lo_in] $y_lo
    rect metal3 [at $s [expr {$u_lo_in - 0.25}]] [expr {$y_lo - 0.25}] [at $s [expr {$u_lo_in + 0.25}]] [expr {$y_lo + 0.25}]
    vbar metal2 [at $s $u_lo_in] [pad_y 1] $y_lo
    label_port $pin metal4 [expr {$x - 0.4}] [expr {$y_pads - 1.0}] [expr {$x + 0.4}] $y_pads
}

# supply header on the axis above the chains, 8 fingers of 50 um: sources on
# the even strips, drains on the odd ones, metal2 bars across every 16 um
device xheader sky130_fd_pr__pfet_01v8_hvt {w 50 l 0.15 nf 8} 0 $y_header
set bars {-24 vddl -8 vdd 8 vddl 24 vdd}
foreach {dy net} $bars {
    set y [expr {$y_header + $dy}]
    set first [expr {$net eq "vdd" ? 0 : 1}]
    for {set k $first} {$k <= 8} {incr k 2} {
        via via1 [expr {($k - 4) * 0.48}] $y 0 0 v
    }
    hbar metal2 $y -2.1 2.1
}
hbar metal2 $header_vddl -[expr {$u_vddl + 0.14}] [expr {$u_vddl + 0.14}]
via via2 0 $header_vddl
via via3 0 $header_vddl
rect metal3 -0.25 [expr {$header_vddl - 0.25}] 0.25 [expr {$header_vddl + 0.25}]
vbar metal4 0 [expr {$rail(3) - 0.3}] [expr {$header_vddl + 0.3}] 0.3
hbar metal2 $header_vdd -[expr {$u_spine(vdd) + 0.2}] [expr {$u_spine(vdd) + 0.2}]

# gate contacts at both ends, joined outside the ring on the right
set gate_low [expr {$y_header - 25.435}]
set gate_high [expr {$y_header + 25.435}]
rect metal1 -1.825 $gate_low 3.33 [expr {$gate_low + 0.23}]
rect metal1 -1.345 [expr {$gate_high - 0.23}] 3.33 $gate_high
rect metal1 3.1 $gate_low 3.33 $gate_high

# the ring, tapped to vdd on its left side
rect mcon -2.575 [expr {$y_header - 25.0}] -2.405 [expr {$y_header + 25.0}]
rect metal1 -2.635 [expr {$y_header - 25.03}] -2.345 [expr {$y_header + 25.03}]
via via1 -2.49 $header_vdd 0 0 v

# enable logic and soft start above the header, small devices in their own
# rings, their terminals dropped on metal2 to metal3 tracks
proc lift {x y} {
    via via2 $x $y
    via via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# metal2 from a via1 at (x, from) down or up to a track at y
proc drop {x from y} {
    rect metal2 [expr {$x - 0.14}] $from [expr {$x + 0.14}] $y
    via via2 $x $y
}

# One single-finger device at (x, y), its source on the side sx (-1 or 1),
# strapped to its guard ring, which carries metal1 on that side and lands on
# the track tap.
proc unit {name type w sx x y gate drain tap} {
    set ring [expr {$sx < 0 ? "viagl" : "viagr"}]
    device $name $type [list w $w l 0.15 nf 1 $ring 100] $x $y
    set half [expr {$w / 2.0}]
    set xs [expr {$x + $sx * 0.22}]
    set xd [expr {$x - $sx * 0.22}]
    set xr [expr {$x + $sx * 0.79}]

    # gate up from the top contact; the unused bottom contact is grown to the
    # metal1 minimum area
    rect metal1 [expr {$x - 0.115}] [expr {$y + $half + 0.2}] [expr {$x + 0.115}] $gate
    stack metal3 $x $gate
    rect metal1 [expr {$x - 0.145}] [expr {$y - $half - 0.5}] [expr {$x + 0.145}] [expr {$y - $half - 0.2}]

    # ring down to its track
    set ring_y [grid [expr {$y - $half - 0.45}]]
    via via1 $xr $ring_y 0 0 v
    drop $xr $ring_y $tap

    rect metal1 $xs [expr {$y - 0.15}] [expr {$xr + $sx * 0.115}] [expr {$y + 0.15}]
    via via1 $xd $y
    drop $xd $y $drain
}

foreach {net dy} {en_b 0 header_g 0.9 soft 1.8 vss 2.7 vddl 3.6 vdd 4.5} {
    set ct($net) [expr {$y_logic + $dy}]
}
set ctt(en_b) [expr {$y_logic + 9.2}]
set ctt(en) [expr {$y_logic + 10.1}]
set y_rowt [expr {$y_logic + 6.8}]

unit xinv_n $nfet 0.42 -1 -10.0 $y_rowt $ctt(en) $ct(en_b) $ct(vss)
unit xinv_p $pfet 0.84 -1 -6.0 $y_rowt $ctt(en) $ct(en_b) $ct(vdd)
unit xoff_l $nfet 1.0 -1 -2.5 $y_rowt $ctt(en_b) $ct(vddl) $ct(vss)
unit xsoft_dn $nfet 0.42 1 3.0 $y_rowt $ctt(en) $ct(soft) $ct(vss)
unit xsoft_up $pfet 0.84 1 7.0 $y_rowt $ctt(en) $ct(header_g) $ct(vdd)

# header gate up to its track
rect metal1 3.1 $gate_high 3.33 $ct(header_g)
stack metal3 3.215 $ct(header_g)

via via2 -8.0 $ct(en_b)
drop -8.0 $ct(en_b) $ctt(en_b)
track $ctt(en_b) -8.2 -2.3
track $ctt(en) -10.2 7.2
label_port en metal3 -10.2 [expr {$ctt(en) - 0.2}] 7.2 [expr {$ctt(en) + 0.2}]

track $ct(en_b) -10.2 [expr {$u_pull + 0.2}]
track $ct(header_g) -19.3 21.3
track $ct(soft) 2.58 29.5
track $ct(vss) -[expr {$u_mim + 0.7}] $u_spine(vss)
track $ct(vddl) -$u_spine(vddl) $u_spine(vddl)
track $ct(vdd) -$u_spine(vdd) $u_spine(vdd)
label_port en_b metal3 -1.0 [expr {$ct(en_b) - 0.2}] 1.0 [expr {$ct(en_b) + 0.2}] 0
label_port header_g metal3 8.0 [expr {$ct(header_g) - 0.2}] 10.0 [expr {$ct(header_g) + 0.2}] 0

# spines, metal4 at both sides
set spine_low [expr {$rail(3) - 0.3}]
foreach side {-1 1} {
    foreach net {vss vdd vddl} {
        set x [at $side $u_spine($net)]
        rect metal4 [expr {$x - 0.3}] $spine_low [expr {$x + 0.3}] [expr {$ct(vdd) + 0.3}]
        via via3 $x $ct($net)
    }
    foreach row {1 2 3} {
        via via3 [at $side $u_spine(vss)] $rail($row)
    }
    foreach y $y_vdd_ties {
        via via3 [at $side $u_spine(vdd)] $y
    }
    via via3 [at $side $u_spine(vddl)] $y_vddl_tie
    lift [at $side $u_spine(vdd)] $header_vdd
}
label_port vss metal4 [expr {$u_spine(vss) - 0.3}] [expr {$ct(vdd) - 0.7}] [expr {$u_spine(vss) + 0.3}] [expr {$ct(vdd) + 0.3}]
label_port vdd metal4 [expr {$u_spine(vdd) - 0.3}] [expr {$ct(vdd) - 0.7}] [expr {$u_spine(vdd) + 0.3}] [expr {$ct(vdd) + 0.3}]
label_port vddl metal4 -0.3 45.0 0.3 46.0 0

# vddl capacitors beside the rows, the left one mirrored so that both bottom
# plate contacts face out; their bottom plates take the vss lines
set y_vddl_cap 37.0
foreach side {-1 1} name {xc_vddl2 xc_vddl} {
    device $name sky130_fd_pr__cap_mim_m3_1 {w 30 l 30} [at $side [expr {$u_mim + 15.93}]] $y_vddl_cap
    if {$side < 0} {
        select cell $name
        sideways
        select clear
    }
    rect metal4 [at $side 18.0] [expr {$y_vddl_cap - 0.5}] [at $side 20.8] [expr {$y_vddl_cap + 0.5}]
}

# soft-start capacitor at the top left, its resistor at the top right
set y_soft_cap [expr {$y_logic - 1.3}]
device xc_soft sky130_fd_pr__cap_mim_m3_1 {w 22.2 l 22.2} [expr {-$u_mim - 12.63}] $y_soft_cap
select cell xc_soft
sideways
select clear
via via3 -19.1 $ct(header_g)
rect metal4 -21.2 [expr {$ct(header_g) - 0.4}] -18.93 [expr {$ct(header_g) + 0.4}]

# eight segments in series, 50 kohm with their heads
set soft_length 12.145
set y_soft_res [expr {$y_logic + 1.115}]
set x_soft_res [expr {$u_mim + 5.215}]
device xr_soft sky130_fd_pr__res_high_po_0p69 [list w 0.69 l $soft_length nx 8] $x_soft_res $y_soft_res
proc segment_x {i} {
    return [expr {$::x_soft_res + ($i - 3.5) * 1.17}]
}
set half [expr {$soft_length / 2.0}]
foreach i {0 1 2 3 4 5 6} {
    set end [expr {$i % 2 ? $y_soft_res + $half + 1.3125 : $y_soft_res - $half - 2.0525}]
    rect metal1 [expr {[segment_x $i] - 0.295}] $end [expr {[segment_x [expr {$i + 1}]] + 0.295}] [expr {$end + 0.74}]
}
set contact [expr {$y_soft_res + $half + 1.0025}]
foreach i {0 7} y [list $ct(header_g) $ct(soft)] {
    set x [segment_x $i]
    via via3 $x $y
    stack metal4 $x $contact
    rect metal3 [expr {$x - 0.25}] [expr {$contact - 0.25}] [expr {$x + 0.25}] [expr {$contact + 0.25}]
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $contact
}

write_layout lo_buffer
