.subckt cell SL BL RWLB WWLB
XM1 BL RWLB S WWLB sg13_hv_pmos w=8u l=0.5u
