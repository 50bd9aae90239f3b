* Core and tank with ideal gate drive, for sizing the quad gate level
.include ../../netlist/mixer_core.sp
.include ../../netlist/tank.sp

.param gate_cm=1.5 gate_swing=1.5 if_amp=0.1
.param lo_period={1/2.4e9} lo_edge=62.5p

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* IF, 50 ohm a leg
vif_p if_src_p 0 sin(1.2 {if_amp/2} 20e6)
vif_n if_src_n 0 sin(1.2 {-if_amp/2} 20e6)
rif_p if_src_p if_p 50
rif_n if_src_n if_n 50

* gate drive around gate_cm
vlo_p lo_gp 0 pulse({gate_cm-gate_swing/2} {gate_cm+gate_swing/2} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vlo_n lo_gn 0 pulse({gate_cm+gate_swing/2} {gate_cm-gate_swing/2} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})

* tail mirror
iref vdd tail_g 100u
xmd tail_g tail_g vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core
xtank out_p out_n vdd tank
cload_p out_p vss 200f
cload_n out_n vss 200f

.save v(out_p) v(out_n) v(if_p) v(if_n) v(lo_gp) v(lo_gn) i(vdd) v(xcore.src_p) v(xcore.src_n) v(xcore.xgm.tail) v(xcore.xgm.deg_p)
.control
set num_threads=1
op
echo "src_op_v = $&v(xcore.src_p)"
echo "tail_op_v = $&v(xcore.xgm.tail)"
echo "deg_op_v = $&v(xcore.xgm.deg_p)"
echo "idd_op_ma = $&i(vdd)"
tran 2p 110n 60n 2p
meas tran src_mean_v avg v(xcore.src_p)
meas tran src_min_v min v(xcore.src_p)
meas tran deg_mean_v avg v(xcore.xgm.deg_p)
let out_d = v(out_p) - v(out_n)
let if_d = v(if_p) - v(if_n)
let if_p = v(if_p)
let if_n = v(if_n)
let lo_d = v(lo_gp) - v(lo_gn)
let idd = -i(vdd)
let out_p = v(out_p)
let out_n = v(out_n)
let lo_gp = v(lo_gp)
let lo_gn = v(lo_gn)
let src_p = v(xcore.src_p)
let src_n = v(xcore.src_n)
set wr_singlescale
set wr_vecnames
wrdata core.dat out_d if_d if_p if_n lo_d idd out_p out_n lo_gp lo_gn src_p src_n
shell tclsh ../../../../scripts/measure.tcl tran core.dat
.endc
