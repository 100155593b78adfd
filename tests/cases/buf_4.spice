* buf_4: X = A, with an output stage at four times the drive of gd8_inv_1
.subckt buf_4 A X VDD VSS
XN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 X n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u
XP2 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u
.ends buf_4
