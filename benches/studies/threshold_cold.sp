Vtn of the sense inputs of gd8_dffr_1, ss -40 C
.lib cornerMOSlv.lib mos_ss
.temp -40
.include threshold.inc
.end
