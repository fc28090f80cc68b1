* prim_guardring: one sg13_lv_nmos in a ptap ring on VSS inside an ntap ring on VDD
.subckt prim_guardring D G S VSS VDD
XM0 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends prim_guardring
