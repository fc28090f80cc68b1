* otp_rowslice: one row's RWLb and WWLb drivers with their decode gates, clamps and shifters
.subckt otp_rowslice RWLB WWLB PA PB PC ER EW ISO HOLD VPGM VDDG VDDLV VSS

* decode on VDDG, active low
XMRD1 RSB PA VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRD2 RSB PB VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRD3 RSB PC VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRD4 RSB ER VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRD5 RSB PA RN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRD6 RN1 PB RN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRD7 RN2 PC RN3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRD8 RN3 ER VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMWD1 WSB PA VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMWD2 WSB PB VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMWD3 WSB PC VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMWD4 WSB EW VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMWD5 WSB PA WN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMWD6 WN1 PB WN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMWD7 WN2 PC WN3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMWD8 WN3 EW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Clamps on VDDLV, in hv devices because they leak in standby. ISO high holds both selects low.
XMRC1 RP ISO VDDLV VDDLV sg13_hv_pmos w=3u l=0.5u ng=2
XMRC2 RS RSB RP VDDLV sg13_hv_pmos w=3u l=0.5u ng=2
XMRC3 RS RSB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMRC4 RS ISO VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMRC5 RSN RS VDDLV VDDLV sg13_hv_pmos w=3u l=0.5u ng=2
XMRC6 RSN RS VSS VSS sg13_hv_nmos w=1u l=0.6u ng=2
XMWC1 WP ISO VDDLV VDDLV sg13_hv_pmos w=3u l=0.5u ng=2
XMWC2 WS WSB WP VDDLV sg13_hv_pmos w=3u l=0.5u ng=2
XMWC3 WS WSB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMWC4 WS ISO VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMWC5 WSN WS VDDLV VDDLV sg13_hv_pmos w=3u l=0.5u ng=2
XMWC6 WSN WS VSS VSS sg13_hv_nmos w=1u l=0.6u ng=2

* shifters to VPGM
XRS RS RSN HOLD RO ROB VPGM VSS otp_shifter
XWS WS WSN HOLD WO WOB VPGM VSS otp_shifter

* RWLb: the shifter's falling side, then the driver, whose NMOS sets the fall. In a read VPGM
* is VDDLV, so XMRF, off while RS selects, lifts ROB faster than the shifter's own load.
XMRF ROB RS VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMRB1 R1 ROB VPGM VPGM sg13_hv_pmos w=2u l=0.5u ng=2
XMRB2 R1 ROB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=2
XMRP RWLB R1 VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMRN RWLB R1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=2

* WWLb: two buffers, then the driver that sinks the program current
XMWB1 W1 WO VPGM VPGM sg13_hv_pmos w=2u l=0.5u ng=2
XMWB2 W1 WO VSS VSS sg13_hv_nmos w=1u l=0.6u ng=2
XMWB3 W2 W1 VPGM VPGM sg13_hv_pmos w=16u l=0.5u ng=4
XMWB4 W2 W1 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4
XMWP WWLB W2 VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMWN WWLB W2 VSS VSS sg13_hv_nmos w=160u l=0.6u ng=64
.ends otp_rowslice
