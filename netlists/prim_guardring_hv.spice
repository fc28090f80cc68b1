* prim_guardring_hv: one sg13_hv_nmos in thick-oxide rings, ptap on VSS inside ntap on VDD
.subckt prim_guardring_hv D G S VSS VDD
XM0 D G S VSS sg13_hv_nmos w=2u l=0.6u ng=2
.ends prim_guardring_hv
