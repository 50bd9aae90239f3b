* Quad source node slewing on its own capacitance: the quad is on, then both
* gates fall with the LO's edge and cut their switches off, and the
* transconductor's current discharges the node
* The gates fall in a straight line over the 0 to 100 % span of their 10 to 90 % edge.
.param gate_low={gate_level - gate_swing / 4} gate_high={gate_level + gate_swing / 4} fall={gate_edge / 0.8}

vdd vdd 0 {vdd}
vss vss 0 0
vtail tail_g 0 {tail_g_v}
vgate_p lo_gp 0 pwl(0 {gate_high} 50p {gate_high} {50p + fall} {gate_low})
vgate_n lo_gn 0 pwl(0 {gate_high} 50p {gate_high} {50p + fall} {gate_low})
vif_p if_p 0 1.2
vif_n if_n 0 1.2
vout_p vdd out_p 0
vout_n vdd out_n 0

xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core

.save v(xcore.src_p) i(vout_p) i(vout_n)
.control
set num_threads=1
tran 1p 250p 0 1p
let source = v(xcore.src_p)
let current = i(vout_p) + i(vout_n)
set wr_singlescale
set wr_vecnames
wrdata source_slew.dat source current
.endc
