* inv_4: Y = !A at four times the drive of gd8_inv_1
.subckt inv_4 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u
.ends inv_4
