* otp_bitcell, extracted by Magic
.subckt otp_bitcell SL BL RWLB WWLB VSS
X0 s RWLB BL WWLB sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X1 BL RWLB s WWLB sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X2 s SL VSS rsil l=1.5u w=0.5u
Cw0 BL RWLB 1.7392e-16
Cw1 BL SL 4.0693e-16
Cw2 BL VSS 2.1079e-16
Cw3 BL WWLB 1.4116e-16
Cw4 BL net_2_2_0_7 6.89e-18
Cw5 BL s 3.2825e-16
Cw6 RWLB SL 1.0522e-16
Cw7 RWLB VSS 3.2728e-16
Cw8 RWLB WWLB 6.4278e-16
Cw9 RWLB net_2_2_0_7 2.81e-18
Cw10 RWLB s 2.2943e-16
Cw11 SL VSS 1.06265e-15
Cw12 SL WWLB 3.00105e-15
Cw13 SL net_2_2_0_7 4.217e-17
Cw14 SL s 1.5773e-16
Cw15 VSS WWLB 9.1456e-16
Cw16 VSS net_2_2_0_7 1.7528e-16
Cw17 VSS s 4.3295e-16
Cw18 WWLB net_2_2_0_7 2.551e-17
Cw19 WWLB s 2.8782e-16
Cw20 net_2_2_0_7 s 2.31e-17
Rfloat0 net_2_2_0_7 0 1e15
.ends otp_bitcell
