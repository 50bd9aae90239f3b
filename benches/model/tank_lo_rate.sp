* Tanks on the core while it commutates, IF held at a DC step
* Cores a and b take opposite IF, each into its own tanks, so the difference of
* their outputs at the LO rate holds both sidebands of a slow IF in step.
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

xcore_a if_pa if_na lo_gp lo_gn out_pa out_na tail_g vss mixer_core
xcore_b if_pb if_nb lo_gp lo_gn out_pb out_nb tail_g vss mixer_core
xtank_a out_pa out_na vdd tank
xtank_b out_pb out_nb vdd tank

.save v(out_pa) v(out_na) v(out_pb) v(out_nb)
.control
set num_threads=1

* the tanks settle in about 1 ns; 12 periods of settling, then 12 measured
tran 1p 10n 5n 1p
let output_a = v(out_pa) - v(out_na)
let output_b = v(out_pb) - v(out_nb)
set wr_singlescale
set wr_vecnames
wrdata tank_lo_rate.dat output_a output_b
.endc
