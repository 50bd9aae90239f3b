* Output impedance of the tanks at 0.3 GHz on the biased core, quad held with lo_gp high
vdd vdd 0 {vdd}
vss vss 0 0
vtail tail_g 0 {tail_g_v}
vif_p if_p 0 1.2
vif_n if_n 0 1.2
vgate_p lo_gp 0 {gate_level + gate_swing / 4}
vgate_n lo_gn 0 {gate_level - gate_swing / 4}

xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core
xtank out_p out_n vdd tank

* half an ampere into each side in antiphase, so v(out_p) - v(out_n) reads one side's impedance
itest_p vdd out_p dc 0 ac 0.5
itest_n vdd out_n dc 0 ac -0.5

.control
set num_threads=1
ac lin 1 0.3e9 0.3e9
let zdiff = v(out_p) - v(out_n)
let low_real = real(zdiff)
let low_imag = imag(zdiff)
echo "z_low_real = $&low_real"
echo "z_low_imag = $&low_imag"
.endc
