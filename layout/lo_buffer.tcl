# Drawn LO buffer, from the kit's Magic device generators (make layout writes
# build/layout/lo_buffer.gds). Units are um, x = 0 on the buffer's axis, y = 0 at
# the edge that faces the core.

drc off
snap internal
cellname rename (UNNAMED) lo_buffer

source [file join [file dirname [info script]] draw.tcl]

# The two chains are drawn by one procedure in mirror image: u is the distance
# from the axis and s the side (-1 for the lo_gp chain, 1 for lo_gn). Rows of
# devices send their gates up and their sources, drains and taps down on
# metal2, and metal3 tracks run along the channels between the rows.

proc at {s u} {
    return [expr {$s * $u}]
}

# via2 and via3 with a metal3 landing of the minimum area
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

# One single-finger device at (x, y), its source on the side sx (-1 or 1).
# The guard ring carries metal1 on that side and lands on the track tap.
# An nfet's source, or a pfet's on vdd, is strapped to its ring; any other
# source drops to the track source.
proc unit {name type w sx x y gate drain tap {source {}}} {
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

    if {$source eq {}} {
        rect metal1 $xs [expr {$y - 0.15}] [expr {$xr + $sx * 0.115}] [expr {$y + 0.15}]
        via via1 $xd $y
        drop $xd $y $drain
    } else {
        set up [grid [expr {$y + $half - 0.13}]]
        set down [grid [expr {$y - $half + 0.13}]]
        via via1 $xs $up
        drop $xs $up $source
        via via1 $xd $down
        drop $xd $down $drain
    }
}

# stage 3 pfet, three fingers: drains on the inner strips 0 and 2, sources on
# 1 and 3; the gate contacts alternate ends, so a metal1 loop on the inner side
# joins them
proc stage3_pfet {name s u y gate drain source tap} {
    set ring [expr {$s < 0 ? "viagl" : "viagr"}]
    set x [at $s $u]
    device $name sky130_fd_pr__pfet_01v8 [list w 7.05 l 0.15 nf 3 $ring 100] $x $y
    set half 3.525
    for {set k 0} {$k <= 3} {incr k} {
        set strip [at $s [expr {$u + ($k - 1.5) * 0.48}]]
        if {$k % 2 == 0} {
            set from [expr {$y - $half + 0.13}]
            via via1 $strip $from
            drop $strip $from $drain
        } else {
            set from [expr {$y + $half - 0.13}]
            via via1 $strip $from
            drop $strip $from $source
        }
    }
    set side [expr {$u - 1.2}]
    set low [expr {$y - $half - 0.435}]
    set high [expr {$y + $half + 0.435}]
    rect metal1 [at $s [expr {$side - 0.115}]] $low [at $s [expr {$side + 0.115}]] $high
    rect metal1 [at $s [expr {$side - 0.115}]] $low [at $s [expr {$u + 0.625}]] [expr {$low + 0.23}]
    rect metal1 [at $s [expr {$side - 0.115}]] [expr {$high - 0.23}] [at $s [expr {$u + 0.145}]] $high
    rect metal1 [at $s [expr {$u - 0.115}]] $high [at $s [expr {$u + 0.115}]] $gate
    stack metal3 [at $s $u] $gate
    set ring_y [grid [expr {$y - $half - 0.45}]]
    set xr [at $s [expr {$u + 1.29}]]
    via via1 $xr $ring_y 0 0 v
    drop $xr $ring_y $tap
}

# floorplan, core edge upward

set y_cap 11.0
set y_gate_res 35.0
set y_row3 57.0
set y_row2 71.2
set y_row1 81.6
set y_header 94.3
set y_rowt 107.8
set y_top 112.0

# columns, distance from the axis
set u_pull 1.9
set u_pair_n 4.5
set u_jumper 6.1
set u_stage_n 7.7
set u_plate 8.5
set u_pair_p 10.755
set u_lo 12.0
set u_stage_p 14.765
array set u_spine {vss 16.3 vdd 17.3 vddl 18.3}
set u_mim 20.0

