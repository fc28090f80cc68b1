* otp_slslice: one column's SL driver with its decode gates, clamp and shifter
.subckt otp_slslice SL PA PB PC EP PGM ISOB HOLD VPGM VDDG VDDLV VSS

* decode on VDDG: S is high in a read (PGM low) and for the addressed column while EP is high
XMD1 N1 PA VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD2 N1 PB VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD3 N1 PC VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD4 N1 EP VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD5 N1 PA DN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD6 DN1 PB DN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD7 DN2 PC DN3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD8 DN3 EP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD9 S N1 VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1
XMD10 S PGM VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1
XMD11 S N1 DN4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD12 DN4 PGM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Clamp on VDDLV, in hv devices because it leaks in standby. ISOB low holds the select low.
XMC1 SB S VDDLV VDDLV sg13_hv_pmos w=3u l=0.5u ng=1
XMC2 SB ISOB VDDLV VDDLV sg13_hv_pmos w=3u l=0.5u ng=1
XMC3 SB S CN1 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMC4 CN1 ISOB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMC5 SEL SB VDDLV VDDLV sg13_hv_pmos w=3u l=0.5u ng=1
XMC6 SEL SB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* shifter to VPGM
XS SEL SB HOLD SO SOB VPGM VSS otp_shifter

* two buffers, then the driver that sources the program current
XMB1 B1 SOB VPGM VPGM sg13_hv_pmos w=2u l=0.5u ng=1
XMB2 B1 SOB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMB3 B2 B1 VPGM VPGM sg13_hv_pmos w=12u l=0.5u ng=4
XMB4 B2 B1 VSS VSS sg13_hv_nmos w=24u l=0.6u ng=8
XMP SL B2 VPGM VPGM sg13_hv_pmos w=480u l=0.5u ng=48
XMN SL B2 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2
.ends otp_slslice
