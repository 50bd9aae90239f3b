Mixer with its LO started while enabled, normal mode
.include ../netlist/mixer.sp
.include mixer_fixture.sp

* en high throughout, the LO resting in its DC state until 12.5 ns
* The operating point is then the enabled mixer with a stopped LO, where each
* coupling capacitor holds a rail on its buffer side and the gate level on the
* quad side, so the first edges reach the gates whole. --at lo_rest=1 starts
* the LO from its other state.
* The LO starts at the IF's positive peak, where the output swing adds most to
* the first ring. With lo_p resting low the quad reads 2.446 V at tt, against
* 2.430 V and 2.441 V for a start at 10 ns and 15 ns, and 2.445 V at ff_cold,
* against 2.370 V for a start at 2 ns, near the IF's zero crossing
* (signoff sim signoff/mixer.toml mixer_lo_start --corner C --samples 0 --at lo_start=T).
.param lo_start=12.5n
ven en 0 {vdd}
vlp lp 0 0

.save v(lo_p) v(lo_n) v(out_p) v(out_n) v(xdut.lo_gp) v(xdut.lo_gn)
.save v(xdut.xcore.src_p) v(xdut.xcore.src_n)

.control
set num_threads=1

* 30 ns of LO. At ff_cold the quad falls back under 1.98 V within 10 ns and the
* gates settle within 15 ns (make -j2 lo-start). The last 10 ns hold the IF's
* negative peak, so they show the quad voltage of steady operation.
tran 2p 42.5n 0 2p

let lo_d = v(lo_p) - v(lo_n)
let out_p = v(out_p)
let out_n = v(out_n)
let lo_gp = v(xdut.lo_gp)
let lo_gn = v(xdut.lo_gn)
let src_p = v(xdut.xcore.src_p)
let src_n = v(xdut.xcore.src_n)
set wr_singlescale
set wr_vecnames
wrdata mixer_lo_start.dat lo_d lo_gp lo_gn out_p out_n src_p src_n
.endc
.end