# channel tracks: below row 3, between rows, above row 1
array set c3 {node 49.0 vss 49.9 vddl 50.8 vdd 51.7}
array set c23 {cross_n 62.2 cross_p 63.1 en_b 64.0 node 64.9 vss 65.8 vddl 66.7 vdd 67.6}
array set c12 {en_b 74.8 node 75.7 vss 76.6 vddl 77.5 vdd 78.4}
array set c01 {cross_n 84.8 cross_p 85.7 lo 86.6 en_b 87.5}

# one chain, its pulls and its half of both cross-coupled pairs
proc chain {s leg input supply} {
    global u_pull u_pair_n u_jumper u_stage_n u_pair_p u_stage_p u_plate u_lo
    global y_row1 y_row2 y_row3 c3 c23 c12 c01
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set own [expr {$s < 0 ? "cross_p" : "cross_n"}]
    set far [expr {$s < 0 ? "cross_n" : "cross_p"}]

    # row 1: stage 1, its pull and pair
    unit xoff_1$leg $nfet 0.42 $s [at $s $u_pull] $y_row1 $c01(en_b) $c12(node) $c12(vss)
    unit xna1$leg $nfet 0.42 $s [at $s $u_pair_n] $y_row1 $c01($far) $c12(node) $c12(vss)
    unit xn1$leg $nfet 1.73 $s [at $s $u_stage_n] $y_row1 $c01(lo) $c12(node) $c12(vss)
    unit xpa1$leg $pfet 0.76 $s [at $s $u_pair_p] $y_row1 $c01($far) $c12(node) $c12(vdd) $c12(vddl)
    unit xp1$leg $pfet 3.76 $s [at $s $u_stage_p] $y_row1 $c01(lo) $c12(node) $c12(vdd) $c12($supply)

    # row 2: stage 2 and its pull
    unit xoff_2$leg $nfet 0.42 $s [at $s $u_pull] $y_row2 $c12(en_b) $c23(node) $c23(vss)
    unit xn2$leg $nfet 1.52 $s [at $s $u_stage_n] $y_row2 $c12(node) $c23(node) $c23(vss)
    unit xp2$leg $pfet 3.65 $s [at $s $u_stage_p] $y_row2 $c12(node) $c23(node) $c23(vdd) $c23($supply)

    # row 3: stage 3, its pull and pair
    unit xoff_3$leg $nfet 0.42 $s [at $s $u_pull] $y_row3 $c23(en_b) $c3(node) $c3(vss)
    unit xna$leg $nfet 1.96 $s [at $s $u_pair_n] $y_row3 $c23($far) $c3(node) $c3(vss)
    unit xn3$leg $nfet 7.15 $s [at $s $u_stage_n] $y_row3 $c23(node) $c3(node) $c3(vss)
    unit xpa$leg $pfet 3.39 $s [at $s $u_pair_p] $y_row3 $c23($far) $c3(node) $c3(vdd) $c3(vddl)
    stage3_pfet xp3$leg $s $u_stage_p $y_row3 $c23(node) $c3(node) $c3($supply) $c3(vdd)

    # node tracks, and the jumpers that carry nodes 1 and 3 up to the other
    # side's pair gates
    foreach y [list $c12(node) $c23(node) $c3(node)] {
        track $y [at $s [expr {$u_pull - 0.42}]] [at $s [expr {$u_stage_p + 0.45}]]
    }
    track $c01(lo) [at $s [expr {$u_stage_n - 0.2}]] [at $s [expr {$u_stage_p + 0.2}]]
    foreach from [list $c12(node) $c3(node)] to [list $c01($own) $c23($own)] {
        set x [at $s $u_jumper]
        via via2 $x $from
        drop $x $from $to
        track $to [at $s [expr {$u_jumper + 0.2}]] [at [expr {-$s}] [expr {$u_pair_p + 0.2}]]
    }

    # LO input from the top edge on metal4
    set x [at $s $u_lo]
    rect metal4 [expr {$x - 0.4}] $c01(lo) [expr {$x + 0.4}] $::y_top
    via via3 $x $c01(lo)
    label_port $input metal4 [expr {$x - 0.4}] [expr {$::y_top - 1.0}] [expr {$x + 0.4}] $::y_top
}

