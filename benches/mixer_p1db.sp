Mixer IF compression, whole circuit
.include ../netlist/mixer.sp
.include mixer_fixture.sp

* normal mode; --at lp_mode=1 runs the low-current mode
.param lp_mode=0
ven en 0 {vdd}
vlp lp 0 {lp_mode * vdd}

* KLU for the linear solver, as in mixer_window.sp
.options klu

.save v(out_p) v(out_n) v(if_p) v(if_n) v(xdut.lo_gp) v(xdut.lo_gn) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal reference, then three amplitudes around the expected point
foreach amplitude 0.050 0.250 0.350 0.450
  alterparam if_amp = $amplitude
  reset
  tran 5p 70n 20n 5p
  let out_d = v(out_p) - v(out_n)
  let if_d = v(if_p) - v(if_n)
  let if_p = v(if_p)
  let if_n = v(if_n)
  let lo_d = v(xdut.lo_gp) - v(xdut.lo_gn)
  let idd = -i(vdd)
  wrdata p1db_{$amplitude}v.dat out_d if_d if_p if_n lo_d idd
  destroy all
end
.endc
.end
