* short device after a good one
.subckt driver IN OUT VPGM VSS
XMN OUT IN VSS VSS sg13_hv_nmos w=4u l=0.6u
XMP OUT IN VPGM VPGM sg13_hv_pmos w=8u l=0.45u
.ends driver
