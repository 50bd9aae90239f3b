* Mixer core, the drawn part
.include gm_stage.sp
.include quad.sp

.subckt mixer_core if_p if_n lo_gp lo_gn out_p out_n tail_g vss
xgm if_p if_n src_p src_n tail_g vss gm_stage
xquad lo_gp lo_gn src_p src_n out_p out_n vss quad
.ends
