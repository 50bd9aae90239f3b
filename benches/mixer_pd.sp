Mixer power-down current, LO and IF running
.include ../netlist/mixer.sp
.include mixer_fixture.sp

* power-down, which also turns the bench's reference off
ven en 0 0
vlp lp 0 0

* KLU for the linear solver, as in mixer_window.sp
.options klu

.save i(vdd)

.control
set num_threads=1

* The window holds one IF period and 120 LO periods, so the displacement
* currents of both drives average out and the leakage is left. At the default
* reltol the integration error of those currents reads as -0.05 uA.
option reltol=1e-5
tran 2p 60n 10n 10p
meas tran supply avg i(vdd) from=10n to=60n
let pd_current_ua = -1e6 * supply
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
