* otp_shifter: level shifter from VDDLV logic to VPGM; HOLD high forces OUT low
.subckt otp_shifter IN INB HOLD OUT OUTB VPGM VSS
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=12u l=0.6u ng=4
XMN2 OUT INB VSS VSS sg13_hv_nmos w=12u l=0.6u ng=4
* HOLD pulls OUT low, and IN too, so that it wins over a selecting input
XMH OUT HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMHI IN HOLD VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMP1 OUTB OUT VPGM VPGM sg13_hv_pmos w=0.5u l=0.5u ng=1
XMP2 OUT OUTB VPGM VPGM sg13_hv_pmos w=0.5u l=0.5u ng=1
.ends otp_shifter
