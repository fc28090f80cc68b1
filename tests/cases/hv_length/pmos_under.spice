* sg13_hv_pmos 10 nm under its minimum
.subckt cell SL BL RWLB WWLB
XM1 BL RWLB S WWLB sg13_hv_pmos w=8u l=0.49u ng=4
R1 SL S 40
.ends cell
