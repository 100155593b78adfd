Static current of gd8_dffr_1 against sg13g2_dfrbp_1, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2
.csparam supply={supply}
.include static.inc
.end
