* Input offset of the whole core over 200 fixed-seed mismatch samples
.include ../../netlist/mixer_core.sp
.param MC_MM_SWITCH=1

* lo_gp high and lo_gn low, so M1 carries src_p to out_p and M4 src_n to out_n
vdd vdd 0 {vdd}
vss vss 0 0
vgate_p lo_gp 0 {vdd}
vgate_n lo_gn 0 0
vout_p vdd out_p 0
vout_n vdd out_n 0
iref vdd tail_g 100u
xmd tail_g tail_g vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
vif_p if_p 0 dc 1.2
vif_n if_n 0 dc 1.2

xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core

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
  alter vif_p dc = 1.2
  alter vif_n dc = 1.2
  op
  set balance0 = "$&i(vout_n)"
  set balance0p = "$&i(vout_p)"
  alter vif_p dc = 1.2005
  alter vif_n dc = 1.1995
  op
  let balance = $balance0 - $balance0p
  let offset = 1e-3 * balance / (i(vout_n) - i(vout_p) - balance)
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
