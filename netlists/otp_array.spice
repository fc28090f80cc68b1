* otp_array: written by netlists/otp_array.py, do not edit
.subckt otp_array SL[0] SL[1] SL[2] SL[3] SL[4] SL[5] SL[6] SL[7] BL[0] BL[1] BL[2] BL[3] BL[4] BL[5] BL[6] BL[7] RWLB[0] RWLB[1] RWLB[2] RWLB[3] RWLB[4] RWLB[5] RWLB[6] RWLB[7] WWLB[0] WWLB[1] WWLB[2] WWLB[3] WWLB[4] WWLB[5] WWLB[6] WWLB[7] VSS
X0_0 SL[0] BL[0] RWLB[0] WWLB[0] VSS otp_bitcell
X0_1 SL[1] BL[1] RWLB[0] WWLB[0] VSS otp_bitcell
X0_2 SL[2] BL[2] RWLB[0] WWLB[0] VSS otp_bitcell
X0_3 SL[3] BL[3] RWLB[0] WWLB[0] VSS otp_bitcell
X0_4 SL[4] BL[4] RWLB[0] WWLB[0] VSS otp_bitcell
X0_5 SL[5] BL[5] RWLB[0] WWLB[0] VSS otp_bitcell
X0_6 SL[6] BL[6] RWLB[0] WWLB[0] VSS otp_bitcell
X0_7 SL[7] BL[7] RWLB[0] WWLB[0] VSS otp_bitcell
X1_0 SL[0] BL[0] RWLB[1] WWLB[1] VSS otp_bitcell
X1_1 SL[1] BL[1] RWLB[1] WWLB[1] VSS otp_bitcell
X1_2 SL[2] BL[2] RWLB[1] WWLB[1] VSS otp_bitcell
X1_3 SL[3] BL[3] RWLB[1] WWLB[1] VSS otp_bitcell
X1_4 SL[4] BL[4] RWLB[1] WWLB[1] VSS otp_bitcell
X1_5 SL[5] BL[5] RWLB[1] WWLB[1] VSS otp_bitcell
X1_6 SL[6] BL[6] RWLB[1] WWLB[1] VSS otp_bitcell
X1_7 SL[7] BL[7] RWLB[1] WWLB[1] VSS otp_bitcell
X2_0 SL[0] BL[0] RWLB[2] WWLB[2] VSS otp_bitcell
X2_1 SL[1] BL[1] RWLB[2] WWLB[2] VSS otp_bitcell
X2_2 SL[2] BL[2] RWLB[2] WWLB[2] VSS otp_bitcell
X2_3 SL[3] BL[3] RWLB[2] WWLB[2] VSS otp_bitcell
X2_4 SL[4] BL[4] RWLB[2] WWLB[2] VSS otp_bitcell
X2_5 SL[5] BL[5] RWLB[2] WWLB[2] VSS otp_bitcell
X2_6 SL[6] BL[6] RWLB[2] WWLB[2] VSS otp_bitcell
X2_7 SL[7] BL[7] RWLB[2] WWLB[2] VSS otp_bitcell
X3_0 SL[0] BL[0] RWLB[3] WWLB[3] VSS otp_bitcell
X3_1 SL[1] BL[1] RWLB[3] WWLB[3] VSS otp_bitcell
X3_2 SL[2] BL[2] RWLB[3] WWLB[3] VSS otp_bitcell
X3_3 SL[3] BL[3] RWLB[3] WWLB[3] VSS otp_bitcell
X3_4 SL[4] BL[4] RWLB[3] WWLB[3] VSS otp_bitcell
X3_5 SL[5] BL[5] RWLB[3] WWLB[3] VSS otp_bitcell
X3_6 SL[6] BL[6] RWLB[3] WWLB[3] VSS otp_bitcell
X3_7 SL[7] BL[7] RWLB[3] WWLB[3] VSS otp_bitcell
X4_0 SL[0] BL[0] RWLB[4] WWLB[4] VSS otp_bitcell
X4_1 SL[1] BL[1] RWLB[4] WWLB[4] VSS otp_bitcell
X4_2 SL[2] BL[2] RWLB[4] WWLB[4] VSS otp_bitcell
X4_3 SL[3] BL[3] RWLB[4] WWLB[4] VSS otp_bitcell
X4_4 SL[4] BL[4] RWLB[4] WWLB[4] VSS otp_bitcell
X4_5 SL[5] BL[5] RWLB[4] WWLB[4] VSS otp_bitcell
X4_6 SL[6] BL[6] RWLB[4] WWLB[4] VSS otp_bitcell
X4_7 SL[7] BL[7] RWLB[4] WWLB[4] VSS otp_bitcell
X5_0 SL[0] BL[0] RWLB[5] WWLB[5] VSS otp_bitcell
X5_1 SL[1] BL[1] RWLB[5] WWLB[5] VSS otp_bitcell
X5_2 SL[2] BL[2] RWLB[5] WWLB[5] VSS otp_bitcell
X5_3 SL[3] BL[3] RWLB[5] WWLB[5] VSS otp_bitcell
X5_4 SL[4] BL[4] RWLB[5] WWLB[5] VSS otp_bitcell
X5_5 SL[5] BL[5] RWLB[5] WWLB[5] VSS otp_bitcell
X5_6 SL[6] BL[6] RWLB[5] WWLB[5] VSS otp_bitcell
X5_7 SL[7] BL[7] RWLB[5] WWLB[5] VSS otp_bitcell
X6_0 SL[0] BL[0] RWLB[6] WWLB[6] VSS otp_bitcell
X6_1 SL[1] BL[1] RWLB[6] WWLB[6] VSS otp_bitcell
X6_2 SL[2] BL[2] RWLB[6] WWLB[6] VSS otp_bitcell
X6_3 SL[3] BL[3] RWLB[6] WWLB[6] VSS otp_bitcell
X6_4 SL[4] BL[4] RWLB[6] WWLB[6] VSS otp_bitcell
X6_5 SL[5] BL[5] RWLB[6] WWLB[6] VSS otp_bitcell
X6_6 SL[6] BL[6] RWLB[6] WWLB[6] VSS otp_bitcell
X6_7 SL[7] BL[7] RWLB[6] WWLB[6] VSS otp_bitcell
X7_0 SL[0] BL[0] RWLB[7] WWLB[7] VSS otp_bitcell
X7_1 SL[1] BL[1] RWLB[7] WWLB[7] VSS otp_bitcell
X7_2 SL[2] BL[2] RWLB[7] WWLB[7] VSS otp_bitcell
X7_3 SL[3] BL[3] RWLB[7] WWLB[7] VSS otp_bitcell
X7_4 SL[4] BL[4] RWLB[7] WWLB[7] VSS otp_bitcell
X7_5 SL[5] BL[5] RWLB[7] WWLB[7] VSS otp_bitcell
X7_6 SL[6] BL[6] RWLB[7] WWLB[7] VSS otp_bitcell
X7_7 SL[7] BL[7] RWLB[7] WWLB[7] VSS otp_bitcell
.ends otp_array
