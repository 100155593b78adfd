* gd8_cross_2: nets a and c swap sides between the N and P rows around a
* shared b, so that the cell has no room to route them at its least width
.subckt gd8_cross_2 a b c g1 g2 VDD VSS
XN1 a g1 b VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 b g2 c VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 c g1 b VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 b g2 a VDD sg13_lv_pmos w=1.12u l=0.13u
.ends gd8_cross_2