chain -1 p lo_n vddl
chain 1 n lo_p vddl

# enable inverse down the axis to the pull gates
rect metal2 -0.2 $c23(en_b) 0.2 $c01(en_b)
foreach y [list $c23(en_b) $c12(en_b)] {
    via via2 0 $y
    track $y -2.1 2.1
}
via via2 0 $c01(en_b)
track $c01(en_b) -13.2 2.1

# supply tracks under the rows, to the spines at both sides
foreach channel {c3 c23 c12} {
    track [set ${channel}(vdd)] -$u_spine(vdd) $u_spine(vdd)
    track [set ${channel}(vddl)] -$u_spine(vddl) $u_spine(vddl)
    track [set ${channel}(vss)] -[expr {$u_mim + 0.1}] [expr {$u_mim + 0.1}]
}

# supply header, 40 fingers on the axis: sources on the even strips, drains on
# the odd ones, the gate contacts alternating ends and joined on the right
device xheader sky130_fd_pr__pfet_01v8_hvt {w 10 l 0.15 nf 40 viagl 100} 0 $y_header
set header_vdd [expr {$y_header + 2.5}]
set header_vddl [expr {$y_header - 2.5}]
for {set k 0} {$k <= 40} {incr k} {
    via via1 [expr {($k - 20) * 0.48}] [expr {$k % 2 ? $header_vddl : $header_vdd}]
}
via via1 -10.17 $header_vdd 0 0 v
rect metal2 -$u_spine(vdd) [expr {$header_vdd - 0.4}] $u_spine(vdd) [expr {$header_vdd + 0.4}]
rect metal2 -$u_spine(vddl) [expr {$header_vddl - 0.4}] $u_spine(vddl) [expr {$header_vddl + 0.4}]
set gate_low [expr {$y_header - 5.435}]
set gate_high [expr {$y_header + 5.435}]
rect metal1 -9.505 $gate_low 10.16 [expr {$gate_low + 0.23}]
rect metal1 -9.025 [expr {$gate_high - 0.23}] 10.16 $gate_high
rect metal1 9.93 $gate_low 10.16 $gate_high

# soft start and enable logic above the header
array set ct {en_b 101.0 header_g 101.9 soft 102.8 vss 103.7 vddl 104.6 vdd 105.5}
array set ctt {en_b 110.2 en 111.1}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
unit xinv_n $nfet 0.42 -1 -10.0 $y_rowt $ctt(en) $ct(en_b) $ct(vss)
unit xinv_p $pfet 0.84 -1 -6.0 $y_rowt $ctt(en) $ct(en_b) $ct(vdd)
unit xoff_l $nfet 1.0 -1 -2.5 $y_rowt $ctt(en_b) $ct(vddl) $ct(vss)
unit xsoft_dn $nfet 0.42 1 3.0 $y_rowt $ctt(en) $ct(soft) $ct(vss)
unit xsoft_up $pfet 0.84 1 7.0 $y_rowt $ctt(en) $ct(header_g) $ct(vdd)

rect metal1 0.125 $gate_high 0.355 $ct(header_g)
stack metal3 0.24 $ct(header_g)
via via2 -8.0 $ct(en_b)
drop -8.0 $ct(en_b) $ctt(en_b)
track $ctt(en_b) -8.2 -2.3
track $ctt(en) -10.2 7.2
label_port en metal3 -10.2 [expr {$ctt(en) - 0.2}] 7.2 [expr {$ctt(en) + 0.2}]

