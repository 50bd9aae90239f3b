Mixer transient, 2.4 GHz LO and 20 MHz IF, whole circuit, normal mode
.include ../netlist/mixer.sp
.include mixer_fixture.sp

* normal mode
ven en 0 {vdd}
vlp lp 0 0

.include mixer_window.sp
.end
