* otp_column written by hand in the form that signoff extract gives, a case for the benches' netlist reading
.subckt otp_column SL VPGM RWLB[0] RWLB[1] RWLB[2] RWLB[3] RWLB[4] RWLB[5] RWLB[6] RWLB[7] WWLB[0] WWLB[1] WWLB[2] WWLB[3] WWLB[4] WWLB[5] WWLB[6] WWLB[7] PASS PRE_B SEN REFEN VERIFY Q VPD VDDLV VSS
X0 x7_s RWLB[7] bl WWLB[7] sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X1 bl RWLB[7] x7_s WWLB[7] sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X2 x7_s SL VSS rsil l=1.5u w=0.5u
X3 bl RWLB[2] x2_s WWLB[2] sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X4 x2_s RWLB[2] bl WWLB[2] sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X5 x2_s SL VSS rsil l=1.5u w=0.5u
X6 x5_s RWLB[5] bl WWLB[5] sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X7 bl RWLB[5] x5_s WWLB[5] sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X8 x5_s SL VSS rsil l=1.5u w=0.5u
X9 bl RWLB[0] x0_s WWLB[0] sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X10 x0_s RWLB[0] bl WWLB[0] sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X11 x0_s SL VSS rsil l=1.5u w=0.5u
X12 x3_s RWLB[3] bl WWLB[3] sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X13 bl RWLB[3] x3_s WWLB[3] sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X14 x3_s SL VSS rsil l=1.5u w=0.5u
X15 bl RWLB[6] x6_s WWLB[6] sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X16 x6_s RWLB[6] bl WWLB[6] sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X17 x6_s SL VSS rsil l=1.5u w=0.5u
X18 x1_s RWLB[1] bl WWLB[1] sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X19 bl RWLB[1] x1_s WWLB[1] sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X20 x1_s SL VSS rsil l=1.5u w=0.5u
X21 bl RWLB[4] x4_s WWLB[4] sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X22 x4_s RWLB[4] bl WWLB[4] sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X23 x4_s SL VSS rsil l=1.5u w=0.5u
X24 bl PASS bli VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.6u pre_layout=0
X25 VSS VPD bli VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X26 rbli VPD VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X27 VSS VPD rbli VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X28 rbli VPD VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X29 VSS VPD rbli VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X30 VPD VPD VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X31 VSS VPD VPD VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X32 d1 d1 VDDLV VDDLV sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X33 VDDLV xc VDDLV VDDLV sg13_lv_pmos ad=1.9p pd=15.7u as=1.9p ps=15.7u w=3.5u l=5u pre_layout=0
X34 VDDLV xc VDDLV VDDLV sg13_lv_pmos ad=1.9p pd=15.7u as=1.9p ps=15.7u w=3.5u l=5u pre_layout=0
X35 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.5u l=0.13u pre_layout=0
Cw0 bl x7_s 3.2825e-16
Cw1 SL x7_s 1.5773e-16
Cw2 VSS x7_s 4.3295e-16
Cw3 RWLB[7] x7_s 2.2943e-16
Cw4 bl RWLB[7] 1.7392e-16
Cw5 SL x2_s 1.5773e-16
Cw6 VSS x0_s 4.3295e-16
Cw7 bl bli 2.1e-16
Cw8 VPD rbli 1.06e-16
Cw9 net_2_2_0_7 x7_s 2.31e-17
Cw10 SL net_2_2_0_7 4.217e-17
Cw11 VPD VSS 8.8e-16
Rfloat0 net_2_2_0_7 0 1e15
.ends otp_column
