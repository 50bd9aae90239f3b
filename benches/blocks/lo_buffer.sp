* LO buffer bench, 2.4 GHz drive into the quad switch gates

.include ../../netlist/lo_buffer.sp

.param period={1/2.4g} edge=62.5p

* supplies and bias
vsupply vdd 0 {vdd}
vsupply40 vdd40 0 {vdd}
vdrain drain 0 {vdd}
vsource source 0 0.7
vgate gate_cm 0 1.5
ven en 0 {vdd}

* LO drive, antiphase, 50 ohm per leg
vlop drive_p 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vlon drive_n 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rsp drive_p lo_p 50
rsn drive_n lo_n 50

* buffer with two 20 um switches on each gate
xbuffer lo_p lo_n gate_cm lo_gp lo_gn en vdd 0 lo_buffer
xs1 drain lo_gp source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs2 drain lo_gp source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs3 drain lo_gn source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs4 drain lo_gn source 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* second buffer with 40 um switches, for the swing only
rsp40 drive_p lo_p40 50
rsn40 drive_n lo_n40 50
xbuffer40 lo_p40 lo_n40 gate_cm gp40 gn40 en vdd40 0 lo_buffer
xs5 drain gp40 source 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xs6 drain gp40 source 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xs7 drain gn40 source 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xs8 drain gn40 source 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.control
set num_threads=1
save lo_p lo_gp lo_gn gp40 gn40 xbuffer.gp3 xbuffer.gn3 vsupply#branch
tran 1p 30n 0 2p

* levels over 24 whole periods after settling
* The gates settle on the 10 kohm bias with a time constant near 5 ns, hence 20 ns.
meas tran gp_max max v(lo_gp) from=20n to=30n
meas tran gp_min min v(lo_gp) from=20n to=30n
meas tran gn_max max v(lo_gn) from=20n to=30n
meas tran gn_min min v(lo_gn) from=20n to=30n
meas tran wide_p_max max v(gp40) from=20n to=30n
meas tran wide_p_min min v(gp40) from=20n to=30n
meas tran wide_n_max max v(gn40) from=20n to=30n
meas tran wide_n_min min v(gn40) from=20n to=30n
meas tran drive_max max v(lo_p) from=20n to=30n
meas tran supply avg i(vsupply) from=20n to=30n
let swing_p = gp_max - gp_min
let swing_n = gn_max - gn_min
let mid_p = (gp_max + gp_min) / 2
let mid_n = (gn_max + gn_min) / 2
let low_p = gp_min + 0.1 * swing_p
let high_p = gp_min + 0.9 * swing_p
let low_n = gn_min + 0.1 * swing_n
let high_n = gn_min + 0.9 * swing_n
let half = drive_max / 2

* crossings over ten periods
* A failed measure keeps the -1 set before it and is counted.
let count = 10
let failed = 0
let high_time_p = 0
let low_time_n = 0
let skew_rise = 0
let skew_fall = 0
let rise_p = 0
let fall_p = 0
let rise_n = 0
let fall_n = 0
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
  let window = up_p - 150p
  let edge_a = -1
  meas tran edge_a trig v(lo_gp) val=$&low_p rise=1 td=$&window targ v(lo_gp) val=$&high_p rise=1 td=$&window
  let edge_b = -1
  meas tran edge_b trig v(lo_gn) val=$&high_n fall=1 td=$&window targ v(lo_gn) val=$&low_n fall=1 td=$&window
  let window = down_p - 150p
  let edge_c = -1
  meas tran edge_c trig v(lo_gp) val=$&high_p fall=1 td=$&window targ v(lo_gp) val=$&low_p fall=1 td=$&window
  let edge_d = -1
  meas tran edge_d trig v(lo_gn) val=$&low_n rise=1 td=$&window targ v(lo_gn) val=$&high_n rise=1 td=$&window
  if up_p < 0 | down_p < 0 | down_n < 0 | up_n < 0 | edge_a < 0 | edge_b < 0 | edge_c < 0 | edge_d < 0
    let failed = failed + 1
  end
  if k = 1
    let first = up_p
  end
  let high_time_p = high_time_p + down_p - up_p
  let low_time_n = low_time_n + up_n - down_n
  let skew_rise = skew_rise + up_p - down_n
  let skew_fall = skew_fall + down_p - up_n
  let rise_p = rise_p + edge_a
  let fall_n = fall_n + edge_b
  let fall_p = fall_p + edge_c
  let rise_n = rise_n + edge_d
  let k = k + 1
end
let last = -1
meas tran last when v(lo_gp)=$&mid_p rise=$&k td=20n
let span = last - first

* polarity from the starting state, lo_p low and lo_n high
* The chain delay approaches half a period at ss, so the edges alone cannot tell.
meas tran plate_p find v(xbuffer.gp3) at=1p
meas tran plate_n find v(xbuffer.gn3) at=1p
let polarity = 2 * ((plate_p lt half) and (plate_n gt half)) - 1

* delay, lo_p rising to lo_gp rising
let input_up = -1
meas tran input_up when v(lo_p)=$&half rise=1 td=20n
let output_up = -1
meas tran output_up when v(lo_gp)=$&mid_p rise=1 td=$&input_up
if span < 0 | input_up < 0 | output_up < 0
  let failed = failed + 1
end

* results
let swing_gp_v = swing_p
let swing_gn_v = swing_n
let swing_gp_w40_v = wide_p_max - wide_p_min
let swing_gn_w40_v = wide_n_max - wide_n_min
let duty_gp = high_time_p / span
let duty_gn = 1 - low_time_n / span
let skew_ps = skew_rise / count * 1e12
let skew_fall_ps = skew_fall / count * 1e12
let rise_ps = rise_p / count * 1e12
let fall_ps = fall_p / count * 1e12
let rise_gn_ps = rise_n / count * 1e12
let fall_gn_ps = fall_n / count * 1e12
let delay_ps = (output_up - input_up) * 1e12
let idd_ma = -supply * 1e3
echo "swing_gp_v = $&swing_gp_v"
echo "swing_gn_v = $&swing_gn_v"
echo "swing_gp_w40_v = $&swing_gp_w40_v"
echo "swing_gn_w40_v = $&swing_gn_w40_v"
echo "duty_gp = $&duty_gp"
echo "duty_gn = $&duty_gn"
echo "skew_ps = $&skew_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "rise_gn_ps = $&rise_gn_ps"
echo "fall_gn_ps = $&fall_gn_ps"
echo "delay_ps = $&delay_ps"
echo "polarity = $&polarity"
echo "idd_ma = $&idd_ma"
echo "failed_measures = $&failed"
.endc
