* LO buffer, inverter chains into AC-coupled quad gates
.subckt lo_buffer lo_p lo_n lo_gp lo_gn vdd vss

* The weak PMOS at 1.62 V and -40 C moves each stage's rise and fall delays apart by
* 15 to 40 ps across the corners. Stage 2 enters the gate skew with the opposite sign
* to stages 1 and 3, so we load it hard (fan-out 5) until its drift cancels theirs.
* Resize the three stages together, never one alone.

* lo_gp chain, fed from lo_n
* Three inversions put gp3 in phase with lo_p, so the chains cross at the input.
xn1p gp1 lo_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp1p gp1 lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; P/N 2.3, trimmed with stage 2 for zero gate skew
xn2p gp2 gp1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xp2p gp2 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xn3p gp3 gp2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3p gp3 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16 ; P/N 3.9 for equal edges at the gate

* lo_gn chain, fed from lo_p
xn1n gn1 lo_p vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp1n gn1 lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2n gn2 gn1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xp2n gn2 gn1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xn3n gn3 gn2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3n gn3 gn2 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16

* Every device keeps its finger and total width in one model bin (single fingers, or
* 9 um fingers in stage 3), so it simulates the same with or without wnflag. Contact
* the long gates at both ends, because the model carries no gate resistance.

* phase alignment at the bottom plates
xnap gp3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; a fifth of stage 3, too weak to hold the chains
xpap gp3 gn3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xnan gn3 gp3 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xpan gn3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38

* coupling capacitors, top plate on the gate
xcp lo_gp gp3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF, passes 0.9 of the plate swing into two 20 um gates
xcn lo_gn gn3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* wire-load estimates, removed once drawn
cw1p gp1 vss 1f ; 5 um of met1
cw1n gn1 vss 1f
cw2p gp2 vss 2f ; 10 um of met1 to the stage 3 gates
cw2n gn2 vss 2f
cw3p gp3 vss 3f ; 15 um of met1 and met2 to the capacitor
cw3n gn3 vss 3f
cw4p gp3 vss 6f ; bottom plate, 14 x 14 um of met3 over field
cw4n gn3 vss 6f
cw5p lo_gp vss 2f ; 10 um of met4 to the port
cw5n lo_gn vss 2f
.ends
