Core LO coupling, one LO line driven at a time, IF and tail off

* supply, tail off
vdd vdd 0 {vdd}
vss vss 0 0
vtail tail_g 0 0
vif_p if_p 0 1.2
vif_n if_n 0 1.2

* outputs held at vdd, so each carries the current coupled into it
vout_p vdd out_p 0
vout_n vdd out_n 0

* gates at their common mode, one line driven
vgate_p lo_gp 0 dc 1.3 ac 1
vgate_n lo_gn 0 dc 1.3 ac 0

xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core

.control
set num_threads=1

* The coupled current leaves each output through its holding source, so the
* net capacitance from the driven line toward out_p is -Im(i_p - i_n) / omega.
ac lin 1 2.4e9 2.4e9
let c_net_lo_gp_ff = -1e15 * imag(i(vout_p) - i(vout_n)) / (2 * pi * 2.4e9)
set lo_gp_ff = "$&c_net_lo_gp_ff"

* each analysis opens a new plot, so the first line is carried as a variable
alter vgate_p ac = 0
alter vgate_n ac = 1
ac lin 1 2.4e9 2.4e9
let c_net_lo_gn_ff = -1e15 * imag(i(vout_p) - i(vout_n)) / (2 * pi * 2.4e9)

* the figure is the larger magnitude of the two lines
let first = abs($lo_gp_ff)
let second = abs(c_net_lo_gn_ff)
let lo_coupling_ff = (first + second + abs(first - second)) / 2
echo "c_net_lo_gp_ff = $lo_gp_ff"
echo "c_net_lo_gn_ff = $&c_net_lo_gn_ff"
echo "lo_coupling_ff = $&lo_coupling_ff"
.endc
.end
