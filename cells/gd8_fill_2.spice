* gd8_fill_2: row filler
.subckt gd8_fill_2 VDD VSS
.ends gd8_fill_2
