Clock-to-Q and charge per cycle of gd8_dffr_1 and sg13g2_dfrbp_1, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.temp 125
.param supply=1.08 low=520p high=1.8n
.include timing.inc
.end
