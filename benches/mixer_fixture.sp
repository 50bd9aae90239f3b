* Bench sources and loads of the whole mixer, shared by its transistor and model runs

.param lo_period={1/2.4e9} lo_edge=62.5p lo_duty=0.5 if_amp=0.1 if_cm=1.2

* LO start and stop, by default running from t = 0 without end
* Until lo_start the legs rest at their t = 0 levels, lo_p at lo_rest times vdd
* and lo_n at the other rail. lo_cycles ends the LO after that many periods,
* back at the resting levels (0 runs it to the end, as ngspice reads NP).
.param lo_start=0 lo_rest=0 lo_cycles=0

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bench reference, counted in the supply current
* It follows en, as the radio's reference generator shares the enable.
giref vdd iref en vss {100u / vdd}

* LO legs, 0 V to vdd, 50 ps 10-90 % edges, 50 ohm a leg
* pulse() leaves the edges out of its width, so a width of lo_duty periods less
* one edge puts lo_duty between the half-swing crossings at any edge time. lo_n
* is the exact complement of lo_p, high for 1 - lo_duty. With lo_rest = 1 each
* pulse starts from the high rail, so its width is the other share of the period.
vlo_p lo_src_p 0 pulse({lo_rest*vdd} {(1-lo_rest)*vdd} {lo_start} {lo_edge} {lo_edge}
+ {(lo_rest+(1-2*lo_rest)*lo_duty)*lo_period-lo_edge} {lo_period} {lo_cycles})
vlo_n lo_src_n 0 pulse({(1-lo_rest)*vdd} {lo_rest*vdd} {lo_start} {lo_edge} {lo_edge}
+ {(lo_rest+(1-2*lo_rest)*lo_duty)*lo_period-lo_edge} {lo_period} {lo_cycles})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* IF legs, 1.20 V common mode, 50 ohm a leg
vif_p if_src_p 0 sin({if_cm} {if_amp/2} 20e6)
vif_n if_src_n 0 sin({if_cm} {-if_amp/2} 20e6)
rif_p if_src_p if_p 50
rif_n if_src_n if_n 50

xdut if_p if_n lo_p lo_n out_p out_n iref en lp vdd vss mixer

* next-stage input
cload_p out_p vss 200f
cload_n out_n vss 200f

