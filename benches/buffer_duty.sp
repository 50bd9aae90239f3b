LO buffer duty into the quad's gate load, at lo_duty and at 50 % side by side

* The 125 ps edges (0 to 100 %) are the slowest that the datasheet pairs with a
* 45 to 55 % duty. pulse() leaves its edges out of the width, so the half-swing
* width is the flat top plus one edge.
.param period={1/2.4g} edge=125p lo_duty=0.45
.param top={lo_duty*period-edge} even_top={period/2-edge}

* supplies and bias, as in buffer_skew
vsupply vdd 0 {vdd}
vsource source 0 0.7
vgate gate_cm 0 1.33
ven en 0 {vdd}

* buffer at lo_duty, lo_n the exact complement of lo_p
vlop drive_p 0 pulse(0 {vdd} 0 {edge} {edge} {top} {period})
vlon drive_n 0 pulse({vdd} 0 0 {edge} {edge} {top} {period})
rsp drive_p lo_p 50
rsn drive_n lo_n 50
xbuffer lo_p lo_n gate_cm lo_gp lo_gn en vdd 0 lo_buffer
xs1 vdd lo_gp source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs2 vdd lo_gp source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs3 vdd lo_gn source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs4 vdd lo_gn source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* reference buffer at 50 %
* A second instance in the same run costs about the CPU of a second run, and
* keeps both waveforms in one file, so the post script can take their ratio.
vrefp ref_drive_p 0 pulse(0 {vdd} 0 {edge} {edge} {even_top} {period})
vrefn ref_drive_n 0 pulse({vdd} 0 0 {edge} {edge} {even_top} {period})
rrefp ref_drive_p ref_p 50
rrefn ref_drive_n ref_n 50
xreference ref_p ref_n gate_cm ref_gp ref_gn en vdd 0 lo_buffer
xs5 vdd ref_gp source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs6 vdd ref_gp source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs7 vdd ref_gn source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs8 vdd ref_gn source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.save v(lo_p) v(lo_gp) v(lo_gn) v(ref_p) v(ref_gp) v(ref_gn)

.control
set num_threads=1

* 20 ns for the gates' DC restore, then 24 LO periods
* Saving starts 0.1 ns early, so that the window's first point is in the file.
tran 1p 30n 19.9n 2p

let lo_p = v(lo_p)
let lo_gp = v(lo_gp)
let lo_gn = v(lo_gn)
let ref_p = v(ref_p)
let ref_gp = v(ref_gp)
let ref_gn = v(ref_gn)
set wr_singlescale
set wr_vecnames
wrdata buffer_duty.dat lo_p lo_gp lo_gn ref_p ref_gp ref_gn
.endc
