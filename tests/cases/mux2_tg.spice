* mux2_tg: transmission-gate 2:1 mux with an inverted output, Y = !(S ? A1 : A0)
.subckt mux2_tg A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B

* select inverter
XSN S_B S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSP S_B S VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* transmission gates, A0 while S is low and A1 while S is high
XT0N PASS S_B A0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT0P PASS S A0 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XT1N PASS S A1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT1P PASS S_B A1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* output inverter
XON Y PASS VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XOP Y PASS VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
.ends mux2_tg
