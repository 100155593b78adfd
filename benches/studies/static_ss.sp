Static current of gd8_dffr_1 against sg13g2_dfrbp_1, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.temp 125
.param supply=1.08
.csparam supply={supply}
.include static.inc
.end
