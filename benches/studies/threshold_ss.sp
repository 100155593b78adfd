Vtn of the sense inputs of gd8_dffr_1, ss 125 C
.lib cornerMOSlv.lib mos_ss
.temp 125
.include threshold.inc
.end
