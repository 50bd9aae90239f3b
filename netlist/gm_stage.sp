* Degenerated transconductor
.subckt gm_stage if_p if_n src_p src_n tail_g vss

* input pair, four units a side for the common-centroid layout (A B A B over B A B A)
* 1,350 um2 a side keeps the pair's offset sigma near 0.13 mV; long L also lowers 1/f noise
xmp1 src_p if_p deg_p vss sky130_fd_pr__nfet_01v8 w=225 l=1.5 nf=16 ad=32.62 as=36.7 pd=229.6 ps=258.3
xmp2 src_p if_p deg_p vss sky130_fd_pr__nfet_01v8 w=225 l=1.5 nf=16 ad=32.62 as=36.7 pd=229.6 ps=258.3
xmp3 src_p if_p deg_p vss sky130_fd_pr__nfet_01v8 w=225 l=1.5 nf=16 ad=32.62 as=36.7 pd=229.6 ps=258.3
xmp4 src_p if_p deg_p vss sky130_fd_pr__nfet_01v8 w=225 l=1.5 nf=16 ad=32.62 as=36.7 pd=229.6 ps=258.3
xmn1 src_n if_n deg_n vss sky130_fd_pr__nfet_01v8 w=225 l=1.5 nf=16 ad=32.62 as=36.7 pd=229.6 ps=258.3
xmn2 src_n if_n deg_n vss sky130_fd_pr__nfet_01v8 w=225 l=1.5 nf=16 ad=32.62 as=36.7 pd=229.6 ps=258.3
xmn3 src_n if_n deg_n vss sky130_fd_pr__nfet_01v8 w=225 l=1.5 nf=16 ad=32.62 as=36.7 pd=229.6 ps=258.3
xmn4 src_n if_n deg_n vss sky130_fd_pr__nfet_01v8 w=225 l=1.5 nf=16 ad=32.62 as=36.7 pd=229.6 ps=258.3

* degeneration, 20 matched segments a leg
* 1.59 kohm each, 80 ohm a leg; 3,100 um2 a leg holds the body and head mismatch to 0.07 mV
xrp1 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp2 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp3 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp4 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp5 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp6 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp7 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp8 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp9 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp10 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp11 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp12 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp13 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp14 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp15 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp16 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp17 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp18 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp19 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrp20 deg_p tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn1 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn2 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn3 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn4 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn5 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn6 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn7 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn8 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn9 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn10 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn11 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn12 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn13 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn14 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn15 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn16 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn17 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn18 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn19 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27
xrn20 deg_n tail vss sky130_fd_pr__res_high_po_5p73 l=27

* tail, 30 units of the bias diode in two halves (the model bins stop at W = 1,010 um)
xmt1 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=450 l=0.5 nf=15 ad=69.6 as=69.6 pd=484.6 ps=484.6 ; 1.4 mA each after the mirror's Vds error, Vds above 0.25 V at ss_cold
xmt2 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=450 l=0.5 nf=15 ad=69.6 as=69.6 pd=484.6 ps=484.6

.ends
