* Core commutating at the LO rate, gates driven as the LO buffer drives them
* Cores a and b take opposite IF, so their difference drops the LO feedthrough.
.param lo_period={1/2.4e9}
.param gate_low={gate_level - gate_swing / 4} gate_high={gate_level + gate_swing / 4}

vdd vdd 0 {vdd}
vss vss 0 0
vtail tail_g 0 {tail_g_v}
vgate_p lo_gp 0 pulse({gate_low} {gate_high} 0 {gate_edge} {gate_edge} {lo_period/2-gate_edge} {lo_period})
vgate_n lo_gn 0 pulse({gate_high} {gate_low} 0 {gate_edge} {gate_edge} {lo_period/2-gate_edge} {lo_period})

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

.save v(lo_gp) v(lo_gn) i(vout_pa) i(vout_na) i(vout_pb) i(vout_nb)
.control
set num_threads=1

* 12 periods of settling, then 12 measured
tran 2p 10n 5n 2p
let gate = v(lo_gp) - v(lo_gn)
let current_a = i(vout_pa) - i(vout_na)
let current_b = i(vout_pb) - i(vout_nb)
set wr_singlescale
set wr_vecnames
wrdata core_lo_rate.dat gate current_a current_b
.endc
