Mixer powered down before its LO stops, normal mode until then
.include ../netlist/mixer.sp
.include mixer_fixture.sp

* en falls at 40 ns and the LO stops after 108 periods, at 45 ns
* The LO runs from t = 0 with en already high, which is the start that the
* datasheet forbids, so its first 40 ns only settle the mixer and nothing is
* measured before en falls. --at lo_cycles=48 --at en_fall=35n takes the
* other order, the LO stopping at 20 ns and en falling once the coupling
* capacitors have restored to a rail.
.param lo_cycles=108 en_fall=40n
ven en 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+0.1n} 0)
vlp lp 0 0

.save v(en) v(lo_p) v(lo_n) v(out_p) v(out_n) v(xdut.lo_gp) v(xdut.lo_gn)
.save v(xdut.xcore.src_p) v(xdut.xcore.src_n)

.control
set num_threads=1
tran 2p 62n 0 2p

let en = v(en)
let lo_d = v(lo_p) - v(lo_n)
let out_p = v(out_p)
let out_n = v(out_n)
let lo_gp = v(xdut.lo_gp)
let lo_gn = v(xdut.lo_gn)
let src_p = v(xdut.xcore.src_p)
let src_n = v(xdut.xcore.src_n)
set wr_singlescale
set wr_vecnames
wrdata mixer_lo_stop.dat en lo_d lo_gp lo_gn out_p out_n src_p src_n
.endc
.end
