* lv devices only
.subckt inverter IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends inverter
