* prim_array_hvp: two sg13_hv_pmos with one dummy at each end
.subckt prim_array_hvp D G S B
XMD0 S S S B sg13_hv_pmos w=4u l=0.5u ng=2
XM1 D G S B sg13_hv_pmos w=4u l=0.5u ng=2
XM2 D G S B sg13_hv_pmos w=4u l=0.5u ng=2
XMD3 S S S B sg13_hv_pmos w=4u l=0.5u ng=2
.ends prim_array_hvp
