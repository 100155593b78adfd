* inv_2: Y = !A at twice the drive of gd8_inv_1
.subckt inv_2 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u
.ends inv_2
