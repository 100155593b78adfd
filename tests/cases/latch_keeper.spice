* latch with a long-channel keeper and an NMOS capacitor
.subckt latch_keeper D CLK Q VDD VSS
XC1N CLKB CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XC1P CLKB CLK VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XD1P p1 D VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XD2P N1 CLKB p1 VDD sg13_lv_pmos w=0.74u l=0.13u
XD2N N1 CLK na VSS sg13_lv_nmos w=0.50u l=0.13u
XD1N na D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XQP Q N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XQN Q N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XK1P p2 Q VDD VDD sg13_lv_pmos w=0.40u l=0.30u
XK2P N1 CLK p2 VDD sg13_lv_pmos w=0.40u l=0.30u
XK2N N1 CLKB nb VSS sg13_lv_nmos w=0.40u l=0.30u
XK1N nb Q VSS VSS sg13_lv_nmos w=0.40u l=0.30u
XCAP N1 VDD N1 VSS sg13_lv_nmos w=2.0u l=1.0u
.ends latch_keeper
