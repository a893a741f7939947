* inv_probe
.subckt inv_probe A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends inv_probe
