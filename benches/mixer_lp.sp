Mixer transient, 2.4 GHz LO and 20 MHz IF, whole circuit, low-current mode
.include ../netlist/mixer.sp
.include mixer_fixture.sp

* low-current mode
ven en 0 {vdd}
vlp lp 0 {vdd}

.include mixer_window.sp
.end
