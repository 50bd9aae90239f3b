* Output noise at the upper sideband, an estimate from .noise with the quad held
* ngspice has no periodic noise analysis, so every figure here is an estimate. We hold
* the quad with M1 and M4 on and run .noise on the core with its tanks, loads and 50 ohm
* IF legs. In operation the LO commutates the transconductor's noise current, so what
* lands at 2.42 GHz is that current at the offsets |2.42 GHz - k 2.4 GHz| for odd k
* (20 MHz, 4.8 GHz, 9.6 GHz and 14.4 GHz for k up to 5), each weighted by (2/(pi k))^2,
* the power of an ideal square wave's kth harmonic, and turned into voltage by the
* tank at 2.42 GHz. The switches, tanks and loads reach the output directly, as in the
* held run. A second core with its quad sources held at a fixed level gives the
* transconductor's noise current alone, so each part gets its own scaling.

.include ../../netlist/mixer_core.sp
.include ../../netlist/tank.sp

* quad gate levels of the LO buffer and bias at tt
* At ss_hot its own levels (1.366 V, 1.515 V) move the output noise by 0.1 nV/sqrt(Hz).
.param gate_cm=1.331 gate_swing=1.652

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* IF, one differential source for the input referral, 50 ohm a leg
vif if_d 0 dc 0 ac 1
vif_cm if_cm 0 1.2
eif_p if_src_p if_cm if_d 0 0.5
eif_n if_src_n if_cm if_d 0 -0.5
rif_p if_src_p if_p 50
rif_n if_src_n if_n 50

* quad held, M1 and M4 on
vgate_p lo_gp 0 {gate_cm+gate_swing/2}
vgate_n lo_gn 0 {gate_cm-gate_swing/2}

* tail mirror
iref vdd tail_g 100u
xmd tail_g tail_g vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

xcore if_p if_n lo_gp lo_gn out_p out_n tail_g vss mixer_core
xtank out_p out_n vdd tank
cload_p out_p vss 200f
cload_n out_n vss 200f

* differential test currents, at the outputs and at the quad sources
* xcore.src_p is the core's own node: after flattening, a top-level element on that
* name lands on it, in the extraction too
itest_out out_n out_p dc 0 ac 0
itest_src xcore.src_n xcore.src_p dc 0 ac 0

* transconductor alone, a second core with its quad off and its sources held
* It has its own IF legs and mirror, so its noise current is everything upstream of the
* held core's quad. vlevel is set to the held core's source level below.
rshort_p if_src_p short_if_p 50
rshort_n if_src_n short_if_n 50
iref_short vdd short_tail_g 100u
xmd_short short_tail_g short_tail_g vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xshort short_if_p short_if_n vss vss vdd vdd short_tail_g vss mixer_core
vlevel level 0 1.1
vsense_p level xshort.src_p 0
vsense_n level xshort.src_n 0
bsense sense 0 v = 0.5 * (i(vsense_p) - i(vsense_n))

.control
set num_threads=1

* operating point
op
let src_level = v(xcore.src_p)
alter vlevel dc = $&src_level
echo "tail_g_v = $&v(tail_g)"
echo "src_v = $&src_level"

* the points are 20 MHz + n 2.4 GHz: n = 1 is the upper sideband, even n the offsets
* 4.78 GHz and 9.58 GHz (k = 3 and 5) are taken at 4.82 GHz and 9.62 GHz

* gains from the IF, and impedances from the test currents
ac lin 7 20e6 14.42e9
let gain_if = v(out_p) - v(out_n)
let gm_short = v(sense)
set signal_plot = $curplot
alter vif acmag = 0
alter itest_out acmag = 1
ac lin 7 20e6 14.42e9
let z_out = v(out_p) - v(out_n)
set out_plot = $curplot
alter itest_out acmag = 0
alter itest_src acmag = 1
ac lin 7 20e6 14.42e9
let z_src = v(out_p) - v(out_n)
set src_plot = $curplot
alter itest_src acmag = 0
alter vif acmag = 1

* noise of the held core, then the transconductor's short-circuit current
noise v(out_p, out_n) vif lin 7 20e6 14.42e9 1
setplot previous
set held_plot = $curplot
noise v(sense) vif lin 7 20e6 14.42e9 1
setplot previous

* share of a current at the quad sources that reaches the drains, the rest charging
* the source-node capacitance
let z_out = mag({$out_plot}.z_out)
let alpha = mag({$src_plot}.z_src) / z_out
let z_usb = z_out[1]

* transconductor side, commutated
* The seventh and higher harmonics are left out, 6.7 % of a flat spectrum's folding,
* which the switches' finite edges mostly remove.
* (2/(pi k))^2 summed per point: k = 1, then -1 and 3, -3 and 5, and -5
let weight = vector(7) * 0
let weight[0] = 1
let weight[2] = 1 + 1/9
let weight[4] = 1/9 + 1/25
let weight[6] = 1/25
let weight = weight * 4 / pi^2
let channel = onoise_spectrum * alpha
let folded = weight * (channel * z_usb)^2
let if_term = folded[0]
let harmonic_term = mean(folded) * length(folded) - if_term

