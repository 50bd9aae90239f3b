LO buffer gate skew into the quad's gate load, normal mode

.param period={1/2.4g} edge=62.5p

* supplies and bias
* gate_cm is held at 1.33 V, the replica's gate level at tt (1.29 to 1.37 V
* over the corners); it reaches the gates only through the 10 kohm resistors,
* so the skew barely depends on it.
vsupply vdd 0 {vdd}
vsource source 0 0.7
vgate gate_cm 0 1.33
ven en 0 {vdd}

* LO drive, antiphase, 50 ohm per leg
vlop drive_p 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vlon drive_n 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rsp drive_p lo_p 50
rsn drive_n lo_n 50

* buffer with two quad switches on each gate
xbuffer lo_p lo_n gate_cm lo_gp lo_gn en vdd 0 lo_buffer
xs1 vdd lo_gp source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs2 vdd lo_gp source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs3 vdd lo_gn source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs4 vdd lo_gn source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.control
set num_threads=1
save lo_gp lo_gn
tran 1p 25n 0 2p

* gate levels after settling
* The gates settle on the 10 kohm bias with a time constant near 5 ns, hence 20 ns.
meas tran gp_max max v(lo_gp) from=20n to=25n
meas tran gp_min min v(lo_gp) from=20n to=25n
meas tran gn_max max v(lo_gn) from=20n to=25n
meas tran gn_min min v(lo_gn) from=20n to=25n
let mid_p = (gp_max + gp_min) / 2
let mid_n = (gn_max + gn_min) / 2

* crossings over ten periods
* Each time starts at -1, so a crossing that is not found stays negative and
* is counted; a run with any missing crossing prints no skew.
let count = 10
let failed = 0
let skew_rise = 0
let skew_fall = 0
let k = 1
while k <= count
  let up_p = -1
  meas tran up_p when v(lo_gp)=$&mid_p rise=$&k td=20n
  let down_p = -1
  meas tran down_p when v(lo_gp)=$&mid_p fall=1 td=$&up_p
  let window = up_p - 100p
  let down_n = -1
  meas tran down_n when v(lo_gn)=$&mid_n fall=1 td=$&window
  let window = down_p - 100p
  let up_n = -1
  meas tran up_n when v(lo_gn)=$&mid_n rise=1 td=$&window
  if up_p < 0 | down_p < 0 | down_n < 0 | up_n < 0
    let failed = failed + 1
  end
  let skew_rise = skew_rise + up_p - down_n
  let skew_fall = skew_fall + down_p - up_n
  let k = k + 1
end

* results
let skew_rise_ps = skew_rise / count * 1e12
let skew_fall_ps = skew_fall / count * 1e12
let skew_ps = abs(skew_rise_ps)
if abs(skew_fall_ps) > skew_ps
  let skew_ps = abs(skew_fall_ps)
end
if failed > 0
  echo "error: $&failed of $&count periods lack a gate crossing"
else
  echo "skew_rise_ps = $&skew_rise_ps"
  echo "skew_fall_ps = $&skew_fall_ps"
  echo "skew_ps = $&skew_ps"
end
.endc
