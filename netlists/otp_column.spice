* otp_column: one column of eight bit cells with its read periphery, and the reference generator that sets VPD
.subckt otp_column SL VPGM RWLB[0] RWLB[1] RWLB[2] RWLB[3] RWLB[4] RWLB[5] RWLB[6] RWLB[7]
+ WWLB[0] WWLB[1] WWLB[2] WWLB[3] WWLB[4] WWLB[5] WWLB[6] WWLB[7]
+ PASS PRE_B SEN REFEN VERIFY Q VPD VDDLV VSS

* cells, row 0 nearest the periphery
X0 SL BL RWLB[0] WWLB[0] VSS otp_bitcell
X1 SL BL RWLB[1] WWLB[1] VSS otp_bitcell
X2 SL BL RWLB[2] WWLB[2] VSS otp_bitcell
X3 SL BL RWLB[3] WWLB[3] VSS otp_bitcell
X4 SL BL RWLB[4] WWLB[4] VSS otp_bitcell
X5 SL BL RWLB[5] WWLB[5] VSS otp_bitcell
X6 SL BL RWLB[6] WWLB[6] VSS otp_bitcell
X7 SL BL RWLB[7] WWLB[7] VSS otp_bitcell

* pass device, precharge and pull-down
XMPASS BL PASS BLI VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMPRE BLI PRE_B VDDLV VDDLV sg13_lv_pmos w=1u l=0.13u ng=1
XMPD BLI VPD VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* sense: clocked inverter, its clock devices next to SO to keep kickback off BLI, and hold latch
XMSP SP BLI VDDLV VDDLV sg13_lv_pmos w=2u l=0.5u ng=1
XMSC1 SO SEN_B SP VDDLV sg13_lv_pmos w=2u l=0.13u ng=1
XMSC2 SO SEN SN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSN SN BLI VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMQP Q SO VDDLV VDDLV sg13_lv_pmos w=0.5u l=0.13u ng=1
XMQN Q SO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMHC1 HP SEN VDDLV VDDLV sg13_lv_pmos w=0.3u l=0.13u ng=1
XMHP SO Q HP VDDLV sg13_lv_pmos w=0.3u l=0.13u ng=1
XMHN SO Q HN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMHC2 HN SEN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBP SEN_B SEN VDDLV VDDLV sg13_lv_pmos w=0.5u l=0.13u ng=1
XMBN SEN_B SEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* reference: one rppd unit in normal read, eight in verify read
XRR0 RS RA VSS rppd w=1u l=19.8u
XRR1 RA R1 VSS rppd w=1u l=19.8u
XRR2 R1 R2 VSS rppd w=1u l=19.8u
XRR3 R2 R3 VSS rppd w=1u l=19.8u
XRR4 R3 R4 VSS rppd w=1u l=19.8u
XRR5 R4 R5 VSS rppd w=1u l=19.8u
XRR6 R5 R6 VSS rppd w=1u l=19.8u
XRR7 R6 VPGM VSS rppd w=1u l=19.8u
XMSW RA VERIFY VPGM VPGM sg13_hv_pmos w=10u l=0.5u ng=2

* replica path
XR RS RBL VSS VPGM VSS otp_replica
XMRPASS RBL PASS RBLI VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMRPD RBLI VPD VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* The replica bit line carries no current into this rppd once it sits at VM, and
* the rppd keeps that node's pole well above the loop's crossover.
XRSH RBLI VM VSS rppd w=0.5u l=38u

* VM: self-biased copy of the sense inverter
XMVP VP VM VDDLV VDDLV sg13_lv_pmos w=2u l=0.5u ng=1
XMVC1 VM REFEN_B VP VDDLV sg13_lv_pmos w=2u l=0.13u ng=1
XMVC2 VM REFEN VN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMVN VN VM VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMEP REFEN_B REFEN VDDLV VDDLV sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEN REFEN_B REFEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* amplifier: NMOS pair with a PMOS mirror load
XMA1 D1 VM TAIL VSS sg13_lv_nmos w=4u l=1u ng=1
XMA2 X RBLI TAIL VSS sg13_lv_nmos w=4u l=1u ng=1
XMA3 D1 D1 VDDLV VDDLV sg13_lv_pmos w=2u l=1u ng=1
XMA4 X D1 VDDLV VDDLV sg13_lv_pmos w=2u l=1u ng=1
XMT TAIL NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMBE BT REFEN_B VDDLV VDDLV sg13_lv_pmos w=1u l=0.13u ng=1
XRB BT NB VSS rppd w=0.5u l=100u
XMB NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* output: the current from X into four pull-down units in diode, mirrored at VPD
XMO VPD X VDDLV VDDLV sg13_lv_pmos w=8u l=0.5u ng=1
XMD0 VPD VPD VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMD1 VPD VPD VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMD2 VPD VPD VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMD3 VPD VPD VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* dominant pole at X
XCC VDDLV X VDDLV VDDLV sg13_lv_pmos w=10u l=5u ng=1

* off: X high, VPD low
XMXU X REFEN VDDLV VDDLV sg13_lv_pmos w=0.5u l=0.13u ng=1
XMVD VPD REFEN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends otp_column
