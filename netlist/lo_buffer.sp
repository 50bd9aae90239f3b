* LO buffer, inverter chains into AC-coupled quad gates
.subckt lo_buffer lo_p lo_n gate_cm lo_gp lo_gn en vdd vss

* Each stage's rise and fall delays drift apart with process, supply and temperature,
* and the three stages enter the gates' shared duty with alternating signs. The sizes
* below are trimmed together, with the header in place, on the compact drawing's
* extraction, at the four corners and the four crossings. They hold buffer_skew to
* 4.4 ps and the shared duty error to -1.04 to +0.62 % of the period. The rest is a
* spread of about 1.5 % between ff at 1.98 V, -40 C and ff at 1.62 V, 125 C. Every
* size moves both ends the same way, by amounts within a factor of 2 of each other,
* so no retrim has closed it (doc/attempts/lo_buffer_compact.rst).
* Stage 2 runs at a fan-out of about 4, not 5: loaded harder, it lost the short half
* period at 45 % LO duty and 125 ps edges at ss_cold, and the stage 3 pair then held
* gp3 low. Resize the stages and both pairs together, never one alone.
* The header's drop on vddl slows every rising edge, so the sizes no longer hold on a
* plain supply.
* Widths are whole multiples of 10 nm, the step in which the layout generators draw,
* so the drawn devices are exactly these. A 10 nm step of the stage 2 NMOS moves the
* shared duty by about 0.06 % at tt and 0.1 % at ss_hot.

* enable
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* supply header, off at once and on slowly
* Every PMOS of the chains and pairs sits on vddl. The header's gate falls through
* 50 kohm, so the gate swing grows slowly against the coupling capacitors' 5 ns DC
* restore and settles within 1 % in 65 to 188 ns over the corners. It starts while
* the gate level is still settling, and mixer_wake holds the quad's voltages over it.
* 100 kohm no longer settled the swing inside mixer_wake's window at ss_cold once
* the drawn wiring added its current.
xsoft_up header_g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsoft_dn soft en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 50 kohm in eight drawn segments, each with its two heads
xr_soft1 header_g soft_1 vss sky130_fd_pr__res_high_po_0p69 l=12.145
xr_soft2 soft_1 soft_2 vss sky130_fd_pr__res_high_po_0p69 l=12.145
xr_soft3 soft_2 soft_3 vss sky130_fd_pr__res_high_po_0p69 l=12.145
xr_soft4 soft_3 soft_4 vss sky130_fd_pr__res_high_po_0p69 l=12.145
xr_soft5 soft_4 soft_5 vss sky130_fd_pr__res_high_po_0p69 l=12.145
xr_soft6 soft_5 soft_6 vss sky130_fd_pr__res_high_po_0p69 l=12.145
xr_soft7 soft_6 soft_7 vss sky130_fd_pr__res_high_po_0p69 l=12.145
xr_soft8 soft_7 soft vss sky130_fd_pr__res_high_po_0p69 l=12.145
xc_soft header_g vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, with the header's own gate about 100 ns
xheader vddl header_g vdd vdd sky130_fd_pr__pfet_01v8_hvt w=400 l=0.15 nf=8 ad=66 as=80.5 pd=402.64 ps=503.22 ; 12.4 ohm on at ss_hot; high Vt because a standard one leaks 0.6 uA off at 125 C
xc_vddl vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 3.6 pF with the next, carries stage 3's edges
xc_vddl2 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down pulls
* With vddl held at vss every chain node is held low by its own pull, and no
* PMOS can pull against it, so nothing in the stopped buffer draws current.
xoff_l vddl en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks the header's leakage
xoff_1p gp1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_1n gn1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_2p gp2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_2n gn2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_3p gp3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_3n gn3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* lo_gp chain, fed from lo_n
* Three inversions put gp3 in phase with lo_p, so the chains cross at the input.
xn1p gp1 lo_n vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7
xp1p gp1 lo_n vddl vdd sky130_fd_pr__pfet_01v8 w=4.64 l=0.15 nf=1 ad=1.3456 as=1.3456 pd=9.86 ps=9.86 ; P/N 1.8, the strongest lever on the 45 % duty swing at ss_cold
xn2p gp2 gp1 vss vss sky130_fd_pr__nfet_01v8 w=2.01 l=0.15 nf=1 ad=0.5829 as=0.5829 pd=4.6 ps=4.6
xp2p gp2 gp1 vddl vdd sky130_fd_pr__pfet_01v8 w=4.68 l=0.15 nf=1 ad=1.3572 as=1.3572 pd=9.94 ps=9.94
xn3p gp3 gp2 vss vss sky130_fd_pr__nfet_01v8 w=7.48 l=0.15 nf=1 ad=2.1692 as=2.1692 pd=15.54 ps=15.54
xp3p gp3 gp2 vddl vdd sky130_fd_pr__pfet_01v8 w=20.58 l=0.15 nf=2 ad=5.968 as=5.968 pd=42.32 ps=42.32 ; P/N 2.75, drawn as two separate fingers

