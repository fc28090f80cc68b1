* otp_bitcell: PMOS-diode eFuse bit cell, the array's tile
.subckt otp_bitcell SL BL RWLB WWLB VSS
XRL SL S VSS rsil w=0.5u l=1.5u
XMP BL RWLB S WWLB sg13_hv_pmos w=4u l=0.5u ng=2
.ends otp_bitcell
