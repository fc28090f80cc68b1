* sg13_hv_nmos 10 nm under its minimum
.subckt pass BL BLLV GATE VSS
XM1 BLLV GATE BL VSS sg13_hv_nmos w=2u l=0.59u
.ends pass
