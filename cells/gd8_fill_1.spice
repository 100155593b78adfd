* gd8_fill_1: row filler
.subckt gd8_fill_1 VDD VSS
.ends gd8_fill_1
