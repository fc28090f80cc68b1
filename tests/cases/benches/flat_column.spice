* otp_column cells, flat as an extractor writes them
.subckt otp_column SL BL RWLB[0] RWLB[1] RWLB[2] RWLB[3] RWLB[4] RWLB[5] RWLB[6] RWLB[7] WWLB[0] WWLB[1] WWLB[2] WWLB[3] WWLB[4] WWLB[5] WWLB[6] WWLB[7] VSS
XR1 SL x7_S VSS rsil w=0.5u l=1.5u
XM1 BL RWLB[7] x7_S WWLB[7] sg13_hv_pmos w=4u l=0.5u ng=2
XR2 SL x6_S VSS rsil w=0.5u l=1.5u
XM2 BL RWLB[6] x6_S WWLB[6] sg13_hv_pmos w=4u l=0.5u ng=2
XR3 SL x5_S VSS rsil w=0.5u l=1.5u
XM3 BL RWLB[5] x5_S WWLB[5] sg13_hv_pmos w=4u l=0.5u ng=2
XR4 SL x4_S VSS rsil w=0.5u l=1.5u
XM4 BL RWLB[4] x4_S WWLB[4] sg13_hv_pmos w=4u l=0.5u ng=2
XR5 SL x3_S VSS rsil w=0.5u l=1.5u
XM5 BL RWLB[3] x3_S WWLB[3] sg13_hv_pmos w=4u l=0.5u ng=2
XR6 SL x2_S VSS rsil w=0.5u l=1.5u
XM6 BL RWLB[2] x2_S WWLB[2] sg13_hv_pmos w=4u l=0.5u ng=2
XR7 SL x1_S VSS rsil w=0.5u l=1.5u
XM7 BL RWLB[1] x1_S WWLB[1] sg13_hv_pmos w=4u l=0.5u ng=2
XR8 SL x0_S VSS rsil w=0.5u l=1.5u
XM8 BL RWLB[0] x0_S WWLB[0] sg13_hv_pmos w=4u l=0.5u ng=2
.ends otp_column
