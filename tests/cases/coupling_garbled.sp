* Stand-in core whose port list lost tail_g
.subckt mixer_core if_p if_n lo_gp lo_gn out_p out_n vss
c1 lo_gp out_p 0.30f
c2 lo_gn out_n 0.10f
.ends
