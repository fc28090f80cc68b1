* prim_mirror: 1:4 sg13_lv_nmos mirror with one dummy at each end
.subckt prim_mirror IN OUT S B
XMD0 S S S B sg13_lv_nmos w=2u l=1u ng=2
XM1 OUT IN S B sg13_lv_nmos w=2u l=1u ng=2
XM2 OUT IN S B sg13_lv_nmos w=2u l=1u ng=2
XM3 IN IN S B sg13_lv_nmos w=2u l=1u ng=2
XM4 OUT IN S B sg13_lv_nmos w=2u l=1u ng=2
XM5 OUT IN S B sg13_lv_nmos w=2u l=1u ng=2
XMD6 S S S B sg13_lv_nmos w=2u l=1u ng=2
.ends prim_mirror
