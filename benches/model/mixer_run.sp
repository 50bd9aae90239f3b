* Mixer transient at the mixer_tran drive, for model_cg
ven en 0 {vdd}
vlp lp 0 {lp_mode * vdd}
.save v(out_p) v(out_n) v(if_p) v(if_n) v(lo_p) v(lo_n) i(vdd)

* mixer_tran's own window, from its file, which leaves its waveform file to
* mixer_tran and mixer_lp
.control
set window_only
.endc
.include ../mixer_window.sp

.control
let out_d = v(out_p) - v(out_n)
let if_d = v(if_p) - v(if_n)
let if_p = v(if_p)
let if_n = v(if_n)
let lo_d = v(lo_p) - v(lo_n)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata mixer.dat out_d if_d if_p if_n lo_d idd
.endc
