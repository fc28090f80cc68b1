* otp_column cells, flat, with PMOS source and drain swapped and each link written from S to SL
.subckt otp_column SL BL RWLB[0] RWLB[1] RWLB[2] RWLB[3] RWLB[4] RWLB[5] RWLB[6] RWLB[7] WWLB[0] WWLB[1] WWLB[2] WWLB[3] WWLB[4] WWLB[5] WWLB[6] WWLB[7] VSS
XR1 x7_S SL VSS rsil w=0.5u l=1.5u
XM1 x7_S RWLB[7] BL WWLB[7] sg13_hv_pmos w=4u l=0.5u ng=2
XR2 x6_S SL VSS rsil w=0.5u l=1.5u
XM2 x6_S RWLB[6] BL WWLB[6] sg13_hv_pmos w=4u l=0.5u ng=2
XR3 x5_S SL VSS rsil w=0.5u l=1.5u
XM3 x5_S RWLB[5] BL WWLB[5] sg13_hv_pmos w=4u l=0.5u ng=2
XR4 x4_S SL VSS rsil w=0.5u l=1.5u
XM4 x4_S RWLB[4] BL WWLB[4] sg13_hv_pmos w=4u l=0.5u ng=2
XR5 x3_S SL VSS rsil w=0.5u l=1.5u
XM5 x3_S RWLB[3] BL WWLB[3] sg13_hv_pmos w=4u l=0.5u ng=2
XR6 x2_S SL VSS rsil w=0.5u l=1.5u
XM6 x2_S RWLB[2] BL WWLB[2] sg13_hv_pmos w=4u l=0.5u ng=2
XR7 x1_S SL VSS rsil w=0.5u l=1.5u
XM7 x1_S RWLB[1] BL WWLB[1] sg13_hv_pmos w=4u l=0.5u ng=2
XR8 x0_S SL VSS rsil w=0.5u l=1.5u
XM8 x0_S RWLB[0] BL WWLB[0] sg13_hv_pmos w=4u l=0.5u ng=2
.ends otp_column
