* prim_diffpair: sg13_lv_nmos pair of two units a side (ABBA) over a tail of four units, one dummy at each row end
.subckt prim_diffpair INP INN DP DN TAIL VB VSS
XMD0 TAIL TAIL TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM1 DP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM2 DN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM3 DN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM4 DP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XMD5 TAIL TAIL TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XMTD0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMT1 TAIL VB VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMT2 TAIL VB VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMT3 TAIL VB VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMT4 TAIL VB VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMTD5 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
.ends prim_diffpair
