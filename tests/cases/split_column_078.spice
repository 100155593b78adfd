* split column: PMOS finger 0.78 um over an NMOS finger 0.77 um, gates cut between the bands
.subckt split_column_078 A B X Y VDD VSS
XP X A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XN Y B VSS VSS sg13_lv_nmos w=0.77u l=0.13u
.ends split_column_078
