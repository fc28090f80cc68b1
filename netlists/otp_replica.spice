* otp_replica: the reference generator's copy of the bit cell, a cell of its own so that the array's count leaves it out
.subckt otp_replica SL BL RWLB WWLB VSS
XRL SL S VSS rsil w=0.5u l=1.5u
XMP BL RWLB S WWLB sg13_hv_pmos w=4u l=0.5u ng=2
.ends otp_replica
