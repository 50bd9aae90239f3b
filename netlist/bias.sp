* Bias for the transconductor tail and the quad gate level
.subckt bias iref if_p if_n gate_cm tail_g en lp vdd vss

* enable
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference diode, one tail unit
* The diode, the second diode, the replica tail and the mirror leg are drawn
* in one interdigitated array of 7.62 um fingers (4, 8, 3 and 1), so their
* ratios hold. The kit's nfet_01v8 bins by finger width, and the unit must sit
* in the 7 to 100 um bin of the core's 30 um tail fingers. A unit in another
* bin shifts differently at the corners and moves the tail current with them
* (4.15 um, in the 3 to 5 um bin, gave +8.3 % at ss_cold). We take 7.62 um
* rather than 7.5 because it puts the tt tail current on that of one 30 um
* diode.
* Each finger is its own device in the extraction, so m (with mult for the
* mismatch) simulates it here as drawn.
* the gate closes the diode through 1 kohm, which carries no DC and filters the tail line with its MIM
xmd iref tail_g vss vss sky130_fd_pr__nfet_01v8 w=7.62 l=0.5 m=4 mult=4 ad=1.105 as=1.105 pd=7.91 ps=7.91
xrref iref tail_g vss sky130_fd_pr__res_high_po_2p85 l=7.63 ; 1 kohm
xc_tail tail_g vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF

* low current, two more diode units switched in at their drain
* They take the tail to a third of its normal current, which keeps the mode
* inside 3.0 mA with the drawn LO buffer's wiring.
* The switch has one 4 um finger for each diode finger, in the nfet's 3 to
* 5 um bin. It drops 3.5 mV at tt and 23 mV at ss_cold, where lp barely
* turns it on, against the diodes' 0.62 to 0.71 V, and holds the reference
* diode within 0.3 % of a third of iref. One 4 um finger dropped 100 mV at
* ss_cold.
xmd2 ref2 tail_g vss vss sky130_fd_pr__nfet_01v8 w=7.62 l=0.5 m=8 mult=8 ad=1.105 as=1.105 pd=7.91 ps=7.91
xlp iref lp ref2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=0.58 as=0.58 pd=4.29 ps=4.29

* power down: tail and mirrors off, gate level to vdd
* The tail pull-down holds a running reference's 100 uA below the diode threshold.
* The two PMOS pulls hold nodes that carry no DC once the mirrors are off, so they stay small.
xoff_tail tail_g en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_mirror pmos_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_gate gate_cm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IF common-mode sense
* 100 kohm a side, four series segments each, interleaved A B A B B A B A.
* Every segment adds its own head, so 51.95 um a segment gives the 100 kohm
* of one 211 um bar.
xrsp1 if_p sense_p1 vss sky130_fd_pr__res_high_po_0p69 l=51.95
xrsp2 sense_p1 sense_p2 vss sky130_fd_pr__res_high_po_0p69 l=51.95
xrsp3 sense_p2 sense_p3 vss sky130_fd_pr__res_high_po_0p69 l=51.95
xrsp4 sense_p3 sense vss sky130_fd_pr__res_high_po_0p69 l=51.95
xrsn1 if_n sense_n1 vss sky130_fd_pr__res_high_po_0p69 l=51.95
xrsn2 sense_n1 sense_n2 vss sky130_fd_pr__res_high_po_0p69 l=51.95
xrsn3 sense_n2 sense_n3 vss sky130_fd_pr__res_high_po_0p69 l=51.95
xrsn4 sense_n3 sense vss sky130_fd_pr__res_high_po_0p69 l=51.95
xc_sense sense vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF, 6 MHz corner with the pair

* half-circuit replica of the transconductor
* follower at 1/40 of an input device and replica tail at 3/4 of a unit, both at the core densities
* the follower is two 11.25 um fingers on a shared drain
xmf vdd sense replica_src vss sky130_fd_pr__nfet_01v8 w=11.25 l=1.5 m=2 mult=2 ad=1.631 as=3.2625 pd=11.54 ps=23.08
xrdeg replica_src replica_tail vss sky130_fd_pr__res_high_po_5p73 l=27 ; one gm_stage segment at its 75 uA
xmrt replica_tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=7.62 l=0.5 m=3 mult=3 ad=1.105 as=1.105 pd=7.91 ps=7.91

* PMOS mirror for the gate level
xmn pmos_gate tail_g vss vss sky130_fd_pr__nfet_01v8 w=7.62 l=0.5 m=1 mult=1 ad=1.105 as=1.105 pd=7.91 ps=7.91 ; a quarter unit, 25 uA
* The leg and the replica tail each end the array with their odd finger, so
* the dummy beyond each has both strips on that drain and its gate off. They
* carry no current.
xmn_dummy pmos_gate vss pmos_gate vss sky130_fd_pr__nfet_01v8 w=7.62 l=0.5 ad=2.21 as=1.105 pd=15.82 ps=7.91
xmrt_dummy replica_tail vss replica_tail vss sky130_fd_pr__nfet_01v8 w=7.62 l=0.5 ad=2.21 as=1.105 pd=15.82 ps=7.91
* 8 and 12 fingers of 30 um, common centroid in one row
* The 2:3 ratio turns the leg's 25 uA into the 37.5 uA of the gate level, with
* both sides at the same density. 30 um fingers, in the pfet's 7 to 1010 um
* bin like the 20 um ones before them, hold the same widths in fewer devices.
xmpd pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=8 mult=8 ad=4.35 as=4.35 pd=30.29 ps=30.29
xmps gate_cm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=12 mult=12 ad=4.35 as=4.35 pd=30.29 ps=30.29 ; deep weak inversion, |Vdsat| near 50 mV at ss_cold

* replica switch at the LO crossing
* its source sits on the replica source, so gate_cm is the input source level plus one switch Vgs
xmrs gate_cm gate_cm replica_src vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 25 uA/um, below a real switch's 37.5 because narrow-width Vth lifts a single finger

* gate level decoupling
xc_gate1 gate_cm vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 2 pF with the next, in the tail's 1 pF units
xc_gate2 gate_cm vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends
