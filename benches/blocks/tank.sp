* Tank resonance with the core's drains and the next-stage load
.include ../../netlist/mixer_core.sp
.include ../../netlist/tank.sp

* supply and a quiet core at its crossing state
vdd vdd 0 {vdd}
vss vss 0 0
vif_p if_p 0 1.2
vif_n if_n 0 1.2
vgate gate_cm 0 1.3
rgate_p gate_cm lo_gp 10k
rgate_n gate_cm lo_gn 10k
iref vdd tail_g 100u
xmd tail_g tail_g vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core
xtank out_p out_n vdd tank
cload_p out_p vss 200f
cload_n out_n vss 200f

* differential test current
itest_p vdd out_p dc 0 ac 0.5
itest_n vdd out_n dc 0 ac -0.5

.control
set num_threads=1
ac lin 1401 1.8e9 3.2e9
let zdiff = mag(v(out_p) - v(out_n))
let zdb = db(zdiff)
meas ac zpeak_db max zdb
let edge = zdb - zpeak_db + 3
meas ac f_low when edge=0 rise=1
meas ac f_high when edge=0 fall=1
let f_center = sqrt(f_low * f_high)
let q_loaded = f_center / (f_high - f_low)
let f_center_ghz = f_center / 1e9
let rp_ohm = 10^(zpeak_db/20)
let c_node_ff = 1e15 / ((2 * pi * f_center)^2 * 6n)
echo "f_center_ghz = $&f_center_ghz"
echo "q_loaded = $&q_loaded"
echo "rp_ohm = $&rp_ohm"
echo "c_node_ff = $&c_node_ff"
.endc
