* Tanks on the core in operation, against the same core with its outputs held
* Core h has its outputs held at the supply and gives the commutated current,
* core t drives its tanks and the next-stage load. Both take the 20 MHz IF, so
* the outputs hold both sidebands as in the mixer.
.param lo_period={1/2.4e9} if_amp=0.1
.param gate_low={gate_level - gate_swing / 4} gate_high={gate_level + gate_swing / 4}

vdd vdd 0 {vdd}
vss vss 0 0
vtail tail_g 0 {tail_g_v}
vgate_p lo_gp 0 pulse({gate_low} {gate_high} 0 {gate_edge} {gate_edge} {lo_period/2-gate_edge} {lo_period})
vgate_n lo_gn 0 pulse({gate_high} {gate_low} 0 {gate_edge} {gate_edge} {lo_period/2-gate_edge} {lo_period})

* IF legs, 50 ohm a leg to each core
vif_p if_src_p 0 sin(1.2 {if_amp/2} 20e6)
vif_n if_src_n 0 sin(1.2 {-if_amp/2} 20e6)
rif_ph if_src_p if_ph 50
rif_nh if_src_n if_nh 50
rif_pt if_src_p if_pt 50
rif_nt if_src_n if_nt 50

xcore_h if_ph if_nh lo_gp lo_gn out_ph out_nh tail_g vss mixer_core
vout_p vdd out_ph 0
vout_n vdd out_nh 0

xcore_t if_pt if_nt lo_gp lo_gn out_pt out_nt tail_g vss mixer_core
xtank out_pt out_nt vdd tank
cload_p out_pt vss {load_capacitance}
cload_n out_nt vss {load_capacitance}

.save v(out_pt) v(out_nt) i(vout_p) i(vout_n)
.control
set num_threads=1

* the tanks settle in about 1 ns; then one IF period
tran 2p 55n 5n 2p
let output = v(out_pt) - v(out_nt)
let current = i(vout_p) - i(vout_n)
set wr_singlescale
set wr_vecnames
wrdata tank_operating.dat output current
.endc
