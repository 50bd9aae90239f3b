* LO buffer into the quad gates, with the bias setting their level
.param lo_period={1/2.4e9} lo_edge=62.5p

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
vif_p if_p 0 1.2
vif_n if_n 0 1.2

* LO legs as in the mixer benches
vlo_p lo_src_p 0 pulse(0 {vdd} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vlo_n lo_src_n 0 pulse({vdd} 0 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* core as the gate load, outputs held at the supply
vout_p vdd out_p 0
vout_n vdd out_n 0

ven en 0 {vdd}
vlp lp 0 {lp_mode * vdd}

xbuffer lo_p lo_n gate_cm lo_gp lo_gn en vdd vss lo_buffer
xbias iref if_p if_n gate_cm tail_g en lp vdd vss bias
xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core

.save v(lo_gp) v(lo_gn)
.control
set num_threads=1

* the gates settle on the 10 kohm bias resistors with a time constant near 5 ns
tran 2p 25n 20n 2p
let lo_gp = v(lo_gp)
let lo_gn = v(lo_gn)
set wr_singlescale
set wr_vecnames
wrdata gate_drive.dat lo_gp lo_gn
.endc
