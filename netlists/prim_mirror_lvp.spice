* prim_mirror_lvp: 1:1 sg13_lv_pmos mirror of two units a side (IN OUT OUT IN) with one dummy at each end
.subckt prim_mirror_lvp IN OUT S B
XMD0 S S S B sg13_lv_pmos w=2u l=1u ng=2
XM1 IN IN S B sg13_lv_pmos w=2u l=1u ng=2
XM2 OUT IN S B sg13_lv_pmos w=2u l=1u ng=2
XM3 OUT IN S B sg13_lv_pmos w=2u l=1u ng=2
XM4 IN IN S B sg13_lv_pmos w=2u l=1u ng=2
XMD5 S S S B sg13_lv_pmos w=2u l=1u ng=2
.ends prim_mirror_lvp
