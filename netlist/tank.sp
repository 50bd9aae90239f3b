* Output tank, outside the drawn core
.subckt tank out_p out_n vdd

* lumped inductors, Q = 8 at 2.42 GHz
* 6 nH puts the MIM at 62 % of the node so its corner detunes little
* the series resistor is the inductor's own loss, not a kit resistor
l_p out_p ind_p 6n
r_p ind_p vdd 11.4
l_n out_n ind_n 6n
r_n ind_n vdd 11.4

* MIMs, top plate on the output
xc_p out_p vdd sky130_fd_pr__cap_mim_m3_1 w=15.48 l=15.48
xc_n out_n vdd sky130_fd_pr__cap_mim_m3_1 w=15.48 l=15.48

* wire-load estimates
cw_out_p out_p vdd 5f ; MIM and inductor straps
cw_out_n out_n vdd 5f ; MIM and inductor straps
.ends
