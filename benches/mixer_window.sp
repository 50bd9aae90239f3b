* Transient of the whole mixer and its waveform file, shared by mixer_tran and mixer_lp,
* and the window of model_cg's mixer runs (benches/model/mixer_run.sp)

* Largest time step and settling before the window. The window stays one IF
* period long, and --at tran_step=2p --at tran_settle=60n runs another pair.
* .csparam hands the values to the .control block as vectors.
* 5 ps and 40 ns take about a third of the processor time of 2 ps and 60 ns
* (make -j3 step-compare). On the drawn blocks they read every row's figure
* within a tenth of its margin of that pair, at the four corners, on five
* mismatch samples and in the low-current mode, except the LO leakage at
* ss_hot, which reads 65.9 dB against 82.6 dB, on the safe side. A 30 ns
* settling takes it down to 55.1 dB.
.param tran_step=5p tran_settle=40n
.csparam tran_step={tran_step}
.csparam tran_settle={tran_settle}
.csparam tran_stop={tran_settle + 1/20e6}

* Saving starts 0.1 ns early. ngspice need not keep a point exactly at the
* start, and a first point 0.5 ps late left the window one point short at
* 46 % and 52 % LO duty (make -j3 conditions, tt and ss_hot).
.csparam tran_save={tran_settle - 0.1n}

* KLU factors the same matrices as the default Sparse 1.3, and every figure
* reads the same, in about four fifths of the processor time.
.options klu

* pins, quad gates and supply, and the quad source nodes for the switch voltages
.save v(out_p) v(out_n) v(if_p) v(if_n) v(xdut.lo_gp) v(xdut.lo_gn) i(vdd)
.save v(xdut.xcore.src_p) v(xdut.xcore.src_n)

.control
set num_threads=1

* settling, then one IF period of 120 LO periods, with the command in the log
echo "tran $&tran_step $&tran_stop $&tran_save $&tran_step"
tran $&tran_step $&tran_stop $&tran_save $&tran_step

* model_cg's runs set window_only and write their own file from the pins,
* since the model has no quad gates
if not $?window_only
  let out_d = v(out_p) - v(out_n)
  let if_d = v(if_p) - v(if_n)
  let if_p = v(if_p)
  let if_n = v(if_n)
  let lo_d = v(xdut.lo_gp) - v(xdut.lo_gn)
  let idd = -i(vdd)
  let out_p = v(out_p)
  let out_n = v(out_n)
  let lo_gp = v(xdut.lo_gp)
  let lo_gn = v(xdut.lo_gn)
  let src_p = v(xdut.xcore.src_p)
  let src_n = v(xdut.xcore.src_n)
  set wr_singlescale
  set wr_vecnames
  wrdata mixer_tran.dat out_d if_d if_p if_n lo_d idd out_p out_n lo_gp lo_gn src_p src_n
end
.endc
