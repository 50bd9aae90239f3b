* Input offset of the transconductor over 200 fixed-seed mismatch samples
.include ../../netlist/gm_stage.sp
.param MC_MM_SWITCH=1

* drains held at the quad source level, tail from a one-unit diode
vdd vdd 0 {vdd}
vss vss 0 0
vsrc_p src_p 0 0.9
vsrc_n src_n 0 0.9
iref vdd tail_g 100u
xmd tail_g tail_g vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
vif_p if_p 0 dc 1.2
vif_n if_n 0 dc 1.2

xgm if_p if_n src_p src_n tail_g vss gm_stage

.control
set num_threads=1

* each op opens a new plot, so the sums are carried as variables
set samples = 200
set total = 0
set squares = 0
set seed = 1
while $seed <= $samples
  setseed $seed
  mc_source
  op
  set current0 = "$&i(vsrc_n)"
  set current0p = "$&i(vsrc_p)"
  alter vif_p dc = 1.2005
  alter vif_n dc = 1.1995
  op
  let balance0 = $current0 - $current0p
  let offset = 1e-3 * balance0 / (i(vsrc_n) - i(vsrc_p) - balance0)
  let total = $total + offset
  let squares = $squares + offset^2
  let next = $seed + 1
  set total = "$&total"
  set squares = "$&squares"
  set seed = "$&next"
end
let offset_mean_mv = 1e3 * $total / $samples
let offset_sigma_mv = 1e3 * sqrt($squares / $samples - ($total / $samples)^2)
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
.endc