* lo_gn chain, fed from lo_p
xn1n gn1 lo_p vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7
xp1n gn1 lo_p vddl vdd sky130_fd_pr__pfet_01v8 w=4.64 l=0.15 nf=1 ad=1.3456 as=1.3456 pd=9.86 ps=9.86
xn2n gn2 gn1 vss vss sky130_fd_pr__nfet_01v8 w=2.01 l=0.15 nf=1 ad=0.5829 as=0.5829 pd=4.6 ps=4.6
xp2n gn2 gn1 vddl vdd sky130_fd_pr__pfet_01v8 w=4.68 l=0.15 nf=1 ad=1.3572 as=1.3572 pd=9.94 ps=9.94
xn3n gn3 gn2 vss vss sky130_fd_pr__nfet_01v8 w=7.48 l=0.15 nf=1 ad=2.1692 as=2.1692 pd=15.54 ps=15.54
xp3n gn3 gn2 vddl vdd sky130_fd_pr__pfet_01v8 w=20.58 l=0.15 nf=2 ad=5.968 as=5.968 pd=42.32 ps=42.32

* Every device keeps its finger and total width in one model bin (single fingers, or
* 10.29 um fingers in stage 3), so it simulates the same with or without wnflag. Contact
* the long gates at both ends, because the model carries no gate resistance.

* phase alignment after stage 1
xna1p gp1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 ; a fifth of stage 1's NMOS and a third of its PMOS
xpa1p gp1 gn1 vddl vdd sky130_fd_pr__pfet_01v8 w=1.61 l=0.15 nf=1 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
xna1n gn1 gp1 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xpa1n gn1 gp1 vddl vdd sky130_fd_pr__pfet_01v8 w=1.61 l=0.15 nf=1 ad=0.4669 as=0.4669 pd=3.8 ps=3.8

* phase alignment at the bottom plates
xnap gp3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.15 nf=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 ; a quarter of stage 3's NMOS and a tenth of its PMOS, so stage 3 lifts gp3 past it on a short half period
xpap gp3 gn3 vddl vdd sky130_fd_pr__pfet_01v8 w=1.82 l=0.15 nf=1 ad=0.5278 as=0.5278 pd=4.22 ps=4.22
xnan gn3 gp3 vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.15 nf=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xpan gn3 gp3 vddl vdd sky130_fd_pr__pfet_01v8 w=1.82 l=0.15 nf=1 ad=0.5278 as=0.5278 pd=4.22 ps=4.22

* coupling capacitors, top plate on the gate
* Upright, so that the pair spans about 11 um either side of the axis and keeps
* the bottom plates clear of the core's output exits at 15 um.
xcp lo_gp gp3 sky130_fd_pr__cap_mim_m3_1 w=10 l=19.6 ; 400 fF, passes 0.9 of the plate swing into two 20 um gates
xcn lo_gn gn3 sky130_fd_pr__cap_mim_m3_1 w=10 l=19.6

* gate level to the quad, beside the top plates
xrgp gate_cm lo_gp vss sky130_fd_pr__res_high_po_0p69 l=20 ; 10 kohm, DC restore in about 5 ns
xrgn gate_cm lo_gn vss sky130_fd_pr__res_high_po_0p69 l=20

.ends