track $ct(en_b) -13.2 -5.58
rect metal3 -13.2 $c01(en_b) -12.8 $ct(en_b)
track $ct(header_g) -19.3 21.3
track $ct(soft) 2.58 29.5
track $ct(vss) -[expr {$u_mim + 0.7}] $u_spine(vss)
track $ct(vddl) -$u_spine(vddl) $u_spine(vddl)
track $ct(vdd) -$u_spine(vdd) $u_spine(vdd)

# spines, metal4 at both sides from the lowest channel to the top one
foreach side {-1 1} {
    foreach net {vss vdd vddl} {
        set x [at $side $u_spine($net)]
        rect metal4 [expr {$x - 0.3}] [expr {$c3(node) - 0.3}] [expr {$x + 0.3}] [expr {$ct(vdd) + 0.3}]
        foreach channel {c3 c23 c12 ct} {
            via via3 $x [set ${channel}($net)]
        }
    }
    lift [at $side $u_spine(vdd)] $header_vdd
    lift [at $side $u_spine(vddl)] $header_vddl
}
label_port vss metal4 [expr {$u_spine(vss) - 0.3}] [expr {$ct(vdd) - 0.7}] [expr {$u_spine(vss) + 0.3}] [expr {$ct(vdd) + 0.3}]
label_port vdd metal4 [expr {$u_spine(vdd) - 0.3}] [expr {$ct(vdd) - 0.7}] [expr {$u_spine(vdd) + 0.3}] [expr {$ct(vdd) + 0.3}]

# vddl capacitors beside the rows, the left one mirrored so that both bottom
# plate contacts face out; their bottom plates take the vss tracks
set y_vddl_cap 62.2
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
set y_soft_cap 99.7
device xc_soft sky130_fd_pr__cap_mim_m3_1 {w 22.2 l 22.2} [expr {-$u_mim - 12.63}] $y_soft_cap
select cell xc_soft
sideways
select clear
via via3 -19.1 $ct(header_g)
rect metal4 -21.2 [expr {$ct(header_g) - 0.4}] -18.93 [expr {$ct(header_g) + 0.4}]

# eight segments in series, 50 kohm with their heads
set soft_length 12.145
set y_soft_res 102.115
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

# coupling capacitors at the core edge, top plates on the LO pins, and the
# gate resistors above them joined by gate_cm on the axis
foreach side {-1 1} cap {xcp xcn} res {xrgp xrgn} pin {lo_gp lo_gn} plate {gp3 gn3} {
    device $cap sky130_fd_pr__cap_mim_m3_1 {w 10 l 19.6} [at $side 6.53] $y_cap
    if {$side < 0} {
        select cell $cap
        sideways
        select clear
    }
    set x [at $side 1.1]
    rect metal4 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 1.6
    label_port $pin metal4 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 1.0

    device $res sky130_fd_pr__res_high_po_0p69 {w 0.69 l 20 nx 1} [at $side 1.8] $y_gate_res
    set x [at $side 1.8]
    set foot [expr {$y_gate_res - 11.0}]
    stack metal4 $x $foot
    rect metal3 [expr {$x - 0.25}] [expr {$foot - 0.25}] [expr {$x + 0.25}] [expr {$foot + 0.25}]
    rect metal4 [expr {$x - 0.35}] 20.0 [expr {$x + 0.35}] [expr {$foot + 0.2}]

    # bottom plate up to stage 3
    set x [at $side $u_plate]
    rect metal3 [expr {$x - 0.4}] 20.5 [expr {$x + 0.4}] $c3(node)
    label_port $plate metal3 [expr {$x - 0.4}] 30.0 [expr {$x + 0.4}] 31.0 0
}
set head [expr {$y_gate_res + 11.0}]
rect metal1 -1.8 [expr {$head - 0.5}] 1.8 [expr {$head + 0.5}]
label_port gate_cm metal1 -0.5 [expr {$head - 0.5}] 0.5 [expr {$head + 0.5}]

write_layout lo_buffer
