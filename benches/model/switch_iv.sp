* One switch's current against its gate and source voltages, in place in the core
* lo_gp is on, at the LO's high level and 0.2 V and 0.4 V below it, so out_p
* carries M1's current alone (M3 is off); the tail sweeps it from leakage to
* about twice its own.
vdd vdd 0 {vdd}
vss vss 0 0
vsweep sweep 0 0
btail tail_g 0 v = tail_g_v - 0.35 + v(sweep)
vstep step 0 0
bgate_p lo_gp 0 v = gate_level + gate_swing / 4 - v(step)
vgate_n lo_gn 0 {gate_level - gate_swing / 4}
vif_p if_p 0 1.2
vif_n if_n 0 1.2
vout_p vdd out_p 0
vout_n vdd out_n 0

xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core

.control
set num_threads=1
dc vsweep 0 0.45 0.005 vstep 0 0.4 0.2
let gate = v(lo_gp)
let source = v(xcore.src_p)
let current = i(vout_p)
set wr_singlescale
set wr_vecnames
wrdata switch_iv.dat gate source current
.endc
