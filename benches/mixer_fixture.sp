* Bench sources and loads of the whole mixer, shared by its transistor and model runs

.param lo_period={1/2.4e9} lo_edge=62.5p lo_duty=0.5 if_amp=0.1 if_cm=1.2

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bench reference, counted in the supply current
* It follows en, as the radio's reference generator shares the enable.
giref vdd iref en vss {100u / vdd}

* LO legs, 0 V to vdd, 50 ps 10-90 % edges, 50 ohm a leg
* pulse() leaves the edges out of its width, so a width of lo_duty periods less
* one edge puts lo_duty between the half-swing crossings at any edge time. lo_n
* is the exact complement of lo_p, high for 1 - lo_duty.
vlo_p lo_src_p 0 pulse(0 {vdd} 0 {lo_edge} {lo_edge} {lo_duty*lo_period-lo_edge} {lo_period})
vlo_n lo_src_n 0 pulse({vdd} 0 0 {lo_edge} {lo_edge} {lo_duty*lo_period-lo_edge} {lo_period})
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

