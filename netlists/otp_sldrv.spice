* otp_sldrv: eight SL drivers from VPGM with the column decode of A[2:0]
.subckt otp_sldrv SL[0] SL[1] SL[2] SL[3] SL[4] SL[5] SL[6] SL[7]
+ A[0] A[1] A[2] PGM PSTB DIN ISO HOLD VPGM VDDG VDDLV VSS

* ISOB for the clamps, always on
XMI1 ISOB ISO VDDLV VDDLV sg13_hv_pmos w=3u l=0.5u ng=1
XMI2 ISOB ISO VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* Predecode on VDDG. EP is high only while PGM and PSTB are high and DIN is low.
XMP1 PGMB PGM VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1
XMP2 PGMB PGM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP3 PGMV PGMB VDDG VDDG sg13_lv_pmos w=2u l=0.13u ng=1
XMP4 PGMV PGMB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP5 DINB DIN VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1
XMP6 DINB DIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP7 EPB PGMV VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP8 EPB PSTB VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP9 EPB DINB VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP10 EPB PGMV EN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP11 EN1 PSTB EN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP12 EN2 DINB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP13 EP EPB VDDG VDDG sg13_lv_pmos w=2u l=0.13u ng=1
XMP14 EP EPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* address bit 0, true and complement
XMA01 C0 A[0] VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1
XMA02 C0 A[0] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA03 T0 C0 VDDG VDDG sg13_lv_pmos w=2u l=0.13u ng=1
XMA04 T0 C0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* address bit 1, true and complement
XMA11 C1 A[1] VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1
XMA12 C1 A[1] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA13 T1 C1 VDDG VDDG sg13_lv_pmos w=2u l=0.13u ng=1
XMA14 T1 C1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* address bit 2, true and complement
XMA21 C2 A[2] VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1
XMA22 C2 A[2] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA23 T2 C2 VDDG VDDG sg13_lv_pmos w=2u l=0.13u ng=1
XMA24 T2 C2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* columns, each with its address lines
XC0 SL[0] C0 C1 C2 EP PGMV ISOB HOLD VPGM VDDG VDDLV VSS otp_slslice
XC1 SL[1] T0 C1 C2 EP PGMV ISOB HOLD VPGM VDDG VDDLV VSS otp_slslice
XC2 SL[2] C0 T1 C2 EP PGMV ISOB HOLD VPGM VDDG VDDLV VSS otp_slslice
XC3 SL[3] T0 T1 C2 EP PGMV ISOB HOLD VPGM VDDG VDDLV VSS otp_slslice
XC4 SL[4] C0 C1 T2 EP PGMV ISOB HOLD VPGM VDDG VDDLV VSS otp_slslice
XC5 SL[5] T0 C1 T2 EP PGMV ISOB HOLD VPGM VDDG VDDLV VSS otp_slslice
XC6 SL[6] C0 T1 T2 EP PGMV ISOB HOLD VPGM VDDG VDDLV VSS otp_slslice
XC7 SL[7] T0 T1 T2 EP PGMV ISOB HOLD VPGM VDDG VDDLV VSS otp_slslice
.ends otp_sldrv
