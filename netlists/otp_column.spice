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

* pass device and pull-down
XMPASS BL PASS BLI VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMPD BLI VPD VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* Sense. The preamp is an inverter on BLI whose input is shorted to its output during
* precharge, so BL and BLI start each evaluate at its own threshold and the read settles
* toward the static trip instead of falling from VDDLV. When sense starts the preamp turns
* off and the latch on SA and SB regenerates, and both stay so until the next precharge.
XMSP SP BLI VDDLV VDDLV sg13_lv_pmos w=2u l=0.5u ng=1
XMSC1 SA AMPB SP VDDLV sg13_lv_pmos w=2u l=0.13u ng=1
XMSC2 SA AMP SN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSN SN BLI VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMZN SA PRE BLI VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMZP SA PRE_B BLI VDDLV sg13_lv_pmos w=1u l=0.13u ng=1
XMRP PRE PRE_B VDDLV VDDLV sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRN PRE PRE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* latch on SA; SB's inverter has the preamp's input devices
XMLP SB SA VDDLV VDDLV sg13_lv_pmos w=2u l=0.5u ng=1
XMLN SB SA VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMKP KP SB VDDLV VDDLV sg13_lv_pmos w=1u l=0.13u ng=1
XMKC1 SA AMP KP VDDLV sg13_lv_pmos w=1u l=0.13u ng=1
XMKC2 SA AMPB KN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMKN KN SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* AMP is high from the start of precharge until SEN rises (NOR latch set by PRE, reset by SEN)
XMAP1 AP1 PRE VDDLV VDDLV sg13_lv_pmos w=1u l=0.13u ng=1
XMAP2 AMPB AMP AP1 VDDLV sg13_lv_pmos w=1u l=0.13u ng=1
XMAN1 AMPB PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMAN2 AMPB AMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBP1 BP1 SEN VDDLV VDDLV sg13_lv_pmos w=1u l=0.13u ng=1
XMBP2 AMP AMPB BP1 VDDLV sg13_lv_pmos w=1u l=0.13u ng=1
XMBN1 AMP SEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBN2 AMP AMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Q from SB, 1 for an intact link
XMTP SO SB VDDLV VDDLV sg13_lv_pmos w=0.5u l=0.13u ng=1
XMTN SO SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQP Q SO VDDLV VDDLV sg13_lv_pmos w=0.5u l=0.13u ng=1
XMQN Q SO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Reference: one rppd unit in normal read, eight in verify read. Four replica paths share
* the string, so each unit stands for four times its resistance in a column's link.
XRR0 RS RA VSS rppd w=4u l=20.4u
XRR1 RA R1 VSS rppd w=4u l=20.4u
XRR2 R1 R2 VSS rppd w=4u l=20.4u
XRR3 R2 R3 VSS rppd w=4u l=20.4u
XRR4 R3 R4 VSS rppd w=4u l=20.4u
XRR5 R4 R5 VSS rppd w=4u l=20.4u
XRR6 R5 R6 VSS rppd w=4u l=20.4u
XRR7 R6 VPGM VSS rppd w=4u l=20.4u
XMSW RA VERIFY VPGM VPGM sg13_hv_pmos w=40u l=0.5u ng=8

* Replica path, four copies of the column's path in parallel. The amplifier's offset
* drives a current through XRSH, which four paths make four times smaller against
* the replica current.
XR0 RS RBL VSS VPGM VSS otp_replica
XR1 RS RBL VSS VPGM VSS otp_replica
XR2 RS RBL VSS VPGM VSS otp_replica
XR3 RS RBL VSS VPGM VSS otp_replica
XMRPASS0 RBL PASS RBLI VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMRPASS1 RBL PASS RBLI VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMRPASS2 RBL PASS RBLI VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMRPASS3 RBL PASS RBLI VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMRPD0 RBLI VPD VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMRPD1 RBLI VPD VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMRPD2 RBLI VPD VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMRPD3 RBLI VPD VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* This rppd keeps the pole at RBLI well above the loop's crossover. It carries only the
* amplifier's offset over 10 kOhm once the loop has settled.
XRSH RBLI VM VSS rppd w=0.5u l=19u

* VM: self-biased copy of the sense inverter
XMVP VP VM VDDLV VDDLV sg13_lv_pmos w=2u l=0.5u ng=1
XMVC1 VM REFEN_B VP VDDLV sg13_lv_pmos w=2u l=0.13u ng=1
XMVC2 VM REFEN VN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMVN VN VM VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMEP REFEN_B REFEN VDDLV VDDLV sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEN REFEN_B REFEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* amplifier: NMOS pair with a PMOS mirror load
XMA1 D1 VM TAIL VSS sg13_lv_nmos w=4u l=1u ng=1
XMA2 X RBLI TAIL VSS sg13_lv_nmos w=4u l=1u ng=1
XMA3 D1 D1 VDDLV VDDLV sg13_lv_pmos w=2u l=1u ng=1
XMA4 X D1 VDDLV VDDLV sg13_lv_pmos w=2u l=1u ng=1
XMT TAIL NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMBE BT REFEN_B VDDLV VDDLV sg13_lv_pmos w=1u l=0.13u ng=1
XRB0 BT RB1 VSS rppd w=0.5u l=20u
XRB1 RB1 RB2 VSS rppd w=0.5u l=20u
XRB2 RB2 RB3 VSS rppd w=0.5u l=20u
XRB3 RB3 RB4 VSS rppd w=0.5u l=20u
XRB4 RB4 NB VSS rppd w=0.5u l=20u
XMB NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* output: the current from X into four diodes, so VPD is a low-impedance node
XMO VPD X VDDLV VDDLV sg13_lv_pmos w=16u l=0.5u ng=4
XMD0 VPD VPD VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMD1 VPD VPD VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMD2 VPD VPD VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMD3 VPD VPD VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* Dominant pole at X. The rppd in series puts a zero near the crossover of the fastest
* corner, which lifts the phase margin at ff and -40 C without slowing the hot corners.
XCC VDDLV XC VDDLV VDDLV sg13_lv_pmos w=18u l=5u ng=4
XRZ X XC VSS rppd w=1u l=10u

* off: X high, VPD low
XMXU X REFEN VDDLV VDDLV sg13_lv_pmos w=0.5u l=0.13u ng=1
XMVD VPD REFEN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends otp_column
