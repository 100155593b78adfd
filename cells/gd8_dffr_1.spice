* gd8_dffr_1: rising-edge D flip-flop with asynchronous active-low reset
.subckt gd8_dffr_1 D CLK RESET_B Q Q_N VDD VSS

* data, X = D and X_N = !D
XI1N X_N D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XI1P X_N D VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
XI2N X X_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XI2P X X_N VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1

* master: precharge, keepers, pair, evaluation switch
XP1 M CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2 M_N CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP3 M M_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP4 M_N M VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN1 M X TAIL VSS sg13_lv_nmos w=0.77u l=0.3u ng=1
XN2 M_N X_N TAIL VSS sg13_lv_nmos w=0.77u l=0.3u ng=1
XN3 TAIL CLK C VSS sg13_lv_nmos w=0.77u l=0.3u ng=1

* master: PMOS-clocked source, its reset cut-off and the evaluation capacitor
XP5 C CLK FOOT VDD sg13_lv_pmos w=3u l=0.3u ng=1
XN4 FOOT RESET_B VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1
XC1 C VDD C VSS sg13_lv_nmos w=4u l=1u ng=1

* master: reset
XP6 C RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP7 M RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP8 M_N RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* sense clock, slow to rise and quick to fall
* The long PMOS delays the sense stage until the master has developed its swing.
XD1N CLK_B CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XD1P CLK_B CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XD2N CLK_D CLK_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2P CLK_D CLK_B VDD VDD sg13_lv_pmos w=0.15u l=0.7u ng=1

* sense stage
* Both sides of the cross-coupled pair are precharged, so that no decision is left over
* from the last cycle to tip a weak one. The M input is 0.01 um wider, so that with M and M_N both high, as after a reset
* released while CLK is high, the stage resolves to R_B low and Q stays low.
XS1 R_B S_B R_SRC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2 S_B R_B S_SRC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS3 R_B S_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS4 S_B R_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS5 R_B CLK_D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS6 S_B CLK_D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS7 R_SRC M SENSE VSS sg13_lv_nmos w=0.31u l=0.3u ng=1
XS8 S_SRC M_N SENSE VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XS9 SENSE CLK_D SENSE_FOOT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XS10 SENSE_FOOT RESET_B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XS11 S_B RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS12 R_SRC CLK_D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS13 S_SRC CLK_D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* latch, L = !(S_B & L_N) and L_N = !(R_B & L & RESET_B)
XL1N L S_B L_MID VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XL2N L_MID L_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XL1P L S_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XL2P L L_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XL3N L_N R_B L_N_MID VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XL4N L_N_MID L L_N_LOW VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XL5N L_N_LOW RESET_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XL3P L_N R_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XL4P L_N L VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XL5P L_N RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* outputs
XO1N Q L_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XO1P Q L_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XO2N Q_N L VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XO2P Q_N L VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends gd8_dffr_1
