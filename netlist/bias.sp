* Bias for the transconductor tail and the quad gate level
.subckt bias iref if_p if_n gate_cm tail_g en lp vdd vss

* enable
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference diode, one tail unit
* the gate closes the diode through 1 kohm, which carries no DC and filters the tail line with its MIM
xmd iref tail_g vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrref iref tail_g vss sky130_fd_pr__res_high_po_2p85 l=7.63 ; 1 kohm
xc_tail tail_g vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF

* low current, a second diode unit switched in at its drain
* The switch drops 24 mV at tt and 98 mV at ss_cold, which the unit's output
* conductance turns into 0.4 % and 1.6 % less current than the first unit.
xmd2 ref2 tail_g vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xlp iref lp ref2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power down: tail and mirrors off, gate level to vdd
* The tail pull-down holds a running reference's 100 uA below the diode threshold.
* The two PMOS pulls hold nodes that carry no DC once the mirrors are off, so they stay small.
xoff_tail tail_g en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_mirror pmos_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_gate gate_cm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IF common-mode sense
xrsp if_p sense vss sky130_fd_pr__res_high_po_0p69 l=211 ; 100 kohm
xrsn if_n sense vss sky130_fd_pr__res_high_po_0p69 l=211
xc_sense sense vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF, 6 MHz corner with the pair

* half-circuit replica of the transconductor
* follower at 1/40 of an input device and replica tail at 3/4 of a unit, both at the core densities
xmf vdd sense replica_src vss sky130_fd_pr__nfet_01v8 w=22.5 l=1.5 nf=2 ad=3.2625 as=6.525 pd=23.08 ps=46.16
xrdeg replica_src replica_tail vss sky130_fd_pr__res_high_po_5p73 l=27 ; one gm_stage segment at its 75 uA
xmrt replica_tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58

* PMOS mirror for the gate level
xmn pmos_gate tail_g vss vss sky130_fd_pr__nfet_01v8 w=11.25 l=0.5 nf=1 ad=3.2625 as=3.2625 pd=23.08 ps=23.08 ; 3/8 unit, 37.5 uA
xmpd pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xmps gate_cm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22 ; deep weak inversion, |Vdsat| near 50 mV at ss_cold

* replica switch at the LO crossing
* its source sits on the replica source, so gate_cm is the input source level plus one switch Vgs
xmrs gate_cm gate_cm replica_src vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 25 uA/um, below a real switch's 37.5 because narrow-width Vth lifts a single finger

* gate level decoupling
xc_gate1 gate_cm vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 2 pF with the next, in the tail's 1 pF units
xc_gate2 gate_cm vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire-load estimates, removed once drawn
* every MIM has its bottom plate on vss, so none needs a bottom-plate estimate
cw_iref iref vss 20f ; 100 um of met2 from the reference
cw_tail_g tail_g vss 30f ; 150 um of met2 to the tail
cw_sense sense vss 10f ; 50 um of met1 from the resistors at the IF pins
cw_if_p if_p vss 2f ; resistor stub at the pin
cw_if_n if_n vss 2f ; resistor stub at the pin
cw_pmos_gate pmos_gate vss 8f ; strap across both PMOS
cw_replica_src replica_src vss 4f ; 20 um of met1 between the follower and the replica switch
cw_gate_cm gate_cm vss 4f ; 20 um of met1 from the mirror to the port
cw_ref2 ref2 vss 2f ; switch beside the second diode
cw_en_b en_b vss 4f ; 20 um of met1 to the tail pull-down
.ends
