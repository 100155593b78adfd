* dffr_gate_c: gd8_dffr_1 with a gate-C column in place of C1, for placement runs
.subckt dffr_gate_c D CLK RESET_B Q Q_N VDD VSS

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

* master: PMOS-clocked source and evaluation capacitor
XP5 C CLK VSS VDD sg13_lv_pmos w=2.38u l=0.3u ng=2
XC1N VSS C VSS VSS sg13_lv_nmos w=0.77u l=1u ng=1
XC1P VDD C VDD VDD sg13_lv_pmos w=1.19u l=1u ng=1

* sense clock
* CLK_D rises late through the long XD2P and falls at once through XD2N, so the sense
* stage fires only once the master has developed its swing.
XD1N CLK_B CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XD1P CLK_B CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2N CLK_D CLK_B VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1
XD2P CLK_D CLK_B VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1

* sense stage, outputs precharged while CLK is low
* R_B precharges only while RESET is low, so a reset holds R_B low until CLK has fallen
* after the release. XS9 shares one tail, so the inputs compare M with M_N.
XS1 R_B S_B R_SRC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2 S_B R_B S_SRC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS3 R_B S_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS4 S_B R_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS5 R_B CLK R_PRE VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS5R R_PRE RESET VDD VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XS6 S_B CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS7 R_SRC M SENSE VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XS8 S_SRC M_N SENSE VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XS9 SENSE CLK_D VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1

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
.ends dffr_gate_c
