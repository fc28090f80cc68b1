* every spelling of the two minimum lengths
.SUBCKT spellings A B C D
XM1 A B C D sg13_hv_pmos w=8u l=0.5u
XM2 A B C D sg13_hv_pmos w=8u l=500n
XM3 A B C D sg13_hv_pmos w=8u l=5e-7
XM4 A B C D SG13_HV_PMOS W=8U L=0.5U
XM5 A B C D sg13_hv_nmos w=2u l=0.6u
XM6 A B C D sg13_hv_nmos w=2u l=600n
XM7 A B C D sg13_hv_nmos w=2u l=6E-7
XM8 A B C D SG13_HV_NMOS W=2U L=600N
XM9 A B C D sg13_hv_nmos w=2u l = 0.6e-6
.ENDS spellings