* switches, tanks and loads, direct
let transconductor_held = (onoise_spectrum * mag({$src_plot}.z_src))^2
let direct = {$held_plot}.onoise_spectrum^2 - transconductor_held
let direct_term = direct[1]
let tank = {$held_plot}.onoise_r.xtank.r_p^2 + {$held_plot}.onoise_r.xtank.r_n^2
let tank_term = tank[1]
let switch_term = direct_term - tank_term

let total = if_term + harmonic_term + direct_term
let output_noise_nv = 1e9 * sqrt(total)
let if_offset_noise_nv = 1e9 * sqrt(if_term)
let harmonic_offset_noise_nv = 1e9 * sqrt(harmonic_term)
let direct_noise_nv = 1e9 * sqrt(direct_term)
let tank_noise_nv = 1e9 * sqrt(tank_term)
let switch_noise_nv = 1e9 * sqrt(switch_term)
echo "output_noise_nv = $&output_noise_nv"
echo "if_offset_noise_nv = $&if_offset_noise_nv"
echo "harmonic_offset_noise_nv = $&harmonic_offset_noise_nv"
echo "direct_noise_nv = $&direct_noise_nv"
echo "tank_noise_nv = $&tank_noise_nv"
echo "switch_noise_nv = $&switch_noise_nv"

* gain of the same ideal commutation, and the input referral
* The transient benches give more gain than this (10.9 dB against 8.2 dB at tt). The
* noise from the IF offset follows the signal, so it is likely underestimated by the
* same ratio, and the input-referred noise overestimated.
let gm = mag({$signal_plot}.gain_if) / z_out
let gain = 2 / pi * gm[0] * z_usb
let conversion_gain_estimate_db = 20 * log10(gain)
let input_noise = sqrt(total) / gain
let input_noise_nv = 1e9 * input_noise
echo "conversion_gain_estimate_db = $&conversion_gain_estimate_db"
echo "input_noise_nv = $&input_noise_nv"

* noise figure with the 100 ohm source at 290 K
let gm_short = mag({$signal_plot}.gm_short)
let source = (onoise_rshort_p^2 + onoise_rshort_n^2) / gm_short^2
let factor = 1 + (input_noise^2 - source[0]) / (4 * boltz * 290 * 100)
let noise_figure_db = 10 * log10(factor)
echo "noise_figure_db = $&noise_figure_db"

* transconductor at the IF, referred to its input
let transconductor = onoise_spectrum / gm_short
let transconductor_input_noise_nv = 1e9 * transconductor[0]
echo "transconductor_input_noise_nv = $&transconductor_input_noise_nv"

* degeneration segments by name: xgm.xrp1-20 and xgm.xrn1-20 in the schematic, x0, x1
* and so on without gaps in the extraction. We place a vector of -1 under each name in
* the const plot, where ngspice looks when the noise plot lacks a name, so one loop
* serves both netlists.
set noise_plot = $curplot
setplot const
let absent = vector(7) * 0 - 1
setplot $noise_plot
let degeneration = 0
let segments = 0
let index = 0
while index < 1000
  set number = "$&index"
  setplot const
  let onoise.m.xshort.x{$number}.msky130_fd_pr__nfet_01v8 = absent
  foreach segment xgm.xrp xgm.xrn x
    let onoise_r.xshort.$segment{$number}.x0.rbody = absent
    let onoise_r.xshort.$segment{$number}.x0.rhead = absent
  end
  setplot $noise_plot
  foreach segment xgm.xrp xgm.xrn x
    let body = onoise_r.xshort.$segment{$number}.x0.rbody[0]
    let head = onoise_r.xshort.$segment{$number}.x0.rhead[0]
    if body ge 0
      let degeneration = degeneration + body^2 + head^2
    end
    if body gt 0
      let segments = segments + 1
    end
  end
  let device = onoise.m.xshort.x{$number}.msky130_fd_pr__nfet_01v8[0]
  if (index ge 20) * (device lt 0) * (body lt 0)
    break
  end
  let index = index + 1
end
let degeneration_noise_share = degeneration / onoise_spectrum[0]^2
let degeneration_input_noise_nv = 1e9 * sqrt(degeneration) / gm_short[0]
echo "poly_resistor_segments_noisy = $&segments"
echo "degeneration_noise_share = $&degeneration_noise_share"
echo "degeneration_input_noise_nv = $&degeneration_input_noise_nv"
if segments eq 0
  echo "poly_resistors = silent in .noise, so the degeneration adds no noise above"
end
.endc
