* Core commutating at the LO rate, gates driven as the LO buffer drives them
* Cores a and b take opposite IF, so their difference drops the LO feedthrough.
* model_cg adds the gate sources (bgate_p, bgate_n), which repeat the LO period
* that gate_drive records behind the LO buffer, as 24 harmonics.

vdd vdd 0 {vdd}
vss vss 0 0
vtail tail_g 0 {tail_g_v}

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

* core a's source nodes show where the switches cut off around each crossing
.save v(lo_gp) v(lo_gn) i(vout_pa) i(vout_na) i(vout_pb) i(vout_nb) v(xcore_a.src_p) v(xcore_a.src_n)
.control
set num_threads=1

* 12 periods of settling, then 12 measured
tran 2p 10n 5n 2p
let gate = v(lo_gp) - v(lo_gn)
let current_a = i(vout_pa) - i(vout_na)
let current_b = i(vout_pb) - i(vout_nb)
let switched_a = i(vout_pa) + i(vout_na)
let source_p = v(xcore_a.src_p)
let source_n = v(xcore_a.src_n)
set wr_singlescale
set wr_vecnames
wrdata core_lo_rate.dat gate current_a current_b switched_a source_p source_n
.endc
