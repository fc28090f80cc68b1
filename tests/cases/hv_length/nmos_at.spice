* sg13_hv_nmos at its minimum
.subckt pass BL BLLV GATE VSS
XM1 BLLV GATE BL VSS sg13_hv_nmos w=2u l=0.6u
.ends pass
