* Output compliance: the core commutating at the LO rate while its held outputs
* ramp down from the supply, slowly against the LO period
* Cores a and b take opposite IF, so their difference drops the LO feedthrough.
* model_cg adds the gate sources (bgate_p, bgate_n), which repeat the LO period
* that gate_drive records behind the LO buffer, as 24 harmonics.
.param lo_period={1/2.4e9}

vdd vdd 0 {vdd}
vss vss 0 0
vtail tail_g 0 {tail_g_v}

vif_pa if_pa 0 {1.2 + if_test / 2}
vif_na if_na 0 {1.2 - if_test / 2}
vif_pb if_pb 0 {1.2 - if_test / 2}
vif_nb if_nb 0 {1.2 + if_test / 2}

* ten periods at the supply, then down to 0.4 V over fifty
vheld held 0 pwl(0 {vdd} {10 * lo_period} {vdd} {60 * lo_period} 0.4)
vout_pa held out_pa 0
vout_na held out_na 0
vout_pb held out_pb 0
vout_nb held out_nb 0

xcore_a if_pa if_na lo_gp lo_gn out_pa out_na tail_g vss mixer_core
xcore_b if_pb if_nb lo_gp lo_gn out_pb out_nb tail_g vss mixer_core

.save v(held) i(vout_pa) i(vout_na) i(vout_pb) i(vout_nb)
.control
set num_threads=1

tran 2p 25n 3.33333n 2p
let held = v(held)
let current_a = i(vout_pa) - i(vout_na)
let current_b = i(vout_pb) - i(vout_nb)
set wr_singlescale
set wr_vecnames
wrdata compliance.dat held current_a current_b
.endc
