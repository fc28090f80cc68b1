* otp_rowdrv: eight RWLb and WWLb drivers from VPGM with the row decode, and the replica row driver
.subckt otp_rowdrv RWLB[0] RWLB[1] RWLB[2] RWLB[3] RWLB[4] RWLB[5] RWLB[6] RWLB[7]
+ WWLB[0] WWLB[1] WWLB[2] WWLB[3] WWLB[4] WWLB[5] WWLB[6] WWLB[7]
+ RWLR A[3] A[4] A[5] ROW[0] ROW[1] ROW[2] RSEL PGM ISO HOLD VPGM VDDG VDDLV VSS

* Predecode on VDDG. A[5:3] in program mode and ROW[2:0] in a read; EW enables the WWLb
* decode and ER, which RSEL strobes, the RWLb decode.
XMPI1 PGMB PGM VDDG VDDG sg13_lv_pmos w=2u l=0.13u ng=1
XMPI2 PGMB PGM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPI3 EW PGMB VDDG VDDG sg13_lv_pmos w=8u l=0.13u ng=4
XMPI4 EW PGMB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMEN1 ERB RSEL VDDG VDDG sg13_lv_pmos w=2u l=0.13u ng=1
XMEN2 ERB PGMB VDDG VDDG sg13_lv_pmos w=2u l=0.13u ng=1
XMEN3 ERB RSEL EN1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMEN4 EN1 PGMB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMEN5 ER ERB VDDG VDDG sg13_lv_pmos w=8u l=0.13u ng=4
XMEN6 ER ERB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* address bit 0
XMA01 X0 A[3] VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA02 X0 EW VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA03 X0 A[3] XN0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA04 XN0 EW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA05 Y0 ROW[0] VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA06 Y0 PGMB VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA07 Y0 ROW[0] YN0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA08 YN0 PGMB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA09 T0 X0 VDDG VDDG sg13_lv_pmos w=3u l=0.13u ng=2
XMA010 T0 Y0 VDDG VDDG sg13_lv_pmos w=3u l=0.13u ng=2
XMA011 T0 X0 TN0 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMA012 TN0 Y0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMA013 C0 T0 VDDG VDDG sg13_lv_pmos w=8u l=0.13u ng=4
XMA014 C0 T0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* address bit 1
XMA11 X1 A[4] VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA12 X1 EW VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA13 X1 A[4] XN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA14 XN1 EW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA15 Y1 ROW[1] VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA16 Y1 PGMB VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA17 Y1 ROW[1] YN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA18 YN1 PGMB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA19 T1 X1 VDDG VDDG sg13_lv_pmos w=3u l=0.13u ng=2
XMA110 T1 Y1 VDDG VDDG sg13_lv_pmos w=3u l=0.13u ng=2
XMA111 T1 X1 TN1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMA112 TN1 Y1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMA113 C1 T1 VDDG VDDG sg13_lv_pmos w=8u l=0.13u ng=4
XMA114 C1 T1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* address bit 2
XMA21 X2 A[5] VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA22 X2 EW VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA23 X2 A[5] XN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA24 XN2 EW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA25 Y2 ROW[2] VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA26 Y2 PGMB VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA27 Y2 ROW[2] YN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA28 YN2 PGMB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA29 T2 X2 VDDG VDDG sg13_lv_pmos w=3u l=0.13u ng=2
XMA210 T2 Y2 VDDG VDDG sg13_lv_pmos w=3u l=0.13u ng=2
XMA211 T2 X2 TN2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMA212 TN2 Y2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMA213 C2 T2 VDDG VDDG sg13_lv_pmos w=8u l=0.13u ng=4
XMA214 C2 T2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* rows, each with its address lines
XR0 RWLB[0] WWLB[0] C0 C1 C2 ER EW ISO HOLD VPGM VDDG VDDLV VSS otp_rowslice
XR1 RWLB[1] WWLB[1] T0 C1 C2 ER EW ISO HOLD VPGM VDDG VDDLV VSS otp_rowslice
XR2 RWLB[2] WWLB[2] C0 T1 C2 ER EW ISO HOLD VPGM VDDG VDDLV VSS otp_rowslice
XR3 RWLB[3] WWLB[3] T0 T1 C2 ER EW ISO HOLD VPGM VDDG VDDLV VSS otp_rowslice
XR4 RWLB[4] WWLB[4] C0 C1 T2 ER EW ISO HOLD VPGM VDDG VDDLV VSS otp_rowslice
XR5 RWLB[5] WWLB[5] T0 C1 T2 ER EW ISO HOLD VPGM VDDG VDDLV VSS otp_rowslice
XR6 RWLB[6] WWLB[6] C0 T1 T2 ER EW ISO HOLD VPGM VDDG VDDLV VSS otp_rowslice
XR7 RWLB[7] WWLB[7] T0 T1 T2 ER EW ISO HOLD VPGM VDDG VDDLV VSS otp_rowslice

* Replica row: a slice's read chain with its address inputs tied high, into a dummy row
* heavier than a real one and its drawn line, so that RWLR falls after every selected RWLb.
XMQD1 QSB ER VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMQD2 QSB VDDG VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMQD3 QSB VDDG VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMQD4 QSB VDDG VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1
XMQD5 QSB ER QN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQD6 QN1 VDDG QN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQD7 QN2 VDDG QN3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQD8 QN3 VDDG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQC1 QP ISO VDDLV VDDLV sg13_hv_pmos w=3u l=0.5u ng=2
XMQC2 QS QSB QP VDDLV sg13_hv_pmos w=3u l=0.5u ng=2
XMQC3 QS QSB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMQC4 QS ISO VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMQC5 QSN QS VDDLV VDDLV sg13_hv_pmos w=3u l=0.5u ng=2
XMQC6 QSN QS VSS VSS sg13_hv_nmos w=1u l=0.6u ng=2
XQS QS QSN HOLD QO QOB VPGM VSS otp_shifter
XMQF QOB QS VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQB1 Q1 QOB VPGM VPGM sg13_hv_pmos w=2u l=0.5u ng=2
XMQB2 Q1 QOB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=2
XMQP RWLR Q1 VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQN RWLR Q1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=2
XMQL0 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL1 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL2 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL3 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL4 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL5 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL6 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL7 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL8 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL9 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL10 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL11 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL12 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL13 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL14 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL15 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL16 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL17 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL18 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
XMQL19 VPGM RWLR VPGM VPGM sg13_hv_pmos w=4u l=0.5u ng=2
.ends otp_rowdrv
