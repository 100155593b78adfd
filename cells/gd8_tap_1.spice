* gd8_tap_1: NWell and substrate ties
.subckt gd8_tap_1 VDD VSS
.ends gd8_tap_1
