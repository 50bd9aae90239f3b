Bias headroom, the drawn bias alone in normal mode

* supplies, reference and IF common mode ramp up together in 1 us
vdd vdd 0 pulse(0 {vdd} 0 1u 1n 10u 20u)
vss vss 0 0
iref vdd iref pulse(0 100u 0 1u 1n 10u 20u)
vif_p if_p 0 pulse(0 1.2 0 1u 1n 10u 20u)
vif_n if_n 0 pulse(0 1.2 0 1u 1n 10u 20u)

* normal mode: en high, lp low
ven en vdd 0
vlp lp 0 0

xbias iref if_p if_n gate_cm tail_g en lp vdd vss bias

.save v(vdd) v(gate_cm) v(tail_g) v(xbias.sense) v(xbias.replica_src)

.control
set num_threads=1

* Every source starts at zero, so the operating point is trivial and the
* levels come from the end of the transient. A measure that fails leaves
* its vector undefined, and the line that reads it stops the run.
tran 2n 3u
meas tran vdd_end find v(vdd) at=3u
meas tran gate_cm_late find v(gate_cm) at=3u
meas tran gate_cm_early find v(gate_cm) at=2.5u
meas tran tail_g_end find v(tail_g) at=3u
meas tran sense_end find v(xbias.sense) at=3u
meas tran replica_src_end find v(xbias.replica_src) at=3u

let vsd = vdd_end - gate_cm_late
let settle_mv = 1e3 * abs(gate_cm_late - gate_cm_early)
echo "gate_cm_v = $&gate_cm_late"
echo "tail_g_v = $&tail_g_end"
echo "sense_v = $&sense_end"
echo "replica_src_v = $&replica_src_end"
echo "settle_mv = $&settle_mv"

* the figure only once gate_cm has stopped moving
if settle_mv < 1
  echo "vsd_gate_source_v = $&vsd"
else
  echo "bias_headroom: gate_cm still moves by $&settle_mv mV over the last 0.5 us"
end
.endc
