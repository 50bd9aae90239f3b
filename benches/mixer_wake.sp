Mixer wake-up from power-down, LO and IF running
.include ../netlist/mixer.sp
.include mixer_fixture.sp

* en rises at 2 ns, lp low
ven en 0 pwl(0 0 2n 0 2.1n {vdd})
vlp lp 0 0

* KLU for the linear solver, as in mixer_window.sp
.options klu

* The tank inductors carry the tail current, so their sum averaged over an
* LO period is the tail current without its LO ripple.
.save v(en) v(out_p) v(out_n) v(xdut.lo_gp) v(xdut.lo_gn)
.save v(xdut.xcore.src_p) v(xdut.xcore.src_n) i(l.xdut.xtank.l_p) i(l.xdut.xtank.l_n)

.control
set num_threads=1
* The 5 ps step reads the same wake-up and switch voltages as a 2 ps one
* (ff_cold, 116.7 ns and 1.931 V) in a quarter of the time.
tran 5p 350n 0 5p

let en = v(en)
let out_p = v(out_p)
let out_n = v(out_n)
let lo_gp = v(xdut.lo_gp)
let lo_gn = v(xdut.lo_gn)
let src_p = v(xdut.xcore.src_p)
let src_n = v(xdut.xcore.src_n)
let tail = -(i(l.xdut.xtank.l_p) + i(l.xdut.xtank.l_n))
set wr_singlescale
set wr_vecnames
wrdata mixer_wake.dat en lo_gp lo_gn out_p out_n src_p src_n tail
.endc
.end
