* Switch quad with the crossed drain interconnect
.subckt quad lo_gp lo_gn src_p src_n out_p out_n vss

* switches, M1 and M4 on lo_gp, M2 and M3 on lo_gn
* minimum L for speed; W = 20 um keeps the gate load within the 400 fF coupling divider
xm1 out_p lo_gp src_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 out_n lo_gn src_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm3 out_p lo_gn src_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm4 out_n lo_gp src_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* the crossed drains and their landings are drawn in layout/mixer_core.tcl
.ends
