* Switch quad with the crossed drain interconnect
.subckt quad lo_gp lo_gn src_p src_n out_p out_n vss

* switches, M1 and M4 on lo_gp, M2 and M3 on lo_gn
* minimum L for speed; W = 20 um keeps the gate load within the 400 fF coupling divider
xm1 out_p lo_gp src_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 out_n lo_gn src_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm3 out_p lo_gn src_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm4 out_n lo_gp src_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* crossing, M3's drain runs to out_p past both LO lines
* 5 um of minimum-spaced met1 beside each line, 0.11 fF/um
cx_gp_op lo_gp out_p 0.55f
cx_gn_op lo_gn out_p 0.55f

* landings on out_n, each on the switch of the same LO line
* M4 (lo_gp) balances the crossing on lo_gp, M2 (lo_gn) the one on lo_gn
cl_gp_on lo_gp out_n 0.55f
cl_gn_on lo_gn out_n 0.55f

* wire-load estimates, removed once drawn
cw_out_p out_p vss 12f ; crossed drain run and strap, 60 um of met2
cw_out_n out_n vss 12f ; straight drain strap and landings
cw_lo_gp lo_gp vss 8f ; 40 um of met1 to both gates
cw_lo_gn lo_gn vss 8f ; 40 um of met1 to both gates
.ends
