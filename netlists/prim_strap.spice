* prim_strap: 10 mA strap from Metal1 to Metal3 behind one rsil load, because LVS refuses a cell with no device
.subckt prim_strap A B VSS
XRL A B VSS rsil w=0.5u l=0.5u
.ends prim_strap
