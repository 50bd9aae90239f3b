* 2.4 GHz up-conversion mixer
.include mixer_core.sp
.include lo_buffer.sp
.include bias.sp
.include tank.sp

.subckt mixer if_p if_n lo_p lo_n out_p out_n iref en lp vdd vss
xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core
xbuffer lo_p lo_n gate_cm lo_gp lo_gn en vdd vss lo_buffer
xbias iref if_p if_n gate_cm tail_g en lp vdd vss bias
xtank out_p out_n vdd tank

* wire-load estimates between the blocks
cw_gate_cm gate_cm vss 30f ; 150 um of met2 from the bias to the LO buffer
cw_tail_g tail_g vss 30f ; 150 um of met2 from the bias to the core's tail
cw_iref iref vss 20f ; 100 um of met2 from the reference pin to the bias
.ends
