* Bias with the core and tank, LO through the coupling capacitors
.include ../../netlist/mixer_core.sp
.include ../../netlist/tank.sp
.include ../../netlist/bias.sp

.param if_amp=0.1 lo_period={1/2.4e9} lo_edge=62.5p

* supplies, the bias on its own so its current can be read
* the flat pulses become the 1 us start-up ramp later on
vdd vdd 0 dc {vdd} pulse({vdd} {vdd} 0 1u 1n 1 2)
vdd_bias vdd_bias 0 dc {vdd} pulse({vdd} {vdd} 0 1u 1n 1 2)
vss vss 0 0
iref vdd_bias iref dc 100u pulse(100u 100u 0 1u 1n 1 2)

* IF, 50 ohm a leg
vif_p if_src_p 0 sin(1.2 {if_amp/2} 20e6)
vif_n if_src_n 0 sin(1.2 {-if_amp/2} 20e6)
rif_p if_src_p if_p 50
rif_n if_src_n if_n 50

* LO buffer stand-in, with its gate resistors
vlo_p lo_drive_p 0 pulse(0 {vdd} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vlo_n lo_drive_n 0 pulse({vdd} 0 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
clo_p lo_drive_p lo_gp 400f
clo_n lo_drive_n lo_gn 400f
xrgp gate_cm lo_gp vss sky130_fd_pr__res_high_po_0p69 l=20
xrgn gate_cm lo_gn vss sky130_fd_pr__res_high_po_0p69 l=20

* normal mode
ven en 0 {vdd}
vlp lp 0 0

xbias iref if_p if_n gate_cm tail_g en lp vdd_bias vss bias
xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core
xtank out_p out_n vdd tank
cload_p out_p vss 200f
cload_n out_n vss 200f

.save v(vdd) v(out_p) v(out_n) v(if_p) v(if_n) v(lo_gp) v(lo_gn) i(vdd) i(vdd_bias)
.save v(xcore.src_p) v(xcore.src_n) v(xcore.xgm.tail) v(xcore.xgm.deg_p) v(tail_g)
.save v(gate_cm) v(xbias.sense) v(xbias.replica_src) v(xbias.replica_tail) v(xbias.pmos_gate)

.control
set num_threads=1

* operating point, quad gates at the crossing
op
set gate_cm_op = "$&v(gate_cm)"
set tail_g_op = "$&v(tail_g)"
set sense_op = "$&v(xbias.sense)"
set replica_src_op = "$&v(xbias.replica_src)"
set pmos_gate_op = "$&v(xbias.pmos_gate)"
set tail_op = "$&v(xcore.xgm.tail)"
set vdd_op = "$&v(vdd)"
let itail_op = @m.xcore.xgm.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xgm.xmt2.msky130_fd_pr__nfet_01v8[id]
let itail_op_ma = 1e3 * itail_op
echo "itail_op_ma = $&itail_op_ma"
echo "gate_cm_v = $gate_cm_op"
echo "tail_g_v = $tail_g_op"

* headrooms, from the devices at the operating point
let vsd_source = @m.xbias.xmps.msky130_fd_pr__pfet_01v8[vds]
let vsd_margin_source = vsd_source - abs(@m.xbias.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let vds_margin_leg = @m.xbias.xmn.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmn.msky130_fd_pr__nfet_01v8[vdsat]
let vds_margin_replica_tail = @m.xbias.xmrt.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmrt.msky130_fd_pr__nfet_01v8[vdsat]
let vds_margin_follower = @m.xbias.xmf.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmf.msky130_fd_pr__nfet_01v8[vdsat]
let i_gate_source_ua = 1e6 * @m.xbias.xmps.msky130_fd_pr__pfet_01v8[id]
let i_follower_ua = 1e6 * @m.xbias.xmf.msky130_fd_pr__nfet_01v8[id]
echo "vsd_gate_source_v = $&vsd_source"
echo "vsd_margin_gate_source_v = $&vsd_margin_source"
echo "vds_margin_leg_v = $&vds_margin_leg"
echo "vds_margin_replica_tail_v = $&vds_margin_replica_tail"
echo "vds_margin_follower_v = $&vds_margin_follower"
echo "i_gate_source_ua = $&i_gate_source_ua"
echo "i_follower_ua = $&i_follower_ua"

* mixing, last 50 ns
tran 2p 110n 60n 2p
meas tran itail avg i(vdd) from=60n to=110n
meas tran ibias avg i(vdd_bias) from=60n to=110n
meas tran vds_tail_v avg v(xcore.xgm.tail) from=60n to=110n
meas tran vds_replica_tail_v avg v(xbias.replica_tail) from=60n to=110n
meas tran src_mean_v avg v(xcore.src_p) from=60n to=110n
meas tran src_min_v min v(xcore.src_p) from=60n to=110n
meas tran deg_v avg v(xcore.xgm.deg_p) from=60n to=110n
meas tran replica_src_v avg v(xbias.replica_src) from=60n to=110n
meas tran sense_v avg v(xbias.sense) from=60n to=110n
meas tran gate_cm_tran_v avg v(gate_cm) from=60n to=110n
let itail_ma = -1e3 * itail
let ibias_ma = -1e3 * ibias
echo "itail_ma = $&itail_ma"
echo "ibias_ma = $&ibias_ma"
echo "vds_tail_v = $&vds_tail_v"
echo "vds_replica_tail_v = $&vds_replica_tail_v"
echo "src_mean_v = $&src_mean_v"
echo "src_min_v = $&src_min_v"
echo "deg_v = $&deg_v"
echo "replica_src_v = $&replica_src_v"
echo "sense_v = $&sense_v"
echo "gate_cm_tran_v = $&gate_cm_tran_v"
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
wrdata bias.dat out_d if_d if_p if_n lo_d idd out_p out_n lo_gp lo_gn src_p src_n
shell tclsh ../../../../scripts/measure.tcl tran bias.dat

* start-up, supplies and reference ramped from 0 in 1 us with the LO off
alter @vdd[pulse] = [ 0 $vdd_op 0 1u 1n 1 2 ]
alter @vdd_bias[pulse] = [ 0 $vdd_op 0 1u 1n 1 2 ]
alter @iref[pulse] = [ 0 100u 0 1u 1n 1 2 ]
alter @vlo_p[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vlo_n[pulse] = [ 0 0 0 1n 1n 1 2 ]
tran 1n 2u 0 2n
meas tran ramp_gate_cm_v find v(gate_cm) at=2u
meas tran ramp_tail_g_v find v(tail_g) at=2u
meas tran ramp_sense_v find v(xbias.sense) at=2u
meas tran ramp_replica_src_v find v(xbias.replica_src) at=2u
meas tran ramp_pmos_gate_v find v(xbias.pmos_gate) at=2u
meas tran ramp_tail_v find v(xcore.xgm.tail) at=2u
let error_gate_cm = abs(ramp_gate_cm_v - $gate_cm_op)
let error_tail_g = abs(ramp_tail_g_v - $tail_g_op)
let error_sense = abs(ramp_sense_v - $sense_op)
let error_replica_src = abs(ramp_replica_src_v - $replica_src_op)
let error_pmos_gate = abs(ramp_pmos_gate_v - $pmos_gate_op)
let error_tail = abs(ramp_tail_v - $tail_op)
compose errors values $&error_gate_cm $&error_tail_g $&error_sense $&error_replica_src $&error_pmos_gate $&error_tail
let startup_error_mv = 1e3 * vecmax(errors)
echo "ramp_gate_cm_v = $&ramp_gate_cm_v"
echo "ramp_tail_g_v = $&ramp_tail_g_v"
echo "startup_error_mv = $&startup_error_mv"
.endc
