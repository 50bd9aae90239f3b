* The model commutating at the LO rate with its outputs held at the supply, as
* core_lo_rate drives the transistors
* The LO legs switch in 10 ps, so the model's own gate law sets the edges.
.param lo_period={1/2.4e9}

vdd vdd 0 {vdd}
vss vss 0 0
vlo_p lo_p 0 pulse(0 {vdd} 0 10p 10p {lo_period/2-10p} {lo_period})
vlo_n lo_n 0 pulse({vdd} 0 0 10p 10p {lo_period/2-10p} {lo_period})

vif_pa if_pa 0 {1.2 + if_test / 2}
vif_na if_na 0 {1.2 - if_test / 2}
vif_pb if_pb 0 {1.2 - if_test / 2}
vif_nb if_nb 0 {1.2 + if_test / 2}
vout_pa vdd out_pa 0
vout_na vdd out_na 0
vout_pb vdd out_pb 0
vout_nb vdd out_nb 0

nmodel_a if_pa if_na lo_p lo_n out_pa out_na iref_a vdd vss telquad
nmodel_b if_pb if_nb lo_p lo_n out_pb out_nb iref_b vdd vss telquad

* the model's differential gate voltage, an internal node, for the transistors' run on the same drive
.save v(nmodel_a#gate) i(vout_pa) i(vout_na) i(vout_pb) i(vout_nb)
.control
set num_threads=1
tran 2p 10n 5n 2p
let gate = v(nmodel_a#gate)
let current_a = i(vout_pa) - i(vout_na)
let current_b = i(vout_pb) - i(vout_nb)
set wr_singlescale
set wr_vecnames
wrdata lo_rate_model.dat gate current_a current_b
.endc
