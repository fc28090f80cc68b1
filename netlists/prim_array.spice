* prim_array: four sg13_lv_nmos with one dummy at each end
.subckt prim_array D G S B
XMD0 S S S B sg13_lv_nmos w=2u l=0.13u ng=2
XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=2
XM2 D G S B sg13_lv_nmos w=2u l=0.13u ng=2
XM3 D G S B sg13_lv_nmos w=2u l=0.13u ng=2
XM4 D G S B sg13_lv_nmos w=2u l=0.13u ng=2
XMD5 S S S B sg13_lv_nmos w=2u l=0.13u ng=2
.ends prim_array
