Vtn of the sense inputs of gd8_dffr_1, tt 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.include threshold.inc
.end
