* Stand-in for prim_diffpair whose INP gate sits 5 mV above INP, so the offset is -5 mV
.subckt prim_diffpair INP INN DP DN TAIL VB VSS
VOS GP INP 5m
XM1 DP GP TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=4
XM2 DN INN TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=4
XMT TAIL VB VSS VSS sg13_lv_nmos w=8u l=1u ng=8
.ends prim_diffpair
