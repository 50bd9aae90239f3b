* Net LO coupling into out_p less out_n, core biased, one LO line driven at a time
vdd vdd 0 {vdd}
vss vss 0 0
vtail tail_g 0 {tail_g_v}
vif_p if_p 0 1.2
vif_n if_n 0 1.2
vout_p vdd out_p 0
vout_n vdd out_n 0
vgate_p lo_gp 0 dc {gate_level} ac 1
vgate_n lo_gn 0 dc {gate_level} ac 0

xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let lo_gp_ff = -1e15 * imag(i(vout_p) - i(vout_n)) / (2 * pi * 2.4e9)
set lo_gp_ff = "$&lo_gp_ff"
alter vgate_p ac = 0
alter vgate_n ac = 1
ac lin 1 2.4e9 2.4e9
let lo_gn_ff = -1e15 * imag(i(vout_p) - i(vout_n)) / (2 * pi * 2.4e9)
echo "coupling_lo_gp_ff = $lo_gp_ff"
echo "coupling_lo_gn_ff = $&lo_gn_ff"
.endc
