* Tanks and next-stage load on the core in operation, with the 20 MHz IF, so the
* outputs hold both sidebands as in the mixer
* model_cg adds the gate sources (bgate_p, bgate_n), which repeat the LO period
* that gate_drive records behind the LO buffer, as 24 harmonics.
.param if_amp=0.1

vdd vdd 0 {vdd}
vss vss 0 0
vtail tail_g 0 {tail_g_v}

* IF legs, 50 ohm a leg
vif_p if_src_p 0 sin(1.2 {if_amp/2} 20e6)
vif_n if_src_n 0 sin(1.2 {-if_amp/2} 20e6)
rif_p if_src_p if_p 50
rif_n if_src_n if_n 50

xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core
xtank out_p out_n vdd tank
cload_p out_p vss {load_capacitance}
cload_n out_n vss {load_capacitance}

.save v(out_p) v(out_n) v(if_p) v(if_n)
.control
set num_threads=1

* the tanks settle in about 1 ns; then one IF period, saved from a little before
* it, because the gate sources put no time point at 5 ns
tran 2p 55n 4.9n 2p
let output = v(out_p) - v(out_n)
let input = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata tank_operating.dat output input
.endc
