* Stand-in for prim_mirror with 1 input unit and 2 output units, so the ratio is 2
.subckt prim_mirror IN OUT S B
XM1 IN IN S B sg13_lv_nmos w=2u l=1u ng=2
XM2 OUT IN S B sg13_lv_nmos w=2u l=1u ng=2
XM3 OUT IN S B sg13_lv_nmos w=2u l=1u ng=2
.ends prim_mirror
