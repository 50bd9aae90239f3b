* Bias block alone: quad gate level and tail gate
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
vif_p if_p 0 1.2
vif_n if_n 0 1.2

ven en 0 {vdd}
vlp lp 0 {lp_mode * vdd}

xbias iref if_p if_n gate_cm tail_g en lp vdd vss bias

.control
set num_threads=1
op
echo "gate_level_v = $&v(gate_cm)"
echo "tail_g_v = $&v(tail_g)"
.endc
