* Transconductor transfer through the core, quad held with lo_gp high
vdd vdd 0 {vdd}
vss vss 0 0
vtail tail_g 0 {tail_g_v}
vgate_p lo_gp 0 {gate_level + gate_swing / 4}
vgate_n lo_gn 0 {gate_level - gate_swing / 4}
vout_p vdd out_p 0
vout_n vdd out_n 0

* differential IF around the 1.20 V common mode
vdrive drive 0 0
bif_p if_p 0 v = 1.2 + v(drive) / 2
bif_n if_n 0 v = 1.2 - v(drive) / 2

xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core

.control
set num_threads=1
dc vdrive -0.6 0.6 0.005
let drive = v(drive)
let current_p = i(vout_p)
let current_n = i(vout_n)
set wr_singlescale
set wr_vecnames
wrdata gm_transfer.dat drive current_p current_n
.endc
