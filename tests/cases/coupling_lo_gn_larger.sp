* Stand-in core: 0.10 fF from lo_gp to out_n, 0.30 fF from lo_gn to out_n
.subckt mixer_core if_p if_n lo_gp lo_gn out_p out_n tail_g vss
c1 lo_gp out_n 0.10f
c2 lo_gn out_n 0.30f
c3 lo_gn vss 20f
.ends
