* Quad current split against the differential gate voltage, static
* The gates are swept about their high level, so the source nodes stay where an
* on switch holds them and the transconductor keeps its headroom. Cores a and b
* take opposite IF, so their difference drops the IF-free part.
vdd vdd 0 {vdd}
vss vss 0 0
vtail tail_g 0 {tail_g_v}
vsweep sweep 0 0
bgate_p lo_gp 0 v = gate_level + gate_swing / 4 + v(sweep) / 2
bgate_n lo_gn 0 v = gate_level + gate_swing / 4 - v(sweep) / 2

vif_pa if_pa 0 {1.2 + if_test / 2}
vif_na if_na 0 {1.2 - if_test / 2}
vif_pb if_pb 0 {1.2 - if_test / 2}
vif_nb if_nb 0 {1.2 + if_test / 2}
vout_pa vdd out_pa 0
vout_na vdd out_na 0
vout_pb vdd out_pb 0
vout_nb vdd out_nb 0

xcore_a if_pa if_na lo_gp lo_gn out_pa out_na tail_g vss mixer_core
xcore_b if_pb if_nb lo_gp lo_gn out_pb out_nb tail_g vss mixer_core

.control
set num_threads=1
dc vsweep -0.8 0.8 0.01
let gate = v(sweep)
let current_a = i(vout_pa) - i(vout_na)
let current_b = i(vout_pb) - i(vout_nb)
set wr_singlescale
set wr_vecnames
wrdata switch_sweep.dat gate current_a current_b
.endc
