* generator stress case: a static master-slave flip-flop with clocked inverters, 26 devices
.subckt dff_static D CLK RESET_B Q VDD VSS
XC1N CLKB CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XC1P CLKB CLK VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XC2N CLKI CLKB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XC2P CLKI CLKB VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XM1P x1 D VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XM2P M CLKI x1 VDD sg13_lv_pmos w=0.74u l=0.13u
XM2N M CLKB x2 VSS sg13_lv_nmos w=0.50u l=0.13u
XM1N x2 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XM3P MB M VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XM3N MB M VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XK1P x3 MB VDD VDD sg13_lv_pmos w=0.40u l=0.30u
XK2P M CLKB x3 VDD sg13_lv_pmos w=0.40u l=0.30u
XK2N M CLKI x4 VSS sg13_lv_nmos w=0.40u l=0.30u
XK1N x4 MB VSS VSS sg13_lv_nmos w=0.40u l=0.30u
XS1P x5 MB VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XS2P S CLKB x5 VDD sg13_lv_pmos w=0.74u l=0.13u
XS2N S CLKI x6 VSS sg13_lv_nmos w=0.50u l=0.13u
XS1N x6 MB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XQP Q S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XQN Q S x7 VSS sg13_lv_nmos w=0.74u l=0.13u
XRN x7 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XRP Q RESET_B VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XF1P x8 Q VDD VDD sg13_lv_pmos w=0.40u l=0.30u
XF2P S CLKI x8 VDD sg13_lv_pmos w=0.40u l=0.30u
XF2N S CLKB x9 VSS sg13_lv_nmos w=0.40u l=0.30u
XF1N x9 Q VSS VSS sg13_lv_nmos w=0.40u l=0.30u
.ends dff_static
