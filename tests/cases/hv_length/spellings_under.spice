* the same spellings 1 nm short
.subckt spellings A B C D
XM1 A B C D sg13_hv_pmos w=8u l=499n
XM2 A B C D SG13_HV_PMOS W=8U L=0.499U
XM3 A B C D sg13_hv_nmos w=2u l=5.99e-7
XM4 A B C D SG13_HV_NMOS W=2U L=599N
.ends spellings
