* prim_array_hvn: three sg13_hv_nmos without dummies
.subckt prim_array_hvn D G S B
XM0 D G S B sg13_hv_nmos w=2u l=0.6u ng=2
XM1 D G S B sg13_hv_nmos w=2u l=0.6u ng=2
XM2 D G S B sg13_hv_nmos w=2u l=0.6u ng=2
.ends prim_array_hvn
