* dffr_shaped: generator case shaped like gd8_dffr_1, with N4 under P5 and C1 at 4 x 1 um
.subckt dffr_shaped D CLK RESET_B Q Q_N VDD VSS

* data, D on N1 and X_N = !D on N2
XI1N X_N D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P X_N D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* master: precharge, keepers, pair, evaluation switch
XP1 M CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2 M_N CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP3 M M_N VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XP4 M_N M VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XN1 M D TAIL VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XN2 M_N X_N TAIL VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XN3 TAIL CLK C VSS sg13_lv_nmos w=0.5u l=0.3u ng=1

* master: PMOS-clocked source, reset cut and evaluation capacitor
XP5 C CLK C_SINK VDD sg13_lv_pmos w=2.38u l=0.3u ng=2
XN4 C_SINK RESET_B VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1
XC1 C VDD C VSS sg13_lv_nmos w=4u l=1u ng=1

* sense stage, outputs precharged while CLK is low
XS1 R_B S_B R_SOURCE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2 S_B R_B S_SOURCE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS3 R_B S_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS4 S_B R_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS5 R_B CLK R_PRECHARGE VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS5R R_PRECHARGE RESET VDD VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XS6 S_B CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS7 R_SOURCE M SENSE VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XS8 S_SOURCE M_N SENSE VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XS9 SENSE CLK VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1

* reset
XR1N RESET RESET_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1P RESET RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XR2 R_B RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* latch driving the outputs, Q = !(S_B & Q_N) and Q_N = !(R_B & Q)
XL1P Q S_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XL1N Q S_B L_SET VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XL2P Q Q_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XL2N L_SET Q_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XL3P Q_N R_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XL3N Q_N R_B L_RESET VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XL4P Q_N Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XL4N L_RESET Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends dffr_shaped
